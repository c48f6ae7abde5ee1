* the two followers of a channel, which are the row's source followers onto the column lines fp
* and fn in a column
.subckt follower vdd vss out_p out_n sel fp fn
XMfp vdd out_p sp vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body effect lowers fp for the preamp, 8 um2 for offset
XMfn vdd out_n sn vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ body effect lowers fn for the preamp, 8 um2 for offset

* select
* with the integrators at vdd, after a reset, fp sits near 1 v and the drop grows to 20 mv at tt;
* no strobe reads it there
XMsp sp sel fp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 to 0.9 mv at 0.25 ua for integrators at 1.0 to 1.5 v (tt)
XMsn sn sel fn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmsp

* wire loads
Cwsp sp vss 1f
Cwsn sn vss 1f
Cwfp fp vss 3f
Cwfn fn vss 3f
.ends follower
