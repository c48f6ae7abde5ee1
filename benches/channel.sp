jestra channel: start-up, calibration, background, -16 dB and -20 dB frames
.include ../circuits/channel.spice
.include ctrl.inc
.include photodiode.inc

* mode 0 is the normal run: ten background frames after calibration (two at 10 nA), five at -16 dB,
* five at -20 dB.
* The cases run seven frames after calibration. Mode 1 is a dark pixel (no background, a return of
* 0.16 ibg from frame 14), 2 a laser of ten times the background from frame 14, 3 the background
* doubling and 4 the background halving 25 us before the end of frame 13, within its last MPY-
* window, with all seven frames counted as background frames.
.param ibg=10n mode=0 tramp=100u
.param t162 = {tramp*1.62/vdd}
.param t_rst = {t162 + 20u}
.param ncal = {floor(ctrl_cal_done/ctrl_frame)}
* no_false holds ten background frames at 1 nA and 100 nA; at 10 nA, where no row reads them, the
* normal run keeps two, which saves a fifth of that run
.param tenfold = {ibg > 3n && ibg < 30n ? 0 : 1}
.param nbg = {mode == 0 ? 2 + 8*tenfold : (mode <= 2 ? 2 : 7)}
.param n16 = {mode == 0 ? 5 : (mode <= 2 ? 5 : 0)}
.param n20 = {mode == 0 ? 5 : 0}
.param nafter = {mode == 0 ? nbg + 10 : 7}
.param nframes = {ncal + nafter}
.param tf0 = {tframe0}
.param te16 = {tf0 + (ncal + nbg)*framelen - 25u}
.param te20 = {tf0 + (ncal + nbg + n16)*framelen - 25u}
.param tstep = {tf0 + (ncal + 2)*framelen - 25u}
.param before = {mode == 1 ? 0 : 1}
.param after = {mode == 3 ? 2 : (mode == 4 ? 0.5 : before)}
.param m16 = {mode == 2 ? 10 : 0.16}
.param m20 = {mode == 0 ? 0.10 : m16}
.csparam tf0 = {tf0}
.csparam te16 = {te16}
.csparam t162 = {t162}
.csparam framelen = {framelen}
.csparam vsupply = {vdd}
.csparam ncal = {ncal}
.csparam nbg = {nbg}
.csparam n16 = {n16}
.csparam n20 = {n20}
.csparam nframes = {nframes}
.csparam tcycle = {tcycle}
.csparam ctrl_period = {ctrl_period}
.csparam ctrl_frame_periods = {ctrl_frame/ctrl_period}
.csparam ctrl_strobe_end = {ctrl_strobe_end}
.csparam ctrl_reset = {ctrl_reset}
.csparam ctrl_reset_end = {ctrl_reset_end}
.csparam ctrl_mpy_p = {ctrl_mpy_p}
.csparam ctrl_mpy_p_end = {ctrl_mpy_p_end}
.csparam ctrl_mpy_n = {ctrl_mpy_n}
.csparam ctrl_mpy_n_end = {ctrl_mpy_n_end}
.csparam ctrl_decide = {ctrl_decide}
.csparam ctrl_delay = {ctrl_delay}

* supply ramp and light
* the background rises with the supply, because a full photocurrent at zero supply forward-biases
* the photodiode, and the solver stalled on pd when the copier took over (ss_cold, 1 nA)
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbg bg 0 pwl(0 0 {tramp} {before*ibg} {tstep} {before*ibg} {tstep + 1u} {after*ibg})
venv env 0 pwl(0 0 {te16} 0 {te16 + 1u} {m16*ibg} {te20} {m16*ibg} {te20 + 1u} {m20*ibg})
rlaser laser_sync light 20k
claser light 0 1p

xdut vdd 0 pd mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 hit channel

* the frame signals agree within 0.1% with a run at the project's reltol of 1e-4, so a looser
* tolerance serves. Gear integration, because trapezoidal steps rang on the strobe and let numerical
* kickback decide the latch near balance; klu solves this matrix faster than the default.
.option reltol=1e-3 klu method=gear
.tran {ctrl_step} {tf0 + nframes*framelen + 60u}
.save v(detect) v(cal_done) v(cal_fail) v(xdut.xrow.out_p) v(xdut.xrow.out_n) v(xdut.xrow.xcore.f2) v(xdut.xbias.vr)
+ v(xdut.xrow.itail) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(hit) v(pd)
+ v(xdut.ck) v(xdut.rs) v(xdut.mp) v(xdut.mn)

.control
set noaskquit
run

