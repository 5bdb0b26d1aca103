`timescale 1ns / 1ps

module sar_bench;

    localparam int BITS = 7;
    localparam int CODES = 2 ** BITS;
    localparam int UNTRIMMED = 54;
    localparam real PI = 3.14159265358979;
    localparam real TONE_AMPLITUDE = 5e-6;
    // the model's own 10 ns step: the plant reads its input only on that grid
    localparam real SOURCE_STEP = 10.0;

    // |HP| over |LP| at which the tester flips; only used to place the tones, never to decide
    localparam real DECISION_RATIO = 0.9944;
    localparam real FIRST_PROBE = 1e6;
    localparam real FIRST_STEP = 1.005;
    localparam real SLOPE_LOW = 0.5, SLOPE_HIGH = 4.0;
    localparam int EXTRA = 32;
    localparam int SHOWN = 20;

    real iin = 0.0;
    real lp, bp, hp;
    real tone = FIRST_PROBE;
    real phase = 0.0;

    logic       clk;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       hp_gt_lp;
    logic [6:0] sar_code;
    logic       done;
    logic [6:0] bench_code = 7'(UNTRIMMED);
    logic       use_sar = 1'b0;
    logic [6:0] code;

    int  failures = 0;
    int  checks = 0;
    int  searches = 0;
    int  evaluations = 0;
    int  done_rises = 0;
    bit  watching = 0;

    real target_tone [0:CODES+EXTRA];
    int  target_code [0:CODES+EXTRA];
    int  targets = 0;
    bit  covered [0:CODES-1];
    bit  below [0:CODES], above [0:CODES];

    trim_clock bench_clock (.clk(clk));

    khn_model plant (.iin(iin), .code(code), .lp(lp), .bp(bp), .hp(hp));

    khn_tester tester (.clk(clk), .hp(hp), .lp(lp), .hp_gt_lp(hp_gt_lp));

    sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .hp_gt_lp(hp_gt_lp),
        .code(sar_code),
        .done(done)
    );

    assign code = use_sar ? sar_code : bench_code;

    // tone, restarted at each rising clock edge
    // a window shorter than the tone's period weighs HP and LP by the tone's phase, so every window must
    // see the same phase for a decision found here to hold in the search
    // updates sit half a step off the model's steps, so that each step reads a settled input
    initial begin
        #(SOURCE_STEP / 2.0);
        forever begin
            phase = phase + 2.0 * PI * tone * SOURCE_STEP * 1e-9;
            iin = TONE_AMPLITUDE * $sin(phase);
            #(SOURCE_STEP);
        end
    end

    always @(posedge clk)
        phase = 0.0;

    // outputs known at every change after the first reset
    always @(sar_code or done)
        if (watching)
            check(!$isunknown(sar_code) && !$isunknown(done), "outputs known");

    always @(posedge done)
        done_rises++;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL at %t: %s (code %0d, done %b)", $time, what, sar_code, done);
        end
    endtask

    // one trim period at a code driven by the bench: the tester's decision, and the log of |HP| over
    // the threshold times |LP| from the same samples, to place the next tones
    // a new tone gets a period of its own to settle, as it has before each search
    task automatic evaluate(input int trial_code, input real frequency, output bit decision, output real margin);
        bench_code <= 7'(trial_code);
        if (frequency != tone) begin
            tone = frequency;
            @(posedge clk);
        end
        @(posedge clk);
        if ($isunknown(hp_gt_lp))
            $fatal(1, "sar_bench: tester decision unknown at code %0d", trial_code);
        // the tester's own sums of the window, read to place the tones
        if (!(tester.hp_sum > 0.0 && tester.lp_sum > 0.0))
            $fatal(1, "sar_bench: no signal at code %0d", trial_code);
        decision = hp_gt_lp;
        margin = $ln(tester.hp_sum / (DECISION_RATIO * tester.lp_sum));
        evaluations++;
    endtask

    // the tester's decisions at one tone, and the code that the search rule gives: the largest code
    // whose decision says f0 is below the tone, 0 when none does; codes away from the boundary are
    // taken to follow the order of the codes
    task automatic expect_code(input real frequency, input int boundary, output int expected);
        bit decision;
        real margin;
        int low, high;
        bit low_moved, high_moved;
        low = boundary;
        high = boundary + 1;
        low_moved = 0;
        high_moved = 0;
        forever begin
            if (low < 0)
                break;
            evaluate(low, frequency, decision, margin);
            if (decision)
                break;
            low--;
            low_moved = 1;
        end
        forever begin
            if (high >= CODES)
                break;
            evaluate(high, frequency, decision, margin);
            if (!decision)
                break;
            high++;
            high_moved = 1;
        end
        if (low_moved && high_moved)
            $fatal(1, "sar_bench: decisions at %.6f MHz not monotonic in code", frequency * 1e-6);
        expected = high_moved ? high - 1 : (low < 0 ? 0 : low);
    endtask

    // the tone at which a code's decision flips, from one margin and the margin's slope in log frequency
    function automatic real flip(input real frequency, input real margin, input real slope);
        return frequency * $exp(-margin / slope);
    endfunction

    function automatic real limited(input real slope);
        return slope < SLOPE_LOW ? SLOPE_LOW : (slope > SLOPE_HIGH ? SLOPE_HIGH : slope);
    endfunction

    // tones between the flips of neighbouring codes, and one beyond each end; each code is tried at
    // the tones on either side of it in turn, so the plant sees one code change per code
    task automatic find_targets;
        bit decision;
        real margin, first, slope, step, turn, lower_margin, upper_margin;
        int expected, low, high;
        use_sar = 1'b0;
        @(posedge clk);
        evaluate(0, FIRST_PROBE, decision, first);
        evaluate(0, flip(FIRST_PROBE, first, 2.0) / FIRST_STEP, decision, margin);
        slope = limited((first - margin) / $ln(FIRST_PROBE / tone));
        turn = flip(tone, margin, slope);

        targets = CODES + 1;
        target_tone[0] = turn / FIRST_STEP;
        evaluate(0, target_tone[0], decision, upper_margin);
        above[0] = decision;
        evaluate(1, target_tone[0], decision, margin);
        step = upper_margin - margin;
        for (int c = 0; c < CODES; c++) begin
            turn = flip(target_tone[c], upper_margin, slope);
            if (step <= 0.0)
                $fatal(1, "sar_bench: code %0d does not raise f0 at %.6f MHz", c + 1, target_tone[c] * 1e-6);
            target_tone[c + 1] = turn * $exp((c == CODES - 1 ? 1.0 : 0.5) * step / slope);
            evaluate(c, target_tone[c + 1], decision, lower_margin);
            below[c + 1] = decision;
            slope = limited((lower_margin - upper_margin) / $ln(target_tone[c + 1] / target_tone[c]));
            if (c < CODES - 1) begin
                evaluate(c + 1, target_tone[c + 1], decision, upper_margin);
                above[c + 1] = decision;
                step = lower_margin - upper_margin;
            end
        end

        // the rule's code; where the neighbours disagree with the tones' placing, more codes are tried
        for (int k = 0; k < targets; k++) begin
            if ((k == 0 || below[k]) && (k == CODES || !above[k]))
                expected = k == 0 ? 0 : k - 1;
            else
                expect_code(target_tone[k], k - 1, expected);
            target_code[k] = expected;
            covered[expected] = 1;
        end

        // a code that no tone needs gets one between the tones of its neighbours
        for (int c = 0; c < CODES; c++)
            while (!covered[c]) begin
                if (targets == CODES + EXTRA + 1)
                    $fatal(1, "sar_bench: no tone found that needs code %0d", c);
                low = -1;
                high = -1;
                for (int k = 0; k < targets; k++) begin
                    if (target_code[k] < c && (low < 0 || target_tone[k] > target_tone[low]))
                        low = k;
                    if (target_code[k] > c && (high < 0 || target_tone[k] < target_tone[high]))
                        high = k;
                end
                if (low < 0 || high < 0)
                    $fatal(1, "sar_bench: no tones on both sides of code %0d", c);
                target_tone[targets] = $sqrt(target_tone[low] * target_tone[high]);
                expect_code(target_tone[targets], c, expected);
                target_code[targets] = expected;
                covered[expected] = 1;
                targets++;
            end
    endtask

    // the search, with start sampled at the first edge and one decision at each of the next seven
    task automatic begin_search(input real frequency, input string what);
        tone = frequency;
        start = 1'b1;
        done_rises = 0;
        @(posedge clk);
        #1;
        start = 1'b0;
        check(sar_code == 7'd64 && done == 1'b0, {what, ": start gives 64 with done low"});
    endtask

    task automatic decide(input int decisions, input string what);
        for (int step = 1; step <= decisions; step++) begin
            @(posedge clk);
            #1;
            check(done == (step == BITS), $sformatf("%s: done after decision %0d", what, step));
        end
    endtask

    task automatic finish_search(input int expected, input int idle, input string what);
        decide(BITS, what);
        check(sar_code == 7'(expected), $sformatf("%s: code %0d expected %0d", what, sar_code, expected));
        for (int k = 0; k < idle; k++) begin
            @(posedge clk);
            #1;
            check(done && sar_code == 7'(expected), {what, ": code and done hold after the search"});
        end
        check(done_rises == 1, $sformatf("%s: done rose %0d times", what, done_rises));
        searches++;
    endtask

    task automatic search(input int index, input int idle);
        string what;
        what = $sformatf("tone %.6f MHz", target_tone[index] * 1e-6);
        begin_search(target_tone[index], what);
        finish_search(target_code[index], idle, what);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        for (int c = 0; c < CODES; c++)
            covered[c] = 0;

        // reset, then the plant alone
        #20 rst_n = 1'b0;
        #1;
        watching = 1;
        check(sar_code == 7'(UNTRIMMED) && done == 1'b0, "reset value");
        #480 rst_n = 1'b1;
        find_targets;

        // every target through the search
        use_sar = 1'b1;
        @(posedge clk);
        #1;
        check(sar_code == 7'(UNTRIMMED) && done == 1'b0, "idle until started");
        for (int k = 0; k < targets; k++)
            search(k, (k == 0 || k == targets - 1) ? 2 : 0);

        // start asserted mid search, at another tone
        begin_search(target_tone[10], "restart");
        decide(3, "before the restart");
        begin_search(target_tone[100], "restart");
        finish_search(target_code[100], 2, "after the restart");

        // reset mid search, between edges
        begin_search(target_tone[40], "reset");
        decide(3, "before the reset");
        #700 rst_n = 1'b0;
        #1;
        check(sar_code == 7'(UNTRIMMED) && done == 1'b0, "reset mid search acts without a clock");
        @(posedge clk);
        #1;
        check(sar_code == 7'(UNTRIMMED) && done == 1'b0, "reset holds against the clock");
        #500 rst_n = 1'b1;
        @(posedge clk);
        #1;
        check(sar_code == 7'(UNTRIMMED) && done == 1'b0, "no search resumes after the reset");
        search(40, 1);

        $display("sar_bench: %0d tones needing codes 0 to %0d, %0d searches, %0d plant evaluations, %0d checks",
                 targets, CODES - 1, searches, evaluations, checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
