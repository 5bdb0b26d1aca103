`timescale 1ns / 1ps

module khn_tester_tb;

    localparam real PI = 3.14159265358979;

    logic clk = 1'b1;
    real hp = 0.0, lp = 0.0;
    real hp_amplitude, lp_amplitude;
    logic hp_gt_lp;
    int failures = 0;

    khn_tester tester (.clk(clk), .hp(hp), .lp(lp), .hp_gt_lp(hp_gt_lp));

    always begin
        hp = hp_amplitude * $sin(2.0 * PI * 1e6 * $realtime * 1e-9 + 0.3);
        lp = -lp_amplitude * $sin(2.0 * PI * 1e6 * $realtime * 1e-9 + 1.1);
        #0.1;
    end

    task automatic check(input real hp_level, input real lp_level, input logic expected);
        hp_amplitude = hp_level;
        lp_amplitude = lp_level;
        #2000 clk = 1'b0;
        #500 clk = 1'b1;
        #1;
        if (hp_gt_lp !== expected) begin
            failures++;
            $display("hp %g lp %g: hp_gt_lp %b, expected %b", hp_level, lp_level, hp_gt_lp, expected);
        end
    endtask

    initial begin
        // the threshold 1 - 0.6/108 = 0.99444 lies between these ratios
        check(1.0e-6, 1.0e-6, 1'b1);
        check(0.990e-6, 1.0e-6, 1'b0);
        check(0.997e-6, 1.0e-6, 1'b1);
        check(1.0e-6, 2.0e-6, 1'b0);
        check(2.0e-6, 1.0e-6, 1'b1);
        check(0.0, 0.0, 1'b0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
