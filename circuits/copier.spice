.subckt copier vdd pd vcp out1 out2

* input diode
XMin a pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt keeps XMcasin saturated at 1 nA
XMcasin pd vcp a vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, vsg sets the output headroom

* copy to filter
XMout1 b1 pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 um2, matching against gate load on pd
XMcas1 out1 vcp b1 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, balances headroom between ss_cold and ff_hot

* copy to subtraction node
XMout2 b2 pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMout1
XMcas2 out2 vcp b2 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMcas1

* wire loads
Cw_a a vdd 1f
Cw_b1 b1 vdd 1f
Cw_b2 b2 vdd 1f
.ends copier
