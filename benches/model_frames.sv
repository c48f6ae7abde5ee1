// Frames of the model under the controller, with the trim code held at 128 and a laser that
// starts with frame +first_laser. Prints out_p and out_n at every strobe, which ends a frame.
`timescale 1ns / 1ps

module model_frames;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       hit;
    logic [5:0] thr = 6'd44;
    logic       mpy_p, mpy_n, int_rst, preset, cmp_clk, detect, frame, cal_done, cal_fail, laser_sync;
    logic [7:0] trim;
    real        ipd;

    real        background = 10e-9;
    real        depth = 0.16;
    real        laser_hz = 10e3;
    real        phase = 0.0;
    int         first_laser = 6;
    int         frames = 10;

    jestra_ctrl controller (.*);
    jestra_channel channel (.ipd(ipd), .mpy_p(mpy_p), .mpy_n(mpy_n), .int_rst(int_rst), .preset(preset),
                            .cmp_clk(cmp_clk), .trim(8'd128), .hit(hit));

    always #500 clk = ~clk;

    // frame 0 starts at the first strobe
    realtime frame0 = -1.0;
    int      strobes = 0;
    always @(posedge cmp_clk) begin
        if (frame0 < 0.0)
            frame0 = $realtime;
        else
            $display("frame_end %0d %.9e %.9e", strobes - 1, channel.out_p, channel.out_n);
        strobes++;
        if (strobes > frames)
            $finish;
    end

    // laser: on in the first half of each of its periods, from the start of frame first_laser
    // (a phase in seconds shifts a 20 kHz laser against the windows)
    initial begin
        realtime start, half;
        ipd = background;
        void'($value$plusargs("background=%f", background));
        void'($value$plusargs("depth=%f", depth));
        void'($value$plusargs("laser_hz=%f", laser_hz));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("first_laser=%d", first_laser));
        void'($value$plusargs("frames=%d", frames));
        ipd = background;
        #1234 rst_n = 1'b1;
        wait (frame0 >= 0.0);
        start = frame0 + first_laser * 500e3 + phase * 1e9;
        half = 0.5e9 / laser_hz;
        #(start - $realtime);
        forever begin
            ipd = background * (1.0 + depth);
            #(half);
            ipd = background;
            #(half);
        end
    end

endmodule
