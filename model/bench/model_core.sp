jestra model parameters: operating points and admittances of the extracted core
* model/bench/model.py puts the corner's header and netlist ahead of this deck and reads model_core.txt

.param ibg=10n cmout={vdd - 0.5}
.csparam cmout = {cmout}

vdd vdd 0 dc {vdd}

* photodiode and its current
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=55 perim=30
ipd pd 0 dc {ibg}

* bias, with ammeters on the currents into the core
xbias vdd 0 vcp ng nc pq nq fp fn ipre idac bias
xcb vdd 0 ng nc pq nq itail_b iq_b imin_b chanbias
vmiq iq_b iq dc 0
vmimin imin imin_b dc 0
vmtail itail itail_b dc 0

* core, integrators held at a mid-frame voltage through ammeters
xcore vdd 0 pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n core
vop out_p 0 dc {cmout} ac 0
von out_n 0 dc {cmout} ac 0

* switch gates at the drivers' full-swing levels: mpy+ on, gaps, reset and preset off
vmp mp 0 dc {vdd}
vmpb mpb 0 dc 0
vmn mn 0 dc 0
vmnb mnb 0 dc {vdd}
vgp gp 0 dc 0
vgpb gpb 0 dc {vdd}
vrs rs 0 dc 0
vrsb rsb 0 dc {vdd}
vpr pr 0 dc 0
vprb prb 0 dc {vdd}

* filter output forced through a switch, open unless its control is high
vforce f2set 0 dc 0
vforce_on force_on 0 dc 0
sforce xcore.f2 f2set force_on 0 force
.model force sw vt=0.5 vh=0 ron=1 roff=1e15

* test currents into the log nodes, and small-signal injections
iinj_sub 0 xcore.sub dc 0
iinj_vbl 0 xcore.vbl dc 0
iac_sub 0 xcore.sub dc 0 ac 0
iac_vbl 0 xcore.vbl dc 0 ac 0
iac_vls 0 xcore.vls dc 0 ac 0
iac_pd 0 pd dc 0 ac 0
iac_f2 0 xcore.f2 dc 0 ac 0
iac_f1 0 xcore.xlpf_f1 dc 0 ac 0

* absolute temperature
btemp kelvin 0 v = temper + 273.15

.control
set noaskquit
* every operating point starts with gmin stepping, which the first newton attempt only delays
option noopiter
* loop vectors live in the const plot, and results cross from one analysis to the next as shell
* variables, because each analysis makes a new current plot
setplot const
echo # model block parameters > model_core.txt
let currents = vector(3)
let currents[0] = 1n
let currents[1] = 10n
let currents[2] = 100n
let k = 0
while k < 3
  let i0 = currents[k]
  let dlt = 0.05*i0
  set i0 = "$&i0"
  set dlt = "$&dlt"
  alter ipd dc = $i0
  alter vforce_on dc = 0
  alter iinj_sub dc = 0
  alter iinj_vbl dc = 0

* a: background, filter free
  op
  let p = vector(7)
  let p[0] = v(xcore.sub)
  let p[1] = v(xcore.vbl)
  let p[2] = v(xcore.vls)
  let p[3] = v(pd)
  let p[4] = v(xcore.f2)
  let p[5] = -i(von)
  let p[6] = -i(vop)
  echo point $i0 a $&p >> model_core.txt
  let q = vector(4)
  let q[0] = i(vmiq)
  let q[1] = i(vmimin)
  let q[2] = i(vmtail)
  let q[3] = v(kelvin)
  echo bias $i0 $&q >> model_core.txt
  let f2held = v(xcore.f2)
  set f2held = "$&f2held"

