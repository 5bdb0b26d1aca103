`timescale 1ns / 1ps

module khn_tester (
    input  logic clk,
    input  real  hp,
    input  real  lp,
    output logic hp_gt_lp
);

    // the search keeps a bit while |HP| > TRIM_RATIO |LP|, which centres its last half step at the reset code
    localparam real TRIM_RATIO = 1.0 - 0.6 / (54.0 + 54.0);
    // one sample on each of the model's 10 ns steps
    localparam real SAMPLE = 10.0;

    real hp_sum = 0.0;
    real lp_sum = 0.0;

    initial hp_gt_lp = 1'b0;

    // window opens on the falling clock
    always @(negedge clk) begin
        hp_sum = 0.0;
        lp_sum = 0.0;
    end

    // rectify and sum while the clock is low, so the decision is ready at the rising edge
    // samples fall half a step off the model's steps and the clock's edges to avoid races with them
    initial begin
        #(SAMPLE / 2.0);
        forever begin
            if (clk === 1'b0) begin
                hp_sum = hp_sum + (hp < 0.0 ? -hp : hp);
                lp_sum = lp_sum + (lp < 0.0 ? -lp : lp);
                hp_gt_lp = hp_sum > TRIM_RATIO * lp_sum;
            end
            #(SAMPLE);
        end
    end

endmodule
