`timescale 1ns / 1ps

module dauclockref_reset_tb;

    localparam real REF_HALF_NS = 31.25;   // 16 MHz

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       osc_clk = 1'b0;
    logic [5:0] code, result;
    logic       done, fail, ready;

    always #(REF_HALF_NS) clk_ref = ~clk_ref;
    always #250 osc_clk = ~osc_clk;

    dauclockref_trim dut (
        .clk_ref, .rst_n, .start, .osc_clk,
        .code, .result, .done, .fail, .ready
    );

    // UNKNOWN BITS
    // Outputs as one vector: code, result, done, fail, ready. A bit counts
    // once if it is x or z in any sample.
    logic [14:0] seen = '0;

    function automatic logic [14:0] unknown();
        logic [14:0] value;
        value = {code, result, done, fail, ready};
        for (int k = 0; k < 15; k++) unknown[k] = value[k] !== 1'b0 && value[k] !== 1'b1;
    endfunction

    function automatic int ones(input logic [14:0] value);
        ones = 0;
        for (int k = 0; k < 15; k++) ones += value[k];
    endfunction

    task automatic sample();
        seen |= unknown();
    endtask

    // The registers start unknown and stay so for a few cycles with the
    // reset released. The reset is then asserted between clock edges,
    // since it must act at once, and released on a falling edge.
    initial begin
        repeat (3) @(posedge clk_ref);
        #1;
        $display("unknown_before_reset %0d", ones(unknown()));

        #7 rst_n = 1'b0;
        #1 sample();
        repeat (4) begin
            @(posedge clk_ref);
            #1 sample();
        end

        @(negedge clk_ref) rst_n = 1'b1;
        repeat (16) begin
            @(posedge clk_ref);
            #1 sample();
        end

        $display("unknown code %0d", ones({9'b0, seen[14:9]}));
        $display("unknown result %0d", ones({9'b0, seen[8:3]}));
        $display("unknown done %0d", seen[2]);
        $display("unknown fail %0d", seen[1]);
        $display("unknown ready %0d", seen[0]);
        $display("summary unknown_outputs %0d", ones(seen));
        $finish;
    end

endmodule
