jestra model comparison: transistor frames with the laser at -16 dB in frame 4
* model/bench/model.py puts the corner's header and netlist ahead of this deck and reads model_frames.txt
.include ../../benches/frame.inc
.include ../../benches/photodiode.inc

* frames 0 to 2 preset, 3 background, 4 at -16 dB, trim code 128. With held=1 frame 5 runs in the
* dark with the integrators set apart by a fixture through its reset, for the charge that each
* window's start moves between them.
.param ibg=10n tframe=120u held=0 nframes={5 + held} firstlaser=4 depth=0.16 apart=80m
.csparam tframe = {tframe}
.csparam framelen = {framelen}
.csparam period = {period}
.csparam tcycle = {tcycle}
.csparam nframes = {nframes}
.csparam mpy_p_at = {ctrl_mpy_p*tcycle}
.csparam mpy_p_end = {ctrl_mpy_p_end*tcycle}
.csparam mpy_n_at = {ctrl_mpy_n*tcycle}
.csparam mpy_n_end = {ctrl_mpy_n_end*tcycle}
.csparam vsupply = {vdd}
.csparam held = {held}

* supply ramp, background rising with it, laser gated in cycles 0 to 49 of each period
vdd vdd 0 pwl(0 0 100u {vdd})
vbg bg 0 pwl(0 0 100u {ibg})
venv env 0 pwl(0 0 {tframe + firstlaser*framelen - 25u} 0 {tframe + firstlaser*framelen - 24u} {depth*ibg}
+ {tframe + 5*framelen - 25u} {depth*ibg} {tframe + 5*framelen - 24u} 0)
vlight light 0 pulse(0 {vdd} {tframe} 20n 20n {period/2 - 20n} {period})
vcode vcode 0 dc 128

* start-up aid of the bench: the pseudo-resistors' gate bias vq charges from 20 pA and would still be
* rising through the frames, so 3 pC are put onto it during the ramp; its diode takes the excess
ikick 0 iq pulse(0 30n 20u 1u 1u 100u 1)

* front end to preamplifier, as in the channel
xdrv vdd 0 mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b drivers
xbias vdd 0 vcp ng nc pq nq fp fn ipre idac bias
xcb vdd 0 ng nc pq nq itail iq imin chanbias
xcore vdd 0 pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n core
xfol vdd 0 out_p out_n vdd fp fn follower
xpre vdd 0 fp fn ipre 0 oa ob preamp
xdac vdd 0 idac t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b oa ob trimdac
cw_out_p out_p 0 4f
cw_out_n out_n 0 4f

* fixture for frame 5, closed from the strobe until 0.5 us into the first window
.param tfix = {tframe + 5*framelen}
vfix fix 0 pwl(0 0 {tfix + 0.5u} 0 {tfix + 0.51u} {held*vdd} {tfix + ctrl_mpy_p*tcycle + 0.5u} {held*vdd}
+ {tfix + ctrl_mpy_p*tcycle + 0.51u} 0)
vhp hp 0 dc {vdd - 0.2 + apart/2}
vhn hn 0 dc {vdd - 0.2 - apart/2}
shp hp out_p fix 0 fixture
shn hn out_n fix 0 fixture
.model fixture sw vt={vdd/2} vh=0 ron=10 roff=1e16

* the channel bench's solver settings
.option reltol=1e-3 klu method=gear
.save v(out_p) v(out_n) v(mpb) v(mnb) v(gpb) v(iq) v(xcore.f2) v(xcore.xlpf_vnd) v(xcore.xint_dump)
.tran 2u {tframe + nframes*framelen + 5u}

.control
set noaskquit
* the preset frames integrate nothing, so the steering starts with frame 3, which saves their edges
let start = tframe + 3*framelen + mpy_p_at
let width = mpy_p_end - mpy_p_at - 5n
alter @vmpyp[pulse] = [ 0 $&vsupply $&start 5n 5n $&width $&period ]
let start = tframe + 3*framelen + mpy_n_at
let width = mpy_n_end - mpy_n_at - 5n
alter @vmpyn[pulse] = [ 0 $&vsupply $&start 5n 5n $&width $&period ]
run
echo # model frames > model_frames.txt
let half = vsupply/2

