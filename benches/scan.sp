scan: eight channels read in turn by the column's shared comparator

.include ../circuits/bias.spice
.include ../circuits/follower.spice
.include ../circuits/readout.spice
.include ../circuits/drivers.spice

* slot grid and codes
.param tcycle=1u tslot={4*tcycle} tload=2.5u tfirst=4u tframe=532u tedge=5n rsrc=1k
.param c0=104 c1=153 c2=92 c3=141 c4=116 c5=167 c6=99 c7=158
.csparam vsupply = {vdd}
.csparam tcycle = {tcycle}
.csparam tslot = {tslot}
.csparam tfirst = {tfirst}
.csparam tframe = {tframe}
.csparam code0 = {c0}
.csparam code1 = {c1}
.csparam code2 = {c2}
.csparam code3 = {c3}
.csparam code4 = {c4}
.csparam code5 = {c5}
.csparam code6 = {c6}
.csparam code7 = {c7}

* search and test
.csparam step_guess = 0.45m
.csparam gain_guess = 5
.csparam fraction = 0.77
.csparam span = 8m
.csparam spread = 4m
* with the column bias, channel 5's trip at ff_hot (code 167) lay more than 2 mV outside the others'
.csparam searches = 6
.csparam large = 0.2

vsup vdd 0 {vdd}

* held integrator outputs
* Each pair is charged from its own source through pmos switches while load is high, at the end of
* a frame's idle time, and is then held on its 1 pf capacitors. The integrator's hvt reset device
* takes microseconds to settle below 1.2 V at ss_cold, so these switches are standard devices.
vcm cm 0 {vdd - 0.5}
vload load_s 0 pulse({vdd} 0 {tload} {tedge} {tedge} {tframe - tload - 2*tedge} {tframe})
rload load_s load_in {rsrc}
xload vdd 0 load_in load loadb driver

.subckt hold vdd cm d loadb out_p out_n
ep tp cm d 0 0.5
en tn cm d 0 -0.5
xsp out_p loadb tp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn out_n loadb tn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp out_p 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcn out_n 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
cwp out_p 0 4f
cwn out_n 0 4f
.ends hold

vd0 d0 0 dc 0
vd1 d1 0 dc 0
vd2 d2 0 dc 0
vd3 d3 0 dc 0
vd4 d4 0 dc 0
vd5 d5 0 dc 0
vd6 d6 0 dc 0
vd7 d7 0 dc 0
xh0 vdd cm d0 loadb out_p0 out_n0 hold
xh1 vdd cm d1 loadb out_p1 out_n1 hold
xh2 vdd cm d2 loadb out_p2 out_n2 hold
xh3 vdd cm d3 loadb out_p3 out_n3 hold
xh4 vdd cm d4 loadb out_p4 out_n4 hold
xh5 vdd cm d5 loadb out_p5 out_n5 hold
xh6 vdd cm d6 loadb out_p6 out_n6 hold
xh7 vdd cm d7 loadb out_p7 out_n7 hold

* rows
xfol0 vdd 0 out_p0 out_n0 sel0 fp fn follower
xfol1 vdd 0 out_p1 out_n1 sel1 fp fn follower
xfol2 vdd 0 out_p2 out_n2 sel2 fp fn follower
xfol3 vdd 0 out_p3 out_n3 sel3 fp fn follower
xfol4 vdd 0 out_p4 out_n4 sel4 fp fn follower
xfol5 vdd 0 out_p5 out_n5 sel5 fp fn follower
xfol6 vdd 0 out_p6 out_n6 sel6 fp fn follower
xfol7 vdd 0 out_p7 out_n7 sel7 fp fn follower

* column lines, 5 ff of wire a row
cw_fp fp 0 40f
cw_fn fn 0 40f

* column bias and comparator
xbias vdd 0 vcp ng nc pq nq fp fn ipre idac bias
cw_vcp vcp 0 5f
xread vdd 0 fp fn ipre idac eq t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b ck ckb hit readout

