`timescale 1ns / 1ps

module jestra_tb;

    // frame plan of the architecture, in clock cycles
    localparam int PERIOD_CYCLES = 100;
    localparam int FRAME_CYCLES  = 500;
    localparam int PRESET_FRAMES = 3;
    localparam int FIRST_BIT     = 5;     // frame whose strobe reads the trim MSB
    localparam int CAL_FRAME     = 12;    // frame whose strobe reads the LSB, and cal_done rises
    localparam int MAX_PRINTED   = 100;

    // case
    real   ibg = 10e-9;
    real   depth = 0.0;
    real   offset = 0.0;
    real   forced_offset;
    string calibration = "normal";
    int    laser_frames = 6;
    int    reset_frame = 0;
    int    reset_cycle = 237;
    real   depth_after = 0.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] thr = 6'd44;
    logic       hit;
    logic       mpy_p, mpy_n, int_rst, preset, cmp_clk;
    logic [7:0] trim;
    logic       detect, frame, cal_done, cal_fail, laser_sync;
    real        ipd;

    jestra_ctrl ctrl (
        .clk, .rst_n, .hit, .thr, .mpy_p, .mpy_n, .int_rst, .preset, .cmp_clk, .trim,
        .detect, .frame, .cal_done, .cal_fail, .laser_sync
    );

    jestra_channel channel (
        .ipd, .mpy_p, .mpy_n, .int_rst, .preset, .cmp_clk, .trim, .hit
    );

    always #500 clk = ~clk;

    always @(laser_sync) ipd = ibg * (1.0 + (laser_sync === 1'b1 ? depth : 0.0));

    // failure log
    int failures = 0;
    int attempt = -1;
    int t = -1;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_PRINTED && rst_n !== 1'b1)
            $display("FAIL %0.1f us, in reset: %s", $realtime / 1000.0, message);
        else if (failures <= MAX_PRINTED && t < 0)
            $display("FAIL %0.1f us, before the first strobe: %s", $realtime / 1000.0, message);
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

    task automatic expect_reset_values(input string when);
        expect_bit(mpy_p, 1'b0, {"mpy_p ", when});
        expect_bit(mpy_n, 1'b0, {"mpy_n ", when});
        expect_bit(int_rst, 1'b0, {"int_rst ", when});
        expect_bit(preset, 1'b1, {"preset ", when});
        expect_bit(cmp_clk, 1'b0, {"cmp_clk ", when});
        expect_code(trim, 128, {"trim ", when});
        expect_bit(detect, 1'b0, {"detect ", when});
        expect_bit(frame, 1'b0, {"frame ", when});
        expect_bit(cal_done, 1'b0, {"cal_done ", when});
        expect_bit(cal_fail, 1'b0, {"cal_fail ", when});
        expect_bit(laser_sync, 1'b0, {"laser_sync ", when});
    endtask

    // largest code without a hit for a latch input u without the dac
    function automatic int model_code(input real u);
        model_code = 0;
        for (int c = 0; c < 256; c++)
            if (u + channel.comparator.dac_v[c] <= 0.0) model_code = c;
    endfunction

    // clock edges since the last release of rst_n, the first one counted as 0
    int edge_count = -1;
    bit clocked = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edge_count <= -1;
        else edge_count <= edge_count + 1;
        if (clk) clocked <= 1'b1;
    end

    // latch input and code at the strobe, read 100 ps after it so that the model has brought
    // latch_in up to the strobe whatever the order of the processes in that time step
    real        strobe_latch_in;
    logic [7:0] strobe_trim;

    always @(posedge cmp_clk) begin
        strobe_trim = trim;
        #0.1 strobe_latch_in = channel.comparator.latch_in;
    end

    // state of one calibration, cleared at each release
    int         cal_done_frame;
    int         laser_first;
    logic [7:0] kept;
    int         found;
    int         expected_code;
    int         first_code = -1;
    logic       decision [0:255];
    int         detect_frames;
    int         detect_hits;

    always @(posedge rst_n) begin
        attempt++;
        cal_done_frame = -1;
        laser_first = -1;
        kept = '0;
        found = -1;
        expected_code = -1;
        detect_frames = 0;
        detect_hits = 0;
        foreach (decision[i]) decision[i] = 1'bx;
    end

    // checks, read mid-cycle
    int f, p, c;
    real u;

    always @(negedge clk) begin
        t = edge_count - 2;
        if (rst_n !== 1'b1) begin
            if (clocked) expect_reset_values("in reset");
        end else if (t < 0) begin
            expect_reset_values("before the first strobe");
        end else begin
            f = t / FRAME_CYCLES;
            p = (t % FRAME_CYCLES) / PERIOD_CYCLES;
            c = t % PERIOD_CYCLES;

            // steering, strobe and reset
            expect_bit(mpy_p, c >= 2 && c <= 49, "mpy_p");
            expect_bit(mpy_n, c >= 52 && c <= 99, "mpy_n");
            if (mpy_p === 1'b1 && mpy_n === 1'b1) fail("mpy_p and mpy_n both high");
            expect_bit(cmp_clk, p == 0 && c == 0, "cmp_clk");
            expect_bit(frame, p == 0 && c == 0, "frame");
            expect_bit(int_rst, p == 0 && c == 1, "int_rst");
            expect_bit(preset, f < PRESET_FRAMES, "preset");

            // calibration flags
            if (cal_done === 1'b1 && cal_done_frame < 0) begin
                cal_done_frame = f;
                if (f != CAL_FRAME)
                    fail($sformatf("cal_done rose in frame %0d, expected %0d", f, CAL_FRAME));
            end
            if (cal_done_frame >= 0 && cal_done !== 1'b1) fail("cal_done fell");
            if (cal_done_frame < 0 && cal_done !== 1'b0) fail($sformatf("cal_done is %b", cal_done));
            if (cal_done_frame < 0 && f > CAL_FRAME && t % FRAME_CYCLES == 0)
                fail("cal_done has not risen");
            if (cal_done_frame < 0) expect_bit(cal_fail, 1'b0, "cal_fail before cal_done");

            // laser phase, from the first frame boundary after cal_done
            if (cal_done_frame < 0)
                expect_bit(laser_sync, 1'b0, "laser_sync before cal_done");
            else
                expect_bit(laser_sync, f > cal_done_frame && c <= 49, "laser_sync");
            if (laser_sync === 1'b1 && laser_first < 0) laser_first = t;

            // trim before the search and after it
            if (f < FIRST_BIT) expect_code(trim, 128, "trim before the search");
            if (cal_done_frame >= 0 && expected_code >= 0)
                expect_code(trim, expected_code, "operating code");

            // detect holds the decision of the last frame
            if (f <= CAL_FRAME) expect_bit(detect, 1'b0, "detect during calibration");
            if (f > CAL_FRAME && t % FRAME_CYCLES == FRAME_CYCLES - 1) begin
                expect_bit(detect, decision[f], $sformatf("detect against the decision at frame %0d's strobe", f));
                detect_frames++;
                if (depth > 0.0 && f > CAL_FRAME + 1) detect_hits += detect === 1'b1;

                // a calibration that failed is not expected to detect
                if (calibration == "normal" && depth > 0.0 && f > CAL_FRAME + 1)
                    expect_bit(detect, 1'b1, "detect with the laser on");
                if (calibration == "normal" && (depth == 0.0 || f == CAL_FRAME + 1))
                    expect_bit(detect, 1'b0, "detect with the laser off");
            end

            // each strobe closes the frame before
            if (t % FRAME_CYCLES == 0 && f > 0) begin
                decision[f] = hit;
                if ($isunknown(hit)) fail("hit is unknown after the strobe");
                u = strobe_latch_in - channel.comparator.dac_v[strobe_trim];

                // search, one bit a frame from the MSB
                if (f >= FIRST_BIT && f <= CAL_FRAME) begin
                    expect_code(strobe_trim, kept | (8'h80 >> (f - FIRST_BIT)), "trial code at the strobe");
                    if (hit === 1'b0) kept = kept | (8'h80 >> (f - FIRST_BIT));
                end
                if (f == CAL_FRAME) begin
                    found = kept;
                    if (found - model_code(u) > 1 || model_code(u) - found > 1)
                        fail($sformatf("search found %0d, the model's offset gives %0d", found, model_code(u)));
                    expected_code = found < thr ? 0 : found - thr;
                    if (attempt == 0) first_code = expected_code;
                    $display("calibration %0d: c* %0d, from the model %0d (latch offset %0.3f mV), operating code %0d",
                             attempt, found, model_code(u), u * 1e3, expected_code);
                end
                if (f == CAL_FRAME + 1) begin
                    expect_bit(cal_fail, found < thr || found == 255, "cal_fail");
                    if (calibration == "normal") expect_bit(cal_fail, 1'b0, "cal_fail in a normal run");
                    if (calibration == "below") begin
                        expect_bit(cal_fail, 1'b1, "cal_fail with c* under thr");
                        expect_code(trim, 0, "operating code with c* under thr");
                    end
                    if (calibration == "above") begin
                        expect_bit(cal_fail, 1'b1, "cal_fail with c* at 255");
                        expect_code(trim, 255 - thr, "operating code with c* at 255");
                    end
                end
                if (f > CAL_FRAME + 1 && cal_fail !== (found < thr || found == 255))
                    fail("cal_fail changed after calibration");
            end
        end
    end

    // a reset pulse, asserted between clock edges
    task automatic pulse_reset(input int cycles);
        rst_n = 1'b0;
        #1 expect_reset_values("at once after rst_n falls");
        #(cycles * 1000 + 123) rst_n = 1'b1;
    endtask

    // what a calibration and its detection frames must have shown
    task automatic closing_checks();
        if (found < 0) fail("the search never ended");
        if (laser_first < 0) fail("laser_sync never rose");
        if (detect_frames < laser_frames)
            fail($sformatf("detect read in %0d frames of %0d", detect_frames, laser_frames));
        if (depth > 0.0)
            $display("calibration %0d detected %0d of %0d laser frames", attempt, detect_hits, laser_frames - 1);
    endtask

    initial begin
        void'($value$plusargs("ibg=%f", ibg));
        void'($value$plusargs("depth=%f", depth));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("calibration=%s", calibration));
        void'($value$plusargs("laser_frames=%d", laser_frames));
        void'($value$plusargs("reset_frame=%d", reset_frame));
        void'($value$plusargs("depth_after=%f", depth_after));
        if (calibration != "normal" && calibration != "below" && calibration != "above")
            $fatal(1, "+calibration must be normal, below or above");
        ipd = ibg;
        $display("case: ibg %g A, depth %0.2f, offset %g dac spans, calibration %s, reset in frame %0d, depth after %0.2f",
                 ibg, depth, offset, calibration, reset_frame, depth_after);

        // the model's own offset is forced, in units of the dac's span, after the model has read
        // its parameters, because dac_v is built from the value that offset_v has at time 0
        #10000;
        if (offset != 0.0) begin
            forced_offset = channel.comparator.offset_v + offset * (channel.comparator.dac_v[255] - channel.comparator.dac_v[0]);
            force channel.comparator.offset_v = forced_offset;
        end

        #10234 rst_n = 1'b1;

        // an undisturbed calibration, one cut by a short reset in its search, and a last one that
        // runs on with the laser at depth_after
        if (reset_frame > 0) begin
            wait (t == (CAL_FRAME + 1 + laser_frames) * FRAME_CYCLES + 1);
            closing_checks();
            depth = depth_after;
            #345 pulse_reset(3);
            wait (t == reset_frame * FRAME_CYCLES + reset_cycle);
            #345 pulse_reset(3);
        end

        wait (t == (CAL_FRAME + 1 + laser_frames) * FRAME_CYCLES + 1);
        closing_checks();
        if (reset_frame > 0 && expected_code != first_code)
            fail($sformatf("operating code %0d after the cut calibration, %0d undisturbed", expected_code, first_code));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
