jestra column of three channels: start-up, calibration, background and laser frames
.include ../circuits/row.spice
.include ../circuits/bias.spice
.include ../circuits/readout.spice
.include ctrl_column.inc

* channel 0 at 1 nA and channel 1 at 100 nA take the -16 dB laser after two background frames,
* channel 2 at 10 nA stays dark
.param tramp=100u nbg=2 nlaser=3 depth=0.16
.param ibg0=1n ibg1=100n ibg2=10n
.param t162 = {tramp*1.62/vdd}
.param t_rst = {t162 + 20u}
.param ncal = {floor(ctrl_cal_done/ctrl_frame)}
.param nframes = {ncal + nbg + nlaser}
.param tf0 = {tframe0}
.param tlaser = {tf0 + (ncal + nbg)*framelen - 25u}
.csparam tf0 = {tf0}
.csparam t162 = {t162}
.csparam tlaser = {tlaser}
.csparam framelen = {framelen}
.csparam vsupply = {vdd}
.csparam ncal = {ncal}
.csparam nbg = {nbg}
.csparam nframes = {nframes}
.csparam tcycle = {tcycle}
.csparam ctrl_slot = {ctrl_slot}
.csparam ctrl_strobe = {ctrl_strobe}
.csparam ctrl_gap = {ctrl_gap}
.csparam ctrl_read = {ctrl_read}
.csparam ctrl_delay = {ctrl_delay}
.csparam ibg0 = {ibg0}
.csparam ibg1 = {ibg1}
.csparam ibg2 = {ibg2}
.csparam depth = {depth}

* supply ramp, each row's supply apart from the shared blocks'
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vrow0 vdd vdd0 0
vrow1 vdd vdd1 0
vrow2 vdd vdd2 0
vshared vdd vdds 0

* photodiodes, the background rising with the supply as in the channel bench
vramp ramp 0 pwl(0 0 {tramp} 1)
venv env 0 pwl(0 0 {tlaser} 0 {tlaser + 1u} 1)
rlaser laser_sync light 20k
claser light 0 1p
xpd0 0 pd0 sky130_fd_pr__diode_pw2nd_05v5 area=55 perim=30
xpd1 0 pd1 sky130_fd_pr__diode_pw2nd_05v5 area=55 perim=30
xpd2 0 pd2 sky130_fd_pr__diode_pw2nd_05v5 area=55 perim=30
bph0 pd0 0 i = {ibg0}*v(ramp) + {depth*ibg0}*v(env)*v(light)/{vdd}
bph1 pd1 0 i = {ibg1}*v(ramp) + {depth*ibg1}*v(env)*v(light)/{vdd}
bph2 pd2 0 i = {ibg2}*v(ramp)

* the column: shared drivers, bias and comparator, three rows
xdrv vdds 0 mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b drivers
xeq vdds 0 eq eqg eqb driver
xbias vdds 0 vcp ng nc pq nq fp fn ipre idac bias
xrow0 vdd0 0 pd0 vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel0 fp fn row
xrow1 vdd1 0 pd1 vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel1 fp fn row
xrow2 vdd2 0 pd2 vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel2 fp fn row
xread vdds 0 fp fn ipre idac eqg t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b ck ckb hit readout

* wire loads of three rows, as in the column of eight
cw_fp fp 0 6f
cw_fn fn 0 6f
cw_vcp vcp 0 8f
cw_ng ng 0 8f
cw_nc nc 0 8f
cw_pq pq 0 8f
cw_nq nq 0 8f

* as in the channel bench: Gear at reltol 1e-3 with klu
.option reltol=1e-3 klu method=gear
.tran {ctrl_step} {tf0 + nframes*framelen + 60u}
.save v(detect0) v(detect1) v(detect2) v(cal_done) v(cal_fail0) v(cal_fail1) v(cal_fail2) v(hit)
+ v(xrow0.out_p) v(xrow0.out_n) v(xrow1.out_p) v(xrow1.out_n) v(xrow2.out_p) v(xrow2.out_n)
+ v(xrow0.xcore.f2) v(xrow1.xcore.f2) v(xrow2.xcore.f2) v(xbias.vr) v(cmp_clk) v(eq)
+ v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(sel0) v(sel1) v(sel2)
+ i(vrow0) i(vrow1) i(vrow2) i(vshared) v(fp) v(fn) v(xread.xpre.oa) v(xread.xpre.ob)

.control
set noaskquit
run

