strobe: latch decisions around balance, with the integrator reset at each strobe's fall

.include ../circuits/bias.spice
.include ../circuits/chanbias.spice
.include ../circuits/follower.spice
.include ../circuits/preamp.spice
.include ../circuits/trimdac.spice
.include ../circuits/latch.spice
.include ../circuits/drivers.spice

.param code=128 strobes=8 tstart=10u period=16u tedge=5n rsrc=1k
.csparam strobes = {strobes}
.csparam tstart = {tstart}
.csparam period = {period}
.csparam tedge = {tedge}
* the hysteresis search: strobes a frame apart, and the longest step between them
.param hperiod=500u hstep=20u
.csparam hperiod = {hperiod}
.csparam hstep = {hstep}

vsup vdd 0 {vdd}

* held integrator outputs around vdd - 0.5 v, the pattern off at the operating points
vbal bal 0 dc 0
vhalf half 0 dc 0.2m
vsign sign 0 pulse(1 -1 {tstart+2u} 0.1u 0.1u {period-0.1u} {2*period})
vbig big 0 pwl(0 1 {tstart+period+2u} 1 {tstart+period+2.1u} 0)
von on 0 pwl(0 0 1u 0 1.1u 1)
bdiff vds 0 v = v(bal) + v(on)*v(sign)*(v(big)*3m + (1 - v(big))*v(half))
vcm cm 0 {vdd-0.5}
ep sp cm vds 0 0.5
en sn cm vds 0 -0.5
rp sp out_p 1meg
rn sn out_n 1meg
xcp out_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcn out_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* reset switches as in the integrators, against a source of 1 mohm so that they take out_p
* and out_n to vdd
xrp out_p rsb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn out_n rsb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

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

* strobe and reset through the channel's drivers, reset rising as the strobe falls
vclk clk_s 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {1u-tedge} {period})
vrst rst_s 0 pulse(0 {vdd} {tstart+1u} {tedge} {tedge} {1u-tedge} {period})
rclk clk_s cmp_clk {rsrc}
rrst rst_s int_rst {rsrc}
vidle idle 0 dc 0
vcode vcode 0 dc {code}
.func codebit(c, b) {floor((c + 0.25)/2**b) - 2*floor((c + 0.25)/2**(b + 1))}
bt7 trim7 0 v = {vdd}*codebit(v(vcode), 7)
bt6 trim6 0 v = {vdd}*codebit(v(vcode), 6)
bt5 trim5 0 v = {vdd}*codebit(v(vcode), 5)
bt4 trim4 0 v = {vdd}*codebit(v(vcode), 4)
bt3 trim3 0 v = {vdd}*codebit(v(vcode), 3)
bt2 trim2 0 v = {vdd}*codebit(v(vcode), 2)
bt1 trim1 0 v = {vdd}*codebit(v(vcode), 1)
bt0 trim0 0 v = {vdd}*codebit(v(vcode), 0)
xdrv vdd 0 idle idle int_rst idle cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b drivers

.control
* balance and step at the code from operating points, carried across plots by set
op
let level = v(vdd)/2
set level = "$&level"
let code = v(vcode)
let next = code + 1
set code = "$&code"
let vo = v(oa) - v(ob)
set vo_code = "$&vo"
alter vcode dc = $&next
op
let vo = v(oa) - v(ob)
set vo_next = "$&vo"
alter vcode dc = $code
alter vbal dc = 1m
op
let gain = (v(oa) - v(ob) - $vo_code)/1m
let balance = 1m - (v(oa) - v(ob))/gain
let step = abs($vo_next - $vo_code)/gain
let half_step = step/2
set gain = "$&gain"
set step = "$&step"
set balance = "$&balance"
alter vhalf dc = $&half_step
alter vbal dc = $balance
op
let balance = $balance - (v(oa) - v(ob))/$gain
alter vbal dc = $&balance

* strobes 0 and 1 at +/-3 mv, then +/- half a step, signs alternating
let tstop = tstart + strobes*period
tran 1u $&tstop 0 4u

