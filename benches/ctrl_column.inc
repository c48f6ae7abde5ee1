* controller of a column of three channels in d_cosim
* The including deck defines .param t_rst and the nodes vdd and hit. The timing comes from
* build/ctrl_timing_c3.inc, which make reads off the RTL with CHANNELS = 3. Frame k starts with its
* readout gap at tframe0 + k*framelen; slot s of the gap starts ctrl_slot*s cycles later.
.include ../build/ctrl_timing_c3.inc

* As in ctrl.inc, outputs come ctrl_delay after their edge and analog steps are ctrl_step at most.
* The delay is 3 us here, because a column reads hit four cycles after the strobe that made it: with
* the channel's 5 us the strobe reached the latch after the read, and each channel took the
* decision of the slot before.
.param ctrl_delay = 3u ctrl_step = 2u ctrl_edge = 5n
.param tcycle = 1u
.param framelen = {ctrl_frame*tcycle}
.param slotlen = {ctrl_slot*tcycle}
.param tclock0 = {(floor(t_rst/tcycle) + 1)*tcycle}
.param tframe0 = {tclock0 + ctrl_start*tcycle + ctrl_delay}
.param tsplit = {tframe0 - ctrl_delay + 0.5*tcycle}

* Breakpoints half a cycle inside the equaliser's and the strobe's pulses of every slot, in Icarus
* time, and inside the reset pulse, so that no analog step spans both edges of one output. The
* slot's pulse repeats every four cycles through the whole frame, which costs a few steps a period.
vsplit split 0 pulse(0 1 {tsplit + ctrl_eq*tcycle} 1n 1n {(ctrl_strobe - ctrl_eq)*tcycle - 2n} {slotlen})
rsplit split 0 1meg
vsplit2 split2 0 pulse(0 1 {tsplit + (ctrl_reset - 1)*tcycle} 1n 1n {(ctrl_reset_end - ctrl_reset)*tcycle - 2n} {framelen})
rsplit2 split2 0 1meg

* corners of each strobe's bridge ramp
vstrobe strobe_points 0 pulse(0 1 {tframe0 + ctrl_strobe*tcycle + 1n} {ctrl_edge} {ctrl_edge} {(ctrl_strobe_end - ctrl_strobe)*tcycle - ctrl_edge} {slotlen})
rstrobe strobe_points 0 1meg

.include ctrl_common.inc

* bridges and controller, outputs in the module's port order
ain [rst_n hit] [rst_n_d hit_d] ctrl_in
actrl [clk_d rst_n_d hit_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d]
+ [mpy_p_d mpy_n_d int_rst_d preset_d cmp_clk_d trim7_d trim6_d trim5_d trim4_d
+  trim3_d trim2_d trim1_d trim0_d detect2_d detect1_d detect0_d frame_d cal_done_d
+  cal_fail2_d cal_fail1_d cal_fail0_d laser_sync_d sel2_d sel1_d sel0_d eq_d] jestra_column_cosim
.model jestra_column_cosim d_cosim delay={ctrl_delay} simulation="ivlng" sim_args=["$ROOT/build/jestra_ctrl_c3.vvp"]
aout [mpy_p_d mpy_n_d int_rst_d preset_d cmp_clk_d trim7_d trim6_d trim5_d trim4_d
+  trim3_d trim2_d trim1_d trim0_d detect2_d detect1_d detect0_d frame_d cal_done_d
+  cal_fail2_d cal_fail1_d cal_fail0_d laser_sync_d sel2_d sel1_d sel0_d eq_d]
+ [mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+  detect2 detect1 detect0 frame cal_done cal_fail2 cal_fail1 cal_fail0 laser_sync sel2 sel1 sel0 eq] ctrl_out
