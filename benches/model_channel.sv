// The model under the controller, calibrating and then detecting. The laser follows laser_sync,
// or, with +laser_hz, runs free at that rate from the first strobe after calibration. Prints one
// line a strobe.
`timescale 1ns / 1ps

module model_channel;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       hit;
    logic [5:0] thr = 6'd44;
    logic       mpy_p, mpy_n, int_rst, preset, cmp_clk, detect, frame, cal_done, cal_fail, laser_sync;
    logic [7:0] trim;
    real        ipd;

    real        background = 10e-9;
    real        depth = 0.16;
    real        laser_hz = 0.0;
    int         frames = 20;
    logic       light = 1'b0;

    jestra_ctrl controller (.*);
    jestra_channel channel (.ipd(ipd), .mpy_p(mpy_p), .mpy_n(mpy_n), .int_rst(int_rst), .preset(preset),
                            .cmp_clk(cmp_clk), .trim(trim), .hit(hit));

    always #500 clk = ~clk;

    always @(light) ipd = background * (1.0 + (light ? depth : 0.0));

    // one line a strobe: the frame just ended, its integrators, and the controller's state
    int strobes = 0;
    always @(posedge cmp_clk) begin
        #1;
        if (strobes > 0)
            $display("strobe %0d %.9e %0d %b %b %b %b", strobes - 1, channel.out_p - channel.out_n, trim, hit,
                     detect, cal_done, cal_fail);
        strobes++;
        if (strobes > frames)
            $finish;
    end

    initial begin
        void'($value$plusargs("background=%f", background));
        void'($value$plusargs("depth=%f", depth));
        void'($value$plusargs("laser_hz=%f", laser_hz));
        void'($value$plusargs("frames=%d", frames));
        ipd = background;
        #1234 rst_n = 1'b1;
        if (laser_hz > 0.0) begin
            wait (cal_done);
            @(posedge cmp_clk);
            forever begin
                light = 1'b1;
                #(0.5e9 / laser_hz);
                light = 1'b0;
                #(0.5e9 / laser_hz);
            end
        end else begin
            forever @(laser_sync) light = laser_sync;
        end
    end

endmodule
