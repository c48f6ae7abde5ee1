Jestra background filter corner
.param ibg=10n

.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/chanbias.spice
.include ../circuits/follower.spice
.include ../circuits/preamp.spice

vdd vdd 0 {vdd}

* photodiode
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=55 perim=30
ipd pd 0 dc {ibg} ac {ibg}

* front end: the core with its pair dumping and the integrators in reset, preset released
xbias vdd 0 vcp ng nc pq nq fp fn ipre idac bias
xcb vdd 0 ng nc pq nq itail iq imin chanbias
xcore vdd 0 pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n core
rmp mp 0 1k
rmpb mpb vdd 1k
rmn mn 0 1k
rmnb mnb vdd 1k
rgp gp vdd 1k
rgpb gpb 0 1k
rrs rs vdd 1k
rrsb rsb 0 1k
rpr pr 0 1k
rprb prb vdd 1k

* followers, preamplifier and dac reference on the other outputs
xfol vdd 0 vint vint vdd fp fn follower
xpre vdd 0 fp fn ipre 0 oa ob preamp
xmdac idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
vint vint 0 {vdd-0.5}

.control
ac dec 40 1 100k
let gain = db(v(xcore.f2)/v(xcore.xlpf.vnd))
meas ac corner_hz when gain=-3 fall=1
.endc

.end
