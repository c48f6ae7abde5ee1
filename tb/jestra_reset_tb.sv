`timescale 1ns / 1ps

module jestra_reset_tb;

    // rst_n has no initial value, so the controller starts unknown
    logic       clk = 1'b0;
    logic       rst_n;
    logic       hit = 1'b0;
    logic [5:0] thr = 6'd44;
    logic       mpy_p, mpy_n, int_rst, preset, cmp_clk;
    logic [7:0] trim;
    logic       detect, frame, cal_done, cal_fail, laser_sync;
    string      start = "unknown";

    jestra_ctrl ctrl (.*);

    always #500 clk = ~clk;

    // hit from a fixed-seed LFSR, so the search takes both branches
    logic [15:0] lfsr = 16'hace1;

    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        hit <= lfsr[15];
    end

    // outputs, a bit each
    localparam int OUTPUTS = 18;
    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    bit                 watching = 1'b0;

    assign outputs = {mpy_p, mpy_n, int_rst, preset, cmp_clk, trim,
                      detect, frame, cal_done, cal_fail, laser_sync};

    function automatic string output_name(input int i);
        case (i)
            17: output_name = "mpy_p";
            16: output_name = "mpy_n";
            15: output_name = "int_rst";
            14: output_name = "preset";
            13: output_name = "cmp_clk";
            4:  output_name = "detect";
            3:  output_name = "frame";
            2:  output_name = "cal_done";
            1:  output_name = "cal_fail";
            0:  output_name = "laser_sync";
            default: output_name = $sformatf("trim[%0d]", i - 5);
        endcase
    endfunction

    task automatic sample(input string when);
        for (int i = 0; i < OUTPUTS; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown: %s is %b at %0.3f us, %s", output_name(i), outputs[i],
                         $realtime / 1000.0, when);
            end
    endtask

    always @(clk) if (watching) #1 sample(rst_n ? "running" : "in reset");

    task automatic assert_reset(input int hold_ns);
        rst_n = 1'b0;
        watching = 1'b1;
        #1 sample("after rst_n falls");
        #(hold_ns - 1) rst_n = 1'b1;
        #1 sample("after rst_n rises");
    endtask

    initial begin
        void'($value$plusargs("start=%s", start));
        if (start == "high") rst_n = 1'b1;
        else if (start != "unknown") $fatal(1, "+start must be unknown or high");

        // power-up reset, then a whole calibration with a random hit
        #3210 assert_reset(4000);
        #7100000;

        // short reset among the laser frames, released between clock edges
        assert_reset(2500);
        #3400000;

        // reset in the search, asserted and released on rising clock edges
        @(posedge clk) assert_reset(3000);
        #7100000;

        $display("start %s: unknown outputs %0d of %0d", start, $countones(unknown), OUTPUTS);
        $display("unknown_after_reset = %0d", $countones(unknown));
        $finish;
    end

endmodule
