* one control's drive: from a bridge-driven control to its true and complement gate drives
.subckt driver vdd vss in q qb
X1 in vss vss vdd vdd inb sky130_fd_sc_hd__inv_1 $ small load on the bridge
X2 inb vss vss vdd vdd q sky130_fd_sc_hd__inv_2 $ drives the switch gates
X3 q vss vss vdd vdd qb sky130_fd_sc_hd__inv_2 $ drives the switch gates
.ends driver

.subckt drivers vdd vss mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b

* steering phases
Xmp vdd vss mpy_p mp mpb driver
Xmn vdd vss mpy_n mn mnb driver

* gap, neither phase high
Xgp0 mpy_p mpy_n vss vss vdd vdd gap_nor sky130_fd_sc_hd__nor2_1 $ gap decode, light load
Xgp vdd vss gap_nor gp gpb driver

* reset, preset and strobe
Xrs vdd vss int_rst rs rsb driver
Xpr vdd vss preset pr prb driver
Xck vdd vss cmp_clk ck ckb driver

* trim code
Xt7 vdd vss trim7 t7 t7b driver
Xt6 vdd vss trim6 t6 t6b driver
Xt5 vdd vss trim5 t5 t5b driver
Xt4 vdd vss trim4 t4 t4b driver
Xt3 vdd vss trim3 t3 t3b driver
Xt2 vdd vss trim2 t2 t2b driver
Xt1 vdd vss trim1 t1 t1b driver
Xt0 vdd vss trim0 t0 t0b driver

* wire loads
C1 mp vss 5f
C2 mpb vss 5f
C3 mn vss 5f
C4 mnb vss 5f
C5 gp vss 5f
C6 gpb vss 5f
C7 rs vss 5f
C8 rsb vss 5f
C9 pr vss 5f
C10 prb vss 5f
C11 ck vss 5f
C12 ckb vss 5f
C13 t7 vss 5f
C14 t7b vss 5f
C15 t6 vss 5f
C16 t6b vss 5f
C17 t5 vss 5f
C18 t5b vss 5f
C19 t4 vss 5f
C20 t4b vss 5f
C21 t3 vss 5f
C22 t3b vss 5f
C23 t2 vss 5f
C24 t2b vss 5f
C25 t1 vss 5f
C26 t1b vss 5f
C27 t0 vss 5f
C28 t0b vss 5f
.ends drivers
