// Writes the controller's frame timing as ngspice parameters, read off the RTL
// itself, so that the benches place their breakpoints and checks from the same
// values as the logic. `make` runs it into build/ctrl_timing.inc, and with
// CHANNELS above 1 into the column's build/ctrl_timing_cN.inc.
`timescale 10ns / 10ns

module ctrl_timing #(
    parameter int CHANNELS = 1
);

    localparam bit COLUMN = CHANNELS > 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       hit = 1'b0;
    logic [5:0] thr = COLUMN ? 6'd0 : 6'd44;
    logic       mpy_p, mpy_n, int_rst, preset, cmp_clk, frame, cal_done, laser_sync, eq;
    logic [7:0] trim;
    logic [CHANNELS-1:0] detect, cal_fail, sel;

    jestra_ctrl #(.CHANNELS(CHANNELS)) dut (.*);

    always #50 clk = ~clk;

    // clock edges counted from the first rising edge after reset release
    int edge_count = -1;
    always @(posedge clk) if (rst_n) edge_count <= edge_count + 1;

    int first_strobe = -1, strobe_end = -1, reset_at = -1, reset_end = -1;
    int mpy_p_rise = -1, mpy_p_fall = -1, mpy_n_rise = -1, mpy_n_fall = -1;
    int decide_at = -1, cal_done_at = -1, preset_end = -1, laser_at = -1;
    logic [7:0] trim_seen = 8'd128;

    // first of each event, read after the edge that made it
    always @(negedge clk) if (rst_n) begin
        if (cmp_clk && first_strobe < 0) first_strobe = edge_count;
        if (!cmp_clk && first_strobe >= 0 && strobe_end < 0) strobe_end = edge_count;
        if (int_rst && reset_at < 0) reset_at = edge_count;
        if (!int_rst && reset_at >= 0 && reset_end < 0) reset_end = edge_count;
        if (mpy_p && mpy_p_rise < 0) mpy_p_rise = edge_count;
        if (!mpy_p && mpy_p_rise >= 0 && mpy_p_fall < 0) mpy_p_fall = edge_count;
        if (mpy_n && mpy_n_rise < 0) mpy_n_rise = edge_count;
        if (!mpy_n && mpy_n_rise >= 0 && mpy_n_fall < 0) mpy_n_fall = edge_count;
        if (!preset && preset_end < 0) preset_end = edge_count;
        if (trim != trim_seen && decide_at < 0) decide_at = edge_count;
        if (cal_done && cal_done_at < 0) cal_done_at = edge_count;
        if (laser_sync && laser_at < 0) laser_at = edge_count;
    end

    // column: every edge of the slots in frame 0, and the cycle at which each slot's hit is read,
    // in cycles from the start of frame 0
    localparam int SEL_RISE = 0, SEL_FALL = 1, EQ_RISE = 2, EQ_FALL = 3, STROBE_RISE = 4, STROBE_FALL = 5, READ = 6;
    localparam int TRIM_FIRST_BIT = 7;
    int   slot_edge [7][CHANNELS];
    int   edges_seen [6];
    int   frame_first = -1, frame_second = -1, frame_length = -1;
    logic [CHANNELS-1:0] sel_seen = '0;
    logic eq_seen = 1'b0, strobe_seen = 1'b0;
    int   position, bit_tried;

    initial foreach (slot_edge[i, k]) slot_edge[i][k] = -1;

    task automatic note_edge(input int which, input bit seen);
        if (seen && edges_seen[which] < CHANNELS) begin
            slot_edge[which][edges_seen[which]] = edge_count - frame_first;
            edges_seen[which] += 1;
        end
    endtask

    if (COLUMN) begin : column
        always @(negedge clk) if (rst_n) begin
            if (frame && frame_first < 0) frame_first = edge_count;
            else if (frame && frame_second < 0) begin
                frame_second = edge_count;
                frame_length = frame_second - frame_first;
            end
            if (frame_first >= 0 && frame_second < 0) begin
                for (int k = 0; k < CHANNELS; k++) begin
                    if (sel[k] && !sel_seen[k]) slot_edge[SEL_RISE][k] = edge_count - frame_first;
                    if (!sel[k] && sel_seen[k]) slot_edge[SEL_FALL][k] = edge_count - frame_first;
                end
                note_edge(EQ_RISE, eq && !eq_seen);
                note_edge(EQ_FALL, !eq && eq_seen);
                note_edge(STROBE_RISE, cmp_clk && !strobe_seen);
                note_edge(STROBE_FALL, !cmp_clk && strobe_seen);
            end
            sel_seen = sel;
            eq_seen = eq;
            strobe_seen = cmp_clk;

            // In the search frames hit carries one bit of the position in the frame of the edge
            // that samples it, so that each channel's c* is the cycle at which its hit was read
            // (thr is 0, so the code after calibration is c* itself).
            hit = 1'b0;
            if (frame_length > 0) begin
                position = edge_count + 1 - frame_first;
                bit_tried = TRIM_FIRST_BIT + dut.PRESET_FRAMES + dut.SETTLE_FRAMES + 1 - position / frame_length;
                if (bit_tried >= 0 && bit_tried <= TRIM_FIRST_BIT)
                    hit = !(((position % frame_length) >> bit_tried) & 1);
            end
            if (cal_done)
                for (int k = 0; k < CHANNELS; k++)
                    if (sel[k]) slot_edge[READ][k] = trim;
        end
    end

    // slot k's event must come k slots after slot 0's
    task automatic expect_slots(input int which, input string name, input int slot);
        for (int k = 1; k < CHANNELS; k++)
            if (slot_edge[which][k] != slot_edge[which][0] + k * slot)
                $fatal(1, "%s of slot %0d at cycle %0d of the frame, expected %0d", name, k, slot_edge[which][k],
                       slot_edge[which][0] + k * slot);
    endtask

    int out;
    string path;

    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "give the output file as +out=PATH");
        #1234 rst_n = 1'b1;
        #(100 * 20 * (COLUMN ? 500 + 4 * CHANNELS : 500)) ;
        if (first_strobe < 0 || reset_at < 0 || mpy_p_fall < 0 || mpy_n_fall < 0 || decide_at < 0
            || cal_done_at < 0 || preset_end < 0 || laser_at < 0)
            $fatal(1, "an event of the frame never came");
        out = $fopen(path, "w");

        if (!COLUMN) begin
            $fdisplay(out, "* controller timing in clock cycles of 1 us, counted from the strobe of frame 0,");
            $fdisplay(out, "* which comes ctrl_start cycles after the first rising clock edge after reset;");
            $fdisplay(out, "* written by make from benches/ctrl_timing.sv and rtl/jestra_ctrl.sv");
            $fdisplay(out, ".param ctrl_start = %0d", first_strobe);
            $fdisplay(out, ".param ctrl_frame = %0d", dut.PERIOD_CYCLES * dut.FRAME_PERIODS);
            $fdisplay(out, ".param ctrl_period = %0d", dut.PERIOD_CYCLES);
            $fdisplay(out, ".param ctrl_strobe_end = %0d", strobe_end - first_strobe);
            $fdisplay(out, ".param ctrl_reset = %0d", reset_at - first_strobe);
            $fdisplay(out, ".param ctrl_reset_end = %0d", reset_end - first_strobe);
            $fdisplay(out, ".param ctrl_mpy_p = %0d", mpy_p_rise - first_strobe);
            $fdisplay(out, ".param ctrl_mpy_p_end = %0d", mpy_p_fall - first_strobe);
            $fdisplay(out, ".param ctrl_mpy_n = %0d", mpy_n_rise - first_strobe);
            $fdisplay(out, ".param ctrl_mpy_n_end = %0d", mpy_n_fall - first_strobe);
            $fdisplay(out, ".param ctrl_decide = %0d", (decide_at - first_strobe) % (dut.PERIOD_CYCLES * dut.FRAME_PERIODS));
            $fdisplay(out, ".param ctrl_preset_end = %0d", preset_end - first_strobe);
            $fdisplay(out, ".param ctrl_cal_done = %0d", cal_done_at - first_strobe);
            $fdisplay(out, ".param ctrl_laser = %0d", laser_at - first_strobe);
        end else begin
            int slot, gap, read;
            if (frame_length <= 0 || edges_seen[EQ_RISE] != CHANNELS || edges_seen[EQ_FALL] != CHANNELS
                || edges_seen[STROBE_RISE] != CHANNELS || edges_seen[STROBE_FALL] != CHANNELS)
                $fatal(1, "frame 0 has %0d equalisations and %0d strobes for %0d channels", edges_seen[EQ_RISE],
                       edges_seen[STROBE_RISE], CHANNELS);
            for (int k = 0; k < CHANNELS; k++)
                if (slot_edge[SEL_RISE][k] < 0 || slot_edge[SEL_FALL][k] < 0)
                    $fatal(1, "sel[%0d] never rose and fell in frame 0", k);

            // c* is the read's cycle modulo 256, which is taken as the first such cycle from the strobe on
            for (int k = 0; k < CHANNELS; k++)
                slot_edge[READ][k] = (slot_edge[READ][k] - slot_edge[STROBE_RISE][k] + 256) % 256 + slot_edge[STROBE_RISE][k];
            slot = slot_edge[SEL_FALL][0] - slot_edge[SEL_RISE][0];
            gap = slot_edge[SEL_FALL][CHANNELS - 1];
            expect_slots(SEL_RISE, "sel rise", slot);
            expect_slots(SEL_FALL, "sel fall", slot);
            expect_slots(EQ_RISE, "eq rise", slot);
            expect_slots(EQ_FALL, "eq fall", slot);
            expect_slots(STROBE_RISE, "strobe", slot);
            expect_slots(STROBE_FALL, "strobe fall", slot);
            expect_slots(READ, "read of hit", slot);
            read = slot_edge[READ][0] - slot_edge[SEL_RISE][0];

            $fdisplay(out, "* column controller timing with CHANNELS = %0d, in clock cycles of 1 us counted from the", CHANNELS);
            $fdisplay(out, "* start of frame 0 (its frame pulse), which comes ctrl_start cycles after the first rising");
            $fdisplay(out, "* clock edge after reset; ctrl_sel to ctrl_read are counted from the start of a slot, and");
            $fdisplay(out, "* slot k starts at k*ctrl_slot; written by make from benches/ctrl_timing.sv and rtl/jestra_ctrl.sv");
            $fdisplay(out, ".param ctrl_channels = %0d", CHANNELS);
            $fdisplay(out, ".param ctrl_start = %0d", frame_first);
            $fdisplay(out, ".param ctrl_frame = %0d", frame_length);
            $fdisplay(out, ".param ctrl_period = %0d", dut.PERIOD_CYCLES);
            $fdisplay(out, ".param ctrl_gap = %0d", gap);
            $fdisplay(out, ".param ctrl_slot = %0d", slot);
            $fdisplay(out, ".param ctrl_sel = %0d", slot_edge[SEL_RISE][0]);
            $fdisplay(out, ".param ctrl_sel_end = %0d", slot_edge[SEL_FALL][0]);
            $fdisplay(out, ".param ctrl_eq = %0d", slot_edge[EQ_RISE][0]);
            $fdisplay(out, ".param ctrl_eq_end = %0d", slot_edge[EQ_FALL][0]);
            $fdisplay(out, ".param ctrl_strobe = %0d", slot_edge[STROBE_RISE][0]);
            $fdisplay(out, ".param ctrl_strobe_end = %0d", slot_edge[STROBE_FALL][0]);
            $fdisplay(out, ".param ctrl_read = %0d", read);
            $fdisplay(out, ".param ctrl_reset = %0d", reset_at - frame_first);
            $fdisplay(out, ".param ctrl_reset_end = %0d", reset_end - frame_first);
            $fdisplay(out, ".param ctrl_mpy_p = %0d", mpy_p_rise - frame_first);
            $fdisplay(out, ".param ctrl_mpy_p_end = %0d", mpy_p_fall - frame_first);
            $fdisplay(out, ".param ctrl_mpy_n = %0d", mpy_n_rise - frame_first);
            $fdisplay(out, ".param ctrl_mpy_n_end = %0d", mpy_n_fall - frame_first);
            $fdisplay(out, ".param ctrl_preset_end = %0d", preset_end - frame_first);
            $fdisplay(out, ".param ctrl_cal_done = %0d", cal_done_at - frame_first);
            $fdisplay(out, ".param ctrl_laser = %0d", laser_at - frame_first);
        end
        $fclose(out);
        $finish;
    end

endmodule