* slot controls
* sel_k is high for slot k, eq in its first cycle and the strobe in its last. While sel_k is high,
* the slot drives its code onto the trim lines b7 to b0, which have 1 kohm to ground. up adds one
* to the code, and back keeps the last slot's code on the lines between frames.
.func bit(c, b) {floor((c + 0.25)/2**b) - 2*floor((c + 0.25)/2**(b + 1))}

.subckt slot vdd sp s sel e k b7 b6 b5 b4 b3 b2 b1 b0 up back start=0 code=128
vs sp 0 pulse(0 {vdd} {start} {tedge} {tedge} {tslot - tedge} {tframe})
rs s sel_in {rsrc}
xd vdd 0 sel_in sel selb driver
ve e 0 pulse(0 {vdd} {start} {tedge} {tedge} {tcycle - tedge} {tframe})
vk k 0 pulse(0 {vdd} {start + 3*tcycle} {tedge} {tedge} {tcycle - tedge} {tframe})
g7 0 b7 s back {bit(code, 7)/rsrc}
g6 0 b6 s back {bit(code, 6)/rsrc}
g5 0 b5 s back {bit(code, 5)/rsrc}
g4 0 b4 s back {bit(code, 4)/rsrc}
g3 0 b3 s back {bit(code, 3)/rsrc}
g2 0 b2 s back {bit(code, 2)/rsrc}
g1 0 b1 s back {bit(code, 1)/rsrc}
g0 0 b0 s back {bit(code, 0)/rsrc}
gu7 0 b7 up 0 {(bit(code + 1, 7) - bit(code, 7))/rsrc}
gu6 0 b6 up 0 {(bit(code + 1, 6) - bit(code, 6))/rsrc}
gu5 0 b5 up 0 {(bit(code + 1, 5) - bit(code, 5))/rsrc}
gu4 0 b4 up 0 {(bit(code + 1, 4) - bit(code, 4))/rsrc}
gu3 0 b3 up 0 {(bit(code + 1, 3) - bit(code, 3))/rsrc}
gu2 0 b2 up 0 {(bit(code + 1, 2) - bit(code, 2))/rsrc}
gu1 0 b1 up 0 {(bit(code + 1, 1) - bit(code, 1))/rsrc}
gu0 0 b0 up 0 {(bit(code + 1, 0) - bit(code, 0))/rsrc}
.ends slot

xs0 vdd sp0 s0 sel0 e0 k0 b7 b6 b5 b4 b3 b2 b1 b0 up0 0 slot start={tfirst} code={c0}
xs1 vdd sp1 s1 sel1 e1 k1 b7 b6 b5 b4 b3 b2 b1 b0 up1 0 slot start={tfirst + tslot} code={c1}
xs2 vdd sp2 s2 sel2 e2 k2 b7 b6 b5 b4 b3 b2 b1 b0 up2 0 slot start={tfirst + 2*tslot} code={c2}
xs3 vdd sp3 s3 sel3 e3 k3 b7 b6 b5 b4 b3 b2 b1 b0 up3 0 slot start={tfirst + 3*tslot} code={c3}
xs4 vdd sp4 s4 sel4 e4 k4 b7 b6 b5 b4 b3 b2 b1 b0 up4 0 slot start={tfirst + 4*tslot} code={c4}
xs5 vdd sp5 s5 sel5 e5 k5 b7 b6 b5 b4 b3 b2 b1 b0 up5 0 slot start={tfirst + 5*tslot} code={c5}
xs6 vdd sp6 s6 sel6 e6 k6 b7 b6 b5 b4 b3 b2 b1 b0 up6 0 slot start={tfirst + 6*tslot} code={c6}
xs7 vdd sp7 s7 sel7 e7 k7 b7 b6 b5 b4 b3 b2 b1 b0 up7 idle slot start={tfirst + 7*tslot} code={c7}
bidle idle 0 v = v(s0) + v(s1) + v(s2) + v(s3) + v(s4) + v(s5) + v(s6) + v(s7) - {vdd}
rb7 b7 0 {rsrc}
rb6 b6 0 {rsrc}
rb5 b5 0 {rsrc}
rb4 b4 0 {rsrc}
rb3 b3 0 {rsrc}
rb2 b2 0 {rsrc}
rb1 b1 0 {rsrc}
rb0 b0 0 {rsrc}