* decision just before each fall, then hit and the high strongarm output until the next strobe
let flips = 0
let wrong = 0
let lowest = 2*$level
let k = 0
while k lt strobes
  let rise = tstart + k*period
  let fall = rise + 1u
  let held = (time ge rise + 0.1u)*(time le fall + 1n)
  let after = (time gt fall + 1n)*(time lt rise + period)
  let precharge = (time gt fall)*(time lt fall + 1u)
  let decision = vecmax(v(hit)*held) gt $level
  if decision
    let flips = flips + (vecmin(v(hit)*after + 9*(1 - after)) lt $level)
  else
    let flips = flips + (vecmax(v(hit)*after) gt $level)
  end
  if vecmax(v(xlat.outa)*held) gt $level
    let dip = vecmin(v(xlat.outa)*precharge + 9*(1 - precharge))
  else
    let dip = vecmin(v(xlat.outb)*precharge + 9*(1 - precharge))
  end
  if dip lt lowest
    let lowest = dip
  end
  if k lt 2
    let wrong = wrong + (decision ne (k eq 0))
  end
  let k = k + 1
end

let step_mv = $step*1e3
echo "step_mv = $&step_mv"
echo "flips = $&flips"
echo "precharge_low_v = $&lowest"
echo "wrong = $&wrong"

* hysteresis: the input, at out_p - out_n from the balance, at which hit changes after a strobe
* that gave a hit and after one that gave none, each found by bisection over strobes a frame apart,
* as in the channel. Every strobe tests the search that the decision before it belongs to; once a
* search is done, a strobe at 3 mV of the other sign passes the turn to the other one. hit is read
* and the input changes half a microsecond after a strobe's rise, with the hold gates shut. Five
* halvings of +/-0.75 mV leave 0.05 mV; a trip beyond that range reads as its end. The pattern's
* sources are moved past the run's end, so that their edges set no breakpoints between strobes.
alter vhalf dc = 0
alter @vbig[pwl] = [ 0 0 1 0 ]
alter @vsign[pulse] = [ 0 0 1 1u 1u 1 2 ]
let ckw = 1u - tedge
let rstart = tstart + 1u
let high = 2*$level
alter @vclk[pulse] = [ 0 $&high $&tstart $&tedge $&tedge $&ckw $&hperiod ]
alter @vrst[pulse] = [ 0 $&high $&rstart $&tedge $&tedge $&ckw $&hperiod ]
let x = $balance + 3m
alter vbal dc = $&x
let tread = tstart + 0.5u
let tend = tstart + 14*hperiod
stop when time gt $&tread
tran 1u $&tend 0 $&hstep

let bisections = 5
let balance = $balance
let level = $level
let loh = balance - 0.75m
let hih = balance + 0.75m
let lom = loh
let him = hih
let nh = 0
let nm = 0
let undecided = 0
let strobe = 0
let last = length(time) - 1
let prev = v(hit)[last] gt level
while (nh + nm lt 2*bisections)*(strobe lt 13)
  let role = 0
  if prev
    let x = balance - 3m
    if nh lt bisections
      let x = (loh + hih)/2
      let role = 1
    end
  else
    let x = balance + 3m
    if nm lt bisections
      let x = (lom + him)/2
      let role = 2
    end
  end
  alter vbal dc = $&x
  let strobe = strobe + 1
  let tread = tstart + strobe*hperiod + 0.5u
  delete all
  stop when time gt $&tread
  resume
  let last = length(time) - 1
  let held = v(hit)[last]
  let undecided = undecided + (held gt level/2)*(held lt 3*level/2)
  let now = held gt level
  if role eq 1
    if now
      let hih = x
    else
      let loh = x
    end
    let nh = nh + 1
  end
  if role eq 2
    if now
      let him = x
    else
      let lom = x
    end
    let nm = nm + 1
  end
  let prev = now
end
if undecided gt 0
  echo "the hysteresis search read hit between the rails $&undecided times"
end
let trip_after_hit_mv = ((loh + hih)/2 - balance)*1e3
let trip_after_miss_mv = ((lom + him)/2 - balance)*1e3
let hysteresis_mv = trip_after_miss_mv - trip_after_hit_mv
echo "trip_after_hit_mv = $&trip_after_hit_mv"
echo "trip_after_miss_mv = $&trip_after_miss_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
