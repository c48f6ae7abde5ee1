jestra frame noise estimate at the integrators from .noise
* ngspice has no periodic noise analysis, so the chopped integration is estimated from the
* differential current noise of the pair at 10 kHz: sigma = sqrt(S*T/2)/C over T = 10 windows of 48 us
.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/chanbias.spice
.include photodiode.inc

.param ibg=10n
.option sparse
.csparam ibg = {ibg}

vdd vdd 0 dc {vdd}
vlaser light 0 dc 0
venv env 0 dc 0
vbg bg 0 dc {ibg}
iac 0 pd dc 0 ac 1

* steering held in mpy+, reset and preset off, through 1 kohm
vhi hi 0 dc {vdd}
vlo lo 0 dc 0
rmp hi mp 1k
rmpb lo mpb 1k
rmn lo mn 1k
rmnb hi mnb 1k
rgp lo gp 1k
rgpb hi gpb 1k
rrs lo rs 1k
rrsb hi rsb 1k
rpr lo pr 1k
rprb hi prb 1k

xbias vdd 0 vcp ng nc pq nq fp fn ipre idac bias
xcb vdd 0 ng nc pq nq itail iq imin chanbias
xcore vdd 0 pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n core

* loads of the unused bias outputs: follower sinks and preamplifier tail
vfp fp 0 dc 0.9
vfn fn 0 dc 0.9
vpre ipre 0 dc 1.0
xdacref idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* integrator outputs held near the middle of a frame, currents sensed as volts (1 V per A)
vop out_p 0 dc {vdd - 0.25}
von out_n 0 dc {vdd - 0.25}
hp sp 0 vop 1
hn sn 0 von 1

.control
* values are carried across analyses in variables, since each analysis starts a new plot
noise v(sp,sn) iac dec 5 1k 100k
let density = noise1.onoise_spectrum[5]
set density = $&density
ac dec 5 1k 100k
let gain = mag(v(sp,sn))[5]
let density = $density
let total = density^2 + 2*1.602e-19*ibg*gain^2
let frame_noise_mv = sqrt(total*480u/2)/1p*1e3
let shot_share = 2*1.602e-19*ibg*gain^2/total
print frame_noise_mv shot_share gain
.endc
.end
