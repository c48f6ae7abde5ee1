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

* fixture for the dc readout, open during the transient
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
.csparam tframe = {tframe}
.csparam amax = {amax}
.csparam vsupply = {vdd}
.tran 0.5u {tframe + 16*500u + 3u}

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
  let hits[frame] = v(hit)[last] > vsupply/2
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
  resume
  let frame = frame + 1
end
let cstar = kept

* differential at each frame end, read before the next reset
let ends = vector(17)*0
let frame = 3
while frame <= 15
  let ta = tframe + (frame + 1)*period + 0.5u
  meas tran dend find v(out_p,out_n) at=$&ta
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

* dc readout: fixture holds out_p and out_n at their common mode, code by code
alter vfix dc = vsupply
alter vcm dc = (pend + nend)/2
alter venv dc = 0
let anchor_codes = vector(5)
let anchor_codes[0] = 0
let anchor_codes[1] = 64
let anchor_codes[2] = 128
let anchor_codes[3] = 192
let anchor_codes[4] = 255
let anchors = vector(5)
let k = 0
while k < 5
  alter vcode dc = anchor_codes[k]
  dc voff -120m 120m 2m
  meas dc zero when v(oa,ob)=0
  let anchors[k] = zero
  destroy
  let k = k + 1
end

* each code's balance, in a window of +-3 mV around the line between anchors
let balance = vector(256)*0
let missing = 0
let width = 13
let chunk = 0
while chunk < 4
  let first = anchor_codes[chunk]
  let last = anchor_codes[chunk + 1] - 1
  if chunk = 3
    let last = 255
  end
  let slope = (anchors[chunk + 1] - anchors[chunk])/(anchor_codes[chunk + 1] - anchor_codes[chunk])
  let base = anchors[chunk] - slope*first
  alter vbase dc = base
  alter vslope dc = slope
  dc voff -3m 3m 0.5m vcode $&first $&last 1
  let out = v(oa) - v(ob)
  let swept = v(voff)
  let code = first
  while code <= last
    let start = (code - first)*width
    let j = 0
    let found = 0
    while j < width - 1
      let a = out[start + j]
      let b = out[start + j + 1]
      if found = 0
        if a*b <= 0
          let balance[code] = base + slope*code + swept[start + j] - a*(swept[start + j + 1] - swept[start + j])/(b - a)
          let found = 1
        end
      end
      let j = j + 1
    end
    if found = 0
      echo "no balance within the window at code $&code"
      let missing = missing + 1
    end
    let code = code + 1
  end
  destroy
  let chunk = chunk + 1
end

* figures, referred to out_p - out_n
let steps = balance[0,254] - balance[1,255]
let step_max_mv = vecmax(steps)*1e3
let step_min_mv = vecmin(steps)*1e3
let span_mv = (balance[0] - balance[255])*1e3
let offset_mv = residual_mv + (balance[128] - balance[cstar])*1e3
let offset_per_range = offset_mv/span_mv
print cstar residual_mv
if missing > 0
  echo "step_max_mv = failed"
  echo "offset_mv = failed"
else
  print offset_mv span_mv offset_per_range step_max_mv step_min_mv
end
.endc
