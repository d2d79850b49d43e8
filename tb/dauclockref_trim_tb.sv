`timescale 1ns / 1ps

module dauclockref_trim_tb;

    localparam real REF_HALF_NS = 31.25;   // 16 MHz
    localparam real REF_NS = 2.0 * REF_HALF_NS;
    localparam real TARGET_MHZ = 2.0;
    localparam real COUNT_MHZ = TARGET_MHZ / 1024.0;   // one count of the 512 us window
    localparam int  SEARCH_CYCLES = 64000; // seven steps of 8,257 cycles and the qualification
    localparam int  TIMEOUT_CYCLES = 1024;
    localparam int  SETTLE_CYCLES = 64;
    localparam int  WINDOW_CYCLES = 8192;
    localparam int  STEP_CYCLES = SETTLE_CYCLES + WINDOW_CYCLES + 1;

    // A measured count is the true one plus or minus one edge, so two
    // codes whose errors differ by less than two counts can swap places.
    // A result within that band of the law's best code is taken as a tie
    // and passes. The code cases below keep at least 2.5 counts between
    // the best code and its neighbours, so none of them relies on it.
    localparam real TIE_MHZ = 2.0 * COUNT_MHZ;

    // BENCH SIGNALS
    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       en = 1'b0;
    real        vdd = 1.8;
    logic       osc_clk;
    logic [5:0] code, result;
    logic       done, fail, ready;

    always #(REF_HALF_NS) clk_ref = ~clk_ref;

    dauclockref_model model (.VDD(vdd), .EN(en), .CODE(code), .CLK(osc_clk));

    dauclockref_trim dut (
        .clk_ref, .rst_n, .start, .osc_clk,
        .code, .result, .done, .fail, .ready
    );

    // RESULTS
    int checks = 0;
    int failures = 0;
    logic [63:0] covered = '0;

    task automatic report(input string name, input bit passed, input string seen);
        checks++;
        if (passed) begin
            $display("check %s pass", name);
        end else begin
            failures++;
            $display("check %s FAIL %s", name, seen);
        end
    endtask

    // READY WATCH
    // Counts READY falling while a search runs, after it was high.
    bit searching = 0;
    int ready_drops = 0;

    always @(negedge ready)
        if (searching) ready_drops++;

    // PARTS
    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Bit k of the array gets 2^k units with a mismatch of up to
    // mismatch_pct, in a fixed pattern of signs.
    task automatic set_weights(input real mismatch_pct, input int pattern);
        for (int k = 0; k < 6; k++)
            model.weight_units[k] = (2.0 ** k)
                * (1.0 + mismatch_pct / 100.0 * ((((pattern >> k) & 1) != 0) ? 1.0 : -1.0));
    endtask

    // Makes code k run at target_mhz: the half period is slope
    // (units + n0 - c0) with n0 units of fixed capacitance in all, so the
    // intercept is slope (n0 - c0), and leakage stretches it as the model
    // does.
    task automatic set_part(input real n0, input real c0, input real leak, input int k,
                            input real target_mhz);
        real units;
        model.c0_units = c0;
        model.leak_per_unit = leak;
        units = model.units(6'(k)) - c0 + n0;
        model.slope_ns = 500.0 / target_mhz / (units * (1.0 + leak * model.off_units(6'(k))));
        model.intercept_ns = model.slope_ns * (n0 - c0);
    endtask

    function automatic int best_code();
        real error, best_error;
        best_code = 0;
        best_error = magnitude(model.freq_mhz(6'd0) - TARGET_MHZ);
        for (int c = 1; c < 64; c++) begin
            error = magnitude(model.freq_mhz(6'(c)) - TARGET_MHZ);
            if (error < best_error) begin
                best_code = c;
                best_error = error;
            end
        end
    endfunction

    // Smallest error of the two codes beside the best one, less the best
    // code's own error, in counts.
    function automatic real best_margin_counts(input int best);
        real best_error, margin;
        best_error = magnitude(model.freq_mhz(6'(best)) - TARGET_MHZ);
        margin = 1.0e9;
        if (best > 0)
            margin = magnitude(model.freq_mhz(6'(best - 1)) - TARGET_MHZ) - best_error;
        if (best < 63 && magnitude(model.freq_mhz(6'(best + 1)) - TARGET_MHZ) - best_error < margin)
            margin = magnitude(model.freq_mhz(6'(best + 1)) - TARGET_MHZ) - best_error;
        return margin / COUNT_MHZ;
    endfunction

    function automatic bit accepted(input int chosen, input int best);
        return magnitude(model.freq_mhz(6'(chosen)) - TARGET_MHZ)
               <= magnitude(model.freq_mhz(6'(best)) - TARGET_MHZ) + TIE_MHZ;
    endfunction

    // SEQUENCES
    task automatic cycles(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    task automatic stop_clock();
        en = 1'b0;
        fork : stopping
            wait (!ready);
            cycles(200);
        join_any
        disable stopping;
    endtask

    task automatic wait_ready(output bit qualified);
        fork : qualifying
            wait (ready);
            cycles(3000);
        join_any
        disable qualifying;
        qualified = ready;
    endtask

    // With enable set, EN rises on the same edge as start.
    task automatic pulse_start(input bit enable);
        @(negedge clk_ref);
        start = 1'b1;
        if (enable) en = 1'b1;
        @(negedge clk_ref) start = 1'b0;
    endtask

    // Starts a search and waits for done or fail, at most a bound of
    // cycles. Returns the number of cycles taken, or -1.
    task automatic search(output int taken, input bit enable = 1'b0);
        realtime started;
        ready_drops = 0;
        pulse_start(enable);
        started = $realtime;
        searching = 1;
        fork : running
            wait (done || fail);
            #(SEARCH_CYCLES * REF_NS);
        join_any
        disable running;
        searching = 0;
        taken = (done || fail) ? $rtoi(($realtime - started) / REF_NS + 0.5) : -1;
    endtask

    // A new part. EN rises with start, or 30 us ahead of it, so that the
    // clock may already be qualified at the last search's code.
    task automatic new_part(input real n0, input real c0, input real leak, input int k,
                            input real target_mhz, input bit with_start);
        stop_clock();
        set_part(n0, c0, leak, k, target_mhz);
        if (!with_start) begin
            en = 1'b1;
            cycles(480);
        end
    endtask

    function automatic string outputs();
        return $sformatf("code %0d result %0d done %b fail %b ready %b", code, result, done,
                         fail, ready);
    endfunction

    // A good part: done with the law's nearest code, on code too, fail low
    // and READY high through the search.
    task automatic check_good(input string name, input bit enable);
        int best, taken;
        best = best_code();
        search(taken, enable);
        report(name, taken > 0 && done === 1'b1 && fail === 1'b0 && accepted(result, best)
                     && code === result && ready_drops == 0,
               $sformatf("expected done with code %0d (f %.4f MHz, %.4f MHz at code 32), saw %s after %0d cycles, READY fell %0d times",
                         best, model.freq_mhz(6'(best)), model.freq_mhz(6'd32), outputs(), taken,
                         ready_drops));
        if (taken > 0 && done === 1'b1 && result == best) covered[best] = 1'b1;
    endtask

    // A part outside the range: fail, done low.
    task automatic check_outside(input string name);
        int taken;
        search(taken, 1'b0);
        report(name, taken > 0 && fail === 1'b1 && done === 1'b0,
               $sformatf("expected fail (f %.4f MHz at code 0, %.4f MHz at code 63), saw %s after %0d cycles",
                         model.freq_mhz(6'd0), model.freq_mhz(6'd63), outputs(), taken));
    endtask

    // Fail by the qualification timeout, exactly 1,024 cycles after start.
    task automatic check_timeout(input string name);
        int taken;
        search(taken);
        report(name, fail === 1'b1 && done === 1'b0 && taken >= TIMEOUT_CYCLES
                     && taken <= TIMEOUT_CYCLES + 4,
               $sformatf("expected fail after %0d cycles, saw %s after %0d cycles",
                         TIMEOUT_CYCLES, outputs(), taken));
    endtask

    // FIXED CAPACITANCE
    // Code cases keep code 32 within the qualification range, 1.53 to
    // 2.45 MHz, since the search qualifies the clock there. A part at the
    // ends of the range needs a large n0 for that.
    function automatic real part_n0(input int k);
        real n0, floor_n0;
        n0 = 76.0 + 12.0 * (k % 4);
        floor_n0 = k < 32 ? (24.5 - k) / 0.235 : (k - 39.2) / 0.225;
        return n0 > floor_n0 + 4.0 ? n0 : floor_n0 + 4.0;
    endfunction

    // READY CASES
    // Qualification needs 17 edges. READY must not rise before the 17th
    // and should rise soon after it.
    task automatic ready_cases();
        bit qualified;
        int edges, edges_at_ready;
        realtime stopped, fall_ns;

        stop_clock();
        set_weights(0.0, 0);
        set_part(90.0, 44.0, 0.0, 20, TARGET_MHZ);
        edges = 0;
        edges_at_ready = -1;
        en = 1'b1;
        fork : counting
            forever @(posedge osc_clk) edges++;
            begin
                wait_ready(qualified);
                edges_at_ready = edges;
            end
        join_any
        disable counting;
        report("ready_low_before", edges_at_ready >= 17 || edges_at_ready < 0,
               $sformatf("READY high after %0d CLK edges, before the 17th", edges_at_ready));
        report("ready_high_after", qualified && edges_at_ready >= 17 && edges_at_ready <= 18,
               $sformatf("READY %b after %0d CLK edges, expected high at the 17th or 18th",
                         ready, edges_at_ready));

        @(posedge osc_clk);
        stopped = $realtime;
        en = 1'b0;
        fork : falling
            wait (!ready);
            #(5000.0);
        join_any
        disable falling;
        fall_ns = $realtime - stopped;
        report("ready_low_stopped",
               ready === 1'b0 && fall_ns > 12.0 * REF_NS && fall_ns <= 17.0 * REF_NS,
               $sformatf("READY %b %.0f ns after the last CLK edge, expected low %.0f to %.0f ns after it",
                         ready, fall_ns, 12.0 * REF_NS, 17.0 * REF_NS));
    endtask

    // CODE CASES
    // Code k is set a quarter of a step off 2 MHz, on alternating sides,
    // with n0, C0, mismatch and leakage varied from case to case. Even
    // codes raise EN with start.
    task automatic code_case(input int k);
        int best;
        real n0, offset;
        string name;

        n0 = part_n0(k);
        set_weights(k % 3 == 0 ? 0.0 : 0.3, k * 7);
        offset = (k == 63 || (k % 2 == 1 && k != 0) ? -0.25 : 0.25) / (n0 + k);
        new_part(n0, 40.0 + 4.0 * (k % 3), (k % 5 == 0) ? 2.0e-5 : 0.0, k,
                 TARGET_MHZ * (1.0 + offset), k % 2 == 0);
        best = best_code();
        name = $sformatf("code_%02d", k);
        if (best != k || best_margin_counts(best) < 2.5)
            report(name, 0, $sformatf("part for code %0d has best code %0d with a margin of %.2f counts",
                                      k, best, best_margin_counts(best)));
        else
            check_good(name, k % 2 == 0);
    endtask

    // ENDS OF THE RANGE
    // Six counts inside an end must trim, twelve outside must fail.
    task automatic range_cases(input bit high);
        int k;
        real sign;
        k = high ? 63 : 0;
        sign = high ? 1.0 : -1.0;
        set_weights(0.2, 5);
        new_part(110.0, 44.0, 0.0, k, TARGET_MHZ * (1.0 + sign * 6.0 / 1024.0), 1'b0);
        check_good(high ? "range_high_inside" : "range_low_inside", 1'b0);
        new_part(110.0, 44.0, 0.0, k, TARGET_MHZ * (1.0 + sign * 12.0 / 1024.0), 1'b0);
        check_outside(high ? "range_high_outside" : "range_low_outside");
    endtask

    // STUCK OSCILLATOR
    task automatic stuck_cases();
        set_weights(0.0, 0);
        stop_clock();
        set_part(90.0, 44.0, 0.0, 30, TARGET_MHZ);
        check_timeout("stuck_en_low");

        en = 1'b1;
        vdd = 0.0;
        cycles(100);
        check_timeout("stuck_vdd_low");
        vdd = 1.8;
    endtask

    // CLOCK LOST
    // EN falls about a third of the way into the third window, which then
    // counts under 512 edges.
    task automatic clock_lost_case();
        int taken;
        set_weights(0.0, 0);
        new_part(90.0, 44.0, 0.0, 40, TARGET_MHZ, 1'b0);
        fork
            search(taken);
            begin
                cycles(2 * 8256 + 3000);
                en = 1'b0;
            end
        join
        report("clock_lost", taken > 0 && fail === 1'b1 && done === 1'b0,
               $sformatf("expected fail, saw %s after %0d cycles", outputs(), taken));
    endtask

    // READY LOST
    // The part's best code is 26, at 2.000 MHz, and the last window
    // measures it against code 25 or 27, both within the 9-count limit.
    // EN falls at a given point of a step's settle or count, and rises
    // again after low_us if that is not 0. The search starts 2 cycles
    // after the fork, and step s settles from cycle 2 + s * 8,257. A stop
    // late in a window still counts above 512, and a short one can leave
    // every decision as it was, so only READY shows them. The search must
    // fail with code and result 0 within 32 cycles of EN falling, well
    // before the window closes.
    task automatic ready_lost_case(input string name, input int step, input bit in_count,
                                   input real fraction, input real low_us);
        int taken, best, at, stopped_step;
        bit running;
        real delay;
        realtime stopped, ended;

        set_weights(0.0, 0);
        new_part(110.0, 44.0, 0.0, 26, TARGET_MHZ, 1'b0);
        best = best_code();
        if (best != 26) begin
            report(name, 0, $sformatf("part for code 26 has best code %0d", best));
            return;
        end

        at = 2 + step * STEP_CYCLES
             + (in_count ? SETTLE_CYCLES + $rtoi(fraction * WINDOW_CYCLES)
                         : $rtoi(fraction * SETTLE_CYCLES));
        ended = 0;
        fork
            search(taken);
            begin
                cycles(at);
                running = !done && !fail;
                stopped_step = dut.step;
                stopped = $realtime;
                en = 1'b0;
                if (low_us > 0.0) #(low_us * 1000.0) en = 1'b1;
            end
            begin
                wait (searching);
                wait (done || fail || !searching);
                ended = $realtime;
            end
        join
        delay = (ended - stopped) / REF_NS;

        report(name, running && stopped_step == step && taken > 0 && fail === 1'b1
                     && done === 1'b0 && code === 6'd0 && result === 6'd0 && delay > 0.0
                     && delay <= 32.0,
               $sformatf("EN fell in step %0d, %0s at %.2f, search running %b; expected fail within 32 cycles, saw %s %.1f cycles after EN fell",
                         stopped_step, in_count ? "count" : "settle", fraction, running,
                         outputs(), delay));
    endtask

    task automatic ready_lost_cases();
        ready_lost_case("ready_lost_last_count", 6, 1'b1, 0.70, 0.0);
        ready_lost_case("ready_lost_last_count_late", 6, 1'b1, 0.95, 0.0);
        ready_lost_case("ready_lost_second_settle", 1, 1'b0, 0.10, 0.0);
        ready_lost_case("ready_lost_second_count", 1, 1'b1, 0.70, 0.0);
        ready_lost_case("ready_lost_restart", 0, 1'b1, 0.50, 1.0);
    endtask

    // EN WITH START
    // The longest start-up, for a part whose best code is 33, which reads
    // as 31 if the first window opens before the clock runs.
    task automatic enable_case();
        set_weights(0.0, 0);
        model.startup_us = 46.0;
        new_part(84.0, 44.0, 0.0, 33, TARGET_MHZ * (1.0 + 0.2 / 117.0), 1'b1);
        check_good("en_with_start", 1'b1);
        model.startup_us = 17.0;
    endtask

    // RESET DURING A SEARCH
    task automatic reset_cases();
        bit qualified;
        set_weights(0.0, 0);
        new_part(96.0, 44.0, 0.0, 45, TARGET_MHZ, 1'b0);
        pulse_start(1'b0);
        cycles(3 * 8256);
        #17;
        rst_n = 1'b0;
        #1;
        report("reset_outputs", code === 6'd32 && result === 6'd0 && done === 1'b0
                                && fail === 1'b0 && ready === 1'b0,
               $sformatf("expected code 32 result 0 done 0 fail 0 ready 0, saw %s", outputs()));
        cycles(5);
        @(negedge clk_ref) rst_n = 1'b1;
        wait_ready(qualified);
        check_good("reset_then_search", 1'b0);
    endtask

    // GROUPS
    // Each group runs a quarter of the code cases and some of the others,
    // so that the bench can run as four short simulations. Without
    // +group=N all four run in turn.
    task automatic run_group(input int group);
        logic [63:0] wanted;
        case (group)
            0: ready_cases();
            1: stuck_cases();
            2: begin
                clock_lost_case();
                ready_lost_cases();
            end
            3: enable_case();
        endcase

        wanted = '0;
        for (int k = group; k < 64; k += 4) begin
            code_case(k);
            wanted[k] = 1'b1;
        end

        case (group)
            0: range_cases(1'b0);
            1: range_cases(1'b1);
            3: reset_cases();
        endcase

        report($sformatf("codes_best_%0d", group), (covered & wanted) == wanted,
               $sformatf("codes never found as the best: %b", wanted & ~covered));
    endtask

    initial begin
        int group;

        #1;
        rst_n = 1'b0;
        cycles(4);
        @(negedge clk_ref) rst_n = 1'b1;
        cycles(4);

        if ($value$plusargs("group=%d", group)) begin
            if (group < 0 || group > 3) $fatal(1, "group %0d is not 0 to 3", group);
            run_group(group);
        end else begin
            for (group = 0; group < 4; group++) run_group(group);
        end

        $display("summary checks %0d failures %0d", checks, failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(400.0e6);
        $display("watchdog: bench stopped at %0t", $time);
        $finish;
    end

endmodule
