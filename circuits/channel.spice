* jestra pixel channel
.include row.spice
.include bias.spice
.include readout.spice

* a column of one: select held on, equaliser off
.subckt channel vdd vss pd mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 hit
xdrv vdd vss mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b drivers
xbias vdd vss vcp ng nc pq nq fp fn ipre idac bias
xrow vdd vss pd vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb vdd fp fn row
xread vdd vss fp fn ipre idac vss t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b ck ckb hit readout

* wire loads
cw_vcp vcp vss 5f
cw_fp fp vss 3f
cw_fn fn vss 3f
.ends channel
