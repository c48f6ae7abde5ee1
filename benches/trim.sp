jestra trim search, residual and DAC steps from one sample
* the channel's top level is written out here so that fixture switches can hold out_p and out_n for the dc readout
.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/chanbias.spice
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
vlaser light 0 pulse(0 {vdd} {tframe} 20n 20n {period/2 - 20n} {period})
venv env 0 dc 0
vbg bg 0 dc {ibg}

* channel
xdrv vdd 0 mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b drivers
xbias vdd 0 vcp ng nc pq nq fp fn ipre idac bias
xcb vdd 0 ng nc pq nq itail iq imin chanbias
xcore vdd 0 pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n core
xfol vdd 0 out_p out_n vdd fp fn follower
xpre vdd 0 fp fn ipre 0 oa ob preamp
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
* bench plan: frame 0 preset, 1 to 8 search bits 7 to 0, 9 to 11 laser trials at c*. At 10 nA
* the copy charges the filter within a tenth of a frame, so one preset frame does, and the first
* search frame follows it at once, because bit 7 has tens of millivolts of margin.
.param nframes = 12
.param amax = {0.0022*ibg}
.param slot = 20u
.csparam slot = {slot}
.csparam tframe = {tframe}
.csparam framelen = {framelen}
.csparam nframes = {nframes}
.csparam tguard = 0.5u
.csparam twindow = 8e-9
.csparam tdecide = {ctrl_strobe_end*tcycle - 10n}
.csparam ckwidth = {ctrl_strobe_end*tcycle - tedge}
.csparam amax = {amax}
.csparam vsupply = {vdd}
.csparam tedge = {tedge}
.csparam period = {period}
.csparam mpy_p_at = {ctrl_mpy_p*tcycle}
.csparam mpy_n_at = {ctrl_mpy_n*tcycle}
.csparam mpy_p_width = {(ctrl_mpy_p_end - ctrl_mpy_p)*tcycle - tedge}
.csparam mpy_n_width = {(ctrl_mpy_n_end - ctrl_mpy_n)*tcycle - tedge}
* the frames run at a looser tolerance, the dc readout at the project's own. Gear integration,
* because trapezoidal steps rang on the strobe and let numerical kickback decide the latch near balance.
* At 1e-3, Gear crosses the latch's regeneration (a time constant of about 0.25 ns) in steps of up
* to a nanosecond and damps it, so that a decision near balance followed the decision before. Every
* strobe runs at 1e-4 for twindow after ck's rise: with the window only below 10 mV between oa and
* ob, tt sample 7 of the column bias read hit at 0.78 V after a strobe at code 128.
.option reltol=1e-3 klu method=gear

* starting guesses for the bias lines at ss_cold; without them the operating point of ss_cold
* samples 8 and 20 failed every stepping method with the column bias
.nodeset v(xbias.kick)=0.01 v(nq)=0.35 v(ng)=0.5 v(pq)=0.82 v(vcp)=0.244 v(xbias.vr)=0.506
.save v(hit) v(out_p) v(out_n) v(oa) v(ob) v(ck)
.tran 10u {tframe + nframes*framelen + 2m}

.control
set noaskquit

* the preset frame integrates nothing, so the steering starts with the first search frame, which
* saves its switching edges; the preset ends with frame 0, and its strobe, which nothing reads, is
* left out. The laser's envelope is zero until the first laser trial, and its pulse starts there.
let start = tframe + framelen + mpy_p_at
alter @vmpyp[pulse] = [ 0 $&vsupply $&start $&tedge $&tedge $&mpy_p_width $&period ]
let start = tframe + framelen + mpy_n_at
alter @vmpyn[pulse] = [ 0 $&vsupply $&start $&tedge $&tedge $&mpy_n_width $&period ]
let start = tframe + 2*framelen
alter @vclk[pulse] = [ 0 $&vsupply $&start $&tedge $&tedge $&ckwidth $&framelen ]
let release = tframe + framelen
let released = release + tedge
alter @vpre[pwl] = [ 0 $&vsupply $&release $&vsupply $&released 0 ]

* successive approximation, one frame a bit, then the laser trials. Each stop is set just before
* the resume that needs it, and stops at the first step past its time, so none can be passed over.
let first = 1
let lastbit = first + 7
let lasttrial = nframes - 1
let hits = vector(nframes)*0
let codes = vector(nframes)*0 + 128
let amps = vector(nframes)*0
let kept = 0
let low = 0
let high = amax
alter vcode dc = 128
let start = tframe + (lastbit + 1)*framelen
let width = period/2 - 20n
alter @vlaser[pulse] = [ 0 $&vsupply $&start 20n 20n $&width $&period ]
let cklev = 0.9*vsupply
let tstrobe = tframe + (first + 1)*framelen - tguard
stop when time gt $&tstrobe
run

