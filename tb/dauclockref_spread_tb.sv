`timescale 1ns / 1ps

module dauclockref_spread_tb;

    localparam real REF_HALF_NS = 31.25;   // 16 MHz
    localparam real REF_NS = 2.0 * REF_HALF_NS;
    localparam real TARGET_MHZ = 2.0;
    localparam int  SEARCH_CYCLES = 64000; // seven steps of 8,257 cycles and the qualification
    localparam logic [2:0] DECIDE = 3'd4;  // state of the search after each window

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

    // WINDOW COUNTS
    // The last count of each code, taken from the search as it decides.
    int counts [0:63];

    always @(dut.state)
        if (dut.state == DECIDE) counts[dut.code] = dut.edges;

    // PARTS
    // One part a line: name slope_ns bend_ns intercept_ns c0_units weight0_units
    // to weight5_units leak_per_unit. Blank lines and lines starting with
    // # are skipped, and any other line stops the bench.
    initial begin
        string path, line, name;
        int file, fields, number;
        real slope, bend, intercept, c0, leak, freq;
        real weight [0:5];
        bit finished;

        if (!$value$plusargs("parts=%s", path)) $fatal(1, "spread: no +parts=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "spread: cannot open %s", path);

        #1;
        cycles(4);
        @(negedge clk_ref) rst_n = 1'b1;

        number = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f", name, slope, bend, intercept,
                             c0, weight[0], weight[1], weight[2], weight[3], weight[4], weight[5], leak);
            if (fields != 12) $fatal(1, "spread: %s: cannot read \"%s\"", path, line);
            number++;

            // The clock stops between parts, and EN rises with start.
            en = 1'b0;
            cycles(40);
            model.slope_ns = slope;
            model.bend_ns = bend;
            model.intercept_ns = intercept;
            model.c0_units = c0;
            for (int k = 0; k < 6; k++) model.weight_units[k] = weight[k];
            model.leak_per_unit = leak;
            for (int c = 0; c < 64; c++) counts[c] = 0;

            @(negedge clk_ref);
            start = 1'b1;
            en = 1'b1;
            @(negedge clk_ref) start = 1'b0;
            fork : running
                wait (done || fail);
                #(SEARCH_CYCLES * REF_NS);
            join_any
            disable running;
            finished = done || fail;

            freq = model.freq_mhz(result);
            $display("part %s code %0d count %0d freq_mhz %.4f error_pct %.3f done %0d fail %0d",
                     name, result, counts[result], freq, 100.0 * (freq / TARGET_MHZ - 1.0),
                     finished && done === 1'b1, !finished || fail !== 1'b0);
        end
        $fclose(file);
        if (number == 0) $fatal(1, "spread: no parts in %s", path);
        $finish;
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

endmodule