* b, c: test current into sub, then into vbl, filter held
  alter vforce dc = $f2held
  alter vforce_on dc = 1
  alter iinj_sub dc = $dlt
  op
  let p = vector(7)
  let p[0] = v(xcore.sub)
  let p[1] = v(xcore.vbl)
  let p[2] = v(xcore.vls)
  let p[3] = v(pd)
  let p[4] = v(xcore.f2)
  let p[5] = -i(von)
  let p[6] = -i(vop)
  echo point $i0 b $&p >> model_core.txt
  alter iinj_sub dc = 0
  alter iinj_vbl dc = $dlt
  op
  let p = vector(7)
  let p[0] = v(xcore.sub)
  let p[1] = v(xcore.vbl)
  let p[2] = v(xcore.vls)
  let p[3] = v(pd)
  let p[4] = v(xcore.f2)
  let p[5] = -i(von)
  let p[6] = -i(vop)
  echo point $i0 c $&p >> model_core.txt

* d: laser at -16 dB held on, filter held
  alter iinj_vbl dc = 0
  setplot const
  let ion = 1.16*i0
  set ion = "$&ion"
  alter ipd dc = $ion
  op
  let p = vector(7)
  let p[0] = v(xcore.sub)
  let p[1] = v(xcore.vbl)
  let p[2] = v(xcore.vls)
  let p[3] = v(pd)
  let p[4] = v(xcore.f2)
  let p[5] = -i(von)
  let p[6] = -i(vop)
  echo point $i0 d $&p >> model_core.txt

* e: integrators 100 mv apart, filter held, for the pair's drain sensitivity
  alter ipd dc = $i0
  setplot const
  let out_high = cmout + 0.05
  let out_low = cmout - 0.05
  set out_high = "$&out_high"
  set out_low = "$&out_low"
  alter vop dc = $out_high
  alter von dc = $out_low
  op
  let p = vector(7)
  let p[0] = v(xcore.sub)
  let p[1] = v(xcore.vbl)
  let p[2] = v(xcore.vls)
  let p[3] = v(pd)
  let p[4] = v(out_p) - v(out_n)
  let p[5] = -i(von)
  let p[6] = -i(vop)
  echo point $i0 e $&p >> model_core.txt
  setplot const
  set cmnow = "$&cmout"
  alter vop dc = $cmnow
  alter von dc = $cmnow

* admittances at the background, filter free: one injection at a time
  alter ipd dc = $i0
  alter vforce_on dc = 0
  foreach source iac_sub iac_vbl iac_vls iac_pd iac_f2 iac_f1
    alter $source acmag = 1
    ac lin 1 20k 20k
    let z = vector(12)
    let z[0] = real(v(xcore.sub))
    let z[1] = imag(v(xcore.sub))
    let z[2] = real(v(xcore.vbl))
    let z[3] = imag(v(xcore.vbl))
    let z[4] = real(v(xcore.vls))
    let z[5] = imag(v(xcore.vls))
    let z[6] = real(v(pd))
    let z[7] = imag(v(pd))
    let z[8] = real(v(xcore.f2))
    let z[9] = imag(v(xcore.f2))
    let z[10] = real(v(xcore.xlpf_f1))
    let z[11] = imag(v(xcore.xlpf_f1))
    echo ac $i0 $source $&z >> model_core.txt
    alter $source acmag = 0
  end
  setplot const
  let k = k + 1
end

* integrating capacitors, from the current of the holding sources, their coupling from the current
* of the other source, and the pull of each integrator on the log nodes through the pair's drains,
* in mpy+
alter ipd dc = 10n
foreach source vop von
  alter $source acmag = 1
  ac lin 1 20k 20k
  let z = vector(11)
  let z[0] = imag(-i($source))
  let z[1] = real(v(pd))
  let z[2] = imag(v(pd))
  let z[3] = real(v(xcore.sub))
  let z[4] = imag(v(xcore.sub))
  let z[5] = real(v(xcore.vbl))
  let z[6] = imag(v(xcore.vbl))
  let z[7] = real(v(xcore.vls))
  let z[8] = imag(v(xcore.vls))
  let z[9] = imag(i(vop))
  let z[10] = imag(i(von))
  echo integrator $source $&z >> model_core.txt
  alter $source acmag = 0
end

echo done >> model_core.txt
.endc
.end
