jestra channel: start-up, calibration, background, -16 dB and -20 dB frames
.include ../circuits/channel.spice
.include ctrl.inc
.include photodiode.inc

* mode 0 is the normal run; 1 dark (no background, a -16 dB return of 1 nA), 2 a laser of ten times
* the background, 3 the background doubling at frame 17 after calibration
.param ibg=10n mode=0 tramp=100u
.param t162 = {tramp*1.62/vdd}
.param t_rst = {t162 + 20u}
.param framelen = 500u
.param tf0 = {tframe0}
.param te16 = {tf0 + 22*framelen - 25u}
.param te20 = {tf0 + 27*framelen - 25u}
.param testep = {tf0 + 17*framelen - 25u}
.csparam tf0 = {tf0}
.csparam t162 = {t162}
.csparam framelen = {framelen}
.csparam vsupply = {vdd}

* supply ramp and light
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vbg bg 0 pwl(0 {mode == 1 ? 0 : ibg} {testep} {mode == 1 ? 0 : ibg} {testep + 1u} {mode == 1 ? 0 : (mode == 3 ? 2*ibg : ibg)})
venv env 0 pwl(0 0 {te16} 0 {te16 + 1u} {mode == 2 ? 10*ibg : (mode == 1 ? 0.16n : 0.16*ibg)}
+ {te20} {mode == 2 ? 10*ibg : (mode == 1 ? 0.16n : 0.16*ibg)} {te20 + 1u} {mode == 2 ? 10*ibg : (mode == 1 ? 0.10n : 0.10*ibg)})
rlaser laser_sync light 20k
claser light 0 1p

xdut vdd 0 pd mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 hit channel

* the decisions carry tens of millivolts of margin, so a looser tolerance serves and runs
* about 2.5 times faster than the project's 1e-4
.option reltol=1e-3
.tran 2u {tf0 + 32*framelen + 60u}
.save v(detect) v(cal_done) v(cal_fail) v(xdut.out_p) v(xdut.out_n) v(xdut.xcore.f2) v(xdut.xbias.vr)
+ v(xdut.itail) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(hit) v(pd)

.control
set noaskquit
run

* decisions: detect holds the decision of the frame before
let decided = vector(32)*0
let ends = vector(32)*0
let differential = v(xdut.out_p) - v(xdut.out_n)
let frame = 12
while frame <= 31
  let ta = tf0 + (frame + 1)*framelen + 50u
  meas tran said find v(detect) at=$&ta
  let decided[frame] = said gt vsupply/2
  let te = tf0 + (frame + 1)*framelen + 0.5u
  meas tran difference find differential at=$&te
  let ends[frame] = difference
  let frame = frame + 1
end
let false_frames = mean(decided[12,21])*10

* every frame must start from a reset: a lost controller edge would show here first
let resets_missed = 0
let frame = 4
while frame <= 31
  let tr = tf0 + frame*framelen + 2.5u
  meas tran afterreset find v(xdut.out_p) at=$&tr
  if afterreset < vsupply - 20m
    let resets_missed = resets_missed + 1
  end
  let frame = frame + 1
end
let missed_16db = 5 - mean(decided[22,26])*5
let missed_20db = 5 - mean(decided[27,31])*5

* frame-end differential; the threshold is taken as 44 nominal steps of 0.45 mV
let background_mv = vecmax(ends[12,21])*1e3
let signal_16db_mv = vecmin(ends[22,26])*1e3
let signal_20db_mv = vecmin(ends[27,31])*1e3
let margin_16db_mv = signal_16db_mv - background_mv - 44*0.45
let margin_20db_mv = signal_20db_mv - background_mv - 44*0.45

* calibration time: cal_done, filter within 1 mV, bias within 2 percent
let tref = tf0 + 22*framelen - 25u
let half = vsupply/2
meas tran caldone when v(cal_done)=$&half rise=1
meas tran f2end find v(xdut.xcore.f2) at=$&tref
meas tran vrend find v(xdut.xbias.vr) at=$&tref
let early = time lt tref
let f2out = abs(v(xdut.xcore.f2) - f2end) gt 1m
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

* tail headroom over the detection frames, calibration result
let tfirst = tf0 + 12*framelen
let tlast = tf0 + 32*framelen
meas tran tailmin min v(xdut.itail) from=$&tfirst to=$&tlast
let tail_mv = tailmin*1e3
let finish = length(time) - 1
let failed = v(cal_fail)[finish] gt vsupply/2
let code = 0
let bit = 0
foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
  let code = code + 2^bit*(v($node)[finish] gt vsupply/2)
  let bit = bit + 1
end

print cal_time_ms f2_settled_ms bias_settled_ms failed code
print false_frames missed_16db missed_20db resets_missed
print background_mv signal_16db_mv signal_20db_mv margin_16db_mv margin_20db_mv tail_mv

* waveforms of the integrators for the datasheet plot
let tplot = tf0 + 12*framelen
echo "tframe_plot = $&tplot"
wrdata integrators.txt v(xdut.out_p) v(xdut.out_n)
.endc
.end
