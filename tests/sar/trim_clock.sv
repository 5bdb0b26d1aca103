`timescale 1ns / 1ps

// high for the filter to settle after each code change, low for the tester's window
module trim_clock #(
    parameter real FIRST_EDGE = 1000.0,
    parameter real HIGH = 2000.0,
    parameter real LOW = 500.0
) (
    output logic clk
);

    initial begin
        clk = 1'b0;
        #(FIRST_EDGE) clk = 1'b1;
        forever begin
            #(HIGH) clk = 1'b0;
            #(LOW) clk = 1'b1;
        end
    end

endmodule
