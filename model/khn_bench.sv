`timescale 1ns / 1ps

module khn_bench;

    localparam real PI = 3.14159265358979;
    localparam real TONE_AMPLITUDE = 5e-6;
    // the model reads its input on its 10 ns steps, so the source is set half a step ahead and samples are
    // taken a quarter step after, each at the step's own time
    localparam real STEP = 10.0;
    localparam int  TONES = 64;

    // trim timing of the test program, in ns
    localparam real FIRST_EDGE = 1000.0;
    localparam real PERIOD = 2500.0;
    localparam real WINDOW = 500.0;

    real iin = 0.0;
    real lp, bp, hp;
    logic [6:0] code;
    logic [6:0] sar_code;
    logic clk = 1'b0, rst_n = 1'b1, start = 1'b0;
    logic hp_gt_lp, done;
    logic use_sar;

    string mode, out_path;
    int fixed_code, multiples [0:TONES-1], tones;
    real base, settle;
    real tone_frequency [0:TONES-1];
    real sum_in_re [0:TONES-1], sum_in_im [0:TONES-1];
    real sum_lp_re [0:TONES-1], sum_lp_im [0:TONES-1];
    real sum_bp_re [0:TONES-1], sum_bp_im [0:TONES-1];
    real sum_hp_re [0:TONES-1], sum_hp_im [0:TONES-1];

    khn_model model (.iin(iin), .code(code), .lp(lp), .bp(bp), .hp(hp));
    khn_tester tester (.clk(clk), .hp(hp), .lp(lp), .hp_gt_lp(hp_gt_lp));
    sar logic_under_trim (.clk(clk), .rst_n(rst_n), .start(start), .hp_gt_lp(hp_gt_lp), .code(sar_code), .done(done));

    assign code = use_sar ? sar_code : 7'(fixed_code);

    // trim: 1 MHz tone, clock high for settling and low for the tester's window
    task automatic run_trim;
        use_sar = 1'b1;
        fork
            begin
                #(STEP / 2.0);
                forever begin
                    iin = TONE_AMPLITUDE * $sin(2.0 * PI * 1e6 * ($realtime + STEP / 2.0) * 1e-9);
                    #(STEP);
                end
            end
            begin
                #20 rst_n = 1'b0;
                #(FIRST_EDGE / 2.0 - 20.0) rst_n = 1'b1;
                start = 1'b1;
                #(FIRST_EDGE / 2.0) clk = 1'b1;
                forever begin
                    #(PERIOD - WINDOW) clk = 1'b0;
                    start = 1'b0;
                    #(WINDOW) clk = 1'b1;
                end
            end
            begin
                @(posedge done);
                @(negedge clk);
                if ($isunknown(sar_code))
                    $fatal(1, "khn_bench: trim ended on an unknown code");
                $display("code = %0d", sar_code);
                $finish;
            end
            begin
                #(FIRST_EDGE + 10 * PERIOD);
                $fatal(1, "khn_bench: trim never finished");
            end
        join
    endtask

    // response: tones at multiples of the base frequency at once, each read by its own dft over one base period
    task automatic run_response;
        integer file;
        real phase, window_start, window_end;
        use_sar = 1'b0;
        if (!$value$plusargs("code=%d", fixed_code) || fixed_code < 0 || fixed_code > 127)
            $fatal(1, "khn_bench: no +code=0..127");
        if (!$value$plusargs("base=%f", base) || base <= 0.0)
            $fatal(1, "khn_bench: no +base=HZ");
        if (!$value$plusargs("settle=%f", settle) || settle < 0.0)
            $fatal(1, "khn_bench: no +settle=NS");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "khn_bench: no +out=PATH");
        read_tones;
        for (int k = 0; k < tones; k++) begin
            tone_frequency[k] = base * multiples[k];
            sum_in_re[k] = 0.0; sum_in_im[k] = 0.0;
            sum_lp_re[k] = 0.0; sum_lp_im[k] = 0.0;
            sum_bp_re[k] = 0.0; sum_bp_im[k] = 0.0;
            sum_hp_re[k] = 0.0; sum_hp_im[k] = 0.0;
        end
        window_start = settle;
        window_end = settle + 1e9 / base;
        fork
            begin
                #(STEP / 2.0);
                forever begin
                    real value;
                    value = 0.0;
                    for (int k = 0; k < tones; k++)
                        value = value + $sin(2.0 * PI * tone_frequency[k] * ($realtime + STEP / 2.0) * 1e-9 + 0.37 * k * k);
                    iin = TONE_AMPLITUDE / tones * value;
                    #(STEP);
                end
            end
            begin
                real cosine, sine;
                #(window_start + STEP / 4.0);
                while ($realtime < window_end) begin
                    for (int k = 0; k < tones; k++) begin
                        phase = 2.0 * PI * tone_frequency[k] * ($realtime - STEP / 4.0) * 1e-9;
                        cosine = $cos(phase);
                        sine = $sin(phase);
                        sum_in_re[k] = sum_in_re[k] + iin * cosine;
                        sum_in_im[k] = sum_in_im[k] - iin * sine;
                        sum_lp_re[k] = sum_lp_re[k] + lp * cosine;
                        sum_lp_im[k] = sum_lp_im[k] - lp * sine;
                        sum_bp_re[k] = sum_bp_re[k] + bp * cosine;
                        sum_bp_im[k] = sum_bp_im[k] - bp * sine;
                        sum_hp_re[k] = sum_hp_re[k] + hp * cosine;
                        sum_hp_im[k] = sum_hp_im[k] - hp * sine;
                    end
                    #(STEP);
                end
                file = $fopen(out_path, "w");
                if (file == 0)
                    $fatal(1, "khn_bench: cannot write %s", out_path);
                for (int k = 0; k < tones; k++)
                    $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", tone_frequency[k],
                              sum_in_re[k], sum_in_im[k], sum_lp_re[k], sum_lp_im[k],
                              sum_bp_re[k], sum_bp_im[k], sum_hp_re[k], sum_hp_im[k]);
                $fclose(file);
                $finish;
            end
        join
    endtask

    // tone list: multiples of the base frequency, rising, comma separated
    task automatic read_tones;
        string list, item;
        int position, value;
        if (!$value$plusargs("tones=%s", list))
            $fatal(1, "khn_bench: no +tones=M1,M2,...");
        tones = 0;
        position = 0;
        while (position < list.len()) begin
            item = "";
            while (position < list.len() && list.substr(position, position) != ",") begin
                item = {item, list.substr(position, position)};
                position++;
            end
            position++;
            if ($sscanf(item, "%d", value) != 1 || value <= 0 || tones == TONES)
                $fatal(1, "khn_bench: bad tone list %s", list);
            if (tones > 0 && value <= multiples[tones - 1])
                $fatal(1, "khn_bench: tones not rising in %s", list);
            multiples[tones] = value;
            tones++;
        end
        if (tones < 2)
            $fatal(1, "khn_bench: fewer than two tones");
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "khn_bench: no +mode=trim or +mode=response");
        if (mode == "trim")
            run_trim;
        else if (mode == "response")
            run_response;
        else
            $fatal(1, "khn_bench: unknown mode %s", mode);
    end

endmodule
