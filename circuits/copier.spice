.subckt copier vdd pd vcp out1 out2

* input diode
XMin a pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=5.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 um2, wide for less gate charge on pd at 1 na
XMcasin pd vcp a vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion up to 100 na, vsg tracks the vcp replica

* copy to filter
XMout1 b1 pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=5.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XMin
XMcas1 out1 vcp b1 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMcasin

* copy to subtraction node
XMout2 b2 pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=5.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XMin
XMcas2 out2 vcp b2 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMcasin
.ends copier
