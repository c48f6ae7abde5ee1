// offsets of the channels and of the shared comparator drawn at time 0 from a fixed seed
// (+column_seed=N)
`timescale 1ns / 1ps

module jestra_column #(
    parameter int  CHANNELS = 8,
    // untrimmed offset over the trim range, sigma in units of the DAC's span (trim bench, ss_cold)
    parameter real OFFSET_SIGMA = 0.031
) (
    input  real                 ipd [0:CHANNELS-1],
    input  logic                mpy_p,
    input  logic                mpy_n,
    input  logic                int_rst,
    input  logic                preset,
    input  logic [CHANNELS-1:0] sel,
    input  logic                eq,
    input  logic                cmp_clk,
    input  logic [7:0]          trim,
    output logic                hit
);

    real out_p [0:CHANNELS-1];
    real out_n [0:CHANNELS-1];

    // offsets in units of the DAC's span; the logic bench moves some channels' own offsets past
    // the ends of the range after time 0, so keep the names
    real own_offset [0:CHANNELS-1];
    real common_offset;
    real offset [0:CHANNELS-1];
    int  seed = 1;

    initial begin
        void'($value$plusargs("column_seed=%d", seed));
        common_offset = OFFSET_SIGMA * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
        for (int k = 0; k < CHANNELS; k++)
            own_offset[k] = OFFSET_SIGMA * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    end

    for (genvar k = 0; k < CHANNELS; k++) begin : lane
        jestra_core core (
            .ipd(ipd[k]), .mpy_p, .mpy_n, .int_rst, .preset, .sample(cmp_clk && sel[k]),
            .out_p(out_p[k]), .out_n(out_n[k])
        );
        assign offset[k] = own_offset[k] + common_offset;
    end

    jestra_comparator #(.INPUTS(CHANNELS)) comparator (
        .in_p(out_p), .in_n(out_n), .offset, .sel, .eq, .cmp_clk, .trim, .hit
    );

endmodule
