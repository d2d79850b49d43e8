// Timed real-number model of the dauclockref clock macro.
`timescale 1ns / 1ps

module dauclockref_model #(
    parameter real SLOPE_NS = 2.35,        // half period per unit cell of Cs
    parameter real BEND_NS = 0.0,          // per unit squared: each added unit counts a little less
    parameter real INTERCEPT_NS = 87.8,    // half period the oscillator adds beyond the array
    parameter real C0_UNITS = 42.0,        // fixed part of the array
    parameter real LEAK_PER_UNIT = 0.0,    // relative stretch of a half period per off unit cell
    parameter real DUTY = 0.5,
    parameter real STARTUP_US = 17.0,      // supply or EN good to the first CLK edge
    parameter real VDD_MIN = 1.5,          // below this the bias is taken as lost
    parameter real TEMP_C = 27.0,
    parameter real VDD_FIT = 1.8,          // point at which slope and intercept were fitted
    parameter real TEMP_FIT = 27.0
) (
    input  real        VDD,
    input  logic       EN,
    input  logic [5:0] CODE,
    output logic       CLK
);

    // PARAMETERS
    // Variables, so that a bench can load a fitted set from a file or
    // change them between parts.
    real slope_ns;
    real bend_ns;
    real intercept_ns;
    real c0_units;
    real weight_units [0:5];               // bit k, nominally 2^k cells
    real leak_per_unit;
    real duty;
    real startup_us;
    real vdd_min;
    real temp_c;
    real temp_fit;
    real vdd_fit;
    real slope_tc1, slope_tc2, slope_kv;   // drift of the slope, per K, per K^2, per V
    real intercept_tc1, intercept_tc2, intercept_kv;

    initial begin
        slope_ns = SLOPE_NS;
        bend_ns = BEND_NS;
        intercept_ns = INTERCEPT_NS;
        c0_units = C0_UNITS;
        for (int k = 0; k < 6; k++) weight_units[k] = 2.0 ** k;
        leak_per_unit = LEAK_PER_UNIT;
        duty = DUTY;
        startup_us = STARTUP_US;
        vdd_min = VDD_MIN;
        temp_c = TEMP_C;
        temp_fit = TEMP_FIT;
        vdd_fit = VDD_FIT;
        slope_tc1 = 0.0;
        slope_tc2 = 0.0;
        slope_kv = 0.0;
        intercept_tc1 = 0.0;
        intercept_tc2 = 0.0;
        intercept_kv = 0.0;
    end

    // PERIOD LAW
    // With U = C0 + the sum of the on bits, in unit cells,
    // T/2 = (slope U + bend U^2) + intercept, the capacitance term and the
    // intercept each drifting with temperature and supply from the point
    // where they were fitted, and stretched by the leakage of every off bit.
    function automatic real units(input logic [5:0] code);
        units = c0_units;
        for (int k = 0; k < 6; k++)
            if (code[k]) units += weight_units[k];
    endfunction

    function automatic real off_units(input logic [5:0] code);
        off_units = 0.0;
        for (int k = 0; k < 6; k++)
            if (!code[k]) off_units += weight_units[k];
    endfunction

    // One loop for both sums, since Icarus spends most of a bench here.
    function automatic real half_period_ns(input logic [5:0] code, input real temp,
                                           input real vdd);
        real u, off, dt, dv, ramp, intercept;
        u = c0_units;
        off = 0.0;
        for (int k = 0; k < 6; k++)
            if (code[k]) u += weight_units[k];
            else off += weight_units[k];
        dt = temp - temp_fit;
        dv = vdd - vdd_fit;
        ramp = (slope_ns * u + bend_ns * u * u)
               * (1.0 + slope_tc1 * dt + slope_tc2 * dt * dt) * (1.0 + slope_kv * dv);
        intercept = intercept_ns
                    * (1.0 + intercept_tc1 * dt + intercept_tc2 * dt * dt) * (1.0 + intercept_kv * dv);
        half_period_ns = (ramp + intercept) * (1.0 + leak_per_unit * off);
    endfunction

    function automatic real freq_mhz(input logic [5:0] code);
        freq_mhz = 500.0 / half_period_ns(code, temp_c, VDD);
    endfunction

    // PARAMETER FILE
    // One "name value" pair a line; # starts a comment. An unknown name or
    // a line that does not parse stops the simulation.
    task automatic load(input string path);
        int file, count;
        string line, name;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dauclockref_model: cannot open %s", path);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "dauclockref_model: %s: cannot read \"%s\"", path, line);
            if (name == "slope_ns") slope_ns = value;
            else if (name == "bend_ns") bend_ns = value;
            else if (name == "intercept_ns") intercept_ns = value;
            else if (name == "c0_units") c0_units = value;
            else if (name == "weight0_units") weight_units[0] = value;
            else if (name == "weight1_units") weight_units[1] = value;
            else if (name == "weight2_units") weight_units[2] = value;
            else if (name == "weight3_units") weight_units[3] = value;
            else if (name == "weight4_units") weight_units[4] = value;
            else if (name == "weight5_units") weight_units[5] = value;
            else if (name == "leak_per_unit") leak_per_unit = value;
            else if (name == "duty") duty = value;
            else if (name == "startup_us") startup_us = value;
            else if (name == "vdd_min") vdd_min = value;
            else if (name == "temp_c") temp_c = value;
            else if (name == "temp_fit") temp_fit = value;
            else if (name == "vdd_fit") vdd_fit = value;
            else if (name == "slope_tc1") slope_tc1 = value;
            else if (name == "slope_tc2") slope_tc2 = value;
            else if (name == "slope_kv") slope_kv = value;
            else if (name == "intercept_tc1") intercept_tc1 = value;
            else if (name == "intercept_tc2") intercept_tc2 = value;
            else if (name == "intercept_kv") intercept_kv = value;
            else $fatal(1, "dauclockref_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        if ($value$plusargs("dauclockref_model=%s", path)) begin
            #0 load(path);
        end
    end

    // OSCILLATOR
    // The bias starts once the supply is up and EN is high, and CLK starts
    // low, with a whole high phase after the start-up delay. EN low stops
    // the clock once CLK is low, and a supply below vdd_min stops it at
    // once. Each half period takes the code and supply at its start.
    wire powered = VDD >= vdd_min;
    wire enabled = powered && EN === 1'b1;
    real half_ns;

    // A phase ends when its numbered tick comes back, or earlier when the
    // condition that holds it falls. Ticks are delayed assignments, since
    // a fork with disable leaks memory in Icarus at every phase; a tick
    // of a phase cut short comes back with an old number and is passed by.
    int phase = 0;
    int tick = 0;

    task automatic hold(input real delay_ns, input bit need_enable);
        phase++;
        tick <= #(delay_ns) phase;
        while (tick != phase && powered && (!need_enable || enabled))
            @(tick or powered or enabled);
    endtask

    initial CLK = 1'b0;

    always begin
        CLK = 1'b0;
        wait (enabled);
        hold(startup_us * 1000.0, 1'b1);

        while (enabled) begin
            half_ns = half_period_ns(CODE, temp_c, VDD);
            CLK = 1'b1;
            hold(2.0 * half_ns * duty, 1'b0);
            CLK = 1'b0;
            if (!enabled) break;

            half_ns = half_period_ns(CODE, temp_c, VDD);
            hold(2.0 * half_ns * (1.0 - duty), 1'b1);
        end
    end

endmodule
