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
    localparam int P = 0;
    localparam int N = 1;

    // Differential input, set by the bench; vcm_in is the input common mode
    real vinp = 0.6;
    real vinn = 0.6;
    real vcm_in = 0.6;

    // Block-run parameters, nominal values until a file is read
    real vref = 1.2;
    real pad_units = 0;
    real gain[2] = '{0.913, 0.913};               // top-plate volts per input volt, P and N
    real cpar[2] = '{39.0, 39.0};                 // top-plate capacitance beyond the units, trim arrays included, in units
    real vcm[2] = '{0.935, 0.935};                // top plates at the first evaluation, input at vcm_in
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

    glosar_sar sar (.*);

    // Units of each switched plate, drawn once: index 0 is the LSB unit, 1 to 8 are H1 to H8, 9 to 16 are L1 to L8
    real units[2][SWITCHED];
    real fixed[2];             // dummy and padding units, never switched

    // Sampled state of each side
    real sample[2];
    real vin_held[2];
    real sample_time;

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
        for (int index = 0; index < SWITCHED; index++)
            for (int side = P; side <= N; side++)
                units[side][index] = drawn_units(nominal_units(index));
        for (int side = P; side <= N; side++)
            fixed[side] = drawn_units(1 + $rtoi(pad_units));
    endtask

    // Read "name value" lines; every name must be known
    task automatic read_parameters(input string path);
        integer file, count;
        reg [8*32-1:0] name;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2)
                set_parameter(name, value);
            else if (count > 0)
                $fatal(1, "model: unreadable line after %0s in %s", name, path);
        end
        $fclose(file);
    endtask

    task automatic set_parameter(input reg [8*32-1:0] name, input real value);
        if      (name == "vref")           vref = value;
        else if (name == "vcm_in")         vcm_in = value;
        else if (name == "pad_units")      pad_units = value;
        else if (name == "gain_p")         gain[P] = value;
        else if (name == "gain_n")         gain[N] = value;
        else if (name == "cpar_p")         cpar[P] = value;
        else if (name == "cpar_n")         cpar[N] = value;
        else if (name == "vcm_p")          vcm[P] = value;
        else if (name == "vcm_n")          vcm[N] = value;
        else if (name == "unit_f")         unit_f = value;
        else if (name == "sigma_unit")     sigma_unit = value;
        else if (name == "offset_v")       offset_v = value;
        else if (name == "noise_v")        noise_v = value;
        else if (name == "delay_1mv_ns")   delay_1mv_ns = value;
        else if (name == "delay_tau_ns")   delay_tau_ns = value;
        else if (name == "droop_v")        droop_v = value;
        else if (name == "droop_time_ns")  droop_time_ns = value;
        else if (name == "droop_across_v") droop_across_v = value;
        else if (name == "temperature_c")  temperature_c = value;
        else if (name == "ktc")            ktc_on = $rtoi(value);
        else if (name == "seed")           seed = $rtoi(value);
        else                               $fatal(1, "model: unknown parameter %0s", name);
    endtask

    initial begin
        string path;
        if ($value$plusargs("model_params=%s", path))
            read_parameters(path);
        draw_units();
    end

    // Total capacitance of a side in units
    function automatic real total(int side);
        real sum = fixed[side] + cpar[side];
        for (int index = 0; index < SWITCHED; index++)
            sum += units[side][index];
        total = sum;
    endfunction

    // Units that a side has switched since the first evaluation, signed: a plate raised to vref counts +1
    function automatic real switched(int side);
        logic [16:0] state;
        real sum = 0.0;
        state = (side == P) ? dp : dn;
        for (int index = 0; index < SWITCHED; index++)
            sum += units[side][index] * (real'(state[index]) - real'(FIRST[index]));
        switched = sum;
    endfunction

    // Sample, with kT/C on each side's total capacitance
    always @(negedge trk) begin
        real ktc[2];
        for (int side = P; side <= N; side++)
            ktc[side] = ktc_on ? $sqrt(BOLTZMANN * (temperature_c + 273.15) / (total(side) * unit_f)) : 0.0;
        vin_held[P] = vinp;
        vin_held[N] = vinn;
        for (int side = P; side <= N; side++)
            sample[side] = vin_held[side] + ktc[side] * gaussian();
        sample_time = $realtime;
    end

    // Top plate of a side: the sampled input through the side's gain, the charge that the switched
    // plates move onto the total capacitance, and droop towards the input in proportion to the
    // voltage across the open switch
    function automatic real top(int side);
        real plate;
        plate = vcm[side] + gain[side] * (sample[side] - vcm_in) + vref * switched(side) / total(side);
        top = plate - droop_v * ($realtime - sample_time) / droop_time_ns * (plate - vin_held[side]) / droop_across_v;
    endfunction

    // Comparator: offset, noise and a decision time that grows as the log of the input falls
    // A decision later than the next clkb rising edge leaves the previous one in the SR latch.
    always @(posedge cmpclk) begin
        real input_v, delay_ns;
        input_v = top(P) - top(N) - offset_v + noise_v * gaussian();
        delay_ns = delay_1mv_ns + delay_tau_ns * $ln(1.0e-3 / ((input_v == 0.0) ? 1.0e-18 : $abs(input_v)));
        if (delay_ns < 0.0)
            delay_ns = 0.0;
        cmp <= #(delay_ns) (input_v > 0.0);
    end

    // Input-referred LSB and the code that an ideal converter with this LSB gives
    function automatic real lsb_v();
        lsb_v = vref * (1.0 / total(P) + 1.0 / total(N)) / (gain[P] + gain[N]);
    endfunction

    function automatic int ideal_code(real vdiff);
        real position;
        position = $floor(vdiff / lsb_v()) + 512.0;
        ideal_code = position < 0.0 ? 0 : position > 1023.0 ? 1023 : $rtoi(position);
    endfunction

endmodule
