// Keep the precision at 10 ns. With 1 ns, d_cosim under ngspice-45 passed
// extra clock edges to the design and the frame ran short.
`timescale 10ns / 10ns

module jestra_ctrl #(
    parameter int PERIOD_CYCLES   = 100,  // one correlation period at 1 MHz
    parameter int FRAME_PERIODS   = 5,
    parameter int MPY_P_FIRST     = 2,
    parameter int MPY_P_LAST      = 49,
    parameter int MPY_N_FIRST     = 52,
    parameter int MPY_N_LAST      = 99,
    parameter int LASER_LAST      = 49,   // laser_sync high in cycles 0 to LASER_LAST
    parameter int STROBE_CYCLE    = 0,    // cmp_clk, period 0 of each frame
    parameter int RESET_CYCLE     = 1,    // int_rst
    parameter int DECIDE_CYCLE    = 10,   // hit sampled, next trial set
    parameter int PRESET_FRAMES   = 3,
    parameter int SETTLE_FRAMES   = 1,
    parameter int TRIM_BITS       = 8,
    parameter logic [7:0] TRIM_ZERO = 8'd128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    input  logic [5:0] thr,
    output logic       mpy_p,
    output logic       mpy_n,
    output logic       int_rst,
    output logic       preset,
    output logic       cmp_clk,
    output logic [7:0] trim,
    output logic       detect,
    output logic       frame,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       laser_sync
);

    // frame schedule
    localparam int SEARCH_FIRST = PRESET_FRAMES + SETTLE_FRAMES;
    localparam int SEARCH_END   = SEARCH_FIRST + TRIM_BITS;   // frame that reads the last bit
    localparam int RUN_FRAME    = SEARCH_END + 1;             // first frame with the laser enabled

    logic       running;
    logic [6:0] cycle;
    logic [2:0] period;
    logic [3:0] frame_count;
    logic [7:0] kept;
    logic [7:0] mask;

    logic [6:0] cycle_next;
    logic [2:0] period_next;
    logic [3:0] frame_next;
    logic       frame_start;
    logic       decision_edge;
    logic       reset_edge;
    logic [7:0] code_found;
    logic [8:0] code_margin;

    // reset release
    // rst_n is asserted at once but released through two flops, so that a release near a clock
    // edge cannot start some counters a cycle before the others
    logic [1:0] rst_sync;
    logic       rst_n_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rst_sync <= '0;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_n_sync = rst_sync[1];

    // counters
    always_comb begin
        cycle_next  = cycle;
        period_next = period;
        frame_next  = frame_count;
        if (!running) begin
            cycle_next  = '0;
            period_next = '0;
            frame_next  = '0;
        end else if (cycle == 7'(PERIOD_CYCLES - 1)) begin
            cycle_next = '0;
            if (period == 3'(FRAME_PERIODS - 1)) begin
                period_next = '0;
                if (frame_count != 4'(RUN_FRAME))
                    frame_next = frame_count + 4'd1;
            end else begin
                period_next = period + 3'd1;
            end
        end else begin
            cycle_next = cycle + 7'd1;
        end
    end

    assign frame_start   = (cycle_next == 7'(STROBE_CYCLE)) && (period_next == '0);
    assign reset_edge    = (cycle_next == 7'(RESET_CYCLE)) && (period_next == '0);
    assign decision_edge = (cycle_next == 7'(DECIDE_CYCLE)) && (period_next == '0);

    // the bit under test is kept when the strobe found no hit
    assign code_found  = hit ? kept : (kept | mask);
    assign code_margin = {1'b0, code_found} - {3'b0, thr};

    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            running     <= 1'b0;
            cycle       <= '0;
            period      <= '0;
            frame_count <= '0;
            kept        <= '0;
            mask        <= '0;
            mpy_p       <= 1'b0;
            mpy_n       <= 1'b0;
            int_rst     <= 1'b0;
            preset      <= 1'b1;
            cmp_clk     <= 1'b0;
            trim        <= TRIM_ZERO;
            detect      <= 1'b0;
            frame       <= 1'b0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            laser_sync  <= 1'b0;
        end else begin
            running     <= 1'b1;
            cycle       <= cycle_next;
            period      <= period_next;
            frame_count <= frame_next;

            // phases
            mpy_p      <= (cycle_next >= 7'(MPY_P_FIRST)) && (cycle_next <= 7'(MPY_P_LAST));
            mpy_n      <= (cycle_next >= 7'(MPY_N_FIRST)) && (cycle_next <= 7'(MPY_N_LAST));
            cmp_clk    <= frame_start;
            frame      <= frame_start;
            int_rst    <= reset_edge;
            preset     <= frame_next < 4'(PRESET_FRAMES);
            laser_sync <= (frame_next == 4'(RUN_FRAME)) && (cycle_next <= 7'(LASER_LAST));

            // successive approximation
            if (decision_edge) begin
                if (frame_next == 4'(SEARCH_FIRST)) begin
                    kept <= '0;
                    mask <= 8'h80;
                    trim <= 8'h80;
                end else if ((frame_next > 4'(SEARCH_FIRST)) && (frame_next < 4'(SEARCH_END))) begin
                    kept <= code_found;
                    mask <= mask >> 1;
                    trim <= code_found | (mask >> 1);
                end else if (frame_next == 4'(SEARCH_END)) begin
                    // c* = code_found; below thr the operating code is clamped to 0,
                    // at 255 it is 255 - thr, and both cases set cal_fail
                    kept     <= code_found;
                    mask     <= '0;
                    trim     <= code_margin[8] ? 8'd0 : code_margin[7:0];
                    cal_fail <= code_margin[8] || (code_found == 8'hFF);
                    cal_done <= 1'b1;
                end else if (cal_done) begin
                    detect <= hit;
                end
            end
        end
    end

endmodule
