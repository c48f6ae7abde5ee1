column bias start-up with the gates of 64 channels on its lines

.param ramp=100u
.include ../circuits/bias.spice
.include ../circuits/chanbias.spice

* trapezoidal integration rings on the ammeters by a few picoamperes, a tenth of iq, so gear is used
.option method=gear

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vramp ramp_len 0 {ramp}
vsupply vdd_final 0 {vdd}

xbias vdd 0 vcp ng nc pq nq ifolp ifoln ipre idac bias

* channel 0, measured
xcb0 vdd 0 ng nc pq nq itail iq imin chanbias

* the other 63 channels, their outputs joined on 63 units of the same loads
xcb1 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb2 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb3 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb4 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb5 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb6 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb7 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb8 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb9 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb10 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb11 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb12 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb13 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb14 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb15 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb16 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb17 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb18 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb19 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb20 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb21 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb22 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb23 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb24 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb25 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb26 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb27 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb28 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb29 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb30 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb31 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb32 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb33 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb34 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb35 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb36 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb37 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb38 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb39 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb40 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb41 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb42 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb43 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb44 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb45 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb46 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb47 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb48 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb49 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb50 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb51 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb52 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb53 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb54 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb55 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb56 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb57 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb58 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb59 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb60 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb61 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb62 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias
xcb63 vdd 0 ng nc pq nq itail_r iq_r imin_r chanbias

* five femtofarads of wire a row on every gate line
cwng ng 0 320f
cwnc nc 0 320f
cwpq pq 0 320f
cwnq nq 0 320f

* copier cascode gates on vcp, 64 rows
* the three cascode gates of a channel take 10 fF to 16 fF over vcp's swing from vdd to its level
* (gate charge of the copier alone at 1 nA and 100 nA, three corners, revision f757e31), so a row
* carries 16 fF with its 5 fF of wire
cvcp vcp 0 1.344p

* column-line sinks into the followers, gates mid-frame
vfg fg vdd -0.4
xfp vdd fg fp 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn vdd fg fn 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmfp fp ifolp 0
vmfn fn ifoln 0

* preamplifier pair on ipre
vpg pg vdd -1.1
xpa 0 pg ipre_s vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb 0 pg ipre_s vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmpre ipre ipre_s 0

* trim dac reference diode
xdr dr dr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmdac dr idac 0

* integrator pairs on the tails
vpair vpair 0 0.7
xta vdd vpair tail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb vdd vpair tail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmtail tail itail 0
xtra vdd vpair itail_r 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=63 m=63
xtrb vdd vpair itail_r 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=63 m=63

* filter m_q diodes on vn
vvn vn 0 0.4
xmq iq iq vn 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqr iq_r iq_r vn 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=63 m=63

* log stage imin diodes
xmi imin imin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmir imin_r imin_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=63 m=63

* iq and imin are read at channel 0's own devices, because their diode loads charge on 20 pA for
* most of a millisecond whatever the lines do (the channel bench's calibration time covers that)
.save all
+ @m.xcb0.xm15.msky130_fd_pr__pfet_01v8_hvt[id] @m.xcb0.xm15c.msky130_fd_pr__pfet_01v8[id]
+ @m.xcb0.xm18.msky130_fd_pr__nfet_01v8[id] @m.xcb0.xm18c.msky130_fd_pr__nfet_01v8[id]

.control
op
let tstop = v(ramp_len) + 400u
let t162 = v(ramp_len) * 1.62 / v(vdd_final)
set tstop_s = $&tstop
set t162_s = $&t162
tran 0.5u $tstop_s 0 1u

let npts = length(time)
let last = npts - 1

* currents of every gate line
let i_vr = v(xbias.vr)
let i_tail = i(vmtail)
let i_folp = i(vmfp)
let i_foln = i(vmfn)
let i_pre = i(vmpre)
let i_dac = i(vmdac)
let i_q = @m.xcb0.xm15.msky130_fd_pr__pfet_01v8_hvt[id]
let i_qc = @m.xcb0.xm15c.msky130_fd_pr__pfet_01v8[id]
let i_min = @m.xcb0.xm18.msky130_fd_pr__nfet_01v8[id]
let i_minc = @m.xcb0.xm18c.msky130_fd_pr__nfet_01v8[id]
let i_vcp = v(vdd) - v(vcp)

* within 2 percent of the final value, as in the start-up bench
let err_vr = abs(i_vr / i_vr[last] - 1)
let err_tail = abs(i_tail / i_tail[last] - 1)
let err_folp = abs(i_folp / i_folp[last] - 1)
let err_foln = abs(i_foln / i_foln[last] - 1)
let err_pre = abs(i_pre / i_pre[last] - 1)
let err_dac = abs(i_dac / i_dac[last] - 1)
let err_q = abs(i_q / i_q[last] - 1)
let err_qc = abs(i_qc / i_qc[last] - 1)
let err_min = abs(i_min / i_min[last] - 1)
let err_minc = abs(i_minc / i_minc[last] - 1)
let err_vcp = abs(i_vcp / i_vcp[last] - 1)
meas tran t_vr when err_vr=0.02 cross=last
meas tran t_tail when err_tail=0.02 cross=last
meas tran t_folp when err_folp=0.02 cross=last
meas tran t_foln when err_foln=0.02 cross=last
meas tran t_pre when err_pre=0.02 cross=last
meas tran t_dac when err_dac=0.02 cross=last
meas tran t_q when err_q=0.02 cross=last
meas tran t_qc when err_qc=0.02 cross=last
meas tran t_min when err_min=0.02 cross=last
meas tran t_minc when err_minc=0.02 cross=last
meas tran t_vcp when err_vcp=0.02 cross=last

let t_settle = t_vr
foreach t_line t_tail t_folp t_foln t_pre t_dac t_q t_qc t_min t_minc t_vcp
  if $t_line > t_settle
    let t_settle = $t_line
  end
end

* a current that still moves by half a percent over the last 100 us has no final value yet, so
* the run counts as not settled
let t_late = time[last] - 100u
set t_late_s = $&t_late
let drift = 0
foreach err_line err_vr err_tail err_folp err_foln err_pre err_dac err_q err_qc err_min err_minc err_vcp
  meas tran err_late find $err_line at=$t_late_s
  if err_late > drift
    let drift = err_late
  end
end
if drift > 0.005
  let t_settle = time[last]
end

let startup_us = (t_settle - $t162_s) * 1e6
if startup_us < 0
  let startup_us = 0
end
echo "startup_us = $&startup_us"

let drift_pct = drift * 100
let vr_mv = i_vr[last] * 1e3
let itail_na = i_tail[last] * 1e9
let iq_pa = abs(i_qc[last]) * 1e12
let imin_pa = abs(i_minc[last]) * 1e12
let vdd_minus_vcp_v = i_vcp[last]
let idd_ua = -i(vdd)[last] * 1e6
echo "drift_pct = $&drift_pct"
echo "vr_mv = $&vr_mv"
echo "itail_na = $&itail_na"
echo "iq_pa = $&iq_pa"
echo "imin_pa = $&imin_pa"
echo "vdd_minus_vcp_v = $&vdd_minus_vcp_v"
echo "idd_ua = $&idd_ua"
.endc

.end
