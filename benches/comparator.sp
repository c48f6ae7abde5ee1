comparator: followers, preamplifier, trim dac and latch from held integrator outputs

.include ../circuits/bias.spice
.include ../circuits/chanbias.spice
.include ../circuits/follower.spice
.include ../circuits/preamp.spice
.include ../circuits/trimdac.spice
.include ../circuits/latch.spice
.include ../circuits/drivers.spice

vsup vdd 0 {vdd}

* held integrator outputs at vdd - 0.5 v
vcm cm 0 {vdd-0.5}
vdiff vd 0 dc 0
vstep vds vd dc 0 pwl(0 0 10u 0 10.01u 0.2m 20u 0.2m 20.01u -0.2m 30u -0.2m 30.01u 0.2m)
ep sp cm vds 0 0.5
en sn cm vds 0 -0.5
rp sp out_p 100k
rn sn out_n 100k
xcp out_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcn out_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* bias, unused outputs loaded by their usual nodes
xbias vdd 0 vcp ng nc pq nq fp fn ipre idac bias
xcb vdd 0 ng nc pq nq itail iq imin chanbias
xmq iq iq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmin imin imin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail vdd vdd itail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* blocks under test
xfol vdd 0 out_p out_n vdd fp fn follower
xpre vdd 0 fp fn ipre 0 oa ob preamp
xdac vdd 0 idac t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b oa ob trimdac
xlat vdd 0 oa ob ck ckb hit latch

* controls through the channel's drivers
vclk clk_s 0 pulse(0 {vdd} 5u 5n 5n 1u 10u)
rclk clk_s cmp_clk 1k
vidle idle 0 dc 0
vt7 trim7 0 dc 0
vt6 trim6 0 dc 0
vt5 trim5 0 dc 0
vt4 trim4 0 dc 0
vt3 trim3 0 dc 0
vt2 trim2 0 dc 0
vt1 trim1 0 dc 0
vt0 trim0 0 dc 0
xdrv vdd 0 idle idle idle idle cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b drivers

.control
op
let vhi = v(vdd)
set vdd_level = "$&vhi"

* balance input of the end and middle codes, coarse then fine
foreach c 0 255 128
  let k = $c
  foreach b 7 6 5 4 3 2 1 0
    let lev = $vdd_level * (floor(k/(2^$b)) - 2*floor(k/(2^($b+1))))
    alter vt$b dc = $&lev
  end
  dc vdiff -0.15 0.15 0.01
  let vo = v(oa) - v(ob)
  meas dc balance_coarse find v(vds) when vo=0
  let lo = balance_coarse - 0.003
  let hi = balance_coarse + 0.003
  dc vdiff $&lo $&hi 0.0005
  let vo = v(oa) - v(ob)
  meas dc balance find v(vds) when vo=0
  set vb$c = "$&balance"
end

* gain at the middle code
let gpre = deriv(vo) / deriv(v(fp) - v(fn))
let gfol = deriv(v(fp) - v(fn)) / deriv(v(vds))
meas dc pre_gain find gpre when vo=0
meas dc follower_gain find gfol when vo=0
meas dc fp_v find v(fp) when vo=0
meas dc ipre_v find v(ipre) when vo=0
meas dc oa_v find v(oa) when vo=0

* other codes, fine sweep around the straight line between those three
foreach c 1 31 32 127 223 224 254
  let k = $c
  foreach b 7 6 5 4 3 2 1 0
    let lev = $vdd_level * (floor(k/(2^$b)) - 2*floor(k/(2^($b+1))))
    alter vt$b dc = $&lev
  end
  if $c < 128
    let guess = $vb0 + ($vb128 - $vb0) * k / 128
  else
    let guess = $vb128 + ($vb255 - $vb128) * (k - 128) / 127
  end
  let lo = guess - 0.003
  let hi = guess + 0.003
  dc vdiff $&lo $&hi 0.0005
  let vo = v(oa) - v(ob)
  meas dc balance find v(vds) when vo=0
  set vb$c = "$&balance"
end

* steps referred to out_p - out_n
let step_0 = ($vb0 - $vb1) * 1000
let step_31 = ($vb31 - $vb32) * 1000
let step_127 = ($vb127 - $vb128) * 1000
let step_223 = ($vb223 - $vb224) * 1000
let step_254 = ($vb254 - $vb255) * 1000
let steps = vector(5)
let steps[0] = step_0
let steps[1] = step_31
let steps[2] = step_127
let steps[3] = step_223
let steps[4] = step_254
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let span = ($vb0 - $vb255) * 1000
let offset = $vb128 * 1000
echo "step_0_mv = $&step_0"
echo "step_31_mv = $&step_31"
echo "step_127_mv = $&step_127"
echo "step_223_mv = $&step_223"
echo "step_254_mv = $&step_254"
echo "step_max_mv = $&step_max"
echo "step_min_mv = $&step_min"
echo "span_mv = $&span"
echo "offset_mv = $&offset"

* trip point of the whole chain at code 128, by bisection on single strobes
let k = 128
foreach b 7 6 5 4 3 2 1 0
  let lev = $vdd_level * (floor(k/(2^$b)) - 2*floor(k/(2^($b+1))))
  alter vt$b dc = $&lev
end
let half = $vdd_level / 2
set half_level = "$&half"
let lo = $vb128 - 0.005
let hi = $vb128 + 0.005
set trip_lo = "$&lo"
set trip_hi = "$&hi"
repeat 8
  let mid = ($trip_lo + $trip_hi) / 2
  set trip_mid = "$&mid"
  alter vdiff dc = $trip_mid
  tran 10n 5.9u
  meas tran hit_trial find v(hit) at=5.8u
  if hit_trial gt $half_level
    set trip_hi = $trip_mid
  else
    set trip_lo = $trip_mid
  end
end
let trip = ($trip_lo + $trip_hi) / 2
let latch_offset = (trip - $vb128) * 1000
echo "latch_offset_mv = $&latch_offset"

* 0.2 mv either side of the trip point, idle supply after the first strobe
* because the hold latch starts from its metastable operating point
alter vdiff dc = $&trip
tran 10n 40u
meas tran hit_a find v(hit) at=17u
meas tran hit_b find v(hit) at=27u
meas tran hit_c find v(hit) at=37u
let resolves = (hit_a gt $half_level) * (hit_b lt $half_level) * (hit_c gt $half_level)
echo "latch_resolves = $&resolves"
meas tran idd_avg avg i(vsup) from=7u to=9.5u
let idd = -idd_avg * 1e6
echo "idd_ua = $&idd"
.endc
.end
