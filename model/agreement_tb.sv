`timescale 1ns / 1ps

module agreement_tb;

    stage_model model ();

    string parameters, levels, out;
    integer input_file, output_file, count;
    real vin;
    integer code;
    logic [13:0] q;

    initial begin
        if (!$value$plusargs("params=%s", parameters) || !$value$plusargs("levels=%s", levels)
                || !$value$plusargs("out=%s", out))
            $fatal(1, "usage: +params=FILE +levels=FILE +out=FILE");
        model.load(parameters);

        input_file = $fopen(levels, "r");
        output_file = $fopen(out, "w");
        if (input_file == 0 || output_file == 0) $fatal(1, "cannot open %s or %s", levels, out);
        count = 0;
        while ($fscanf(input_file, "%g\n", vin) == 1) begin
            // the transistors are silent in a transient run, so the noise draw is zero
            q = model.flash(vin);
            code = model.code_of(q);
            $fdisplay(output_file, "%.9e %0d %.9e", vin, code, model.residue(vin, q, 0.0));
            count++;
        end
        if (!$feof(input_file)) $fatal(1, "%s: unreadable level after %0d", levels, count);
        $fclose(input_file);
        $fclose(output_file);
        $finish;
    end

endmodule
