// Real-number model of the jestra channel: the core (copier, filter, log stage, pair and
// integrators) and the comparator, in separate modules so that a column can share one comparator.
// The parameters come from block simulations at one corner (model/bench/model.py) and are read at
// time 0 from the file named by +model_params=FILE.
`timescale 1ns / 1ps

// copier, filter, log stage, pair and integrators; each rising edge of sample brings the state up
// to that instant
module jestra_core (
    input  real  ipd,
    input  logic mpy_p,
    input  logic mpy_n,
    input  logic int_rst,
    input  logic preset,
    input  logic sample,
    output real  out_p,
    output real  out_n
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE = 1.602176634e-19;
    localparam real PSEUDO_RATIO = 6.0;     // W/L of each pseudo-resistor over M_q
    localparam real FIRST_STEP = 20e-9;     // step after an input changes, s
    localparam real LONGEST_STEP = 1e-6;    // steps grow by half each to this, s
    localparam real TICK = 1e-6;            // the state is brought up to date at least this often
    localparam real FLOOR = 1e-18;          // least current of a diode, A

    // parameters, from the file
    real vdd, kelvin, ut;
    real iq, imin, i_tail, pair_ratio;
    real c_f1, c_f2, c_p, c_n, c_pn, c_edge;
    real i_leak;
    real d_p_on, d_p_off, d_n_on, d_n_off;
    real c_drain, dump;

    // parameters that follow the background, at 1 nA, 10 nA and 100 nA
    localparam int COPY_GAIN = 0;     // a
    localparam int SHARE = 1;         // g, the baseline's share of the average
    localparam int SINK_SHARE = 2;    // the average sinks' share at sub, ideally 1 - g
    localparam int N_PD = 3;
    localparam int N_LOG = 4;
    localparam int N_LIFT = 5;
    localparam int N_PAIR = 6;
    localparam int DRAIN_GAIN = 7;    // pair's d ln(I_a / I_b) / d(V_da - V_db), 1/V
    localparam int W_PLUS = 8;        // charge of each window over its nominal, I_tail T
    localparam int W_MINUS = 9;
    localparam int TAIL_LEVEL_GAIN = 10;  // the tail's relative change with the integrators' level, 1/V
    localparam int TAIL_LEVEL = 11;   // the level at which the weights hold, V
    localparam int K_SOURCE = 12;     // log diodes' source factor, I = I_s exp((V_g / n - k V_s) / UT)
    localparam int CAP = 13;          // capacitance matrix of pd, sub, vbl and vls, row by row
    localparam int TABLES = CAP + 16;
    real background [0:2];
    real by_background [0:TABLES-1][0:2];

    // state
    real i_in, i_copy, y1, y2, i_avg;
    real i_log, i_bl, i_lift;
    real i_a, i_b;
    real drain_a, drain_b;

    bit  ready = 0;
    bit  started = 0;
    real t_last = 0.0;
    real ipd_held = 0.0;
    logic window_p = 0, window_n = 0;
    logic window_p_held = 0, window_n_held = 0, reset_held = 0, preset_held = 1;

    // parameter file
    string path, line, name;
    int    fd, fields;
    real   v0, v1, v2;

    initial begin

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "jestra_core: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "jestra_core: cannot read %s", path);
        while ($fgets(line, fd)) begin
            fields = $sscanf(line, "%s %f %f %f", name, v0, v1, v2);
            if (fields < 2 || name[0] == "#")
                continue;
            if (fields == 2) begin
                if (name == "vdd") vdd = v0;
                else if (name == "kelvin") kelvin = v0;
                else if (name == "iq") iq = v0;
                else if (name == "imin") imin = v0;
                else if (name == "i_tail") i_tail = v0;
                else if (name == "pair_ratio") pair_ratio = v0;
                else if (name == "c_f1") c_f1 = v0;
                else if (name == "c_f2") c_f2 = v0;
                else if (name == "c_p") c_p = v0;
                else if (name == "c_n") c_n = v0;
                else if (name == "c_pn") c_pn = v0;
                else if (name == "c_edge") c_edge = v0;
                else if (name == "i_leak") i_leak = v0;
                else if (name == "d_p_on") d_p_on = v0;
                else if (name == "d_p_off") d_p_off = v0;
                else if (name == "d_n_on") d_n_on = v0;
                else if (name == "d_n_off") d_n_off = v0;
                else if (name == "c_drain") c_drain = v0;
                else if (name == "dump") dump = v0;
                // read by jestra_comparator
                else if (name == "chain_gain" || name.substr(0, 7) == "balance_") ;
                else $fatal(1, "jestra_core: unknown parameter %s", name);
            end else if (fields == 4) begin
                if (name == "background") begin background[0] = v0; background[1] = v1; background[2] = v2; end
                else if (name == "copy_gain") set_table(COPY_GAIN, v0, v1, v2);
                else if (name == "share") set_table(SHARE, v0, v1, v2);
                else if (name == "sink_share") set_table(SINK_SHARE, v0, v1, v2);
                else if (name == "n_pd") set_table(N_PD, v0, v1, v2);
                else if (name == "n_log") set_table(N_LOG, v0, v1, v2);
                else if (name == "k_source") set_table(K_SOURCE, v0, v1, v2);
                else if (name == "n_lift") set_table(N_LIFT, v0, v1, v2);
                else if (name == "n_pair") set_table(N_PAIR, v0, v1, v2);
                else if (name == "drain_gain") set_table(DRAIN_GAIN, v0, v1, v2);
                else if (name == "w_plus") set_table(W_PLUS, v0, v1, v2);
                else if (name == "w_minus") set_table(W_MINUS, v0, v1, v2);
                else if (name == "tail_level_gain") set_table(TAIL_LEVEL_GAIN, v0, v1, v2);
                else if (name == "tail_level") set_table(TAIL_LEVEL, v0, v1, v2);
                else if (name == "c_pd_pd") set_table(CAP + 0, v0, v1, v2);
                else if (name == "c_pd_sub") set_table(CAP + 1, v0, v1, v2);
                else if (name == "c_pd_vbl") set_table(CAP + 2, v0, v1, v2);
                else if (name == "c_pd_vls") set_table(CAP + 3, v0, v1, v2);
                else if (name == "c_sub_pd") set_table(CAP + 4, v0, v1, v2);
                else if (name == "c_sub_sub") set_table(CAP + 5, v0, v1, v2);
                else if (name == "c_sub_vbl") set_table(CAP + 6, v0, v1, v2);
                else if (name == "c_sub_vls") set_table(CAP + 7, v0, v1, v2);
                else if (name == "c_vbl_pd") set_table(CAP + 8, v0, v1, v2);
                else if (name == "c_vbl_sub") set_table(CAP + 9, v0, v1, v2);
                else if (name == "c_vbl_vbl") set_table(CAP + 10, v0, v1, v2);
                else if (name == "c_vbl_vls") set_table(CAP + 11, v0, v1, v2);
                else if (name == "c_vls_pd") set_table(CAP + 12, v0, v1, v2);
                else if (name == "c_vls_sub") set_table(CAP + 13, v0, v1, v2);
                else if (name == "c_vls_vbl") set_table(CAP + 14, v0, v1, v2);
                else if (name == "c_vls_vls") set_table(CAP + 15, v0, v1, v2);
                else $fatal(1, "jestra_core: unknown parameter %s", name);
            end else
                $fatal(1, "jestra_core: %s needs one value or three, one at each background", name);
        end
        $fclose(fd);
        if (vdd <= 0.0 || kelvin <= 0.0 || i_tail <= 0.0 || c_p <= 0.0 || c_n <= 0.0)
            $fatal(1, "jestra_core: %s lacks a supply, temperature, tail or capacitor", path);
        if (c_pn < 0.0 || c_pn * c_pn >= c_p * c_n)
            $fatal(1, "jestra_core: %s has no valid coupling between the integrators", path);
        if (c_f1 <= 0.0 || c_f2 <= 0.0 || iq <= 0.0 || imin <= 0.0 || pair_ratio <= 0.0 || dump <= 0.0)
            $fatal(1, "jestra_core: %s lacks a filter or bias parameter", path);
        for (int k = 0; k < 3; k++)
            if (background[k] <= 0.0 || by_background[CAP][k] <= 0.0 || by_background[CAP + 5][k] <= 0.0
                || by_background[N_LOG][k] <= 0.0 || by_background[COPY_GAIN][k] <= 0.0
                || by_background[K_SOURCE][k] <= 0.0)
                $fatal(1, "jestra_core: %s lacks a table entry at background %0d", path, k);
        ut = BOLTZMANN * kelvin / CHARGE;

        out_p = vdd;
        out_n = vdd;
        ready = 1;
    end

    task automatic set_table(input int which, input real v0, input real v1, input real v2);
        by_background[which][0] = v0;
        by_background[which][1] = v1;
        by_background[which][2] = v2;
    endtask

    // a parameter at the present background, linear in the log of the background between the
    // table's points; locate() places the background once a step
    int  segment;
    real weight;

    task automatic locate();
        real x, x0, x1, x2;
        x  = $ln(i_avg / by_background[COPY_GAIN][1]);
        x0 = $ln(background[0]);
        x1 = $ln(background[1]);
        x2 = $ln(background[2]);
        if (x <= x1) begin
            segment = 0;
            weight = (x <= x0) ? 0.0 : (x - x0) / (x1 - x0);
        end else begin
            segment = 1;
            weight = (x >= x2) ? 1.0 : (x - x1) / (x2 - x1);
        end
    endtask

    function automatic real at_background(input int which);
        return by_background[which][segment] + weight * (by_background[which][segment + 1] - by_background[which][segment]);
    endfunction

    // steady state at the present photocurrent
    task automatic settle();
        real light;
        light = (ipd_held > FLOOR) ? ipd_held : FLOOR;
        i_avg = by_background[COPY_GAIN][1] * light;
        locate();
        i_in = light;
        i_copy = at_background(COPY_GAIN) * light;
        i_avg = i_copy;
        locate();
        y1 = $ln(i_copy);
        y2 = y1;
        i_log = i_copy - at_background(SINK_SHARE) * i_avg + imin;
        if (i_log < FLOOR) i_log = FLOOR;
        i_bl = at_background(SHARE) * i_avg + imin;
        i_lift = i_log + i_bl;
        drain_a = dump;
        drain_b = dump;
        started = 1;
    endtask

    // one backward-euler step of length h on pd, sub, vbl and vls: (C / h + K) dV = J, with J the
    // currents into each node and K the diodes' conductances, then the currents follow dV
    task automatic integrate(input real h);
        real a, g, sink, npd, n, nl, np, k;
        real x, g_pseudo, ratio, tail, pivot, factor, drain_now_a, drain_now_b;
        real leak, charge_p, charge_n;
        real m [0:3][0:4];
        real dv [0:3];

        locate();
        a    = at_background(COPY_GAIN);
        g    = at_background(SHARE);
        sink = at_background(SINK_SHARE);
        npd  = at_background(N_PD);
        n    = at_background(N_LOG);
        nl   = at_background(N_LIFT);
        np   = at_background(N_PAIR);
        k    = at_background(K_SOURCE);

        // filter: log of the copy through the pseudo-resistor ladder, G = 6 Iq / UT
        x = $ln(a * i_in);
        if (preset_held) begin
            y1 = x;
            y2 = x;
        end else begin
            g_pseudo = PSEUDO_RATIO * iq / ut;
            y1 += h * g_pseudo * ((x - y1) - (y1 - y2)) / c_f1;
            y2 += h * g_pseudo * (y1 - y2) / c_f2;
        end
        i_avg = $exp(y2);

        // copier input diode on pd, copy into sub, log diodes on vls, lift diode
        for (int r = 0; r < 4; r++)
            for (int c = 0; c < 4; c++)
                m[r][c] = at_background(CAP + 4 * r + c) / h;
        m[0][0] += i_in / (npd * ut);
        m[1][0] += a * i_in / (npd * ut);
        m[1][1] += i_log / (n * ut);
        m[1][3] -= k * i_log / ut;
        m[2][2] += i_bl / (n * ut);
        m[2][3] -= k * i_bl / ut;
        m[3][1] -= i_log / (n * ut);
        m[3][2] -= i_bl / (n * ut);
        m[3][3] += k * (i_log + i_bl) / ut + i_lift / (nl * ut);
        m[0][4] = i_in - ipd_held;
        m[1][4] = a * i_in - sink * i_avg + imin - i_log;
        m[2][4] = g * i_avg + imin - i_bl;
        m[3][4] = i_log + i_bl - i_lift;

        // the pair's drains follow the steering (dump in the gaps) and pull on sub and vbl through
        // their gate-drain capacitance
        if (window_p_held) begin
            drain_now_a = out_n;
            drain_now_b = out_p;
        end else if (window_n_held) begin
            drain_now_a = out_p;
            drain_now_b = out_n;
        end else begin
            drain_now_a = dump;
            drain_now_b = dump;
        end
        m[1][4] += c_drain * (drain_now_a - drain_a) / h;
        m[2][4] += c_drain * (drain_now_b - drain_b) / h;
        drain_a = drain_now_a;
        drain_b = drain_now_b;
        for (int c = 0; c < 4; c++) begin
            pivot = m[c][c];
            for (int k = c; k < 5; k++)
                m[c][k] /= pivot;
            for (int r = 0; r < 4; r++)
                if (r != c) begin
                    factor = m[r][c];
                    for (int k = c; k < 5; k++)
                        m[r][k] -= factor * m[c][k];
                end
        end
        for (int r = 0; r < 4; r++)
            dv[r] = m[r][4];
        i_in   = i_in * $exp(-dv[0] / (npd * ut));
        i_log  = i_log * $exp((dv[1] / n - k * dv[3]) / ut);
        i_bl   = i_bl * $exp((dv[2] / n - k * dv[3]) / ut);
        i_lift = i_lift * $exp(dv[3] / (nl * ut));
        if (i_in < FLOOR) i_in = FLOOR;
        if (i_log < FLOOR) i_log = FLOOR;
        if (i_bl < FLOOR) i_bl = FLOOR;
        i_copy = a * i_in;

        // normalised pair: I_a / I_b = (I_log / I_bl)^(n_log / n_pair), and its drains' pull: the
        // branch steered onto the lower capacitor loses current as the difference grows
        ratio = pair_ratio * $pow(i_log / i_bl, n / np);
        if (window_p_held)
            ratio *= $exp(at_background(DRAIN_GAIN) * (out_n - out_p));
        else if (window_n_held)
            ratio *= $exp(at_background(DRAIN_GAIN) * (out_p - out_n));
        tail = i_tail * (1.0 + at_background(TAIL_LEVEL_GAIN) * (0.5 * (out_p + out_n) - at_background(TAIL_LEVEL)));
        i_a = tail * ratio / (1.0 + ratio);
        i_b = tail / (1.0 + ratio);

        // steering onto C3 (out_p) and C2 (out_n), with each window's charge weight. The off switches
        // leak: in a gap each integrator loses i_leak to the dump node, in a window the higher one
        // feeds the lower one's branch through two switches.
        leak = i_leak * (1.0 - $exp(-((out_p > out_n) ? out_p - out_n : out_n - out_p) / ut));
        if (out_p < out_n)
            leak = -leak;
        if (reset_held) begin
            out_p = vdd;
            out_n = vdd;
        end else begin
            if (window_p_held) begin
                charge_p = h * (at_background(W_PLUS) * i_b + leak);
                charge_n = h * (at_background(W_PLUS) * i_a - leak);
            end else if (window_n_held) begin
                charge_p = h * (at_background(W_MINUS) * i_a + leak);
                charge_n = h * (at_background(W_MINUS) * i_b - leak);
            end else begin
                charge_p = h * i_leak;
                charge_n = h * i_leak;
            end
            take(charge_p, charge_n);
        end
        if (out_p < 0.0) out_p = 0.0;
        if (out_n < 0.0) out_n = 0.0;
    endtask

    // charges q_p and q_n taken from the integrators, through their capacitance matrix
    task automatic take(input real charge_p, input real charge_n);
        real determinant;
        determinant = c_p * c_n - c_pn * c_pn;
        out_p -= (c_n * charge_p + c_pn * charge_n) / determinant;
        out_n -= (c_pn * charge_p + c_p * charge_n) / determinant;
    endtask

    real step = FIRST_STEP;

    task automatic advance();
        real t_now, h;
        t_now = $realtime * 1e-9;
        if (!ready) begin
            t_last = t_now;
            return;
        end
        // the input may have been set before this module first waited on it
        if (!started) begin
            ipd_held = ipd;
            settle();
        end
        while (t_now - t_last > 1e-15) begin
            h = (t_now - t_last < step) ? t_now - t_last : step;
            integrate(h);
            t_last += h;
            step = (1.5 * step < LONGEST_STEP) ? 1.5 * step : LONGEST_STEP;
        end
    endtask

    // an input change ends a step and starts short ones
    task automatic restart();
        advance();
        step = FIRST_STEP;
    endtask

    // steering windows after the drivers' delays
    always @(posedge mpy_p) window_p <= #(d_p_on * 1e9) 1'b1;
    always @(negedge mpy_p) window_p <= #(d_p_off * 1e9) 1'b0;
    always @(posedge mpy_n) window_n <= #(d_n_on * 1e9) 1'b1;
    always @(negedge mpy_n) window_n <= #(d_n_off * 1e9) 1'b0;

    always #(TICK * 1e9) advance();
    always @(ipd) begin restart(); ipd_held = ipd; end
    // each window's start takes c_edge (V_self - V_other) from either integrator
    always @(window_p) begin
        restart();
        window_p_held = window_p;
        if (window_p && ready) take(c_edge * (out_p - out_n), c_edge * (out_n - out_p));
    end
    always @(window_n) begin
        restart();
        window_n_held = window_n;
        if (window_n && ready) take(c_edge * (out_p - out_n), c_edge * (out_n - out_p));
    end
    always @(int_rst) begin restart(); reset_held = int_rst; end
    always @(preset) begin restart(); preset_held = preset; end
    always @(posedge sample) advance();

endmodule


// Shared comparator: the selected input's followers, preamplifier, DAC and latch.
// latch_in = A (in_p - in_n) + offset_v + offset (span) + DAC(code), sampled on cmp_clk's rising
// edge and held in hit. A strobe with eq high, or with no input or more than one on the column
// line, gives no decision (hit is x).
module jestra_comparator #(
    parameter int INPUTS = 1
) (
    input  real               in_p [0:INPUTS-1],
    input  real               in_n [0:INPUTS-1],
    input  real               offset [0:INPUTS-1],   // each input's own, in units of the DAC's span
    input  logic [INPUTS-1:0] sel,
    input  logic              eq,
    input  logic              cmp_clk,
    input  logic [7:0]        trim,
    output logic              hit
);

    real chain_gain;
    real balance_segment [0:7];
    real balance_bit [0:4];
    real dac_v [0:255];
    real span;
    real latch_in;
    // the chain's offset at the latch; the logic bench forces it after time 0 to move the
    // balance past either end of the DAC, so keep the name
    real offset_v;

    string path, line, name;
    int    fd, fields;
    real   v0;

    initial begin
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "jestra_comparator: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "jestra_comparator: cannot read %s", path);
        while ($fgets(line, fd)) begin
            fields = $sscanf(line, "%s %f", name, v0);
            if (fields < 2 || name[0] == "#")
                continue;
            if (name == "chain_gain") chain_gain = v0;
            else if (name == "balance_0") balance_segment[0] = v0;
            else if (name == "balance_32") balance_segment[1] = v0;
            else if (name == "balance_64") balance_segment[2] = v0;
            else if (name == "balance_96") balance_segment[3] = v0;
            else if (name == "balance_128") balance_segment[4] = v0;
            else if (name == "balance_160") balance_segment[5] = v0;
            else if (name == "balance_192") balance_segment[6] = v0;
            else if (name == "balance_224") balance_segment[7] = v0;
            else if (name == "balance_1") balance_bit[0] = v0;
            else if (name == "balance_2") balance_bit[1] = v0;
            else if (name == "balance_4") balance_bit[2] = v0;
            else if (name == "balance_8") balance_bit[3] = v0;
            else if (name == "balance_16") balance_bit[4] = v0;
        end
        $fclose(fd);
        if (chain_gain <= 0.0)
            $fatal(1, "jestra_comparator: %s lacks the chain gain", path);

        // dac: seven segments and five binary bits, referred to out_p - out_n at balance
        for (int code = 0; code < 256; code++) begin
            real balance;
            balance = balance_segment[code >> 5];
            for (int b = 0; b < 5; b++)
                if (code[b])
                    balance += balance_bit[b] - balance_segment[0];
            dac_v[code] = -chain_gain * balance;
        end
        offset_v = dac_v[128];
        for (int code = 0; code < 256; code++)
            dac_v[code] -= offset_v;
        span = dac_v[255] - dac_v[0];
    end

    // latch, strobed on the rising edge
    int selected, count;

    initial hit = 1'b0;
    always @(posedge cmp_clk) begin
        // the cores bring their integrators up to the strobe in this same time step, so the
        // latch waits for them to run first
        #0;
        selected = -1;
        count = 0;
        for (int k = 0; k < INPUTS; k++)
            if (sel[k] !== 1'b0) begin
                selected = k;
                count += (sel[k] === 1'b1) ? 1 : 2;
            end
        if (count == 1 && eq === 1'b0) begin
            latch_in = chain_gain * (in_p[selected] - in_n[selected]) + offset_v + offset[selected] * span + dac_v[trim];
            hit <= latch_in > 0.0;
        end else begin
            hit <= 1'bx;
        end
    end

endmodule

module jestra_channel (
    input  real        ipd,
    input  logic       mpy_p,
    input  logic       mpy_n,
    input  logic       int_rst,
    input  logic       preset,
    input  logic       cmp_clk,
    input  logic [7:0] trim,
    output logic       hit
);

    real out_p, out_n;
    real in_p [0:0], in_n [0:0];
    real offset [0:0];

    jestra_core core (
        .ipd, .mpy_p, .mpy_n, .int_rst, .preset, .sample(cmp_clk), .out_p, .out_n
    );

    assign in_p[0] = out_p;
    assign in_n[0] = out_n;
    initial offset[0] = 0.0;

    jestra_comparator #(.INPUTS(1)) comparator (
        .in_p, .in_n, .offset, .sel(1'b1), .eq(1'b0), .cmp_clk, .trim, .hit
    );

endmodule
