* jestra channel core: copier, filter, log stage and correlation integrators
.include copier.spice
.include lpf.spice
.include logstage.spice
.include integrator.spice

.subckt core vdd vss pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n
xcop vdd pd vcp vn sub copier
xlpf vdd vss vn iq f2 sub blsink pr prb lpf
xlog vdd vss sub blsink imin vbl vls logstage
xint vdd vss sub vbl itail mp mpb mn mnb gp gpb rs rsb out_p out_n integrator
.ends core
