.subckt drivers vdd vss mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b

* steering phases
Xmp1 mpy_p vss vss vdd vdd mpy_p_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xmp2 mpy_p_n vss vss vdd vdd mp sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xmp3 mp vss vss vdd vdd mpb sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xmn1 mpy_n vss vss vdd vdd mpy_n_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xmn2 mpy_n_n vss vss vdd vdd mn sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xmn3 mn vss vss vdd vdd mnb sky130_fd_sc_hd__inv_2 $ drives the switch gates

* gap, neither phase high
Xgp0 mpy_p mpy_n vss vss vdd vdd gap_nor sky130_fd_sc_hd__nor2_1 $ gap decode, light load
Xgp1 gap_nor vss vss vdd vdd gap_nor_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xgp2 gap_nor_n vss vss vdd vdd gp sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xgp3 gp vss vss vdd vdd gpb sky130_fd_sc_hd__inv_2 $ drives the switch gates

* reset, preset and strobe
Xrs1 int_rst vss vss vdd vdd int_rst_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xrs2 int_rst_n vss vss vdd vdd rs sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xrs3 rs vss vss vdd vdd rsb sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xpr1 preset vss vss vdd vdd preset_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xpr2 preset_n vss vss vdd vdd pr sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xpr3 pr vss vss vdd vdd prb sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xck1 cmp_clk vss vss vdd vdd cmp_clk_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xck2 cmp_clk_n vss vss vdd vdd ck sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xck3 ck vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2 $ drives the switch gates

* trim code
Xt71 trim7 vss vss vdd vdd trim7_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xt72 trim7_n vss vss vdd vdd t7 sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt73 t7 vss vss vdd vdd t7b sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt61 trim6 vss vss vdd vdd trim6_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xt62 trim6_n vss vss vdd vdd t6 sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt63 t6 vss vss vdd vdd t6b sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt51 trim5 vss vss vdd vdd trim5_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xt52 trim5_n vss vss vdd vdd t5 sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt53 t5 vss vss vdd vdd t5b sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt41 trim4 vss vss vdd vdd trim4_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xt42 trim4_n vss vss vdd vdd t4 sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt43 t4 vss vss vdd vdd t4b sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt31 trim3 vss vss vdd vdd trim3_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xt32 trim3_n vss vss vdd vdd t3 sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt33 t3 vss vss vdd vdd t3b sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt21 trim2 vss vss vdd vdd trim2_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xt22 trim2_n vss vss vdd vdd t2 sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt23 t2 vss vss vdd vdd t2b sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt11 trim1 vss vss vdd vdd trim1_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xt12 trim1_n vss vss vdd vdd t1 sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt13 t1 vss vss vdd vdd t1b sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt01 trim0 vss vss vdd vdd trim0_n sky130_fd_sc_hd__inv_1 $ small load on the bridge
Xt02 trim0_n vss vss vdd vdd t0 sky130_fd_sc_hd__inv_2 $ drives the switch gates
Xt03 t0 vss vss vdd vdd t0b sky130_fd_sc_hd__inv_2 $ drives the switch gates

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
