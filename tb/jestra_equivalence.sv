// The two sides of the formal equivalence check of make ctrl-equivalence: the controller as it
// was before the column, with sel and eq tied as the channel ties them, and the controller with
// one channel.
module reference_side (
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
    output logic       laser_sync,
    output logic       sel,
    output logic       eq
);

    assign sel = 1'b1;
    assign eq  = 1'b0;

    jestra_ctrl_reference dut (
        .clk, .rst_n, .hit, .thr, .mpy_p, .mpy_n, .int_rst, .preset, .cmp_clk, .trim, .detect, .frame,
        .cal_done, .cal_fail, .laser_sync
    );

endmodule

module channel_side (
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
    output logic       laser_sync,
    output logic       sel,
    output logic       eq
);

    jestra_ctrl #(.CHANNELS(1)) dut (.*);

endmodule