* one channel selected at its own code, or the code above, for the operating points
vf0 s0 sp0 dc 0
vf1 s1 sp1 dc 0
vf2 s2 sp2 dc 0
vf3 s3 sp3 dc 0
vf4 s4 sp4 dc 0
vf5 s5 sp5 dc 0
vf6 s6 sp6 dc 0
vf7 s7 sp7 dc 0
vu0 up0 0 dc 0
vu1 up1 0 dc 0
vu2 up2 0 dc 0
vu3 up3 0 dc 0
vu4 up4 0 dc 0
vu5 up5 0 dc 0
vu6 up6 0 dc 0
vu7 up7 0 dc 0

* drivers
beq eq_s 0 v = v(e0) + v(e1) + v(e2) + v(e3) + v(e4) + v(e5) + v(e6) + v(e7)
bck ck_s 0 v = v(k0) + v(k1) + v(k2) + v(k3) + v(k4) + v(k5) + v(k6) + v(k7)
req eq_s eq_in {rsrc}
rck ck_s cmp_clk {rsrc}
xeq vdd 0 eq_in eq eqb driver
xck vdd 0 cmp_clk ck ckb driver
xt7 vdd 0 b7 t7 t7b driver
xt6 vdd 0 b6 t6 t6b driver
xt5 vdd 0 b5 t5 t5b driver
xt4 vdd 0 b4 t4 t4b driver
xt3 vdd 0 b3 t3 t3b driver
xt2 vdd 0 b2 t2 t2b driver
xt1 vdd 0 b1 t1 t1b driver
xt0 vdd 0 b0 t0 t0b driver

* Gear at the project's reltol of 1e-4 throughout the run. At 1e-3 between strobes, even with 1e-4
* from 1 us before each strobe, the latch decided differently near its trip, and a larger trtol
* gave a decision that changed with the slot before.
.option method=gear
.save v(hit) v(xread.oa) v(xread.ob) v(out_p0) v(out_n0) v(out_p1) v(out_n1) v(out_p2) v(out_n2)
+ v(out_p3) v(out_n3) v(out_p4) v(out_n4) v(out_p5) v(out_n5) v(out_p6) v(out_n6) v(out_p7) v(out_n7)

.control
set noaskquit
option noopiter
setplot new
set results = $curplot
let codes = vector(8)
let codes[0] = code0
let codes[1] = code1
let codes[2] = code2
let codes[3] = code3
let codes[4] = code4
let codes[5] = code5
let codes[6] = code6
let codes[7] = code7
let zero = vector(8)
let gain = vector(8)
let half = vector(8)

* settled balance
* operating points with one channel selected at its own code give the input at which the
* preamplifier's output difference is zero, from the guessed step and gain. For the channels read
* at half a step a second point gives the chain's gain there, and a third at the code above the
* step.
foreach k 0 1 2 3 4 5 6 7
  let odd = $k - 2*floor($k/2)
  let guess = -(codes[$k] - 128)*step_guess
  set odd = "$&odd"
  set guess = "$&guess"
  alter vf$k dc = $&vsupply
  alter vd$k dc = $guess
  op
  let y = v(xread.oa) - v(xread.ob)
  let z = $guess - y/gain_guess
  set y = "$&y"
  set z = "$&z"
  set g = "$&gain_guess"
  set h = 0
  if $odd
    alter vd$k dc = $z
    op
    let y2 = v(xread.oa) - v(xread.ob)
    let g = (y2 - $y)/($z - $guess)
    let z = $z - y2/g
    set y = "$&y2"
    set g = "$&g"
    set z = "$&z"
    alter vu$k dc = $&vsupply
    op
    let h = (v(xread.oa) - v(xread.ob) - $y)/$g/2
    set h = "$&h"
    alter vu$k dc = 0
  end
  alter vf$k dc = 0
  setplot $results
  let zero[$k] = $z
  let gain[$k] = $g
  let half[$k] = $h
end

