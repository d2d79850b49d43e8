// The real-number model's frequency at one code over temperature and supply.
`timescale 1ns / 1ps

module model_grid;

    real vdd = 1.8;
    logic en = 1'b0;
    logic [5:0] code;
    logic clk;
    int trim;

    dauclockref_model dut (.VDD(vdd), .EN(en), .CODE(code), .CLK(clk));

    initial begin
        if (!$value$plusargs("code=%d", trim)) $fatal(1, "model_grid: no +code=");
        code = trim[5:0];
        #1;
        for (int temp = -40; temp <= 85; temp += 5)
            for (int step = 0; step <= 12; step++)
                $display("grid %0d %.2f %.9f", temp, 1.62 + 0.03 * step,
                         500.0 / dut.half_period_ns(code, temp, 1.62 + 0.03 * step));
        $display("done");
        $finish;
    end

endmodule
