`timescale 1ns / 1ps

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hp_gt_lp,
    output logic [6:0] code,
    output logic       done
);

    localparam logic [6:0] UNTRIMMED = 7'd54;

    logic [6:0] trial;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= UNTRIMMED;
            trial <= '0;
            done  <= 1'b0;
        end else if (start) begin
            code  <= 7'b100_0000;
            trial <= 7'b100_0000;
            done  <= 1'b0;
        end else if (trial != '0) begin
            // an unknown comparison clears the bit, so the code never goes to x
            if (hp_gt_lp)
                code <= code | (trial >> 1);
            else
                code <= (code & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            done  <= trial[0];
        end
    end

endmodule