* frames
* Every frame reads the eight channels in turn at its start and is then idle, as in the column.
* The latch's trip, taken as the preamplifier's output difference at the strobe, moves with the
* code, so each channel's balance is searched in the slot timing itself. Frame 0 spreads the
* outputs over plus and minus span, and its decisions bracket every channel's trip to within
* spread. Each search frame then halves every channel's own bracket, with the input set from the
* channel's last reading and slope. The last two frames are the test, and hit is read at the next
* strobe.
let frames = searches + 3
let inputs = vector(8*frames)
foreach k 0 1 2 3 4 5 6 7
  let inputs[$k] = zero[$k] + (-span + span*(2*$k + 1)/8)/(fraction*gain[$k])
  let x = inputs[$k]
  alter vd$k dc = $&x
end
let ts = tfirst + 3*tcycle - 30n
stop when time gt $&ts
let tstop = (frames - 1)*tframe + tfirst + 8*tslot + 3*tcycle
set frames = "$&frames"
tran 0.1u $&tstop 0 5u

let frames = $frames
let zero = {$results}.zero
let gain = {$results}.gain
let half = {$results}.half
let inputs = {$results}.inputs
let held = vector(8*frames)
let outputs = vector(8*frames)
let decisions = vector(8*frames)
let slope = fraction*gain
let low = vector(8)
let high = vector(8)
let balance = vector(8)
let level = vsupply/2
let test = frames - 2
let j = 0
while j lt frames

  * reads
  * a strobe's stop is set 30 ns ahead, so that the run reaches the strobe's edge by its own small
  * steps; the output difference and held input are then taken at the edge itself
  foreach k 0 1 2 3 4 5 6 7
    let n = 8*j + $k
    let ts = j*tframe + tfirst + $k*tslot + 3*tcycle
    if n gt 0
      let at = ts - 30n
      delete all
      stop when time gt $&at
      resume
      let last = length(time) - 1
      let read = v(hit)[last]
      if (read gt level/2)*(read lt 3*level/2)
        echo "Error: hit undecided at $&read V in frame $&j before slot $k"
        quit 1
      end
      let decisions[n - 1] = read gt level
    end
    let at = ts + 60n
    delete all
    stop when time gt $&at
    resume
    let last = length(time) - 1
    while time[last] gt ts
      let last = last - 1
    end
    let outputs[n] = v(xread.oa)[last] - v(xread.ob)[last]
    let held[n] = v(out_p$k)[last] - v(out_n$k)[last]
  end
  let at = ts + 2*tcycle
  delete all
  stop when time gt $&at
  resume
  let last = length(time) - 1
  let read = v(hit)[last]
  if (read gt level/2)*(read lt 3*level/2)
    echo "Error: hit undecided at $&read V in frame $&j after slot 7"
    quit 1
  end
  let decisions[8*j + 7] = read gt level

  * brackets
  if j eq 0
    let common_low = -span
    let common_high = span
    foreach k 0 1 2 3 4 5 6 7
      if decisions[$k]
        if outputs[$k] lt common_high
          let common_high = outputs[$k]
        end
      else
        if outputs[$k] gt common_low
          let common_low = outputs[$k]
        end
      end
    end
    if (common_low le -span) + (common_high ge span)
      echo "Error: the latch's trip lies outside the span of frame 0"
      quit 1
    end
    let bottom = common_low
    let top = common_high
    if common_low gt common_high
      let bottom = common_high
      let top = common_low
    end
    let low = vector(8)*0 + bottom - spread
    let high = vector(8)*0 + top + spread
    let floor_low = low
    let ceiling_high = high
  end
  if j lt test
    foreach k 0 1 2 3 4 5 6 7
      let n = 8*j + $k
      if decisions[n]
        if outputs[n] lt high[$k]
          let high[$k] = outputs[n]
        end
      else
        if outputs[n] gt low[$k]
          let low[$k] = outputs[n]
        end
      end
      if low[$k] ge high[$k]
        let a = low[$k]*1e3
        let b = high[$k]*1e3
        echo "Error: channel $k decided both ways between $&b mV and $&a mV of output"
        quit 1
      end
      if j gt 0
        let dv = inputs[n] - inputs[n - 8]
        if abs(dv) gt 50u
          let slope[$k] = (outputs[n] - outputs[n - 8])/dv
        end
      end
      let balance[$k] = inputs[n] + ((low[$k] + high[$k])/2 - outputs[n])/slope[$k]
      let inputs[n + 8] = balance[$k]
    end
  end
  if j eq test - 1
    foreach k 1 3 5 7
      if (low[$k] eq floor_low[$k]) + (high[$k] eq ceiling_high[$k])
        echo "Error: channel $k's trip lies outside spread of the others'"
        quit 1
      end
    end
  end

  * test inputs
  * large and small differences alternate along the column, and the last frame turns the large
  * ones over
  if j ge test - 1
    if j lt frames - 1
      foreach k 0 1 2 3 4 5 6 7
        let odd = $k - 2*floor($k/2)
        let sign = 1 - 2*(floor($k/2) - 2*floor($k/4))
        if odd
          let size = half[$k]
        else
          let size = large
          if j eq test
            let sign = -sign
          end
        end
        let inputs[8*(j + 1) + $k] = balance[$k] + sign*size
      end
    end
  end
  if j lt frames - 1
    foreach k 0 1 2 3 4 5 6 7
      let x = inputs[8*(j + 1) + $k]
      alter vd$k dc = $&x
    end
  end
  let j = j + 1
