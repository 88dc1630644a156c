// glosar real-number model
`timescale 1ns/1ps

module glosar_model (
    input  wire       clkb,
    input  wire       clks,
    input  wire       rst_n,
    output wire       trk,
    output wire       cmpclk,
    output wire [9:0] dout,
    output wire       dvalid
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  SWITCHED = 17;
    localparam logic [16:0] FIRST = 17'h001FF;

    // Differential input, set by the bench; vcm_in is the input common mode
    real vinp = 0.6;
    real vinn = 0.6;
    real vcm_in = 0.6;

    // Block-run parameters, nominal values until a file is read
    real vref = 1.2;
    real pad_units = 15;
    real gain_p = 0.913, gain_n = 0.913;          // top-plate volts per input volt, each side
    real cpar_p = 24.0, cpar_n = 24.0;            // top-plate capacitance beyond the units, in units
    real vcm_p = 0.935, vcm_n = 0.935;            // top plates at the first evaluation, input at vcm_in
    real unit_f = 2.9e-15;                        // unit capacitance
    real sigma_unit = 0.0;                        // unit mismatch, relative
    real offset_v = 0.0;                          // comparator offset, referred to its input
    real noise_v = 0.0;                           // comparator input noise, rms
    real delay_1mv_ns = 2.0;                      // decision time at 1 mV
    real delay_tau_ns = 0.3;                      // regeneration time constant
    real droop_v = 0.0;                           // hold droop over droop_time_ns with droop_across_v across the switch
    real droop_time_ns = 1500.0;
    real droop_across_v = 1.2;
    real temperature_c = 27.0;
    integer ktc_on = 0;
    integer seed = 1;

    wire        drive;
    wire [16:0] dp, dn;
    reg         cmp = 1'b0;

    glosar_sar sar (
        .clkb(clkb),
        .clks(clks),
        .rst_n(rst_n),
        .cmp(cmp),
        .trk(trk),
        .cmpclk(cmpclk),
        .drive(drive),
        .dp(dp),
        .dn(dn),
        .dout(dout),
        .dvalid(dvalid)
    );

    // Units of each switched plate, drawn once: index 0 is the LSB unit, 1 to 8 are H1 to H8, 9 to 16 are L1 to L8
    real units_p[SWITCHED];
    real units_n[SWITCHED];
    real fixed_p, fixed_n;     // dummy and padding units, never switched

    // Sampled state of each side
    real sample_p, sample_n;
    real sample_time;
    real vin_held_p, vin_held_n;

    // Gaussian numbers from the fixed seed (Box-Muller on $random)
    function automatic real uniform();
        uniform = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        gaussian = $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    function automatic int nominal_units(int index);
        if (index == 0)
            nominal_units = 1;
        else if (index <= 8)
            nominal_units = 1 << (index - 1);
        else
            nominal_units = 1 << (index - 9);
    endfunction

    function automatic real drawn_units(int count);
        real total = 0.0;
        for (int unit = 0; unit < count; unit++)
            total += 1.0 + sigma_unit * gaussian();
        drawn_units = total;
    endfunction

    task automatic draw_units();
        for (int index = 0; index < SWITCHED; index++) begin
            units_p[index] = drawn_units(nominal_units(index));
            units_n[index] = drawn_units(nominal_units(index));
        end
        fixed_p = drawn_units(1 + $rtoi(pad_units));
        fixed_n = drawn_units(1 + $rtoi(pad_units));
    endtask

    // Read "name value" lines; every name must be known
    task automatic read_parameters(input string path);
        integer file, count;
        string name;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2)
                set_parameter(name, value);
            else if (count > 0)
                $fatal(1, "model: unreadable line after %s in %s", name, path);
        end
        $fclose(file);
    endtask

    task automatic set_parameter(input string name, input real value);
        case (name)
            "vref":            vref = value;
            "vcm_in":          vcm_in = value;
            "pad_units":       pad_units = value;
            "gain_p":          gain_p = value;
            "gain_n":          gain_n = value;
            "cpar_p":          cpar_p = value;
            "cpar_n":          cpar_n = value;
            "vcm_p":           vcm_p = value;
            "vcm_n":           vcm_n = value;
            "unit_f":          unit_f = value;
            "sigma_unit":      sigma_unit = value;
            "offset_v":        offset_v = value;
            "noise_v":         noise_v = value;
            "delay_1mv_ns":    delay_1mv_ns = value;
            "delay_tau_ns":    delay_tau_ns = value;
            "droop_v":         droop_v = value;
            "droop_time_ns":   droop_time_ns = value;
            "droop_across_v":  droop_across_v = value;
            "temperature_c":   temperature_c = value;
            "ktc":             ktc_on = $rtoi(value);
            "seed":            seed = $rtoi(value);
            default:           $fatal(1, "model: unknown parameter %s", name);
        endcase
    endtask

    initial begin
        string path;
        if ($value$plusargs("model_params=%s", path))
            read_parameters(path);
        draw_units();
    end

    // Total capacitance of each side in units
    function automatic real total_p();
        real total = fixed_p + cpar_p;
        for (int index = 0; index < SWITCHED; index++)
            total += units_p[index];
        total_p = total;
    endfunction

    function automatic real total_n();
        real total = fixed_n + cpar_n;
        for (int index = 0; index < SWITCHED; index++)
            total += units_n[index];
        total_n = total;
    endfunction

    // Units switched since the first evaluation, signed: a plate raised to vref counts +1
    function automatic real switched_p();
        real total = 0.0;
        for (int index = 0; index < SWITCHED; index++)
            total += units_p[index] * (real'(dp[index]) - real'(FIRST[index]));
        switched_p = total;
    endfunction

    function automatic real switched_n();
        real total = 0.0;
        for (int index = 0; index < SWITCHED; index++)
            total += units_n[index] * (real'(dn[index]) - real'(FIRST[index]));
        switched_n = total;
    endfunction

    // Sample, with kT/C on each side's total capacitance
    always @(negedge trk) begin
        real ktc_p, ktc_n;
        ktc_p = ktc_on ? $sqrt(BOLTZMANN * (temperature_c + 273.15) / (total_p() * unit_f)) : 0.0;
        ktc_n = ktc_on ? $sqrt(BOLTZMANN * (temperature_c + 273.15) / (total_n() * unit_f)) : 0.0;
        vin_held_p = vinp;
        vin_held_n = vinn;
        sample_p = vinp + ktc_p * gaussian();
        sample_n = vinn + ktc_n * gaussian();
        sample_time = $realtime;
    end

    // Top plates: the sampled input through each side's gain, the charge that the switched plates
    // move onto the total capacitance, and droop towards the input in proportion to the voltage
    // across the open switch
    function automatic real top_p();
        real top;
        top = vcm_p + gain_p * (sample_p - vcm_in) + vref * switched_p() / total_p();
        top_p = top - droop_v * ($realtime - sample_time) / droop_time_ns * (top - vin_held_p) / droop_across_v;
    endfunction

    function automatic real top_n();
        real top;
        top = vcm_n + gain_n * (sample_n - vcm_in) + vref * switched_n() / total_n();
        top_n = top - droop_v * ($realtime - sample_time) / droop_time_ns * (top - vin_held_n) / droop_across_v;
    endfunction

    // Comparator: offset, noise and a decision time that grows as the log of the input falls
    // A decision later than the next clkb rising edge leaves the previous one in the SR latch.
    always @(posedge cmpclk) begin
        real input_v, delay_ns;
        input_v = top_p() - top_n() - offset_v + noise_v * gaussian();
        delay_ns = delay_1mv_ns + delay_tau_ns * $ln(1.0e-3 / ((input_v == 0.0) ? 1.0e-18 : $abs(input_v)));
        if (delay_ns < 0.0)
            delay_ns = 0.0;
        cmp <= #(delay_ns) (input_v > 0.0);
    end

    // Input-referred LSB and the code that an ideal converter with this LSB gives
    function automatic real lsb_v();
        lsb_v = vref * (1.0 / total_p() + 1.0 / total_n()) / (gain_p + gain_n);
    endfunction

    function automatic int ideal_code(real vdiff);
        real position;
        position = $floor(vdiff / lsb_v()) + 512.0;
        ideal_code = position < 0.0 ? 0 : position > 1023.0 ? 1023 : $rtoi(position);
    endfunction

endmodule
