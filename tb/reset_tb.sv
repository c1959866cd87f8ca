`timescale 1ns / 1ps

module reset_tb;

    localparam int CHECKS = 6;

    logic clk = 1'bz;
    logic rst_n = 1'bx;
    logic [13:0] q = 'z;
    logic [3:0] code;
    bit running = 1'b0;

    encoder dut (
        .clk(clk),
        .rst_n(rst_n),
        .q(q),
        .code(code)
    );

    integer unknowns = 0;
    integer checks = 0;

    always #5 if (running) clk = ~clk;

    task automatic check(input string where);
        for (int i = 0; i < 4; i++)
            if (code[i] !== 1'b0 && code[i] !== 1'b1) begin
                unknowns = unknowns + 1;
                $display("FAIL code bit %0d is %b %s", i, code[i], where);
            end
        checks = checks + 1;
    endtask

    initial begin
        // reset asserted with clk and q undriven
        #2 rst_n = 1'b0;
        #1 check("in reset, clk and q undriven");

        // clock running into unknown comparators
        q = 'x;
        clk = 1'b0;
        running = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1 check("in reset, on a clk edge with q unknown");
        end

        // release between edges with known comparators
        @(negedge clk);
        q = 14'b00000001111111;
        rst_n = 1'b1;
        repeat (2) begin
            @(posedge clk);
            #1 check("after release, q known");
        end

        if (checks != CHECKS)
            $fatal(1, "%0d check points reached of %0d", checks, CHECKS);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
