bias generator start-up on a supply ramp

.param ramp=100u
.include ../circuits/bias.spice
.include ../circuits/chanbias.spice

* trapezoidal integration rings on the ammeters by a few picoamperes, a tenth of iq, so gear is used
.option method=gear

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vramp ramp_len 0 {ramp}
vsupply vdd_final 0 {vdd}

xbias vdd 0 vcp ng nc pq nq ifolp ifoln ipre idac bias
xcb vdd 0 ng nc pq nq itail iq imin chanbias

* follower sources, gates mid-frame
vfg fg vdd -0.4
xfp vdd fg fp 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn vdd fg fn 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmfp fp ifolp 0
vmfn fn ifoln 0

* integrator pair on the tail
vpair vpair 0 0.7
xta vdd vpair tail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb vdd vpair tail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmtail tail itail 0

* preamplifier pair on ipre
vpg pg vdd -1.1
xpa 0 pg ipre_s vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb 0 pg ipre_s vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmpre ipre ipre_s 0

* trim dac reference diode
xdr dr dr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmdac dr idac 0

* filter m_q diode on vn
vvn vn 0 0.4
xmq iq_n iq_n vn 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmq iq iq_n 0

* log stage imin diode
xmi mi mi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmmin mi imin 0

* copier cascode gates
cvcp vcp 0 0.3p

* iq and imin are also read at the channel's own devices, because their diode loads charge on
* 20 pA for most of a millisecond whatever the gate lines do
.save all
+ @m.xcb.xm15.msky130_fd_pr__pfet_01v8_hvt[id] @m.xcb.xm15c.msky130_fd_pr__pfet_01v8[id]
+ @m.xcb.xm18.msky130_fd_pr__nfet_01v8[id] @m.xcb.xm18c.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
op
let tstop = v(ramp_len) + 400u
let t162 = v(ramp_len) * 1.62 / v(vdd_final)
set tstop_s = $&tstop
set t162_s = $&t162
tran 0.2u $tstop_s 0 0.5u

let npts = length(time)
let last = npts - 1

let vr_end = v(xbias.vr)[last]
let tail_end = i(vmtail)[last]
let folp_end = i(vmfp)[last]
let foln_end = i(vmfn)[last]
let i_q = @m.xcb.xm15.msky130_fd_pr__pfet_01v8_hvt[id]
let i_qc = @m.xcb.xm15c.msky130_fd_pr__pfet_01v8[id]
let i_min = @m.xcb.xm18.msky130_fd_pr__nfet_01v8[id]
let i_minc = @m.xcb.xm18c.msky130_fd_pr__nfet_01v8[id]
let i_vcp = v(vdd) - v(vcp)
let err_vr = abs(v(xbias.vr) / vr_end - 1)
let err_tail = abs(i(vmtail) / tail_end - 1)
let err_folp = abs(i(vmfp) / folp_end - 1)
let err_foln = abs(i(vmfn) / foln_end - 1)
let err_pre = abs(i(vmpre) / i(vmpre)[last] - 1)
let err_dac = abs(i(vmdac) / i(vmdac)[last] - 1)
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

let vr_mv = vr_end * 1e3
let itail_na = tail_end * 1e9
let ifolp_na = folp_end * 1e9
let ifoln_na = foln_end * 1e9
let ipre_na = i(vmpre)[last] * 1e9
let idac_na = i(vmdac)[last] * 1e9
let iq_pa = i(vmq)[last] * 1e12
let imin_pa = i(vmmin)[last] * 1e12
let vcp_v = v(vcp)[last]
let vdd_minus_vcp_v = v(vdd)[last] - vcp_v
let idd_ua = -i(vdd)[last] * 1e6
echo "vr_mv = $&vr_mv"
echo "itail_na = $&itail_na"
echo "ifolp_na = $&ifolp_na"
echo "ifoln_na = $&ifoln_na"
echo "ipre_na = $&ipre_na"
echo "idac_na = $&idac_na"
echo "iq_pa = $&iq_pa"
echo "imin_pa = $&imin_pa"
echo "vcp_v = $&vcp_v"
echo "vdd_minus_vcp_v = $&vdd_minus_vcp_v"
echo "idd_ua = $&idd_ua"
.endc

.end
