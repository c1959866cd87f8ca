`timescale 1ns / 1ps

module encoder_tb;

    localparam int COMPARATORS = 14;
    localparam int LEVELS = 1001;
    localparam int RANDOM_PATTERNS = 4096;
    localparam int PLANNED = LEVELS + 3 * COMPARATORS + (COMPARATORS + 1) * COMPARATORS + RANDOM_PATTERNS;
    localparam int REPORTED = 10;

    // far below any threshold spacing, far above the rounding of a real
    localparam real NUDGE = 1e-6;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [COMPARATORS-1:0] q = '0;
    logic [3:0] code;

    stage_model model ();

    encoder dut (
        .clk(clk),
        .rst_n(rst_n),
        .q(q),
        .code(code)
    );

    integer failures = 0;
    integer applied = 0;
    logic [3:0] previous = '0;
    integer random_seed = 2718;
    logic [COMPARATORS:0] reached = '0;
    string path;

    function automatic integer ones(input logic [COMPARATORS-1:0] pattern);
        ones = 0;
        for (int i = 0; i < COMPARATORS; i++)
            if (pattern[i] === 1'b1)
                ones = ones + 1;
    endfunction

    function automatic bit thermometer(input logic [COMPARATORS-1:0] pattern);
        thermometer = 1'b1;
        for (int i = 1; i < COMPARATORS; i++)
            if (pattern[i] && !pattern[i-1])
                thermometer = 1'b0;
    endfunction

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= REPORTED)
            $display("FAIL %s", message);
    endtask

    // one pattern through the register
    task automatic apply(input logic [COMPARATORS-1:0] pattern);
        integer expected;

        expected = ones(pattern);
        if (model.code_of(pattern) != expected - 7)
            fail($sformatf("model: q %b gives D %0d, expected %0d", pattern, model.code_of(pattern), expected - 7));

        // Compare with the code after the previous edge, not with its expected value, to count a
        // wrong code once and a path from q to code apart.
        q = pattern;
        #2;
        if (code !== previous)
            fail($sformatf("q %b changes code from %0d to %0d before the capture edge", pattern, previous, code));

        clk = 1'b1;
        #3;
        if ((^code) === 1'bx || code != expected)
            fail($sformatf("q %b gives code %0d, expected %0d", pattern, code, expected));
        clk = 1'b0;
        #5;

        previous = code;
        applied = applied + 1;
    endtask

    task automatic sweep_point(input real vin);
        logic [COMPARATORS-1:0] pattern;

        pattern = model.flash(vin);
        if (!thermometer(pattern))
            fail($sformatf("flash: %g V gives a bubble, q %b", vin, pattern));
        reached[ones(pattern)] = 1'b1;
        apply(pattern);
    endtask

    task automatic summary(input string section, input integer start_applied, input integer start_failures);
        $display("%s: %0d patterns, %0d failures", section, applied - start_applied, failures - start_failures);
    endtask

    initial begin
        integer start_applied, start_failures;
        logic [COMPARATORS-1:0] clean;
        real level;

        if (!$value$plusargs("params=%s", path))
            path = "tb/nominal.params";
        model.load(path);

        // Drive a falling edge, because an initial value alone does not trigger the reset.
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        #5;

        // flash levels across the full scale
        start_applied = applied;
        start_failures = failures;
        for (int i = 0; i < LEVELS; i++)
            sweep_point(-0.5 + i * 1.0 / (LEVELS - 1));
        if (reached !== '1)
            fail($sformatf("flash: the sweep reaches the counts %b, not every count 0 to 14", reached));

        // each threshold, just below, at and just above
        for (int j = 1; j <= COMPARATORS; j++) begin
            level = model.threshold[j] + model.comparator_offset[j];
            if (ones(model.flash(level - NUDGE)) != j - 1 || ones(model.flash(level + NUDGE)) != j)
                fail($sformatf("flash: comparator %0d does not switch at %g V", j, level));
            sweep_point(level - NUDGE);
            sweep_point(level);
            sweep_point(level + NUDGE);
        end
        summary("clean thermometer codes", start_applied, start_failures);

        // every single bubble
        start_applied = applied;
        start_failures = failures;
        for (int k = 0; k <= COMPARATORS; k++) begin
            clean = (1 << k) - 1;
            for (int i = 0; i < COMPARATORS; i++)
                apply(clean ^ (1 << i));
        end
        summary("single bubbles", start_applied, start_failures);

        // random patterns, mostly with several bubbles
        start_applied = applied;
        start_failures = failures;
        for (int n = 0; n < RANDOM_PATTERNS; n++)
            apply($random(random_seed));
        summary("random patterns", start_applied, start_failures);

        if (applied == 0 || applied != PLANNED)
            fail($sformatf("%0d patterns applied of %0d planned", applied, PLANNED));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
