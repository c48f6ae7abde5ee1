.subckt preamp vdd vss fp fn ipre eq oa ob

* degenerated input pair
XM1 ob fp s1 ipre sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for a low vsg, 20 um2 for offset
XM2 oa fn s2 ipre sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for a low vsg, 20 um2 for offset
XR1 s1 ipre vss sky130_fd_pr__res_high_po w=0.35 l=350 $ 325 kohm, 1.3 / gm, widens the linear range
XR2 s2 ipre vss sky130_fd_pr__res_high_po w=0.35 l=350 $ 325 kohm, 1.3 / gm, widens the linear range

* loads, diode with cross-coupled pair
XMda oa oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low gm
XMdb ob ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, low gm
XMxa oa ob vss vss sky130_fd_pr__nfet_01v8 w=0.87 l=20 nf=1 ad=0.25 as=0.25 pd=2.32 ps=2.32 $ 0.87 of the diode, gain about 5
XMxb ob oa vss vss sky130_fd_pr__nfet_01v8 w=0.87 l=20 nf=1 ad=0.25 as=0.25 pd=2.32 ps=2.32 $ 0.87 of the diode, gain about 5

* equaliser
* shorts the outputs while a column changes channel and code, so that no part of the slot before
* is left at the strobe; tied off in the channel
XMeq oa eq ob vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm against the loads' 3 mohm

* wire loads
Cwoa oa vss 5f
Cwob ob vss 5f
Cwipre ipre vss 3f
.ends preamp
