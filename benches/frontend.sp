Jestra front end settling, laser response and copier headroom
.param ibg=10n

.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/chanbias.spice
.include ../circuits/follower.spice
.include ../circuits/preamp.spice

* supply ramp and preset
vdd vdd 0 pwl(0 0 100u {vdd})
vpr pr_s 0 pwl(0 0 100u {vdd} 1.5m {vdd} 1.500005m 0)
vprb prb_s 0 pwl(0 0 1.5m 0 1.500005m {vdd})
rpr pr_s pr 1k
rprb prb_s prb 1k

* photodiode, background and laser
* the background rises with the supply, because a full photocurrent at zero supply forward-biases
* the kit diode and stalled the ramp at ss_cold and ff_hot for some mirror sizes
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=55 perim=30
ipd pd 0 pwl(0 0 100u {ibg})
ilaser pd 0 pulse(0 {0.16*ibg} 6m 100n 100n 49.9u 100u)

* front end: the core with its integrators dumping the pair's currents and held in reset
xbias vdd 0 vcp ng nc pq nq fp fn ipre idac bias
xcb vdd 0 ng nc pq nq itail iq imin chanbias
xcore vdd 0 pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n core
rmp mp 0 1k
rmpb mpb vdd 1k
rmn mn 0 1k
rmnb mnb vdd 1k
rgp gp vdd 1k
rgpb gpb 0 1k
rrs rs vdd 1k
rrsb rsb 0 1k

* followers, preamplifier and dac reference on the other outputs
xfol vdd 0 vint vint vdd fp fn follower
xpre vdd 0 fp fn ipre 0 oa ob preamp
xmdac idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
vint vint 0 pwl(0 0 100u {vdd-0.5})

* absolute temperature for the thermal voltage
btemp kelvin 0 v = temper + 273.15

.control
save v(xcore.f2) v(pd) v(xcore.sub) v(xcore.vbl) v(xcore.vls) v(itail) v(vdd) v(xcore.vn) v(kelvin)
+ v(xcore.xcop.a) v(xcore.xcop.b1) v(xcore.xcop.b2)
tran 0.5u 7m 0 2u

* settled values before the laser
meas tran f2_v find v(xcore.f2) at=5.95m
meas tran vls_v find v(xcore.vls) at=5.95m
meas tran vmod_v find v(xcore.sub) at=5.95m
meas tran vbl_v find v(xcore.vbl) at=5.95m
meas tran tail_v find v(itail) at=5.95m

* filter settling after preset
let f2_error = abs(v(xcore.f2) - f2_v) * (time lt 5.95m)
meas tran f2_within_1mv when f2_error=1m cross=last
let f2_settle_ms = f2_within_1mv * 1e3
print f2_settle_ms

* copier headroom over the last millisecond, laser on and off
meas tran kelvin_v find v(kelvin) at=5.95m
let ut_mv = kelvin_v * boltz / echarge * 1e3
let head_in = v(xcore.xcop.a) - v(pd)
let head_mirror1 = v(vdd) - v(xcore.xcop.b1)
let head_mirror2 = v(vdd) - v(xcore.xcop.b2)
let head_cascode1 = v(xcore.xcop.b1) - v(xcore.vn)
let head_cascode2 = v(xcore.xcop.b2) - v(xcore.sub)
meas tran in_min min head_in from=6m to=7m
meas tran mirror1_min min head_mirror1 from=6m to=7m
meas tran mirror2_min min head_mirror2 from=6m to=7m
meas tran cascode1_min min head_cascode1 from=6m to=7m
meas tran cascode2_min min head_cascode2 from=6m to=7m
let heads = vector(5)
let heads[0] = in_min
let heads[1] = mirror1_min
let heads[2] = mirror2_min
let heads[3] = cascode1_min
let heads[4] = cascode2_min
let copier_margin_mv = vecmin(heads) * 1e3 - 4 * ut_mv
print copier_margin_mv

* laser response, last period
let vdiff = v(xcore.sub) - v(xcore.vbl)
meas tran diff_on find vdiff at=6.949m
meas tran diff_off find vdiff at=6.999m
let swing_mv = (diff_on - diff_off) * 1e3
print swing_mv

* loss over the correlation windows, 2 us after each laser edge
meas tran window_on avg vdiff from=6.902m to=6.95m
meas tran window_off avg vdiff from=6.952m to=7m
let settle_loss_pct = (1 - (window_on - window_off) / (diff_on - diff_off)) * 100
print settle_loss_pct

* time constants at the last rising laser edge
meas tran pd_before find v(pd) at=6.9m
meas tran pd_after find v(pd) at=6.949m
let pd_mark = pd_before + 0.632 * (pd_after - pd_before)
meas tran pd_cross when v(pd)=$&pd_mark td=6.9m
let tau_pd_us = (pd_cross - 6.9m) * 1e6
print tau_pd_us
meas tran sub_before find v(xcore.sub) at=6.9m
meas tran sub_after find v(xcore.sub) at=6.949m
let sub_mark = sub_before + 0.632 * (sub_after - sub_before)
meas tran sub_cross when v(xcore.sub)=$&sub_mark td=6.9m
let tau_sub_us = (sub_cross - 6.9m) * 1e6
print tau_sub_us
.endc

.end