* decisions: each channel's detect after the gap that read the frame before, and its integrators
* held at the gap's start; a read further than a quarter of the supply from both rails counts as a
* failed frame
let missed = vector(3)*0
let false_frames = vector(3)*0
let undecided_reads = 0
let smallest = vector(3)*0 + 9
let largest_dark = vector(3)*0 - 9
let frame = ncal
while frame < nframes
  let ta = tf0 + (frame + 1)*framelen + (ctrl_gap + 10)*tcycle
  let te = tf0 + (frame + 1)*framelen + 0.5*tcycle
  let laser = frame ge ncal + nbg
  let k = 0
  while k < 3
    if k eq 0
      meas tran said find v(detect0) at=$&ta
      meas tran pend find v(xrow0.out_p) at=$&te
      meas tran nend find v(xrow0.out_n) at=$&te
    end
    if k eq 1
      meas tran said find v(detect1) at=$&ta
      meas tran pend find v(xrow1.out_p) at=$&te
      meas tran nend find v(xrow1.out_n) at=$&te
    end
    if k eq 2
      meas tran said find v(detect2) at=$&ta
      meas tran pend find v(xrow2.out_p) at=$&te
      meas tran nend find v(xrow2.out_n) at=$&te
    end
    let undecided = (said gt vsupply/4)*(said lt 3*vsupply/4)
    let undecided_reads = undecided_reads + undecided
    let hit_read = said gt vsupply/2
    let difference = pend - nend
    if laser*(k lt 2)
      let missed[k] = missed[k] + ((1 - hit_read) + undecided gt 0)
      if difference lt smallest[k]
        let smallest[k] = difference
      end
    else
      let false_frames[k] = false_frames[k] + (hit_read + undecided gt 0)
      if difference gt largest_dark[k]
        let largest_dark[k] = difference
      end
    end
    let k = k + 1
  end
  let frame = frame + 1
end
let missed_1n = missed[0]
let missed_100n = missed[1]
let false_1n = false_frames[0]
let false_100n = false_frames[1]
let false_dark = false_frames[2]
let signal_1n_mv = smallest[0]*1e3
let signal_100n_mv = smallest[1]*1e3
let dark_mv = largest_dark[2]*1e3

* each channel's code, read at its strobe in the last frame
let half = vsupply/2
let k = 0
while k < 3
  let ts = tf0 + (nframes - 1)*framelen + (k*ctrl_slot + ctrl_strobe)*tcycle
  let code = 0
  let bit = 0
  foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
    meas tran level find v($node) at=$&ts
    let code = code + 2^bit*(level gt half)
    let bit = bit + 1
  end
  echo "code$&k = $&code"
  let k = k + 1
end

* calibration time: cal_done, every filter within 1 mV, bias within 2 percent
let tref = tlaser
let early = time lt tref
meas tran caldone when v(cal_done)=$&half rise=1
meas tran vrend find v(xbias.vr) at=$&tref
meas tran f2end0 find v(xrow0.xcore.f2) at=$&tref
meas tran f2end1 find v(xrow1.xcore.f2) at=$&tref
meas tran f2end2 find v(xrow2.xcore.f2) at=$&tref
let f2out = (abs(v(xrow0.xcore.f2) - f2end0) gt 1m) + (abs(v(xrow1.xcore.f2) - f2end1) gt 1m) + (abs(v(xrow2.xcore.f2) - f2end2) gt 1m)
let vrout = abs(v(xbias.vr) - vrend) gt 0.02*vrend
let latest = vector(3)
let latest[0] = caldone
let latest[1] = vecmax(time*(f2out gt 0)*early)
let latest[2] = vecmax(time*vrout*early)
let cal_time_ms = (vecmax(latest) - t162)*1e3
let failed = (v(cal_fail0)[length(time) - 1] gt half) + (v(cal_fail1)[length(time) - 1] gt half) + (v(cal_fail2)[length(time) - 1] gt half)

* supply per channel over the two background frames, photocurrent excluded: each row's own
* current and a third of the shared blocks'
let tb0 = tf0 + ncal*framelen
let tb1 = tb0 + nbg*framelen
meas tran row0 avg i(vrow0) from=$&tb0 to=$&tb1
meas tran row1 avg i(vrow1) from=$&tb0 to=$&tb1
meas tran row2 avg i(vrow2) from=$&tb0 to=$&tb1
meas tran shared avg i(vshared) from=$&tb0 to=$&tb1
let shared_ua = shared*1e6
let supply_1n_ua = (row0 - ibg0 + shared/3)*1e6
let supply_100n_ua = (row1 - ibg1 + shared/3)*1e6
let supply_10n_ua = (row2 - ibg2 + shared/3)*1e6

print missed_1n missed_100n false_1n false_100n false_dark undecided_reads
print signal_1n_mv signal_100n_mv dark_mv
print cal_time_ms failed
print shared_ua supply_1n_ua supply_10n_ua supply_100n_ua
.endc
.end
