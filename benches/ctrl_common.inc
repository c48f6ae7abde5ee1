* clock, reset, threshold and bridges of the controller in d_cosim, for ctrl.inc and ctrl_column.inc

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

* bridges
.model ctrl_in adc_bridge in_low={0.35 * vdd} in_high={0.65 * vdd}
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise={ctrl_edge} t_fall={ctrl_edge}
