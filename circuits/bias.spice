.subckt bias vdd vss vcp ng nc pq nq ifolp ifoln ipre idac

* constant-vgs core
XM1 vx vr vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low vgs for headroom
XM2 pg vx vr vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, gm well above 1/r
XM3 vx pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, small vsg at 1.62 v
XM4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xm3
XR1 vr vss vss sky130_fd_pr__res_high_po w=0.35 l=4620 $ 4.6 mohm, 100 na at tt
XC1 vx vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole at vx, about 1 pf

* start-up
XMS1 pg pg vx vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt diode, conducts while vx sits a vt below pg

* nmos reference, 100 na
XM5A n5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=15.5 l=2 nf=1 ad=4.5 as=4.5 pd=31.58 ps=31.58 mult=4 m=4 $ four series pairs, 100 na from xm4 to charge 64 channels' tails on ng
XM5B ng pg n5 vdd sky130_fd_pr__pfet_01v8 w=15.5 l=2 nf=1 ad=4.5 as=4.5 pd=31.58 ps=31.58 mult=4 m=4 $ drain half, raises output resistance
XM6 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4 $ four weak-inversion units at 25 na, low vds needed at outputs

* cascode bias, about 0.15 v above ng
XM21 nc pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 25 na
XM22 nc nc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ high density, puts xm7 and xm8 near 0.15 v

* nmos outputs
XM7 n7 ng vss vss sky130_fd_pr__nfet_01v8 w=84 l=4 nf=1 ad=24.4 as=24.4 pd=168.6 ps=168.6 $ 10.5x xm6 for 0.25 ua at 0.15 v drain
XM7C ifolp nc n7 vss sky130_fd_pr__nfet_01v8 w=84 l=1 nf=1 ad=24.4 as=24.4 pd=168.6 ps=168.6 $ weak inversion cascode, fp may sit at 0.3 v
XM8 n8 ng vss vss sky130_fd_pr__nfet_01v8 w=84 l=4 nf=1 ad=24.4 as=24.4 pd=168.6 ps=168.6 $ 10.5x xm6 for 0.25 ua at 0.15 v drain
XM8C ifoln nc n8 vss sky130_fd_pr__nfet_01v8 w=84 l=1 nf=1 ad=24.4 as=24.4 pd=168.6 ps=168.6 $ weak inversion cascode, fn may sit at 0.3 v
XM10 n10 ng vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=4 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ 11.2 na at 0.15 v drain
XM10C idac nc n10 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, idac follows vdd

* pmos output
XM11 ipre pg vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ 5x xm4, 0.5 ua

* vcp replica, 23 na
* the four hvt units in series act as one strongly inverted diode of l = 60. vcp then leaves the
* copier's mirrors about 4 ut + 130 mv at 100 na, and the same device type tracks its cascodes over corners
XM12 vcp ng vss vss sky130_fd_pr__nfet_01v8 w=7.4 l=4 nf=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 $ 23 na from xm6, centres vcp in its window at ss_cold
XM13 pc vcp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit of the long diode, l = 15 stays inside the models at ss
XM14 pc2 vcp pc vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XM23 pc3 vcp pc2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
XM24 vcp vcp pc3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit

* gate lines of the picoampere currents
XM19 n19 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=12.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64 $ 64 units of 1 na, apart from the stack that starves at 1.62 v
XM19C pq nc n19 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=64 m=64 $ cascode, drain follows vdd
XM20 pq pq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=64 m=64 $ 64 units of 1 na, so xm15 still copies 1:50 and the line has 64 na
XM16 n16 pq vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=32 m=32 $ 32 copies of an xm20 unit, 32 na
XM16C nq pq n16 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=32 m=32 $ wide cascode, keeps xm16 saturated
XM17 nq nq vss vss sky130_fd_pr__nfet_01v8 w=13 l=4 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 mult=32 m=32 $ gate line of imin, 32 units of 1 na in deep weak inversion, xm18 copies 1:50

* pq kick
* pq comes down from vdd on its own current, which at 1 na a unit takes about a millisecond with
* 64 channels' gates. xm27 pulls it down while nq is below its level, so that pq and nq settle
* from the side on which their diodes conduct hard.
XM25 kick pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 $ about 1 na a unit from the core, holds kick high while nq is low
XM26 kick nq vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 mult=4 m=4 $ about 5 na at nq's level, over twice xm25, so kick rests at ground
XM27 pq kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small gate for a quick release, off it leaks picoamperes against 64 na

* wire loads
C1 vx vss 2f
C2 vr vss 3f
C3 pg vss 10f
C4 ng vss 10f
C5 nc vss 10f
C6 pc vss 1f
C10 pc2 vss 1f
C11 pc3 vss 1f
C7 pq vss 3f
C8 nq vss 3f
C9 vcp vss 5f
C12 kick vss 1f
.ends bias
