`timescale 1ns / 1ps

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [13:0] q,
    output logic [3:0]  code
);

    logic [13:0] held;

    // q is registered on the clk rising edge that ends p2, while lat is still high and every
    // comparator holds its decision
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            held <= '0;
        else
            held <= q;
    end

    // ones are counted, not the first transition found, so a bubble gives the code that the
    // pairwise DAC applied
    always_comb begin
        code = '0;
        for (int i = 0; i < 14; i++)
            code = code + {3'b000, held[i]};
    end

endmodule
