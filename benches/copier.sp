copier: mismatch between the two copies of the photocurrent
.include ../circuits/copier.spice
.include ../circuits/bias.spice
.include ../circuits/chanbias.spice
.include ../circuits/follower.spice
.include ../circuits/preamp.spice
.param ibg=1n

vdd vdd 0 {vdd}

* photodiode at a steady background
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=55 perim=30
ipd pd 0 dc {ibg}

* copies into the filter diode's and sub's voltages at 1 nA, through ammeters
xbias vdd 0 vcp ng nc pq nq fp fn ipre idac bias
xcb vdd 0 ng nc pq nq itail iq imin chanbias
xcop vdd pd vcp out1 out2 copier
vout1 out1 0 dc 0.6
vout2 out2 0 dc 0.75

* the bias block's other outputs on their usual loads
xmq iq iq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmin imin imin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail vdd vdd itail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfol vdd 0 vint vint vdd fp fn follower
xpre vdd 0 fp fn ipre 0 oa ob preamp
xmdac idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
vint vint 0 dc {vdd - 0.5}

.control
op
let copy_mismatch_pct = (i(vout2)/i(vout1) - 1)*100
let copy_na = -i(vout1)*1e9
print copy_mismatch_pct copy_na
.endc
.end
