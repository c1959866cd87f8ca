`timescale 1ns / 1ps

module pipeline_tb;

    stage_model model ();

    // back end: an ideal 7-bit quantizer over the residue's +-vref
    localparam int BACK_END_LEVELS = 128;

    string parameters, out;
    integer points, cycles, seed, output_file, n, code, level, word;
    bit ramp;
    logic [13:0] q;
    real amplitude, vin, vres, step, output_value;

    initial begin
        if (!$value$plusargs("params=%s", parameters) || !$value$plusargs("out=%s", out)
                || !$value$plusargs("points=%d", points) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("amplitude=%g", amplitude) || !$value$plusargs("seed=%d", seed))
            $fatal(1, "usage: +params=FILE +out=FILE +points=N +cycles=M +amplitude=V +seed=S");
        model.load(parameters);
        model.seed = seed;
        ramp = $test$plusargs("ramp");

        output_file = $fopen(out, "w");
        if (output_file == 0) $fatal(1, "cannot open %s", out);
        step = 2.0 * model.vref / BACK_END_LEVELS;

        for (n = 0; n < points; n++) begin
            if (ramp)
                vin = amplitude * (2.0 * (n + 0.5) / points - 1.0);
            else
                vin = amplitude * $sin(6.283185307179586 * cycles * n / points);
            q = model.flash(vin);
            code = model.code_of(q);
            vres = model.residue(vin, q, model.normal());

            level = $floor(vres / step);
            if (level < -BACK_END_LEVELS / 2) level = -BACK_END_LEVELS / 2;
            if (level > BACK_END_LEVELS / 2 - 1) level = BACK_END_LEVELS / 2 - 1;
            output_value = (code * model.vref + (level + 0.5) * step) / 8.0;
            // a stage step is 64 output codes, so the word runs from 0 to 1023
            word = 64 * code + level + 512;

            // one line a sample: input, stage code, residue, reconstructed input, output word
            $fdisplay(output_file, "%.9e %0d %.9e %.9e %0d", vin, code, vres, output_value, word);
        end
        $fclose(output_file);
        $finish;
    end

endmodule
