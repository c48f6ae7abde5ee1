* jestra column of eight channels around one comparator
.include row.spice
.include bias.spice
.include readout.spice

.subckt column vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 mpy_p mpy_n int_rst preset cmp_clk eq
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 hit
xdrv vdd vss mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b drivers
xeq vdd vss eq eqg eqb driver
xbias vdd vss vcp ng nc pq nq fp fn ipre idac bias

* rows
xrow0 vdd vss pd0 vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel0 fp fn row
xrow1 vdd vss pd1 vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel1 fp fn row
xrow2 vdd vss pd2 vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel2 fp fn row
xrow3 vdd vss pd3 vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel3 fp fn row
xrow4 vdd vss pd4 vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel4 fp fn row
xrow5 vdd vss pd5 vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel5 fp fn row
xrow6 vdd vss pd6 vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel6 fp fn row
xrow7 vdd vss pd7 vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel7 fp fn row

xread vdd vss fp fn ipre idac eqg t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b ck ckb hit readout

* wire loads
* the column lines run past every row: 2 fF a row besides the follower's own 3 fF; the gate lines
* 2.5 fF a row, half of what the column_start bench carries
cw_fp fp vss 16f
cw_fn fn vss 16f
cw_vcp vcp vss 20f
cw_ng ng vss 20f
cw_nc nc vss 20f
cw_pq pq vss 20f
cw_nq nq vss 20f
.ends column
