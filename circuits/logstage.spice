.subckt logstage vdd vss sub blsink imin vbl vls

* log pair
XMlog sub sub vls vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps sub low for the copier, same device as the integrator pair
XMbl vbl vbl vls vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMlog

* baseline mirror
XMbin blsink blsink vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, keeps the sink cascode saturated at 100 nA
XMbout vbl blsink vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy

* floor current mirror
XMmin imin imin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 pA, deep weak inversion
XMmsub sub imin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy
XMmbl vbl imin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy

* baseline phase advance
* vbl lags the lift node on purpose. when the laser steps the current in the lift diode, vmod - vbl
* first takes the lift step, which cancels most of the lag of pd and sub at 1 na
XCbl vbl vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ 80 ff; 5.5 um and 7.0 um squares lost more signal to settling on the drawn core (design failures, settling loss on the drawn core)

* lift diode
XMlift vls vls vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low density keeps the tail above 0.24 V at ff_hot
.ends logstage
