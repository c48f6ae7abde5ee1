controller with drivers and a stand-in decision

.param t_rst=20.2u
vdd vdd 0 {vdd}

.include ../circuits/drivers.spice
.include ctrl.inc

xdrv vdd 0 mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b drivers

* stand-in decision, hit above code 150
bhit hit_src 0 v = (v(trim7)*128 + v(trim6)*64 + v(trim5)*32 + v(trim4)*16
+ + v(trim3)*8 + v(trim2)*4 + v(trim1)*2 + v(trim0)) / {vdd} > 150.5 ? {vdd} : 0
rhit hit_src hit 10k
chit hit 0 20f

.control
save mp mn gp rs ck pr cal_done cal_fail laser_sync frame
+ t7 t6 t5 t4 t3 t2 t1 t0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 rst_n vdd
tran 1u 7.1m 0 2u

let half = v(vdd)[0] / 2
set half_s = $&half
meas tran t_release when v(rst_n)=$half_s rise=1
meas tran t_done when v(cal_done)=$half_s rise=1
let cal_done_ms = (t_done - t_release) * 1e3
echo "cal_done_ms = $&cal_done_ms"

let npts = length(time)
let last = npts - 1
let cal_fail = v(cal_fail)[last] / v(vdd)[last]
let code = (v(trim7)*128 + v(trim6)*64 + v(trim5)*32 + v(trim4)*16 + v(trim3)*8 + v(trim2)*4 + v(trim1)*2 + v(trim0)) / v(vdd)
let code_drv = (v(t7)*128 + v(t6)*64 + v(t5)*32 + v(t4)*16 + v(t3)*8 + v(t2)*4 + v(t1)*2 + v(t0)) / v(vdd)
let trim_code = code[last]
let trim_code_drv = code_drv[last]
echo "cal_fail = $&cal_fail"
echo "trim_code = $&trim_code"
echo "trim_code_drv = $&trim_code_drv"

* phases in the first frame, at the driver outputs
meas tran t_frame when v(frame)=$half_s rise=1
meas tran t_ck_rise when v(ck)=$half_s rise=1
meas tran t_ck_fall when v(ck)=$half_s fall=1
meas tran t_rs_rise when v(rs)=$half_s rise=1
meas tran t_mp_rise when v(mp)=$half_s rise=1
meas tran t_mp_fall when v(mp)=$half_s fall=1
meas tran t_mn_rise when v(mn)=$half_s rise=1
meas tran t_mn_fall when v(mn)=$half_s fall=1
let frame0_after_release_us = (t_frame - t_release) * 1e6
let strobe_width_us = (t_ck_fall - t_ck_rise) * 1e6
let reset_after_strobe_us = (t_rs_rise - t_ck_rise) * 1e6
let mpy_p_start_us = (t_mp_rise - t_ck_rise) * 1e6
let mpy_p_width_us = (t_mp_fall - t_mp_rise) * 1e6
let mpy_n_start_us = (t_mn_rise - t_ck_rise) * 1e6
let mpy_n_width_us = (t_mn_fall - t_mn_rise) * 1e6
echo "frame0_after_release_us = $&frame0_after_release_us"
echo "strobe_width_us = $&strobe_width_us"
echo "reset_after_strobe_us = $&reset_after_strobe_us"
echo "mpy_p_start_us = $&mpy_p_start_us"
echo "mpy_p_width_us = $&mpy_p_width_us"
echo "mpy_n_start_us = $&mpy_n_start_us"
echo "mpy_n_width_us = $&mpy_n_width_us"

* gap decode, high while neither phase is
meas tran t_gp_fall when v(gp)=$half_s fall=1
let gap_lag_ns = (t_gp_fall - t_mp_rise) * 1e9
echo "gap_lag_ns = $&gap_lag_ns"

* laser phase only after calibration
meas tran laser_high_before_done max v(laser_sync) from=0 to=t_done
meas tran t_laser_rise when v(laser_sync)=$half_s rise=1
meas tran t_laser_fall when v(laser_sync)=$half_s fall=1
let laser_before_cal = laser_high_before_done gt half
let laser_lag_us = (t_laser_rise - t_done) * 1e6
let laser_width_us = (t_laser_fall - t_laser_rise) * 1e6
let laser_frame_phase_us = (t_laser_rise - t_frame) * 1e6 - 6500
echo "laser_before_cal = $&laser_before_cal"
echo "laser_lag_us = $&laser_lag_us"
echo "laser_width_us = $&laser_width_us"
echo "laser_frame_phase_us = $&laser_frame_phase_us"
.endc

.end
