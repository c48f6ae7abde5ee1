bias generator loop stability

.include ../circuits/bias.spice
.include ../circuits/chanbias.spice

vdd vdd 0 pwl(0 {vdd} 5u {vdd} 5.005u {vdd + 10m})
xbias vdd 0 vcp ng nc pq nq ifolp ifoln ipre idac bias
xcb vdd 0 ng nc pq nq itail iq imin chanbias

* loads as in the start-up bench
vfg fg vdd -0.4
xfp vdd fg ifolp 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn vdd fg ifoln 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpair vpair 0 0.7
xta vdd vpair itail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtb vdd vpair itail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vvn vn 0 0.4
xmq iq iq vn 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi imin imin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvcp vcp 0 0.3p

* preamplifier pair on ipre
vpg pg vdd -1.1
xpa 0 pg ipre vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb 0 pg ipre vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The loop closes only on inner nodes (vx, vr, pg), so it cannot be broken
* without editing the cell. The phase margin is derived from the closed loop:
* a 10 mV supply step kicks vx, and the ratio of its second excursion about
* the settled value to the first gives the damping of a two-pole loop. A
* response without a second excursion is reported as 76 degrees, the bound
* for critical damping. Between 25 and 50 degrees the estimate reads up to
* 10 degrees high. The dc loop gain is computed from the operating point of
* the core devices.

.control
op
let gm1 = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds1 = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[gds]
let gm2 = @m.xbias.xm2.msky130_fd_pr__nfet_01v8[gm]
let gmb2 = @m.xbias.xm2.msky130_fd_pr__nfet_01v8[gmbs]
let gds2 = @m.xbias.xm2.msky130_fd_pr__nfet_01v8[gds]
let id2 = @m.xbias.xm2.msky130_fd_pr__nfet_01v8[id]
let gds3 = @m.xbias.xm3.msky130_fd_pr__pfet_01v8[gds]
let gstart = @m.xbias.xms1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xbias.xms1.msky130_fd_pr__nfet_01v8_lvt[gmbs] + @m.xbias.xms1.msky130_fd_pr__nfet_01v8_lvt[gds]
let gres = id2 / v(xbias.vr)
let follower = gm2 / (gm2 + gmb2 + gds2 + gres)
let loop_gain = follower * (gm1 - gres) / (gds1 + gds3 + 2 * gstart)
let loop_gain_db = 20 * log10(loop_gain)
echo "loop_gain_db = $&loop_gain_db"

tran 5n 40u 0 10n
let npts = length(time)
let dev = v(xbias.vx) - v(xbias.vx)[npts - 1]
let k = 0
let first = 0
let first_at = 0
while k < npts
  if time[k] > 5u
    if abs(dev[k]) > abs(first)
      let first = dev[k]
      let first_at = k
    end
  end
  let k = k + 1
end
let second = 0
let k = first_at
while k < npts
  if dev[k] * first < 0
    if abs(dev[k]) > abs(second)
      let second = dev[k]
    end
  end
  let k = k + 1
end
let ratio = abs(second / first)
let zeta = 1
if ratio > 1e-4
  let lnr = ln(ratio)
  let zeta = -lnr / sqrt(pi^2 + lnr^2)
end
let phase_margin_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
let kick_mv = first * 1e3
let rebound_pct = ratio * 100
echo "kick_mv = $&kick_mv"
echo "rebound_pct = $&rebound_pct"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
