Jestra front end settling and laser response
.param ibg=10n

.include ../circuits/bias.spice
.include ../circuits/copier.spice
.include ../circuits/lpf.spice
.include ../circuits/logstage.spice
.include ../circuits/follower.spice
.include ../circuits/preamp.spice

* supply ramp and preset
vdd vdd 0 pwl(0 0 100u {vdd})
vpr pr_s 0 pwl(0 0 100u {vdd} 1.5m {vdd} 1.500005m 0)
vprb prb_s 0 pwl(0 0 1.5m 0 1.500005m {vdd})
rpr pr_s pr 1k
rprb prb_s prb 1k

* photodiode, background and laser
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=55 perim=30
ipd pd 0 dc {ibg}
ilaser pd 0 pulse(0 {0.16*ibg} 6m 100n 100n 49.9u 100u)

* front end
xbias vdd 0 vcp iq imin itail fp fn ipre idac bias
xcop vdd pd vcp vn sub copier
xlpf vdd 0 vn iq f2 sub blsink pr prb lpf
xlog vdd 0 sub blsink imin vbl vls logstage

* integrator pair replica on itail
xma vdd sub itail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb vdd vbl itail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* followers, preamplifier and dac reference on the other outputs
xfol vdd 0 vint vint fp fn follower
xpre vdd 0 fp fn ipre oa ob preamp
xmdac idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
vint vint 0 pwl(0 0 100u {vdd-0.5})

.control
save v(f2) v(pd) v(sub) v(vbl) v(vls) v(itail)
tran 0.5u 7m 0 2u

* settled values before the laser
meas tran f2_v find v(f2) at=5.95m
meas tran vls_v find v(vls) at=5.95m
meas tran vmod_v find v(sub) at=5.95m
meas tran vbl_v find v(vbl) at=5.95m
meas tran tail_v find v(itail) at=5.95m

* filter settling after preset
let f2_error = abs(v(f2) - f2_v) * (time lt 5.95m)
meas tran f2_within_1mv when f2_error=1m cross=last
let f2_settle_ms = f2_within_1mv * 1e3
print f2_settle_ms

* laser response, last period
let vdiff = v(sub) - v(vbl)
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
meas tran sub_before find v(sub) at=6.9m
meas tran sub_after find v(sub) at=6.949m
let sub_mark = sub_before + 0.632 * (sub_after - sub_before)
meas tran sub_cross when v(sub)=$&sub_mark td=6.9m
let tau_sub_us = (sub_cross - 6.9m) * 1e6
print tau_sub_us
.endc

.end
