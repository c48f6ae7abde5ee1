.subckt follower vdd vss out_p out_n fp fn
XMfp vdd out_p fp vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body effect lowers fp for the preamp, 8 um2 for offset
XMfn vdd out_n fn vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body effect lowers fn for the preamp, 8 um2 for offset

* wire loads
Cwfp fp vss 3f
Cwfn fn vss 3f
.ends follower
