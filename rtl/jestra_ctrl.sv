// Keep the precision at 10 ns. With 1 ns, d_cosim under ngspice-45 passed
// extra clock edges to the design and the frame ran short.
`timescale 10ns / 10ns

module jestra_ctrl #(
    parameter int CHANNELS        = 1,    // channels on one comparator; above 1 the frame opens with a readout gap
    parameter int PERIOD_CYCLES   = 100,  // one correlation period at 1 MHz
    parameter int FRAME_PERIODS   = 5,
    parameter int MPY_P_FIRST     = 2,
    parameter int MPY_P_LAST      = 49,
    parameter int MPY_N_FIRST     = 52,
    parameter int MPY_N_LAST      = 99,
    parameter int LASER_LAST      = 49,   // laser_sync high in cycles 0 to LASER_LAST
    parameter int STROBE_CYCLE    = 0,    // cmp_clk, period 0 of each frame (one channel)
    parameter int RESET_CYCLE     = 1,    // int_rst
    parameter int DECIDE_CYCLE    = 10,   // hit sampled, next trial set (one channel)
    parameter int PRESET_FRAMES   = 3,
    parameter int SETTLE_FRAMES   = 1,
    parameter int TRIM_BITS       = 8,
    parameter logic [7:0] TRIM_ZERO = 8'd128
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                hit,
    input  logic [5:0]          thr,
    output logic                mpy_p,
    output logic                mpy_n,
    output logic                int_rst,
    output logic                preset,
    output logic                cmp_clk,
    output logic [7:0]          trim,
    output logic [CHANNELS-1:0] detect,
    output logic                frame,
    output logic                cal_done,
    output logic [CHANNELS-1:0] cal_fail,
    output logic                laser_sync,
    output logic [CHANNELS-1:0] sel,
    output logic                eq
);

    // frame schedule
    localparam int SEARCH_FIRST = PRESET_FRAMES + SETTLE_FRAMES;
    localparam int SEARCH_END   = SEARCH_FIRST + TRIM_BITS;   // frame that reads the last bit
    localparam int RUN_FRAME    = SEARCH_END + 1;             // first frame with the laser enabled

    // readout slots of a column: sel, code and eq change in cycle 0, cmp_clk strobes in cycle 3,
    // and the strobe's hit is read as the next slot's strobe rises
    localparam bit COLUMN      = CHANNELS > 1;
    localparam int SLOT_CYCLES = 4;
    localparam int SLOT_STROBE = 3;
    localparam int INDEX_BITS  = COLUMN ? $clog2(CHANNELS) : 1;

    logic       running;
    logic [6:0] cycle;
    logic [2:0] period;
    logic [3:0] frame_count;
    logic [7:0] mask;
    logic       gap;
    logic [INDEX_BITS-1:0] slot;
    logic [1:0] slot_cycle;

    // per channel: bits kept by the search, code for its slot, failed searches
    logic [CHANNELS-1:0][7:0] kept;
    logic [CHANNELS-1:0][7:0] code;
    logic [CHANNELS-1:0]      failed;
    logic [CHANNELS-1:0]      failed_next;

    logic [6:0] cycle_next;
    logic [2:0] period_next;
    logic [3:0] frame_next;
    logic       gap_next;
    logic [INDEX_BITS-1:0] slot_next;
    logic [1:0] slot_cycle_next;
    logic       frame_start;
    logic       strobe;
    logic       slot_start;
    logic       decision_edge;
    logic       reset_edge;
    logic [INDEX_BITS-1:0] reader;
    logic       last_reader;
    logic [7:0] code_found;
    logic [8:0] code_margin;
    logic       fail_found;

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
    // the gap holds cycle and period at 0, so the first period follows it from cycle 0
    always_comb begin
        cycle_next      = cycle;
        period_next     = period;
        frame_next      = frame_count;
        gap_next        = COLUMN && gap;
        slot_next       = slot;
        slot_cycle_next = slot_cycle;
        if (!running) begin
            cycle_next      = '0;
            period_next     = '0;
            frame_next      = '0;
            gap_next        = COLUMN;
            slot_next       = '0;
            slot_cycle_next = '0;
        end else if (COLUMN && gap) begin
            slot_cycle_next = slot_cycle + 2'd1;
            if (slot_cycle == 2'(SLOT_CYCLES - 1)) begin
                if (slot == INDEX_BITS'(CHANNELS - 1)) begin
                    gap_next  = 1'b0;
                    slot_next = '0;
                end else begin
                    slot_next = slot + 1'b1;
                end
            end
        end else if (cycle == 7'(PERIOD_CYCLES - 1)) begin
            cycle_next = '0;
            if (period == 3'(FRAME_PERIODS - 1)) begin
                period_next = '0;
                gap_next    = COLUMN;
                if (frame_count != 4'(RUN_FRAME))
                    frame_next = frame_count + 4'd1;
            end else begin
                period_next = period + 3'd1;
            end
        end else begin
            cycle_next = cycle + 7'd1;
        end
    end

    assign reset_edge = !gap_next && (cycle_next == 7'(RESET_CYCLE)) && (period_next == '0);

    // strobes and reads: with one channel the frame opens with the strobe and hit is read at
    // DECIDE_CYCLE; in a column each slot's hit is read where the next slot strobes, the last
    // slot's in cycle SLOT_STROBE of the first period
    if (COLUMN) begin : column_schedule
        assign frame_start   = gap_next && (slot_next == '0) && (slot_cycle_next == '0);
        assign slot_start    = gap_next && (slot_cycle_next == '0);
        assign strobe        = gap_next && (slot_cycle_next == 2'(SLOT_STROBE));
        assign decision_edge = (strobe && (slot_next != '0))
                               || (!gap_next && (period_next == '0) && (cycle_next == 7'(SLOT_STROBE)));
        assign reader        = gap_next ? slot_next - 1'b1 : INDEX_BITS'(CHANNELS - 1);
    end else begin : channel_schedule
        assign frame_start   = (cycle_next == 7'(STROBE_CYCLE)) && (period_next == '0);
        assign slot_start    = 1'b0;
        assign strobe        = frame_start;
        assign decision_edge = (cycle_next == 7'(DECIDE_CYCLE)) && (period_next == '0);
        assign reader        = '0;
    end

    assign last_reader = reader == INDEX_BITS'(CHANNELS - 1);

    // the bit under test is kept when the strobe found no hit
    assign code_found  = hit ? kept[reader] : (kept[reader] | mask);
    assign code_margin = {1'b0, code_found} - {3'b0, thr};
    assign fail_found  = code_margin[8] || (code_found == 8'hFF);

    always_comb begin
        failed_next = failed;
        failed_next[reader] = fail_found;
    end

    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            running     <= 1'b0;
            cycle       <= '0;
            period      <= '0;
            frame_count <= '0;
            gap         <= 1'b0;
            slot        <= '0;
            slot_cycle  <= '0;
            kept        <= '0;
            code        <= {CHANNELS{TRIM_ZERO}};
            failed      <= '0;
            mask        <= '0;
            mpy_p       <= 1'b0;
            mpy_n       <= 1'b0;
            int_rst     <= 1'b0;
            preset      <= 1'b1;
            cmp_clk     <= 1'b0;
            trim        <= TRIM_ZERO;
            detect      <= '0;
            frame       <= 1'b0;
            cal_done    <= 1'b0;
            cal_fail    <= '0;
            laser_sync  <= 1'b0;
        end else begin
            running     <= 1'b1;
            cycle       <= cycle_next;
            period      <= period_next;
            frame_count <= frame_next;
            gap         <= gap_next;
            slot        <= slot_next;
            slot_cycle  <= slot_cycle_next;

            // phases
            mpy_p      <= !gap_next && (cycle_next >= 7'(MPY_P_FIRST)) && (cycle_next <= 7'(MPY_P_LAST));
            mpy_n      <= !gap_next && (cycle_next >= 7'(MPY_N_FIRST)) && (cycle_next <= 7'(MPY_N_LAST));
            cmp_clk    <= strobe;
            frame      <= frame_start;
            int_rst    <= reset_edge;
            preset     <= frame_next < 4'(PRESET_FRAMES);
            laser_sync <= !gap_next && (frame_next == 4'(RUN_FRAME)) && (cycle_next <= 7'(LASER_LAST));

            // each slot shows its channel's code
            if (slot_start)
                trim <= code[slot_next];

            // successive approximation, the channels side by side: the last channel read in a
            // frame moves the shared bit mask on
            if (decision_edge) begin
                if (frame_next == 4'(SEARCH_FIRST)) begin
                    kept[reader] <= '0;
                    if (COLUMN) code[reader] <= 8'h80;
                    else trim <= 8'h80;
                    if (last_reader) mask <= 8'h80;
                end else if ((frame_next > 4'(SEARCH_FIRST)) && (frame_next < 4'(SEARCH_END))) begin
                    kept[reader] <= code_found;
                    if (COLUMN) code[reader] <= code_found | (mask >> 1);
                    else trim <= code_found | (mask >> 1);
                    if (last_reader) mask <= mask >> 1;
                end else if (frame_next == 4'(SEARCH_END)) begin
                    // c* = code_found; below thr the operating code is clamped to 0,
                    // at 255 it is 255 - thr, and both cases set cal_fail
                    kept[reader] <= code_found;
                    if (COLUMN) code[reader] <= code_margin[8] ? 8'd0 : code_margin[7:0];
                    else trim <= code_margin[8] ? 8'd0 : code_margin[7:0];
                    failed <= failed_next;
                    if (last_reader) begin
                        mask     <= '0;
                        cal_fail <= failed_next;
                        cal_done <= 1'b1;
                    end
                end else if (cal_done) begin
                    detect[reader] <= hit;
                end
            end
        end
    end

    // select and equaliser, constant with one channel
    if (COLUMN) begin : column_select
        always_ff @(posedge clk or negedge rst_n_sync) begin
            if (!rst_n_sync) begin
                sel <= '0;
                eq  <= 1'b0;
            end else begin
                sel <= gap_next ? CHANNELS'(1) << slot_next : '0;
                eq  <= slot_start;
            end
        end
    end else begin : channel_select
        assign sel = '1;
        assign eq  = 1'b0;
    end

endmodule