* decisions: detect holds the decision of the frame before. The controller samples hit at its
* decision edge, ctrl_delay before its outputs show that edge, and the bench reads detect after it.
* A read further than a quarter of the supply from both rails decided nothing: it counts as a
* false frame in a background frame and as a missed one in a laser frame. The eight search frames
* before ncal set the trim code that every later frame uses, so an undecided read there counts
* against every frame after calibration.
let decided = vector(nframes)*0
let undecided = vector(nframes)*0
let ends = vector(nframes)*0
let differential = v(xdut.xrow.out_p) - v(xdut.xrow.out_n)
let frame = ncal - 8
while frame < nframes
  let ts = tf0 + (frame + 1)*framelen + ctrl_decide*tcycle - ctrl_delay
  meas tran sampled find v(hit) at=$&ts
  if (sampled gt vsupply/4)*(sampled lt 3*vsupply/4)
    let undecided[frame] = 1
    echo "undecided: hit at $&sampled V when the controller samples it after frame $&frame"
  end
  if frame ge ncal
    let ta = tf0 + (frame + 1)*framelen + (ctrl_decide + 5)*tcycle
    meas tran said find v(detect) at=$&ta
    if (said gt vsupply/4)*(said lt 3*vsupply/4)
      let undecided[frame] = 1
      echo "undecided: detect at $&said V after frame $&frame"
    end
    let decided[frame] = said gt vsupply/2
    let te = tf0 + (frame + 1)*framelen + 0.5*tcycle
    meas tran difference find differential at=$&te
    let ends[frame] = difference
  end
  let frame = frame + 1
end
let last_search = ncal - 1
let first_search = ncal - 8
let undecided_reads = mean(undecided)*nframes
if vecmax(undecided[first_search,last_search]) gt 0
  echo "undecided: the calibration's code rests on an undecided read, so every frame after it counts as failed"
  let undecided = undecided*0 + 1
end
let hits_kept = decided*(1 - undecided)
let hits_or_undecided = decided + undecided - decided*undecided
let first16 = ncal + nbg
let last_bg = first16 - 1
let false_frames = mean(hits_or_undecided[ncal,last_bg])*nbg
let background_mv = vecmax(ends[ncal,last_bg])*1e3
let background_low_mv = vecmin(ends[ncal,last_bg])*1e3
if n16 gt 0
  let last16 = first16 + n16 - 1
  let missed_16db = n16 - mean(hits_kept[first16,last16])*n16
  let signal_16db_mv = vecmin(ends[first16,last16])*1e3
  print missed_16db signal_16db_mv
end
if n20 gt 0
  let first20 = first16 + n16
  let last20 = first20 + n20 - 1
  let missed_20db = n20 - mean(hits_kept[first20,last20])*n20
  let signal_20db_mv = vecmin(ends[first20,last20])*1e3

* margin over the threshold, taken as 44 nominal steps of 0.45 mV
  let margin_16db_mv = signal_16db_mv - background_mv - 44*0.45
  let margin_20db_mv = signal_20db_mv - background_mv - 44*0.45
  print missed_20db signal_20db_mv margin_16db_mv margin_20db_mv
end

* every frame must start from a reset
let resets_missed = 0
let frame = 1
while frame < nframes
  let tr = tf0 + frame*framelen + (ctrl_reset_end + 0.5)*tcycle
  meas tran afterreset find v(xdut.xrow.out_p) at=$&tr
  if afterreset lt vsupply - 20m
    let resets_missed = resets_missed + 1
  end
  let frame = frame + 1
end

* edges at the switch drivers, counted by benches/edges.py
let half = vsupply/2
let last = length(time) - 1
wrdata edges.txt v(xdut.ck) v(xdut.rs) v(xdut.mp) v(xdut.mn)
echo "$&tf0 $&nframes $&vsupply" > edges_origin.txt

* calibration time: cal_done, filter within 1 mV, bias within 2 percent
let tref = te16
meas tran caldone when v(cal_done)=$&half rise=1
meas tran f2end find v(xdut.xrow.xcore.f2) at=$&tref
meas tran vrend find v(xdut.xbias.vr) at=$&tref
let early = time lt tref
let f2out = abs(v(xdut.xrow.xcore.f2) - f2end) gt 1m
let vrout = abs(v(xdut.xbias.vr) - vrend) gt 0.02*vrend
let f2settled = vecmax(time*f2out*early)
let biassettled = vecmax(time*vrout*early)
let latest = vector(3)
let latest[0] = caldone
let latest[1] = f2settled
let latest[2] = biassettled
let cal_time_ms = (vecmax(latest) - t162)*1e3
let f2_settled_ms = (f2settled - t162)*1e3
let bias_settled_ms = (biassettled - t162)*1e3

* tail headroom over the frames after calibration, calibration result
let tfirst = tf0 + ncal*framelen
let tlast = tf0 + nframes*framelen
meas tran tailmin min v(xdut.xrow.itail) from=$&tfirst to=$&tlast
let tail_mv = tailmin*1e3
let failed = v(cal_fail)[last] gt half
let code = 0
let bit = 0
foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
  let code = code + 2^bit*(v($node)[last] gt half)
  let bit = bit + 1
end

print cal_time_ms f2_settled_ms bias_settled_ms failed code
print false_frames resets_missed undecided_reads
print background_mv background_low_mv tail_mv

* waveforms of the integrators for the datasheet plot
let tplot = tf0 + ncal*framelen
echo "tframe_plot = $&tplot"
let tlaser = tf0 + first16*framelen
echo "tframe_laser = $&tlaser"
wrdata integrators.txt v(xdut.xrow.out_p) v(xdut.xrow.out_n)
.endc
.end