* integrators at each frame end, before the strobe's reset
let frame = 0
while frame < nframes
  let te = tframe + (frame + 1)*framelen + 0.5*tcycle
  meas tran pend find v(out_p) at=$&te
  meas tran nend find v(out_n) at=$&te
  let ends = vector(3)
  let ends[0] = frame
  let ends[1] = pend
  let ends[2] = nend
  echo frame_end $&ends >> model_frames.txt
  let frame = frame + 1
end

* integrators at the edges of every window of frame 3: in the gap before mpy+, in the gap between
* the phases and after mpy-
let frame = 3
while frame < 4
  let k = 0
  while k < 5
    let t0 = tframe + frame*framelen + k*period
    let ta = t0 + mpy_p_at - 0.5*tcycle
    let tb = t0 + (mpy_p_end + mpy_n_at)/2
    let tc = t0 + mpy_n_end + 0.5*tcycle
    meas tran pa find v(out_p) at=$&ta
    meas tran na find v(out_n) at=$&ta
    meas tran pb find v(out_p) at=$&tb
    meas tran nb find v(out_n) at=$&tb
    meas tran pc find v(out_p) at=$&tc
    meas tran nc find v(out_n) at=$&tc
    let w = vector(8)
    let w[0] = frame
    let w[1] = k
    let w[2] = pa
    let w[3] = na
    let w[4] = pb
    let w[5] = nb
    let w[6] = pc
    let w[7] = nc
    echo window $&w >> model_frames.txt
    let k = k + 1
  end
  let frame = frame + 1
end

* filter bias and filter across the background frame, which must be settled
let ta = tframe + 3*framelen
let tb = ta + framelen
meas tran vq_start find v(iq) at=$&ta
meas tran vq_end find v(iq) at=$&tb
meas tran filter_start avg v(xcore.f2) from=$&ta to=$&tb
meas tran diode_start avg v(xcore.xlpf_vnd) from=$&ta to=$&tb
let settle = vector(2)
let settle[0] = vq_end - vq_start
let settle[1] = filter_start - diode_start
echo settle $&settle >> model_frames.txt

* frame 5: the step of out_p - out_n at each window's start after the first, less the window's own
* slope, against the difference before it
if held > 0
  let differential = v(out_p) - v(out_n)
  let k = 1
  while k < 10
    let tw = tframe + 5*framelen + floor(k/2)*period + mpy_p_at + (k - 2*floor(k/2))*(mpy_n_at - mpy_p_at)
    let tgap_before = tw - 0.5u
    let tinto = tw + 1.5u
    let tlater = tw + 3.5u
    meas tran apart_before find differential at=$&tgap_before
    meas tran apart_into find differential at=$&tinto
    meas tran apart_later find differential at=$&tlater
    let e = vector(2)
    let e[0] = apart_before
    let e[1] = (apart_into - apart_before) - 0.75*(apart_later - apart_into)
    echo edge $&e >> model_frames.txt
    let k = k + 1
  end
end

* dump node in the gap between the phases
let tgap = ta + 2*period + (mpy_p_end + mpy_n_at)/2
meas tran dump_gap find v(xcore.xint_dump) at=$&tgap
echo dump $&dump_gap >> model_frames.txt

* driver delays in frame 3, period 2, from the bench's edge to the switch gate at half supply
let t0 = tframe + 3*framelen + 2*period
let ta = t0 + mpy_p_at
let tb = t0 + mpy_p_end
let tc = t0 + mpy_n_at
let td = t0 + mpy_n_end
meas tran p_on when v(mpb)=$&half fall=1 td=$&ta
meas tran p_off when v(mpb)=$&half rise=1 td=$&tb
meas tran n_on when v(mnb)=$&half fall=1 td=$&tc
meas tran n_off when v(mnb)=$&half rise=1 td=$&td
let delays = vector(4)
let delays[0] = p_on - ta
let delays[1] = p_off - tb
let delays[2] = n_on - tc
let delays[3] = n_off - td
echo delays $&delays >> model_frames.txt
echo done >> model_frames.txt
.endc
.end
