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
* both strongarm outputs drive the same pin of equal gates, since a gate of the hold latch loads
* its input differently in each latched state and gave the latch a memory
Xba outa ckb shut vss vss vdd vdd seta sky130_fd_sc_hd__nor3_1 $ open while ck is high and shut is low
Xbb outb ckb shut vss vss vdd vdd setb sky130_fd_sc_hd__nor3_1 $ open while ck is high and shut is low
Xn1 setb hitb vss vss vdd vdd hit sky130_fd_sc_hd__nor2_1 $ holds hit until the next strobe
Xn2 seta hit vss vss vdd vdd hitb sky130_fd_sc_hd__nor2_1 $ holds hit until the next strobe

* hold window
* shut rises 30 to 47 ns after ck and closes the hold gates long before ck falls, so neither the
* precharge nor the integrator reset at the strobe's fall can reach hit. the strongarm resolves
* within 3 ns of the rise.
XRd ck ckr vss sky130_fd_pr__res_high_po w=0.35 l=375 $ about 350 kohm, 50 ns with xcd
XCd ckr vss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 $ 150 fF
Xs1 ckr vss vss vdd vdd shutb sky130_fd_sc_hd__inv_1 $ light load on the rc node
Xs2 shutb vss vss vdd vdd shut sky130_fd_sc_hd__inv_1 $ drives both hold gates

* wire loads
Cwouta outa vss 2f
Cwoutb outb vss 2f
Cwxa xa vss 1f
Cwxb xb vss 1f
Cwhit hit vss 2f
Cwckr ckr vss 2f
Cwshut shut vss 2f
.ends latch
