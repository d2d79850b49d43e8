// Every code of the real-number model in turn, one settled period each.
`timescale 1ns / 1ps

module model_codes;

    real vdd;
    logic en;
    logic [5:0] code;
    logic clk;

    dauclockref_model dut (.VDD(vdd), .EN(en), .CODE(code), .CLK(clk));

    realtime rise;
    real period_ns;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_codes: no +vdd=");
        en = 1'b0;
        code = 6'd0;
        #100 en = 1'b1;

        // The model's period follows the code from the next half period on,
        // so the third rise after a change starts a clean period.
        for (int next = 0; next < 64; next++) begin
            code = next[5:0];
            repeat (3) @(posedge clk);
            rise = $realtime;
            @(posedge clk);
            period_ns = $realtime - rise;
            $display("code %0d freq_mhz %.9f", next, 1000.0 / period_ns);
        end
        $display("done");
        $finish;
    end

endmodule
