* controller in d_cosim
* The including deck defines .param t_rst and the nodes vdd and hit. The frame timing comes from
* build/ctrl_timing.inc, which make reads off the RTL. At the outputs, frame k starts at
* tframe0 + k*framelen. The digital clock rises on every whole microsecond.
.include ../build/ctrl_timing.inc

* d_cosim holds each output ctrl_delay after the edge that made it, so that no accepted analog
* step is ever cut back behind an Icarus event (Icarus can't step back). Where one step spans two
* edges that move the same output, only the last value comes out, so analog steps stay at
* ctrl_step or less, and the breakpoints of vsplit and vsplit2 fall half a cycle between the
* edges of the strobe and the reset pulses, in Icarus time.
.param ctrl_delay = 5u ctrl_step = 2u ctrl_edge = 5n
.param tcycle = 1u
.param framelen = {ctrl_frame*tcycle}
.param tclock0 = {(floor(t_rst/tcycle) + 1)*tcycle}
.param tframe0 = {tclock0 + ctrl_start*tcycle + ctrl_delay}
.param tsplit = {tframe0 - ctrl_delay + 0.5*tcycle}
vsplit split 0 pulse(0 1 {tsplit} 1n 1n {ctrl_strobe_end*tcycle - 2n} {framelen})
rsplit split 0 1meg
vsplit2 split2 0 pulse(0 1 {tsplit + (ctrl_reset - 1)*tcycle} 1n 1n {(ctrl_reset_end - ctrl_reset)*tcycle - 2n} {framelen})
rsplit2 split2 0 1meg

* The bridges set no breakpoint at their edges, so one step could carry the strobe's rise and the
* latch's first nanoseconds together, and the latch then decided against inputs of several mV.
* vstrobe has the corners of the strobe's bridge ramp, which starts with the clock's 1 ns delay.
vstrobe strobe_points 0 pulse(0 1 {tframe0 + 1n} {ctrl_edge} {ctrl_edge} {ctrl_strobe_end*tcycle - ctrl_edge} {framelen})
rstrobe strobe_points 0 1meg

.include ctrl_common.inc

* bridges and controller
* The outputs follow the module's port order. sel_d and eq_d, a column's select and equaliser, are
* constant with one channel and load nothing.
ain [rst_n hit] [rst_n_d hit_d] ctrl_in
actrl [clk_d rst_n_d hit_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d]
+ [mpy_p_d mpy_n_d int_rst_d preset_d cmp_clk_d trim7_d trim6_d trim5_d trim4_d
+  trim3_d trim2_d trim1_d trim0_d detect_d frame_d cal_done_d cal_fail_d laser_sync_d
+  sel_d eq_d] jestra_ctrl_cosim
.model jestra_ctrl_cosim d_cosim delay={ctrl_delay} simulation="ivlng" sim_args=["$ROOT/build/jestra_ctrl.vvp"]
aout [mpy_p_d mpy_n_d int_rst_d preset_d cmp_clk_d trim7_d trim6_d trim5_d trim4_d
+  trim3_d trim2_d trim1_d trim0_d detect_d frame_d cal_done_d cal_fail_d laser_sync_d]
+ [mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+  detect frame cal_done cal_fail laser_sync] ctrl_out
