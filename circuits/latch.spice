.subckt latch vdd vss oa ob ck ckb hit

* strongarm, evaluates on ck high
XM0 tn ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail, fast pull-down
XM1 xa oa tn vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, area for offset
XM2 xb ob tn vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, area for offset
XM3 outa outb xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XM4 outb outa xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XM5 outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XM6 outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration

* precharge while ck is low
XM7 outa ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only resets nodes
XM8 outb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only resets nodes
XM9 xa ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only resets nodes
XM10 xb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only resets nodes

* set-reset hold
* both strongarm outputs drive equal gates, since a gate of the hold latch loads its input
* differently in each latched state and gave the latch a memory. the gates are closed by ckb
* because precharging xa and xb pulls the high output down by charge sharing, and that dip
* must not reach the hold latch.
Xba outa ckb vss vss vdd vdd seta sky130_fd_sc_hd__nor2_1
Xbb outb ckb vss vss vdd vdd setb sky130_fd_sc_hd__nor2_1
Xn1 setb hitb vss vss vdd vdd hit sky130_fd_sc_hd__nor2_1
Xn2 seta hit vss vss vdd vdd hitb sky130_fd_sc_hd__nor2_1

* wire loads
Cwouta outa vss 2f
Cwoutb outb vss 2f
Cwxa xa vss 1f
Cwxb xb vss 1f
Cwhit hit vss 2f
.ends latch
