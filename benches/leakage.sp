Jestra integrator leakage with the steering off
.param ibg=10n tbias=100u tread=150u tframe=500u tprobe=100u iprobe=1n

.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/chanbias.spice
.include ../circuits/follower.spice
.include ../circuits/preamp.spice

vdd vdd 0 pwl(0 0 20u {vdd})

* photodiode at a steady background
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=55 perim=30
ipd pd 0 pwl(0 0 20u {ibg})

* core in a gap: the pair dumps its currents and the four steering switches are off; the
* integrators are reset until tbias, then float for a frame
xbias vdd 0 vcp ng nc pq nq fp fn ipre idac bias
xcb vdd 0 ng nc pq nq itail iq imin chanbias
xcore vdd 0 pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n core
rmp mp 0 1k
rmpb mpb vdd 1k
rmn mn 0 1k
rmnb mnb vdd 1k
rgp gp vdd 1k
rgpb gpb 0 1k
rpr pr 0 1k
rprb prb vdd 1k
vrs rs_s 0 pwl(0 {vdd} {tbias} {vdd} {tbias + 5n} 0)
vrsb rsb_s 0 pwl(0 0 {tbias} 0 {tbias + 5n} {vdd})
rrs rs_s rs 1k
rrsb rsb_s rsb 1k

* the followers load the integrators as in the channel
xfol vdd 0 out_p out_n vdd fp fn follower
xpre vdd 0 fp fn ipre 0 oa ob preamp
xmdac idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* after the frame a known current is drawn from each integrator, which gives its capacitance
iprobe_p out_p 0 pwl(0 0 {tread + tframe} 0 {tread + tframe + 1u} {iprobe})
iprobe_n out_n 0 pwl(0 0 {tread + tframe} 0 {tread + tframe + 1u} {iprobe})

.option reltol=1e-4
.tran 1u {tread + tframe + tprobe + 2u}
.save v(out_p) v(out_n)

* droop over the frame and over the probe, each as a slope
.meas tran p0 find v(out_p) at={tread}
.meas tran p1 find v(out_p) at={tread + tframe}
.meas tran p2 find v(out_p) at={tread + tframe + tprobe}
.meas tran n0 find v(out_n) at={tread}
.meas tran n1 find v(out_n) at={tread + tframe}
.meas tran n2 find v(out_n) at={tread + tframe + tprobe}
.meas tran cap_p_ff param='iprobe/((p1 - p2)/tprobe - (p0 - p1)/tframe)*1e15'
.meas tran cap_n_ff param='iprobe/((n1 - n2)/tprobe - (n0 - n1)/tframe)*1e15'
.meas tran leak_p_pa param='(p0 - p1)/tframe*cap_p_ff*1e-3'
.meas tran leak_n_pa param='(n0 - n1)/tframe*cap_n_ff*1e-3'
.meas tran leak_pa param='max(abs(leak_p_pa), abs(leak_n_pa))'
.end
