`timescale 1ns / 1ps

// The controller with one channel against jestra_ctrl_reference, the controller as it was before
// the column (make ctrl-equivalence takes it from git), output by output after every clock edge
// and every reset edge.
module jestra_equivalence_tb;

    localparam int ROUNDS = 12;
    localparam int MAX_PRINTED = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       hit = 1'b0;
    logic [5:0] thr = 6'd44;

    logic       mpy_p, mpy_n, int_rst, preset, cmp_clk, frame, cal_done, laser_sync, eq;
    logic [7:0] trim;
    logic [0:0] detect, cal_fail, sel;

    logic       ref_mpy_p, ref_mpy_n, ref_int_rst, ref_preset, ref_cmp_clk, ref_frame, ref_cal_done, ref_laser_sync;
    logic [7:0] ref_trim;
    logic       ref_detect, ref_cal_fail;

    jestra_ctrl dut (
        .clk, .rst_n, .hit, .thr, .mpy_p, .mpy_n, .int_rst, .preset, .cmp_clk, .trim, .detect, .frame,
        .cal_done, .cal_fail, .laser_sync, .sel, .eq
    );

    jestra_ctrl_reference reference (
        .clk, .rst_n, .hit, .thr, .mpy_p(ref_mpy_p), .mpy_n(ref_mpy_n), .int_rst(ref_int_rst),
        .preset(ref_preset), .cmp_clk(ref_cmp_clk), .trim(ref_trim), .detect(ref_detect), .frame(ref_frame),
        .cal_done(ref_cal_done), .cal_fail(ref_cal_fail), .laser_sync(ref_laser_sync)
    );

    always #500 clk = ~clk;

    logic [17:0] outputs, expected;
    assign outputs  = {mpy_p, mpy_n, int_rst, preset, cmp_clk, trim, detect, frame, cal_done, cal_fail, laser_sync};
    assign expected = {ref_mpy_p, ref_mpy_n, ref_int_rst, ref_preset, ref_cmp_clk, ref_trim, ref_detect, ref_frame,
                       ref_cal_done, ref_cal_fail, ref_laser_sync};

    int mismatches = 0;
    int samples = 0;
    int frames = 0;

    // the two new outputs are constant with one channel
    always @(clk or rst_n) begin
        #1;
        samples++;
        if (outputs !== expected || sel !== 1'b1 || eq !== 1'b0) begin
            mismatches++;
            if (mismatches <= MAX_PRINTED)
                $display("mismatch at %0.3f us: outputs %b, reference %b, sel %b, eq %b", $realtime / 1000.0,
                         outputs, expected, sel, eq);
        end
    end

    always @(posedge ref_frame) frames++;

    // hit from a fixed-seed LFSR, changed between clock edges; some rounds hold it low, so that
    // the search runs to the top of the range
    logic [15:0] lfsr = 16'h5ee1;
    bit          hold_low = 1'b0;

    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        hit <= hold_low ? 1'b0 : lfsr[15];
    end

    int seed = 20417;
    int run_ns;

    initial begin
        // rst_n starts unknown, then a power-up reset
        #2345 rst_n = 1'b0;
        #4000 rst_n = 1'b1;
        for (int round = 0; round < ROUNDS; round++) begin
            thr = 6'($urandom(seed));
            hold_low = (round % 4) == 3;

            // a whole calibration and some run frames in every other round, else a cut one
            run_ns = (round % 2 == 0) ? 8_500_000 + $urandom(seed) % 1_000_000 : $urandom(seed) % 6_500_000;
            #(run_ns);

            // released between clock edges, or on a rising edge
            rst_n = 1'b0;
            if (round % 3 == 2) begin
                @(posedge clk) rst_n = 1'b0;
                #3000 rst_n = 1'b1;
            end else begin
                #(1000 + $urandom(seed) % 4000) rst_n = 1'b1;
            end
        end
        #8_000_000;
        $display("compared %0d samples over %0d frames", samples, frames);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