* each frame's strobe, with its window. Its decision is read just before the strobe falls, with the
* hold gates long shut (the strobe bench checks that hit holds through the fall), and the next code
* goes in there, where the fall's edges already cut the steps. A read of hit further than a quarter
* of the supply from both rails decided nothing, and every frame after it depends on it, so the run
* stops there with an error, which voids all its figures.
let frame = first
while frame <= lasttrial
  delete all
  stop when v(ck) gt $&cklev
  resume
  option reltol=1e-4
  delete all
  let last = length(time) - 1
  let twindow_end = time[last] + twindow
  stop when time gt $&twindow_end
  resume
  option reltol=1e-3
  delete all
  let tstop = tframe + (frame + 1)*framelen + tdecide
  stop when time gt $&tstop
  resume
  let last = length(time) - 1
  let held = v(hit)[last]
  let code = codes[frame]
  if (held gt vsupply/4)*(held lt 3*vsupply/4)
    if frame <= lastbit
      echo "Error: hit undecided at $&held V in search frame $&frame (code $&code)"
    else
      echo "Error: hit undecided at $&held V in laser trial frame $&frame (code $&code)"
    end
    quit 1
  end
  let hits[frame] = held gt vsupply/2
  if frame <= lastbit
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
  if next <= lastbit
    let codes[next] = kept + 2^(lastbit - next)
  else
    let codes[next] = kept
    let amps[next] = (low + high)/2
  end
  if frame < lasttrial
    alter vcode dc = codes[next]
    alter venv dc = amps[next]
    delete all
    let tstrobe = tframe + (next + 1)*framelen - tguard
    stop when time gt $&tstrobe
    resume
  end
  let frame = frame + 1
end
let cstar = kept

* differential at each frame end, read before the next reset
let ends = vector(nframes)*0
let differential = v(out_p) - v(out_n)
let frame = 0
while frame <= lasttrial
  let ta = tframe + (frame + 1)*framelen + 0.5u
  meas tran dend find differential at=$&ta
  let ends[frame] = dend
  let frame = frame + 1
end
let tend = tframe + (lastbit + 1)*framelen + 0.5u
meas tran pend find v(out_p) at=$&tend
meas tran nend find v(out_n) at=$&tend
let rest = ends[lastbit]

* residual: the frame-end signal at which code c* trips
let below = rest
let above = 1
let frame = lastbit + 1
while frame <= lasttrial
  if hits[frame] = 1
    if ends[frame] lt above
      let above = ends[frame]
    end
  else
    if ends[frame] gt below
      let below = ends[frame]
    end
  end
  let frame = frame + 1
end
if above = 1
  echo "no trip at the largest laser trial; the residual is at least the figure printed"
  let residual_signed_mv = (below - rest)*1e3
else
  let residual_signed_mv = ((below + above)/2 - rest)*1e3
end
let residual_mv = abs(residual_signed_mv)

* readout: strobe, reset, steering and laser off, and the fixture holds out_p and out_n at their
* common mode and sets their difference. At each carry below the difference is brought to the
* balance of the lower code by a newton step on a 1 mV dither, then the code steps up by one and
* the change of the preamplifier output over the local gain is the step, referred at that code's
* own balance. Every reading waits one slot, since the preamplifier settles in about 8 us.
option reltol=1e-4
alter @vlaser[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter @vmpyp[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter @vmpyn[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter @vrst[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter @vclk[pulse] = [ 0 0 0 1n 1n 1n 1 ]
alter vfix dc = vsupply
alter vcm dc = (pend + nend)/2
alter venv dc = 0
alter vslope dc = 0
let tnow = tframe + nframes*framelen + 3u
delete all
stop when time gt $&tnow
resume

* every kind of carry at both ends of the range (the binary carries 1, 3, 7 and 15 and their
* mirror images at the top), every segment carry, the middle, then c* for the offset. The
* balance of 128 is the upper end of the middle carry, and c* needs no step.
let carries = vector(18)
let carries[0] = 0
let carries[1] = 1
let carries[2] = 3
let carries[3] = 7
let carries[4] = 15
let carries[5] = 31
let carries[6] = 63
let carries[7] = 95
let carries[8] = 127
let carries[9] = 159
let carries[10] = 191
let carries[11] = 223
let carries[12] = 239
let carries[13] = 247
let carries[14] = 251
let carries[15] = 253
let carries[16] = 254
let carries[17] = cstar
let lower = vector(18)
let upper = vector(18)
let steps = vector(18)
let per_code = 0.47m
let k = 0
while k < 18
  alter vcode dc = carries[k]
  let guess = rest + (cstar - carries[k])*per_code
  alter vbase dc = guess
  let tnow = tnow + slot
  delete all
  stop when time gt $&tnow
  resume
  let last = length(time) - 1
  let before = v(oa)[last] - v(ob)[last]
  alter vbase dc = guess + 1m
  let tnow = tnow + slot
  delete all
  stop when time gt $&tnow
  resume
  let last = length(time) - 1
  let gain = (v(oa)[last] - v(ob)[last] - before)/1m
  let guess = guess - before/gain
  alter vbase dc = guess
  let tnow = tnow + slot
  delete all
  stop when time gt $&tnow
  resume
  let last = length(time) - 1
  let at_code = v(oa)[last] - v(ob)[last]
  let lower[k] = guess - at_code/gain
  if k < 17
    alter vcode dc = carries[k] + 1
    let tnow = tnow + slot
    delete all
    stop when time gt $&tnow
    resume
    let last = length(time) - 1
    let at_next = v(oa)[last] - v(ob)[last]
    let upper[k] = guess - at_next/gain
    let steps[k] = (at_next - at_code)/gain
  end
  if k = 0
    if cstar gt 8
      let per_code = (lower[0] - rest)/cstar
    end
  end
  let k = k + 1
end

* figures, referred to out_p - out_n
let carry_steps = steps[0,16]
let step_max_mv = vecmax(carry_steps)*1e3
let step_min_mv = vecmin(carry_steps)*1e3
let step_middle_mv = steps[8]*1e3
let span_mv = (lower[0] - upper[16])*1e3
let offset_mv = residual_signed_mv + (upper[8] - lower[17])*1e3
let offset_per_range = offset_mv/span_mv
print cstar residual_mv residual_signed_mv offset_mv span_mv offset_per_range step_max_mv step_min_mv step_middle_mv
.endc
.end
