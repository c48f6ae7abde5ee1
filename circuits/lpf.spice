.subckt lpf vdd vss vn vq f2 sub blsink pr prb

* signal diode and cascode gate
* vn takes the copy and sits one vgs above vnd, the filter input. the sinks are
* cascoded from vn so their drains sit near vnd, because uncascoded sinks at the
* higher sub and blsink voltages drew 6 to 9% more than the signal diode.
XMnd1 vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 16 um2 for matching
XMnd2 vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMnd3 vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMnd4 vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMndc vn vn vnd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the sink cascode gates, lvt leaves the copier headroom at 100 nA

* average sink from sub, three units
XMsub1 xs f2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMsub2 xs f2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMsub3 xs f2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMsubc sub vn xs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds xs near vnd, density of XMndc

* baseline sink, one unit
XMbls xb f2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, g = 0.25
XMblsc blsink vn xb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ density of XMndc

* pseudo-resistor bias
* vq charges from iq alone; at l = 4 its 120 ff took 8.6 ms to come up at ss and 70 c (11 pa),
* at l = 1 it has about 40 ff and settles within 2.6 ms of the supply
XMq vq vq vnd vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate area so vq comes up near the end of the preset

* pseudo-resistors
XMr1 f1 vq vnd vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 times XMq, same length keeps the ratio; ladder corner, vnd to f2, 133 hz (ss, 70 c) to 331 hz
XMr2 f2 vq f1 vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 times XMq, same length keeps the ratio; ladder corner, vnd to f2, 133 hz (ss, 70 c) to 331 hz

* ladder capacitors
XC0 f1 vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
XC1 f2 vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* preset switches
* prb is left open. pmos halves across the resistors leaked a few pA into f2 and
* raised it by about 1 mV, which the sinks turn into 3% of error.
XMs1 vnd pr f1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, little injection
XMs2 f1 pr f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, little injection
.ends lpf
