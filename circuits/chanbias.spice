* each channel's own currents, on the column bias's gate lines, so that a channel's mismatch
* moves only its own tail, filter and floor currents
.subckt chanbias vdd vss ng nc pq nq itail iq imin

* tail
XM9 itail ng vss vss sky130_fd_pr__nfet_01v8 w=1.86 l=12.5 nf=1 ad=0.54 as=0.54 pd=4.3 ps=4.3 $ long, 2 na, tail too low for a cascode

* filter bias iq
XM15 n15 pq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.1 l=15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ hvt, 20 pa from the 1 na diode
XM15C iq pq n15 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide cascode, leaves xm15 about 0.17 v

* floor imin
XM18 n18 nq vss vss sky130_fd_pr__nfet_01v8 w=1.27 l=20 nf=1 ad=0.368 as=0.368 pd=3.12 ps=3.12 $ 20 pa from the 1 na diode
XM18C imin nc n18 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, imin follows vdd

* wire loads
C1 n15 vss 1f
C2 n18 vss 1f
.ends chanbias
