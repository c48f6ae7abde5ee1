* bench-driven frame controls with the controller's timing from build/ctrl_timing.inc, first frame
* at {tframe}; the strobe of frame k+1 decides frame k
* the channel's logic inputs are fed through 1 kohm with 5 ns edges, as from a pad driver
.include ../build/ctrl_timing.inc
.param tedge=5n rsrc=1k tcycle=1u
.param framelen = {ctrl_frame*tcycle}
.param period = {ctrl_period*tcycle}
vmpyp mpyp_s 0 pulse(0 {vdd} {tframe + ctrl_mpy_p*tcycle} {tedge} {tedge} {(ctrl_mpy_p_end - ctrl_mpy_p)*tcycle - tedge} {period})
vmpyn mpyn_s 0 pulse(0 {vdd} {tframe + ctrl_mpy_n*tcycle} {tedge} {tedge} {(ctrl_mpy_n_end - ctrl_mpy_n)*tcycle - tedge} {period})
vrst rst_s 0 pulse(0 {vdd} {tframe + ctrl_reset*tcycle} {tedge} {tedge} {(ctrl_reset_end - ctrl_reset)*tcycle - tedge} {framelen})
vclk clk_s 0 pulse(0 {vdd} {tframe + framelen} {tedge} {tedge} {ctrl_strobe_end*tcycle - tedge} {framelen})
vpre pre_s 0 pwl(0 {vdd} {tframe + ctrl_preset_end*tcycle} {vdd} {tframe + ctrl_preset_end*tcycle + tedge} 0)
rmpyp mpyp_s mpy_p {rsrc}
rmpyn mpyn_s mpy_n {rsrc}
rrst rst_s int_rst {rsrc}
rclk clk_s cmp_clk {rsrc}
rpre pre_s preset {rsrc}

* trim code bits from the bench's code node vcode (volts equal the code)
.func codebit(code, bit) {floor((code + 0.25)/2**bit) - 2*floor((code + 0.25)/2**(bit + 1))}
bt7 trim7_s 0 v = {vdd}*codebit(v(vcode), 7)
bt6 trim6_s 0 v = {vdd}*codebit(v(vcode), 6)
bt5 trim5_s 0 v = {vdd}*codebit(v(vcode), 5)
bt4 trim4_s 0 v = {vdd}*codebit(v(vcode), 4)
bt3 trim3_s 0 v = {vdd}*codebit(v(vcode), 3)
bt2 trim2_s 0 v = {vdd}*codebit(v(vcode), 2)
bt1 trim1_s 0 v = {vdd}*codebit(v(vcode), 1)
bt0 trim0_s 0 v = {vdd}*codebit(v(vcode), 0)
rt7 trim7_s trim7 {rsrc}
rt6 trim6_s trim6 {rsrc}
rt5 trim5_s trim5 {rsrc}
rt4 trim4_s trim4 {rsrc}
rt3 trim3_s trim3 {rsrc}
rt2 trim2_s trim2 {rsrc}
rt1 trim1_s trim1 {rsrc}
rt0 trim0_s trim0 {rsrc}
