Jestra background filter corner
.param ibg=10n

.include ../circuits/bias.spice
.include ../circuits/copier.spice
.include ../circuits/lpf.spice
.include ../circuits/logstage.spice
.include ../circuits/follower.spice
.include ../circuits/preamp.spice

vdd vdd 0 {vdd}

* photodiode
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=55 perim=30
ipd pd 0 dc {ibg} ac {ibg}

* front end
xbias vdd 0 vcp iq imin itail fp fn ipre idac bias
xcop vdd pd vcp vn sub copier
xlpf vdd 0 vn iq f2 sub blsink pr prb lpf
xlog vdd 0 sub blsink imin vbl vls logstage

* integrator pair replica on itail
xma vdd sub itail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb vdd vbl itail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* followers, preamplifier and dac reference on the other outputs
xfol vdd 0 vint vint fp fn follower
xpre vdd 0 fp fn ipre oa ob preamp
xmdac idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
vint vint 0 {vdd-0.5}

* preset released
vpr pr 0 0
vprb prb 0 {vdd}

.control
ac dec 40 1 100k
let gain = db(v(f2)/v(xlpf.vnd))
meas ac corner_hz when gain=-3 fall=1
.endc

.end