end

* figures
* the settling error compares the output at the strobe with the settled output for the same
* held input, both referred to the input
let wrong = 0
let slot_dependence = 0
let settle_error = 0
let settle_steps = 0
let memory = 0
let resolution = 0
let smallest_half = 1
let settled_sum = 0
foreach k 0 1 2 3 4 5 6 7
  let odd = $k - 2*floor($k/2)
  foreach frame 0 1
    let n = 8*(test + $frame) + $k
    let wrong = wrong + (decisions[n] ne (inputs[n] gt balance[$k]))
    if odd
      let error = abs(outputs[n]/gain[$k] - (held[n] - zero[$k]))
      if error gt settle_error
        let settle_error = error
      end
      if error/(2*half[$k]) gt settle_steps
        let settle_steps = error/(2*half[$k])
      end
    end
  end
  if odd
    let n = 8*test + $k
    let slot_dependence = slot_dependence + (decisions[n] ne decisions[n + 8])
    let shift = abs(outputs[n] - outputs[n + 8])/slope[$k]
    if shift gt memory
      let memory = shift
    end
    let width = (high[$k] - low[$k])/2/slope[$k]
    if width gt resolution
      let resolution = width
    end
    if half[$k] lt smallest_half
      let smallest_half = half[$k]
    end
    let settled_sum = settled_sum + slope[$k]/gain[$k]
  end
end
let settle_error_mv = settle_error*1e3
let memory_mv = memory*1e3
let resolution_mv = resolution*1e3
let half_step_mv = smallest_half*1e3
let settled_fraction = settled_sum/4
echo "wrong = $&wrong"
echo "slot_dependence = $&slot_dependence"
echo "settle_error_mv = $&settle_error_mv"
echo "settle_error_steps = $&settle_steps"
echo "settled_fraction = $&settled_fraction"
echo "memory_mv = $&memory_mv"
echo "resolution_mv = $&resolution_mv"
echo "half_step_mv = $&half_step_mv"

* each channel's balance against its settled one, and its readings
foreach k 0 1 2 3 4 5 6 7
  let a = (balance[$k] - zero[$k])*1e3
  let c = low[$k]*1e3
  let d = high[$k]*1e3
  echo "channel $k: balance $&a mV from settled, trip between $&c and $&d mV of output"
  let j = 0
  while j lt frames
    let n = 8*j + $k
    let c = (inputs[n] - balance[$k])*1e3
    let d = outputs[n]*1e3
    let e = decisions[n]
    echo "  frame $&j: input $&c mV from balance, output $&d mV, hit $&e"
    let j = j + 1
  end
end
.endc
.end
