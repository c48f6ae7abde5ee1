jestra trim search, residual and DAC steps from one sample
* the channel's top level is written out here so that fixture switches can hold out_p and out_n for the dc readout
.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/drivers.spice
.include ../circuits/follower.spice
.include ../circuits/preamp.spice
.include ../circuits/trimdac.spice
.include ../circuits/latch.spice
.include frame.inc
.include photodiode.inc

.param ibg=10n tframe=20u

* supply and light
vdd vdd 0 dc {vdd}
vlaser light 0 pulse(0 {vdd} {tframe} 20n 20n {50u-20n} 100u)
venv env 0 dc 0
vbg bg 0 dc {ibg}

* channel
xdrv vdd 0 mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b drivers
xbias vdd 0 vcp iq imin itail fp fn ipre idac bias
xcore vdd 0 pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n core
xfol vdd 0 out_p out_n fp fn follower
xpre vdd 0 fp fn ipre oa ob preamp
xdac vdd 0 idac t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b oa ob trimdac
xlat vdd 0 oa ob ck ckb hit latch
cw_out_p out_p 0 4f
cw_out_n out_n 0 4f

* fixture for the readout, open during the frames
vfix fix 0 dc 0
vcm vcm 0 dc 1.3
vbase vbase 0 dc 0
vslope vslope 0 dc 0
voff voff 0 dc 0
vcode vcode 0 dc 128
bhp hp 0 v = v(vcm) + 0.5*(v(vbase) + v(vslope)*v(vcode) + v(voff))
bhn hn 0 v = v(vcm) - 0.5*(v(vbase) + v(vslope)*v(vcode) + v(voff))
shp hp out_p fix 0 fixture
shn hn out_n fix 0 fixture
.model fixture sw vt={vdd/2} vh=0 ron=10 roff=1e16
* bench plan: frames 0-2 preset, 3 settling, 4-11 search bits 7 to 0, 12-15 laser trials at c*
.param amax = {0.0044*ibg}
.param slot = 20u
.csparam slot = {slot}
.csparam tframe = {tframe}
.csparam amax = {amax}
.csparam vsupply = {vdd}
* the frames run at a looser tolerance, the dc readout at the project's own
.option reltol=1e-3
.tran 5u {tframe + 16*500u + 1.5m}

.control
set noaskquit
let period = 500u

* stop just after each strobe, from frame 5 to frame 16
let k = 5
while k <= 16
  let ts = tframe + k*period + 1.5u
  stop when time = $&ts
  let k = k + 1
end

* successive approximation, one frame a bit, then the laser trials
let hits = vector(17)*0
let codes = vector(17)*0 + 128
let amps = vector(17)*0
let kept = 0
let low = 0
let high = amax
let codes[4] = 128
alter vcode dc = 128
run

let frame = 4
while frame <= 15
  let last = length(time) - 1
  let hits[frame] = v(hit)[last] gt vsupply/2
  if frame <= 11
    if hits[frame] = 0
      let kept = codes[frame]
    end
  else
    if hits[frame] = 1
      let high = amps[frame]
    else
      let low = amps[frame]
    end
  end
  let next = frame + 1
  if next <= 11
    let codes[next] = kept + 2^(11 - next)
  else
    let codes[next] = kept
    let amps[next] = (low + high)/2
  end
  alter vcode dc = codes[next]
  alter venv dc = amps[next]
  if frame < 15
    resume
  end
  let frame = frame + 1
end
let cstar = kept

* differential at each frame end, read before the next reset
let ends = vector(17)*0
let differential = v(out_p) - v(out_n)
let frame = 3
while frame <= 15
  let ta = tframe + (frame + 1)*period + 0.5u
  meas tran dend find differential at=$&ta
  let ends[frame] = dend
  let frame = frame + 1
end
let tend = tframe + 12*period + 0.5u
meas tran pend find v(out_p) at=$&tend
meas tran nend find v(out_n) at=$&tend
let rest = ends[11]

* residual: the frame-end signal at which code c* trips
let below = rest
let above = 1
let frame = 12
while frame <= 15
  if hits[frame] = 1
    if ends[frame] < above
      let above = ends[frame]
    end
  else
    if ends[frame] > below
      let below = ends[frame]
    end
  end
  let frame = frame + 1
end
if above = 1
  echo "no trip at the largest laser trial; the residual is at least the figure printed"
  let residual_mv = (below - rest)*1e3
else
  let residual_mv = ((below + above)/2 - rest)*1e3
end

* readout: strobes off, the fixture holds out_p and out_n at their common mode and sets their
* difference. At each carry below the difference is brought to the balance of the lower code by
* two newton steps on a 1 mV dither, then the code steps up by one and the change of the
* preamplifier output over the local gain is the step, referred at that code's own balance.
* Every reading waits one slot, since the preamplifier settles in about 8 us.
option reltol=1e-4
alter vstrobes dc = 0
alter vfix dc = vsupply
alter vcm dc = (pend + nend)/2
alter venv dc = 0
alter vslope dc = 0
let tnow = tframe + 16*period + 3u
stop when time = $&tnow
resume

* segment carries, the largest binary carries, both ends, the middle, and c*
let carries = vector(13)
let carries[0] = 0
let carries[1] = 15
let carries[2] = 31
let carries[3] = 63
let carries[4] = 95
let carries[5] = 127
let carries[6] = 159
let carries[7] = 191
let carries[8] = 223
let carries[9] = 239
let carries[10] = 254
let carries[11] = cstar
let carries[12] = 128
let lower = vector(13)
let upper = vector(13)
let steps = vector(13)
let k = 0
while k < 13
  alter vcode dc = carries[k]
  let guess = rest + (cstar - carries[k])*0.47m
  alter vbase dc = guess
  let tnow = tnow + slot
  stop when time = $&tnow
  resume
  let last = length(time) - 1
  let before = v(oa)[last] - v(ob)[last]
  alter vbase dc = guess + 1m
  let tnow = tnow + slot
  stop when time = $&tnow
  resume
  let last = length(time) - 1
  let gain = (v(oa)[last] - v(ob)[last] - before)/1m
  let guess = guess - before/gain
  alter vbase dc = guess
  let tnow = tnow + slot
  stop when time = $&tnow
  resume
  let last = length(time) - 1
  let guess = guess - (v(oa)[last] - v(ob)[last])/gain
  alter vbase dc = guess
  let tnow = tnow + slot
  stop when time = $&tnow
  resume
  let last = length(time) - 1
  let at_code = v(oa)[last] - v(ob)[last]
  alter vcode dc = carries[k] + 1
  let tnow = tnow + slot
  stop when time = $&tnow
  resume
  let last = length(time) - 1
  let at_next = v(oa)[last] - v(ob)[last]
  let lower[k] = guess - at_code/gain
  let upper[k] = guess - at_next/gain
  let steps[k] = (at_next - at_code)/gain
  let k = k + 1
end

* figures, referred to out_p - out_n
let carry_steps = steps[0,10]
let step_max_mv = vecmax(carry_steps)*1e3
let step_min_mv = vecmin(carry_steps)*1e3
let step_middle_mv = steps[5]*1e3
let span_mv = (lower[0] - upper[10])*1e3
let offset_mv = residual_mv + (lower[12] - lower[11])*1e3
let offset_per_range = offset_mv/span_mv
print cstar residual_mv offset_mv span_mv offset_per_range step_max_mv step_min_mv step_middle_mv
.endc
.end
