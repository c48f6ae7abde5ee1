// Writes the controller's frame timing as ngspice parameters, read off the RTL
// itself, so that the benches place their breakpoints and checks from the same
// values as the logic. `make` runs it into build/ctrl_timing.inc.
`timescale 10ns / 10ns

module ctrl_timing;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       hit = 1'b0;
    logic [5:0] thr = 6'd44;
    logic       mpy_p, mpy_n, int_rst, preset, cmp_clk, detect, frame, cal_done, cal_fail, laser_sync;
    logic [7:0] trim;

    jestra_ctrl dut (.*);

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

    int out;
    string path;

    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "give the output file as +out=PATH");
        #1234 rst_n = 1'b1;
        #(100 * 20 * 500) ;
        if (first_strobe < 0 || reset_at < 0 || mpy_p_fall < 0 || mpy_n_fall < 0 || decide_at < 0
            || cal_done_at < 0 || preset_end < 0 || laser_at < 0)
            $fatal(1, "an event of the frame never came");
        out = $fopen(path, "w");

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
        $fclose(out);
        $finish;
    end

endmodule
