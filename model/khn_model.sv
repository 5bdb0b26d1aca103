`timescale 1ns / 1ps

module khn_model (
    input  real        iin,
    input  logic [6:0] code,
    output real        lp,
    output real        bp,
    output real        hp
);

    // exact discretisation on a fixed 10 ns step for an input that is linear between steps: the matrix
    // exponential of the loop equations is taken whenever the code changes
    localparam real STEP = 10e-9;
    localparam int STATES = 24;
    localparam int SIZE = STATES + 2;
    localparam int POINTS = 9;
    localparam real SHORTEST = 10e-12;

    // per cdta: p path, n path, z node, xp lag, xn lag, z load current
    localparam int P = 0, N = 1, Z = 2, XP = 3, XN = 4, LOAD = 5;

    string parameter_path;

    real dac_offset, dac_units, dac_input, tree_gain;
    real c1, c2;
    real lead1, lead2, lead3;

    int  points;
    real table_bias [0:POINTS-1];
    real table_gm_xp [0:POINTS-1], table_gm_xn [0:POINTS-1];
    real table_tau_xp [0:POINTS-1], table_tau_xn [0:POINTS-1];
    real table_gain_p [0:POINTS-1], table_gain_n [0:POINTS-1];
    real table_tau_p [0:POINTS-1], table_tau_n [0:POINTS-1];
    real table_gz [0:POINTS-1], table_cz [0:POINTS-1];
    real table_gload [0:POINTS-1], table_cload [0:POINTS-1], table_tau_load [0:POINTS-1];
    real table_gload_q [0:POINTS-1], table_cload_q [0:POINTS-1], table_tau_load_q [0:POINTS-1];

    // parameters at the present code
    real bias;
    real gm_xp, gm_xn, tau_xp, tau_xn;
    real gain_p, gain_n, tau_p, tau_n;
    real gz, cz;
    real gload, cload, tau_load, gload_q, cload_q, tau_load_q;
    real node_c [0:3];
    real load_g [0:3], load_tau [0:3];

    real state [0:STATES-1];
    real next [0:STATES-1];
    real last_input = 0.0;
    real system [0:SIZE-1][0:SIZE-1];
    real transition [0:SIZE-1][0:SIZE-1];
    real term [0:SIZE-1][0:SIZE-1];
    real product [0:SIZE-1][0:SIZE-1];
    bit  ready = 0;

    // transition matrices of the codes met so far, because a code change costs as much as 400 steps
    real stored [0:127][0:SIZE-1][0:SIZE-1];
    bit  known [0:127];

    // parameter file

    function automatic real parameter_value(input string name);
        integer file, count, status;
        string line, key, rest;
        real value, found_value;
        bit found;
        found = 0;
        found_value = 0.0;
        file = $fopen(parameter_path, "r");
        if (file == 0)
            $fatal(1, "khn_model: cannot open parameter file %s", parameter_path);
        while (!$feof(file)) begin
            line = "";
            status = $fgets(line, file);
            if (status == 0)
                break;
            count = $sscanf(line, "%s", key);
            if (count < 1 || key.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, "%s %f%s", key, value, rest);
            if (count != 2)
                $fatal(1, "khn_model: unparsed line in %s: %s", parameter_path, line);
            if (key == name) begin
                found = 1;
                found_value = value;
            end
        end
        $fclose(file);
        if (!found)
            $fatal(1, "khn_model: %s has no parameter %s", parameter_path, name);
        return found_value;
    endfunction

    function automatic string indexed(input string name, input int index);
        return $sformatf("%s_%0d", name, index);
    endfunction

    // linear in the tail bias, straight on past the end points
    function automatic real interpolate(input real x, input int which);
        int k;
        real x0, x1, y0, y1;
        k = 0;
        while (k < points - 2 && x > table_bias[k + 1])
            k = k + 1;
        x0 = table_bias[k];
        x1 = table_bias[k + 1];
        y0 = column(which, k);
        y1 = column(which, k + 1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic real column(input int which, input int k);
        case (which)
            0:  return table_gm_xp[k];
            1:  return table_gm_xn[k];
            2:  return table_tau_xp[k];
            3:  return table_tau_xn[k];
            4:  return table_gain_p[k];
            5:  return table_gain_n[k];
            6:  return table_tau_p[k];
            7:  return table_tau_n[k];
            8:  return table_gz[k];
            9:  return table_cz[k];
            10: return table_gload[k];
            11: return table_cload[k];
            12: return table_tau_load[k];
            13: return table_gload_q[k];
            14: return table_cload_q[k];
            default: return table_tau_load_q[k];
        endcase
    endfunction

    task automatic read_parameters;
        if (!$value$plusargs("khn_params=%s", parameter_path))
            $fatal(1, "khn_model: no +khn_params=PATH");
        dac_offset = parameter_value("dac_offset");
        dac_units  = parameter_value("dac_units");
        dac_input  = parameter_value("dac_input");
        tree_gain  = parameter_value("tree_gain");
        c1 = parameter_value("c1");
        c2 = parameter_value("c2");
        lead1 = parameter_value("lead1");
        lead2 = parameter_value("lead2");
        lead3 = parameter_value("lead3");
        points = int'(parameter_value("table_points"));
        if (points < 2 || points > POINTS)
            $fatal(1, "khn_model: table_points %0d outside 2 to %0d", points, POINTS);
        for (int k = 0; k < points; k++) begin
            table_bias[k]       = parameter_value(indexed("bias", k));
            table_gm_xp[k]      = parameter_value(indexed("gm_xp", k));
            table_gm_xn[k]      = parameter_value(indexed("gm_xn", k));
            table_tau_xp[k]     = parameter_value(indexed("tau_xp", k));
            table_tau_xn[k]     = parameter_value(indexed("tau_xn", k));
            table_gain_p[k]     = parameter_value(indexed("gain_p", k));
            table_gain_n[k]     = parameter_value(indexed("gain_n", k));
            table_tau_p[k]      = parameter_value(indexed("tau_p", k));
            table_tau_n[k]      = parameter_value(indexed("tau_n", k));
            table_gz[k]         = parameter_value(indexed("gz", k));
            table_cz[k]         = parameter_value(indexed("cz", k));
            table_gload[k]      = parameter_value(indexed("gload", k));
            table_cload[k]      = parameter_value(indexed("cload", k));
            table_tau_load[k]   = parameter_value(indexed("tau_load", k));
            table_gload_q[k]    = parameter_value(indexed("gload_q", k));
            table_cload_q[k]    = parameter_value(indexed("cload_q", k));
            table_tau_load_q[k] = parameter_value(indexed("tau_load_q", k));
            if (k > 0 && table_bias[k] <= table_bias[k - 1])
                $fatal(1, "khn_model: bias_%0d not above bias_%0d", k, k - 1);
        end
    endtask

    // trim dac and bias tree into the tail, then every block figure at that tail

    task automatic set_code;
        // code pins not driven yet: no tail current, so the filter passes nothing
        if ($isunknown(code)) begin
            gm_xp = 0.0;
            gm_xn = 0.0;
            gain_p = 0.0;
            gain_n = 0.0;
            return;
        end
        bias = tree_gain * dac_input * (dac_offset + real'(code)) / dac_units;
        gm_xp      = interpolate(bias, 0);
        gm_xn      = interpolate(bias, 1);
        tau_xp     = interpolate(bias, 2);
        tau_xn     = interpolate(bias, 3);
        gain_p     = interpolate(bias, 4);
        gain_n     = interpolate(bias, 5);
        tau_p      = interpolate(bias, 6);
        tau_n      = interpolate(bias, 7);
        gz         = interpolate(bias, 8);
        cz         = interpolate(bias, 9);
        gload      = interpolate(bias, 10);
        cload      = interpolate(bias, 11);
        tau_load   = interpolate(bias, 12);
        gload_q    = interpolate(bias, 13);
        cload_q    = interpolate(bias, 14);
        tau_load_q = interpolate(bias, 15);
        node_c[0] = cz + cload;
        node_c[1] = cz + c1;
        node_c[2] = cz + cload_q;
        node_c[3] = cz + c2;
        load_g[0] = gload;
        load_g[1] = 0.0;
        load_g[2] = gload_q;
        load_g[3] = 0.0;
        load_tau[0] = tau_load;
        load_tau[1] = 1.0;
        load_tau[2] = tau_load_q;
        load_tau[3] = 1.0;
    endtask

    // loop equations, as rates per step of each state and of the input current
    task automatic rate(input int row, input int column, input real value);
        system[row][column] = system[row][column] + value * STEP;
    endtask

    function automatic real limited(input real tau);
        return tau > SHORTEST ? tau : SHORTEST;
    endfunction

    // first-order lag of a state towards gain times another state or the input
    task automatic lag(input int row, input real tau);
        rate(row, row, -1.0 / limited(tau));
    endtask

    task automatic feed(input int row, input int column, input real gain, input real tau);
        rate(row, column, gain / limited(tau));
    endtask

    // a lead capacitor from a z node into an input path: the path sees capacitance times the z node's rate
    task automatic lead(input int row, input int block, input real gain, input real tau, input real capacitance);
        for (int j = 0; j < SIZE; j++)
            system[row][j] = system[row][j] + gain * capacitance / limited(tau) * system[6 * block + Z][j];
    endtask

    task automatic build;
        int from_xp [0:3], from_xn [0:3];
        for (int i = 0; i < SIZE; i++) for (int j = 0; j < SIZE; j++) system[i][j] = 0.0;
        // the input's change over a step, as a rate of the input
        system[STATES][STATES + 1] = 1.0;
        for (int k = 0; k < 4; k++) begin
            from_xp[k] = 6 * k + XP;
            from_xn[k] = 6 * k + XN;
        end

        // summer X1: iin into p, X3.xp and X4.xp into n
        feed(P, STATES, gain_p, tau_p);
        feed(N, from_xp[2], gain_n * gm_xp, tau_n);
        feed(N, from_xp[3], gain_n * gm_xp, tau_n);
        // integrator X2: X1.xp into p
        feed(6 + P, from_xp[0], gain_p * gm_xp, tau_p);
        // damping X3: X2.xn into n
        feed(12 + N, from_xn[1], -gain_n * gm_xn, tau_n);
        // integrator X4: X2.xp into p
        feed(18 + P, from_xp[1], gain_p * gm_xp, tau_p);

        for (int k = 0; k < 4; k++) begin
            lag(6 * k + P, tau_p);
            lag(6 * k + N, tau_n);
            rate(6 * k + Z, 6 * k + P, 1.0 / node_c[k]);
            rate(6 * k + Z, 6 * k + N, -1.0 / node_c[k]);
            rate(6 * k + Z, 6 * k + Z, -gz / node_c[k]);
            rate(6 * k + Z, 6 * k + LOAD, -1.0 / node_c[k]);
            feed(6 * k + XP, 6 * k + Z, 1.0, tau_xp);
            lag(6 * k + XP, tau_xp);
            feed(6 * k + XN, 6 * k + Z, 1.0, tau_xn);
            lag(6 * k + XN, tau_xn);
            if (load_g[k] != 0.0) begin
                feed(6 * k + LOAD, 6 * k + Z, load_g[k], load_tau[k]);
                lag(6 * k + LOAD, load_tau[k]);
            end
        end

        // lead capacitors: X2.z into X4.p, X4.z and X2.z into X1.n
        lead(18 + P, 1, gain_p, tau_p, lead1);
        lead(N, 3, gain_n, tau_n, lead2);
        lead(N, 1, gain_n, tau_n, lead3);
    endtask

    // exp(system) by scaling, a taylor series and squaring; the two input columns give the terms of the
    // input at the step's start and of its change over the step
    task automatic discretise;
        real norm, row_sum, scale, sum;
        int squarings;
        norm = 0.0;
        for (int i = 0; i < SIZE; i++) begin
            row_sum = 0.0;
            for (int j = 0; j < SIZE; j++) row_sum = row_sum + (system[i][j] < 0.0 ? -system[i][j] : system[i][j]);
            if (row_sum > norm) norm = row_sum;
        end
        squarings = 0;
        scale = 1.0;
        while (norm * scale > 0.5) begin
            scale = scale / 2.0;
            squarings++;
        end
        for (int i = 0; i < SIZE; i++)
            for (int j = 0; j < SIZE; j++) begin
                term[i][j] = system[i][j] * scale;
                transition[i][j] = (i == j ? 1.0 : 0.0) + term[i][j];
            end
        for (int order = 2; order <= 8; order++) begin
            for (int i = 0; i < SIZE; i++)
                for (int j = 0; j < SIZE; j++) begin
                    sum = 0.0;
                    for (int k = 0; k < SIZE; k++) sum = sum + term[i][k] * system[k][j];
                    product[i][j] = sum * scale / order;
                end
            for (int i = 0; i < SIZE; i++)
                for (int j = 0; j < SIZE; j++) begin
                    term[i][j] = product[i][j];
                    transition[i][j] = transition[i][j] + term[i][j];
                end
        end
        repeat (squarings) begin
            for (int i = 0; i < SIZE; i++)
                for (int j = 0; j < SIZE; j++) begin
                    sum = 0.0;
                    for (int k = 0; k < SIZE; k++) sum = sum + transition[i][k] * transition[k][j];
                    product[i][j] = sum;
                end
            for (int i = 0; i < SIZE; i++)
                for (int j = 0; j < SIZE; j++) transition[i][j] = product[i][j];
        end
    endtask

    // one step from the last input to the present one, so the outputs belong to the present time
    task automatic advance;
        real sum, input_now;
        input_now = iin;
        for (int i = 0; i < STATES; i++) begin
            sum = transition[i][STATES] * last_input + transition[i][STATES + 1] * (input_now - last_input);
            for (int j = 0; j < STATES; j++)
                sum = sum + transition[i][j] * state[j];
            next[i] = sum;
        end
        for (int i = 0; i < STATES; i++) state[i] = next[i];
        last_input = input_now;
        hp = -gm_xn * state[XN];
        bp = -gm_xn * state[12 + XN];
        lp = -gm_xn * state[18 + XN];
    endtask

    initial begin
        lp = 0.0;
        bp = 0.0;
        hp = 0.0;
        for (int i = 0; i < STATES; i++) state[i] = 0.0;
        for (int k = 0; k < 4; k++) begin
            node_c[k] = 1.0;
            load_g[k] = 0.0;
            load_tau[k] = 1.0;
        end
        read_parameters;
        update;
        ready = 1;
    end

    task automatic update;
        set_code;
        if (!$isunknown(code) && known[code]) begin
            for (int i = 0; i < SIZE; i++)
                for (int j = 0; j < SIZE; j++) transition[i][j] = stored[code][i][j];
            return;
        end
        build;
        discretise;
        if (!$isunknown(code)) begin
            for (int i = 0; i < SIZE; i++)
                for (int j = 0; j < SIZE; j++) stored[code][i][j] = transition[i][j];
            known[code] = 1;
        end
    endtask

    always @(code)
        if (ready)
            update;

    always #(STEP * 1e9)
        if (ready)
            advance;

endmodule
