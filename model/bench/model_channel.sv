// The model under the controller. The laser follows laser_sync; with +laser_hz it runs free at
// that rate from the first strobe after calibration; with +first_laser it starts with that frame,
// +phase seconds late. +hold_trim keeps the model at code 128. Prints one line a strobe.
`timescale 1ns / 1ps

module model_channel;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       hit;
    logic [5:0] thr = 6'd44;
    logic       mpy_p, mpy_n, int_rst, preset, cmp_clk, detect, frame, cal_done, cal_fail, laser_sync, sel, eq;
    logic [7:0] trim;
    real        ipd;

    real        background = 10e-9;
    real        depth = 0.16;
    real        laser_hz = 0.0;
    real        phase = 0.0;
    int         first_laser = -1;
    int         frames = 20;
    bit         hold_trim = 0;
    logic       light = 1'b0;

    jestra_ctrl controller (.*);
    jestra_channel channel (.ipd(ipd), .mpy_p(mpy_p), .mpy_n(mpy_n), .int_rst(int_rst), .preset(preset),
                            .cmp_clk(cmp_clk), .trim(hold_trim ? 8'd128 : trim), .hit(hit));

    always #500 clk = ~clk;

    always @(light) ipd = background * (1.0 + (light ? depth : 0.0));

    // one line a strobe: the frame just ended, its integrators, and the controller's state
    realtime frame0 = -1.0;
    int      strobes = 0;
    always @(posedge cmp_clk) begin
        if (frame0 < 0.0)
            frame0 = $realtime;
        #1;
        if (strobes > 0)
            $display("strobe %0d %.9e %0d %b %b %b %b", strobes - 1, channel.out_p - channel.out_n, trim, hit,
                     detect, cal_done, cal_fail);
        strobes++;
        if (strobes > frames)
            $finish;
    end

    task automatic run_free(input real rate);
        forever begin
            light = 1'b1;
            #(0.5e9 / rate);
            light = 1'b0;
            #(0.5e9 / rate);
        end
    endtask

    initial begin
        void'($value$plusargs("background=%f", background));
        void'($value$plusargs("depth=%f", depth));
        void'($value$plusargs("laser_hz=%f", laser_hz));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("first_laser=%d", first_laser));
        void'($value$plusargs("frames=%d", frames));
        hold_trim = $test$plusargs("hold_trim");
        ipd = background;
        #1234 rst_n = 1'b1;
        if (first_laser >= 0) begin
            wait (frame0 >= 0.0);
            #(frame0 + first_laser * 500e3 + phase * 1e9 - $realtime);
            run_free(laser_hz > 0.0 ? laser_hz : 10e3);
        end else if (laser_hz > 0.0) begin
            wait (cal_done);
            @(posedge cmp_clk);
            run_free(laser_hz);
        end else begin
            forever @(laser_sync) light = laser_sync;
        end
    end

endmodule
