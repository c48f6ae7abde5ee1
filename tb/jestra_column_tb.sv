`timescale 1ns / 1ps

module jestra_column_tb #(
    parameter int CHANNELS = 8
);

    // frame plan of the architecture, in clock cycles
    localparam int PERIOD_CYCLES = 100;
    localparam int SLOT_CYCLES   = 4;
    localparam int GAP_CYCLES    = SLOT_CYCLES * CHANNELS;
    localparam int FRAME_CYCLES  = 500 + GAP_CYCLES;
    localparam int PRESET_FRAMES = 3;
    localparam int FIRST_BIT     = 5;     // frame whose slots read the trim MSB
    localparam int CAL_FRAME     = 12;    // frame whose slots read the LSB, and cal_done rises
    localparam int MAX_PRINTED   = 100;
    localparam int BACKGROUNDS   = 3;

    // case: channel k sees background k % 3 (1, 10, 100 nA), with the laser when (k / 3) is even
    real   backgrounds [BACKGROUNDS] = '{1e-9, 10e-9, 100e-9};
    real   depth = 0.16;
    int    laser_frames = 4;
    int    reset_frame = 0;
    int    reset_cycle = 237;
    int    bottom = -1;                   // channel whose balance is moved past code 0
    int    top = -1;                      // and past code 255

    logic                clk = 1'b0;
    logic                rst_n = 1'b0;
    logic [5:0]          thr = 6'd44;
    logic                hit;
    logic                mpy_p, mpy_n, int_rst, preset, cmp_clk, frame, cal_done, laser_sync, eq;
    logic [7:0]          trim;
    logic [CHANNELS-1:0] detect, cal_fail, sel;
    real                 ipd [0:CHANNELS-1];

    jestra_ctrl #(.CHANNELS(CHANNELS)) ctrl (
        .clk, .rst_n, .hit, .thr, .mpy_p, .mpy_n, .int_rst, .preset, .cmp_clk, .trim,
        .detect, .frame, .cal_done, .cal_fail, .laser_sync, .sel, .eq
    );

    jestra_column #(.CHANNELS(CHANNELS)) column (
        .ipd, .mpy_p, .mpy_n, .int_rst, .preset, .sel, .eq, .cmp_clk, .trim, .hit
    );

    always #500 clk = ~clk;

    function automatic real background(input int k);
        return backgrounds[k % BACKGROUNDS];
    endfunction

    function automatic bit with_laser(input int k);
        return (k / BACKGROUNDS) % 2 == 0;
    endfunction

    function automatic bit normal(input int k);
        return k != bottom && k != top;
    endfunction

    always @(laser_sync)
        for (int k = 0; k < CHANNELS; k++)
            ipd[k] = background(k) * (1.0 + ((laser_sync === 1'b1 && with_laser(k)) ? depth : 0.0));

    // failure log
    int failures = 0;
    int attempt = -1;
    int t = -1;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_PRINTED && rst_n !== 1'b1)
            $display("FAIL %0.1f us, in reset: %s", $realtime / 1000.0, message);
        else if (failures <= MAX_PRINTED && t < 0)
            $display("FAIL %0.1f us, before the first frame: %s", $realtime / 1000.0, message);
        else if (failures <= MAX_PRINTED)
            $display("FAIL %0.1f us, calibration %0d, frame %0d cycle %0d: %s", $realtime / 1000.0,
                     attempt, t / FRAME_CYCLES, t % FRAME_CYCLES, message);
        else if (failures == MAX_PRINTED + 1)
            $display("further failures counted and not printed");
    endtask

    task automatic expect_bit(input logic actual, input logic expected, input string name);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", name, actual, expected));
    endtask

    task automatic expect_code(input logic [7:0] actual, input int expected, input string name);
        if (actual !== 8'(expected))
            fail($sformatf("%s is %0d, expected %0d", name, actual, expected));
    endtask

    task automatic expect_vector(input logic [CHANNELS-1:0] actual, input logic [CHANNELS-1:0] expected,
                                 input string name);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", name, actual, expected));
    endtask

    task automatic expect_reset_values(input string when);
        expect_bit(mpy_p, 1'b0, {"mpy_p ", when});
        expect_bit(mpy_n, 1'b0, {"mpy_n ", when});
        expect_bit(int_rst, 1'b0, {"int_rst ", when});
        expect_bit(preset, 1'b1, {"preset ", when});
        expect_bit(cmp_clk, 1'b0, {"cmp_clk ", when});
        expect_code(trim, 128, {"trim ", when});
        expect_vector(detect, '0, {"detect ", when});
        expect_bit(frame, 1'b0, {"frame ", when});
        expect_bit(cal_done, 1'b0, {"cal_done ", when});
        expect_vector(cal_fail, '0, {"cal_fail ", when});
        expect_bit(laser_sync, 1'b0, {"laser_sync ", when});
        expect_vector(sel, '0, {"sel ", when});
        expect_bit(eq, 1'b0, {"eq ", when});
    endtask

    // largest code without a hit for a latch input u without the dac
    function automatic int model_code(input real u);
        model_code = 0;
        for (int c = 0; c < 256; c++)
            if (u + column.comparator.dac_v[c] <= 0.0) model_code = c;
    endfunction

    // clock edges since the last release of rst_n, the first one counted as 0
    int edge_count = -1;
    bit clocked = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edge_count <= -1;
        else edge_count <= edge_count + 1;
        if (clk) clocked <= 1'b1;
    end

    // latch input and code at each strobe, read 100 ps after it, once the comparator has decided
    real        strobe_latch_in;
    logic [7:0] strobe_trim;

    always @(posedge cmp_clk) begin
        strobe_trim = trim;
        #0.1 strobe_latch_in = column.comparator.latch_in;
    end

    // state of one calibration, cleared at each release
    int         cal_done_frame;
    int         cal_done_us;
    int         laser_first;
    logic [7:0] kept [CHANNELS];
    int         found [CHANNELS];
    int         reference [CHANNELS];
    real        latch_offset [CHANNELS];
    int         expected_code [CHANNELS];
    logic       decision [CHANNELS][0:255];
    int         frames_read [CHANNELS];
    int         detected [CHANNELS];
    logic [7:0] trim_before;

    always @(posedge rst_n) begin
        attempt++;
        cal_done_frame = -1;
        cal_done_us = -1;
        laser_first = -1;
        trim_before = 8'd128;
        for (int k = 0; k < CHANNELS; k++) begin
            kept[k] = '0;
            found[k] = -1;
            reference[k] = -1;
            expected_code[k] = -1;
            frames_read[k] = 0;
            detected[k] = 0;
            for (int i = 0; i < 256; i++) decision[k][i] = 1'bx;
        end
    end

    // checks, read mid-cycle
    int   f, r, s, p, c, q;
    real  u;
    logic [CHANNELS-1:0] fail_expected;

    always @(negedge clk) begin
        t = edge_count - 2;
        if (rst_n !== 1'b1) begin
            if (clocked) expect_reset_values("in reset");
        end else if (t < 0) begin
            expect_reset_values("before the first frame");
        end else begin
            f = t / FRAME_CYCLES;
            r = t % FRAME_CYCLES;

            // readout slots, then the five periods
            if (r < GAP_CYCLES) begin
                s = r / SLOT_CYCLES;
                c = r % SLOT_CYCLES;
                if ($countones(sel) != 1 || $isunknown(sel)) fail($sformatf("sel is %b in slot %0d", sel, s));
                expect_vector(sel, CHANNELS'(1) << s, $sformatf("sel in slot %0d", s));
                expect_bit(eq, c == 0, "eq");
                expect_bit(cmp_clk, c == SLOT_CYCLES - 1, "cmp_clk");
                expect_bit(frame, r == 0, "frame");
                expect_bit(int_rst, 1'b0, "int_rst in the gap");
                expect_bit(mpy_p, 1'b0, "mpy_p in the gap");
                expect_bit(mpy_n, 1'b0, "mpy_n in the gap");
                expect_bit(laser_sync, 1'b0, "laser_sync in the gap");
                if (f < FIRST_BIT) expect_code(trim, 128, "trim before the search");
                if (f >= FIRST_BIT && f <= CAL_FRAME)
                    expect_code(trim, kept[s] | (8'h80 >> (f - FIRST_BIT)), $sformatf("trial code of channel %0d", s));
                if (cal_done_frame >= 0 && f > cal_done_frame)
                    expect_code(trim, expected_code[s], $sformatf("operating code of channel %0d", s));
            end else begin
                q = r - GAP_CYCLES;
                p = q / PERIOD_CYCLES;
                c = q % PERIOD_CYCLES;
                expect_vector(sel, '0, "sel after the gap");
                expect_bit(eq, 1'b0, "eq after the gap");
                expect_bit(cmp_clk, 1'b0, "cmp_clk after the gap");
                expect_bit(frame, 1'b0, "frame after the gap");
                expect_bit(int_rst, p == 0 && c == 1, "int_rst");
                expect_bit(mpy_p, c >= 2 && c <= 49, "mpy_p");
                expect_bit(mpy_n, c >= 52 && c <= 99, "mpy_n");
                if (cal_done_frame < 0)
                    expect_bit(laser_sync, 1'b0, "laser_sync before cal_done");
                else
                    expect_bit(laser_sync, f > cal_done_frame && c <= 49, "laser_sync");
            end
            if (mpy_p === 1'b1 && mpy_n === 1'b1) fail("mpy_p and mpy_n both high");
            expect_bit(preset, f < PRESET_FRAMES, "preset");
            if (laser_sync === 1'b1 && laser_first < 0) laser_first = t;

            // the code changes only as a slot starts
            if (trim !== trim_before && !(r < GAP_CYCLES && r % SLOT_CYCLES == 0))
                fail($sformatf("trim changed from %0d to %0d outside a slot's first cycle", trim_before, trim));
            trim_before = trim;

            // calibration flags: cal_done with the read of the last channel's LSB
            if (cal_done === 1'b1 && cal_done_frame < 0) begin
                cal_done_frame = f;
                cal_done_us = t;
                if (f != CAL_FRAME || r != GAP_CYCLES + SLOT_CYCLES - 1)
                    fail($sformatf("cal_done rose in frame %0d cycle %0d, expected frame %0d cycle %0d", f, r,
                                   CAL_FRAME, GAP_CYCLES + SLOT_CYCLES - 1));
                for (int k = 0; k < CHANNELS; k++)
                    fail_expected[k] = found[k] < thr || found[k] == 255;
            end
            if (cal_done_frame >= 0 && cal_done !== 1'b1) fail("cal_done fell");
            if (cal_done_frame < 0 && cal_done !== 1'b0) fail($sformatf("cal_done is %b", cal_done));
            if (cal_done_frame < 0 && f > CAL_FRAME) fail("cal_done has not risen");
            if (cal_done_frame < 0) expect_vector(cal_fail, '0, "cal_fail before cal_done");
            else expect_vector(cal_fail, fail_expected, "cal_fail");

            // each strobe closes its channel's frame before
            if (r < GAP_CYCLES && r % SLOT_CYCLES == SLOT_CYCLES - 1 && f > 0) begin
                s = r / SLOT_CYCLES;
                decision[s][f] = hit;
                if ($isunknown(hit)) fail($sformatf("hit of channel %0d is unknown after its strobe", s));
                u = strobe_latch_in - column.comparator.dac_v[strobe_trim];

                // search, one bit a frame from the MSB
                if (f >= FIRST_BIT && f <= CAL_FRAME && hit === 1'b0)
                    kept[s] = kept[s] | (8'h80 >> (f - FIRST_BIT));
                if (f == CAL_FRAME) begin
                    found[s] = kept[s];
                    reference[s] = model_code(u);
                    latch_offset[s] = u;
                    if (found[s] - reference[s] > 1 || reference[s] - found[s] > 1)
                        fail($sformatf("channel %0d: search found %0d, the model's offset gives %0d", s, found[s], reference[s]));
                    expected_code[s] = found[s] < thr ? 0 : found[s] - thr;
                    if (expected_code[s] > 255 - thr) expected_code[s] = 255 - thr;
                    if (normal(s) && (found[s] < thr || found[s] == 255))
                        fail($sformatf("channel %0d: c* %0d fails a calibration with its offset in range", s, found[s]));
                    if (s == bottom && found[s] != 0) fail($sformatf("channel %0d: c* %0d with its balance past code 0", s, found[s]));
                    if (s == top && found[s] != 255) fail($sformatf("channel %0d: c* %0d with its balance past code 255", s, found[s]));
                end
            end

            // detect holds each channel's decision of the frame before, read in the slot after
            // its strobe, so it is checked at the frame's end
            if (f <= CAL_FRAME) expect_vector(detect, '0, "detect during calibration");
            if (f > CAL_FRAME && r == FRAME_CYCLES - 1)
                for (int k = 0; k < CHANNELS; k++) begin
                    expect_bit(detect[k], decision[k][f], $sformatf("detect[%0d] against the decision at frame %0d", k, f));
                    if (!normal(k)) continue;
                    if (with_laser(k) && f > CAL_FRAME + 1)
                        expect_bit(detect[k], 1'b1, $sformatf("detect[%0d] with the laser on", k));
                    else
                        expect_bit(detect[k], 1'b0, $sformatf("detect[%0d] with the laser off", k));
                    if (f > CAL_FRAME + 1) begin
                        frames_read[k]++;
                        detected[k] += detect[k] === 1'b1;
                    end
                end
        end
    end

    // a reset pulse, asserted between clock edges
    task automatic pulse_reset(input int cycles);
        rst_n = 1'b0;
        #1 expect_reset_values("at once after rst_n falls");
        #(cycles * 1000 + 123) rst_n = 1'b1;
    endtask

    // figures of one calibration and its detection frames
    int code_error_max, missed_frames, false_frames, cal_fail_count, laser_frames_read, dark_frames_read;

    task automatic closing_checks();
        string light;
        code_error_max = 0;
        missed_frames = 0;
        false_frames = 0;
        cal_fail_count = 0;
        laser_frames_read = 0;
        dark_frames_read = 0;
        if (laser_first < 0) fail("laser_sync never rose");
        for (int k = 0; k < CHANNELS; k++) begin
            if (found[k] < 0) begin
                fail($sformatf("channel %0d: the search never ended", k));
                continue;
            end
            if (found[k] - reference[k] > code_error_max) code_error_max = found[k] - reference[k];
            if (reference[k] - found[k] > code_error_max) code_error_max = reference[k] - found[k];
            cal_fail_count += cal_fail[k] === 1'b1;
            if (normal(k) && with_laser(k)) begin
                missed_frames += frames_read[k] - detected[k];
                laser_frames_read += frames_read[k];
            end
            if (normal(k) && !with_laser(k)) begin
                false_frames += detected[k];
                dark_frames_read += frames_read[k];
            end
            if (frames_read[k] < laser_frames - 1 && normal(k))
                fail($sformatf("channel %0d: detect read in %0d frames of %0d", k, frames_read[k], laser_frames - 1));
            // Icarus pads a string chosen by ?: to the longest, so it is chosen by if
            if (k == bottom) light = "balance past code 0";
            else if (k == top) light = "balance past code 255";
            else if (with_laser(k)) light = "laser";
            else light = "dark";
            $display("channel %0d: %g A, %s, own offset %+0.4f span, c* %0d, from the model %0d (latch offset %0.3f mV), operating code %0d, cal_fail %b, detected %0d of %0d frames",
                     k, background(k), light, column.own_offset[k], found[k], reference[k], latch_offset[k] * 1e3, expected_code[k],
                     cal_fail[k], detected[k], frames_read[k]);
        end
        $display("calibration %0d: worst code error %0d steps, %0d missed frames, %0d false frames, cal_fail %0d of %0d, cal_done at %0.3f ms",
                 attempt, code_error_max, missed_frames, false_frames, cal_fail_count, CHANNELS, (cal_done_us + 2) / 1000.0);
    endtask

    initial begin
        void'($value$plusargs("depth=%f", depth));
        void'($value$plusargs("laser_frames=%d", laser_frames));
        void'($value$plusargs("reset_frame=%d", reset_frame));
        void'($value$plusargs("bottom=%d", bottom));
        void'($value$plusargs("top=%d", top));
        for (int k = 0; k < CHANNELS; k++)
            ipd[k] = background(k);
        $display("case: %0d channels, depth %0.2f, %0d laser frames, reset in frame %0d, balance past code 0 on channel %0d, past 255 on %0d",
                 CHANNELS, depth, laser_frames, reset_frame, bottom, top);

        // balances past the ends, after the model has drawn its offsets at time 0
        #10000;
        if (bottom >= 0) column.own_offset[bottom] = column.own_offset[bottom] + 1.0;
        if (top >= 0) column.own_offset[top] = column.own_offset[top] - 1.0;

        #10234 rst_n = 1'b1;

        // a calibration cut by a short reset in its search, then a whole one
        if (reset_frame > 0) begin
            wait (t == reset_frame * FRAME_CYCLES + reset_cycle);
            #345 pulse_reset(3);
        end

        wait (t == (CAL_FRAME + 1 + laser_frames) * FRAME_CYCLES + 1);
        closing_checks();

        $display("code_error_max = %0d", code_error_max);
        $display("missed_frames = %0d", missed_frames);
        $display("laser_frames_read = %0d", laser_frames_read);
        $display("false_frames = %0d", false_frames);
        $display("dark_frames_read = %0d", dark_frames_read);
        $display("cal_fail_count = %0d", cal_fail_count);
        $display("cal_done_ms = %0.3f", (cal_done_us + 2) / 1000.0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
