`timescale 1ns / 1ps

module stage_model;

    localparam int COMPARATORS = 14;
    localparam int UNITS = COMPARATORS / 2;

    // parameters at the corner
    real threshold [1:COMPARATORS];  // ladder tap difference seen by each comparator (V)
    real comparator_offset [1:COMPARATORS];
    real vref;                       // vrefp - vrefn at the unit pins (V)
    real weight [1:UNITS];           // each unit's step less Vref/8, as a fraction of Vref/8
    real gain;                       // static closed-loop gain
    real cubic;                      // third-order coefficient of the residue (1/V^2, input-referred)
    real offset;                     // residue offset (V, at the output)
    real tau;                        // closed-loop time constant of the amplify phase (s)
    real amplify_time;               // from p2 rising to the hold instant (s)
    real noise;                      // sampled noise, input-referred rms (V)

    integer seed;

    // one "name value" line a parameter, in the order below
    task automatic load(input string path);
        integer file, j;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no parameter file %s", path);
        for (j = 1; j <= COMPARATORS; j++) begin
            threshold[j] = read(file, $sformatf("threshold%0d", j));
            comparator_offset[j] = read(file, $sformatf("comparator_offset%0d", j));
        end
        vref = read(file, "vref");
        for (j = 1; j <= UNITS; j++)
            weight[j] = read(file, $sformatf("weight%0d", j));
        gain = read(file, "gain");
        cubic = read(file, "cubic");
        offset = read(file, "offset");
        tau = read(file, "tau");
        amplify_time = read(file, "amplify_time");
        noise = read(file, "noise");
        $fclose(file);

        if (vref <= 0.0 || gain <= 0.0 || tau <= 0.0 || amplify_time <= 0.0 || noise < 0.0)
            $fatal(1, "%s: a parameter is out of its range", path);
    endtask

    function automatic real read(input integer file, input string expected);
        string name;
        real value;
        if ($fscanf(file, "%s %g\n", name, value) != 2 || name != expected)
            $fatal(1, "parameter file: expected %s", expected);
        read = value;
    endfunction

    // flash: comparator j is high when the input exceeds its threshold and offset
    function automatic logic [COMPARATORS-1:0] flash(input real vin);
        for (int j = 1; j <= COMPARATORS; j++)
            flash[j-1] = vin > threshold[j] + comparator_offset[j];
    endfunction

    // stage code D: comparators high less 7, as the pairwise DAC applies it for any pattern
    function automatic integer code_of(input logic [COMPARATORS-1:0] q);
        code_of = -7;
        for (int j = 0; j < COMPARATORS; j++)
            code_of = code_of + q[j];
    endfunction

    // unit k on comparators 7 + k and 8 - k: +1 when both are high, -1 when both are low, else 0
    function automatic integer unit_select(input logic [COMPARATORS-1:0] q, input integer k);
        unit_select = q[6 + k] + q[7 - k] - 1;
    endfunction

    // residue at the hold instant for an input, a flash pattern and a standard normal draw
    //   e    = vin + n - Vref / 8 sum_k d_k (1 + w_k)
    //   vres = (1 - exp(-t / tau)) (gain (e + cubic e^3) + offset)
    function automatic real residue(input real vin, input logic [COMPARATORS-1:0] q, input real draw);
        real error, settled, steps;
        steps = 0.0;
        for (int k = 1; k <= UNITS; k++)
            steps = steps + unit_select(q, k) * (1.0 + weight[k]);
        error = vin + noise * draw - steps * vref / 8.0;
        settled = 1.0 - $exp(-amplify_time / tau);
        residue = settled * (gain * (error + cubic * error * error * error) + offset);
    endfunction

    // standard normal draw from the module's seed (Box-Muller)
    function automatic real normal();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        normal = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

endmodule
