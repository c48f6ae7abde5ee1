.subckt trimdac vdd vss idac t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b oa ob

* reference diode
XMref idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=8 nf=38 ad=22.04 as=22.04 pd=152.58 ps=152.58 $ 38 units, 0.29 na a unit sets a 0.45 mv step

* thermometer decoder, segment 4 is t7 itself
Xd1 t7 t6 t5 vss vss vdd vdd s1b sky130_fd_sc_hd__nor3_1
Xd2 t7 t6 vss vss vdd vdd s2b sky130_fd_sc_hd__nor2_1
Xd3 t6 t5 t7 vss vss vdd vdd s3b sky130_fd_sc_hd__a21oi_1
Xd5 t6 t5 t7 vss vss vdd vdd s5b sky130_fd_sc_hd__o21ai_1
Xd6 t7 t6 vss vss vdd vdd s6b sky130_fd_sc_hd__nand2_1
Xd7 t7 t6 t5 vss vss vdd vdd s7b sky130_fd_sc_hd__nand3_1
Xi1 s1b vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1
Xi2 s2b vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
Xi3 s3b vss vss vdd vdd s3 sky130_fd_sc_hd__inv_1
Xi5 s5b vss vss vdd vdd s5 sky130_fd_sc_hd__inv_1
Xi6 s6b vss vss vdd vdd s6 sky130_fd_sc_hd__inv_1
Xi7 s7b vss vss vdd vdd s7 sky130_fd_sc_hd__inv_1

* msb segments, 32 units each
* every current device is drawn as fingers of w=2, the unit, because a wider finger
* falls in another model bin and no longer scales in weak inversion
XMs1 ns1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 units, one instance for its own mismatch
XMs2 ns2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 units, one instance for its own mismatch
XMs3 ns3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 units, one instance for its own mismatch
XMs4 ns4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 units, one instance for its own mismatch
XMs5 ns5 idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 units, one instance for its own mismatch
XMs6 ns6 idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 units, one instance for its own mismatch
XMs7 ns7 idac vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 units, one instance for its own mismatch

* binary lsbs
XMb4 nb4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16 units of 16 um2
XMb3 nb3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 units of 16 um2
XMb2 nb2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units of 16 um2
XMb1 nb1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units of 16 um2
XMb0 nb0 idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit of 16 um2

* dummy unit, always on ob so code 128 is zero
XMdum ndum idac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit

* steering switches
XSa1 oa s1b ns1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSb1 ob s1 ns1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSa2 oa s2b ns2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSb2 ob s2 ns2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSa3 oa s3b ns3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSb3 ob s3 ns3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSa4 oa t7b ns4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSb4 ob t7 ns4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSa5 oa s5b ns5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSb5 ob s5 ns5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSa6 oa s6b ns6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSb6 ob s6 ns6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSa7 oa s7b ns7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSb7 ob s7 ns7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSab4 oa t4b nb4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSbb4 ob t4 nb4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSab3 oa t3b nb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSbb3 ob t3 nb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSab2 oa t2b nb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSbb2 ob t2 nb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSab1 oa t1b nb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSbb1 ob t1 nb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSab0 oa t0b nb0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSbb0 ob t0 nb0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries nanoamperes
XSbdum ob vss ndum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always on, same drop as the switches

* wire loads
Cwidac idac vss 10f
Cwoa oa vss 10f
Cwob ob vss 10f
.ends trimdac
