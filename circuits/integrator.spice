.subckt integrator vdd vss vmod vbl tail mp mpb mn mnb gp gpb rs rsb out_p out_n

* correlation pair
XMa da vmod tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to m_log
XMb db vbl tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to m_bl

* steering, mpy+ and mpy-
* every switch is a pmos on the complement phase, so mp, mn, gp and rs stay unconnected. They carry
* nanoamperes, so they are hvt for low leakage and their on-resistance does not matter.
XSan out_n mpb da vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt leaks about 2 pa at ff_hot with 0.5 v across, svt 410 pa
XSbp out_p mpb db vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt leaks about 2 pa at ff_hot with 0.5 v across, svt 410 pa
XSap out_p mnb da vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt leaks about 2 pa at ff_hot with 0.5 v across, svt 410 pa
XSbn out_n mnb db vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt leaks about 2 pa at ff_hot with 0.5 v across, svt 410 pa

* dump in gaps
XSad dump gpb da vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt leaks about 2 pa at ff_hot with 0.5 v across, svt 410 pa
XSbd dump gpb db vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt leaks about 2 pa at ff_hot with 0.5 v across, svt 410 pa
XMdump vdd vdd dump vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds dump near vdd - 0.5 v at i_tail

* reset to vdd
XRp out_p rsb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt for low leakage, l=0.5 fails the ss model check
XRn out_n rsb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt for low leakage, l=0.5 fails the ss model check

* integrating capacitors
XC3a out_p vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ quarter of 1 pf, interleaved with xc2
XC3b out_p vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ quarter of 1 pf, interleaved with xc2
XC3c out_p vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ quarter of 1 pf, interleaved with xc2
XC3d out_p vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ quarter of 1 pf, interleaved with xc2
XC2a out_n vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ quarter of 1 pf, interleaved with xc3
XC2b out_n vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ quarter of 1 pf, interleaved with xc3
XC2c out_n vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ quarter of 1 pf, interleaved with xc3
XC2d out_n vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18 $ quarter of 1 pf, interleaved with xc3
.ends integrator
