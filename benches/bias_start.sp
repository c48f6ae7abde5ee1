bias generator start-up on a supply ramp

.param ramp=100u
.include ../circuits/bias.spice
.include ../circuits/chanbias.spice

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
xmq iq_n iq_n vn 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmq iq iq_n 0

* log stage imin diode
xmi mi mi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmmin mi imin 0

* copier cascode gates
cvcp vcp 0 0.3p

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
let err_vr = abs(v(xbias.vr) / vr_end - 1)
let err_tail = abs(i(vmtail) / tail_end - 1)
let err_folp = abs(i(vmfp) / folp_end - 1)
let err_foln = abs(i(vmfn) / foln_end - 1)
meas tran t_vr when err_vr=0.02 cross=last
meas tran t_tail when err_tail=0.02 cross=last
meas tran t_folp when err_folp=0.02 cross=last
meas tran t_foln when err_foln=0.02 cross=last

let t_settle = t_vr
if t_tail > t_settle
  let t_settle = t_tail
end
if t_folp > t_settle
  let t_settle = t_folp
end
if t_foln > t_settle
  let t_settle = t_foln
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
