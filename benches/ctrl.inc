* controller in d_cosim
* The including deck defines .param t_rst and the nodes vdd and hit, and keeps its analog steps
* at 2 us or less (at 4 us some output edges were lost). The digital clock rises on every whole microsecond. At the outputs, frame k starts
* at tframe0 + k*500 us. cal_done rises 10 us into frame 12 and laser_sync runs from frame 13 on.

* d_cosim holds each output 5 us after the edge that made it, so that no accepted analog step is
* ever cut back behind an Icarus event (Icarus can't step back). Where one step spans two edges
* that move the same output, only the last value comes out, so the breakpoints of vsplit keep
* the edges of cycles 0, 1 and 2 (strobe, frame and reset pulses) in separate steps. The
* controller samples hit at cycle 10, well after the delayed strobe.
.param tclock0 = {(floor(t_rst/1u) + 1)*1u}
.param tframe0 = {tclock0 + 5u}
vsplit split 0 pulse(0 1 {tclock0 + 0.5u} 1u 1n 1n 500u)
rsplit split 0 1meg

* clock and reset
vclock clock_control 0 dc 1
aclock clock_control clk_d clock
.model clock d_osc(cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n)
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + 5n} {vdd})
rrst rst_src rst_n 1k

* threshold 44
athr5 thr5_d tie_high
athr4 thr4_d tie_low
athr3 thr3_d tie_high
athr2 thr2_d tie_high
athr1 thr1_d tie_low
athr0 thr0_d tie_low
.model tie_high d_pullup
.model tie_low d_pulldown

* bridges and controller
ain [rst_n hit] [rst_n_d hit_d] ctrl_in
.model ctrl_in adc_bridge in_low={0.35 * vdd} in_high={0.65 * vdd}
actrl [clk_d rst_n_d hit_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d]
+ [mpy_p_d mpy_n_d int_rst_d preset_d cmp_clk_d trim7_d trim6_d trim5_d trim4_d
+  trim3_d trim2_d trim1_d trim0_d detect_d frame_d cal_done_d cal_fail_d laser_sync_d] jestra_ctrl_cosim
.model jestra_ctrl_cosim d_cosim delay=5u simulation="ivlng" sim_args=["$ROOT/build/jestra_ctrl.vvp"]
aout [mpy_p_d mpy_n_d int_rst_d preset_d cmp_clk_d trim7_d trim6_d trim5_d trim4_d
+  trim3_d trim2_d trim1_d trim0_d detect_d frame_d cal_done_d cal_fail_d laser_sync_d]
+ [mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+  detect frame cal_done cal_fail laser_sync] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
