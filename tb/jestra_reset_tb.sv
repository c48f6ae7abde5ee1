`timescale 1ns / 1ps

module jestra_reset_tb #(
    parameter int CHANNELS = 1
);

    localparam int FRAME_NS = (CHANNELS > 1 ? 500 + 4 * CHANNELS : 500) * 1000;

    // rst_n has no initial value, so the controller starts unknown
    logic                clk = 1'b0;
    logic                rst_n;
    logic                hit = 1'b0;
    logic [5:0]          thr = 6'd44;
    logic                mpy_p, mpy_n, int_rst, preset, cmp_clk;
    logic [7:0]          trim;
    logic                frame, cal_done, laser_sync, eq;
    logic [CHANNELS-1:0] detect, cal_fail, sel;
    string               start = "unknown";

    jestra_ctrl #(.CHANNELS(CHANNELS)) ctrl (.*);

    always #500 clk = ~clk;

    // hit from a fixed-seed LFSR, so the search takes both branches
    logic [15:0] lfsr = 16'hace1;

    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        hit <= lfsr[15];
    end

    // outputs, a bit each
    localparam int OUTPUTS = 17 + 3 * CHANNELS;
    localparam int FIELDS = 13;
    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    bit                 watching = 1'b0;

    assign outputs = {mpy_p, mpy_n, int_rst, preset, cmp_clk, trim,
                      detect, frame, cal_done, cal_fail, laser_sync, sel, eq};

    // fields of outputs from the lowest bit up
    function automatic string field_name(input int n);
        case (n)
            0: return "eq";
            1: return "sel";
            2: return "laser_sync";
            3: return "cal_fail";
            4: return "cal_done";
            5: return "frame";
            6: return "detect";
            7: return "trim";
            8: return "cmp_clk";
            9: return "preset";
            10: return "int_rst";
            11: return "mpy_n";
            default: return "mpy_p";
        endcase
    endfunction

    function automatic int field_width(input int n);
        if (n == 1 || n == 3 || n == 6) return CHANNELS;
        return n == 7 ? 8 : 1;
    endfunction

    function automatic string output_name(input int i);
        for (int n = 0; n < FIELDS; n++) begin
            if (i < field_width(n) && field_width(n) == 1)
                return field_name(n);
            if (i < field_width(n))
                return $sformatf("%s[%0d]", field_name(n), i);
            i -= field_width(n);
        end
        return "?";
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
        #(14.2 * FRAME_NS);

        // short reset among the laser frames, released between clock edges
        assert_reset(2500);
        #(6.8 * FRAME_NS);

        // reset in the search, asserted and released on rising clock edges
        @(posedge clk) assert_reset(3000);
        #(14.2 * FRAME_NS);

        $display("%0d channels, start %s: unknown outputs %0d of %0d", CHANNELS, start, $countones(unknown), OUTPUTS);
        $display("unknown_after_reset = %0d", $countones(unknown));
        $finish;
    end

endmodule
