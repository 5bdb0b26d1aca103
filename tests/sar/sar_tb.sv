`timescale 1ns / 1ps

module sar_tb;

    localparam int BITS = 7;
    localparam int UNTRIMMED = 54;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       hp_gt_lp = 1'b0;
    logic [6:0] code;
    logic       done;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    int target;

    sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .hp_gt_lp(hp_gt_lp),
        .code(code),
        .done(done)
    );

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %t: %s (code %0d, done %b)", $time, what, code, done);
        end
    endtask

    task automatic check_known(input string what);
        // icarus reads a concatenation as unknown, so each output is tested on its own
        bit unknown = $isunknown(code) || $isunknown(done);
        if (unknown)
            unknown_outputs++;
        check(!unknown, {what, ": outputs known"});
    endtask

    task automatic tick();
        #5 clk = 1'b1;
        #1;
        check_known("after a rising edge");
        #4 clk = 1'b0;
    endtask

    // ideal comparator, f0 below 1 MHz up to the target code
    task automatic search(input int goal);
        start = 1'b1;
        tick();
        start = 1'b0;
        check(code == 7'd64 && !done, $sformatf("start gives 64 (target %0d)", goal));
        for (int step = 0; step < BITS; step++) begin
            hp_gt_lp = (code <= goal);
            tick();
            check(done == (step == BITS - 1), $sformatf("done after decision %0d (target %0d)", step, goal));
        end
        check(code == goal, $sformatf("search ends on target %0d", goal));
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset with no clock
        // the reset must be an edge after time 0, since an initial low level wakes no process
        #1 rst_n = 1'b0;
        #1;
        check(code == UNTRIMMED && done == 1'b0, "reset value");
        check_known("in reset");
        tick();
        check(code == UNTRIMMED && done == 1'b0, "reset holds against the clock");
        start = 1'b1;
        tick();
        check(code == UNTRIMMED, "start is ignored in reset");
        start = 1'b0;
        rst_n = 1'b1;
        for (int i = 0; i < 4; i++) begin
            hp_gt_lp = i[0];
            tick();
            check(code == UNTRIMMED && done == 1'b0, "idle after reset");
        end

        // every target
        for (target = 0; target < 2 ** BITS; target++)
            search(target);

        // code holds after done
        target = 37;
        search(target);
        for (int i = 0; i < 4; i++) begin
            hp_gt_lp = i[0];
            tick();
            check(code == target && done, "code holds after done");
        end

        // restart clears done
        start = 1'b1;
        tick();
        start = 1'b0;
        check(code == 7'd64 && !done, "restart after done");

        // asynchronous reset mid search
        hp_gt_lp = 1'b1;
        tick();
        tick();
        #2 rst_n = 1'b0;
        #1;
        check(code == UNTRIMMED && done == 1'b0, "reset mid search acts without a clock");
        check_known("reset mid search");
        #2 rst_n = 1'b1;
        for (int i = 0; i < 4; i++) begin
            tick();
            check(code == UNTRIMMED && !done, "no search resumes after reset");
        end

        // reset after done
        search(100);
        rst_n = 1'b0;
        #1;
        check(code == UNTRIMMED && done == 1'b0, "reset after done");
        rst_n = 1'b1;

        // unknown comparison clears the bit
        search(0);
        start = 1'b1;
        tick();
        start = 1'b0;
        hp_gt_lp = 1'bx;
        tick();
        check(code == 7'd32, "unknown comparison clears the bit");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule
