* jestra pixel channel
.include core.spice
.include bias.spice
.include chanbias.spice
.include drivers.spice
.include follower.spice
.include readout.spice

* a column of one: select held on, equaliser off
.subckt channel vdd vss pd mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 hit
xdrv vdd vss mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b drivers
xbias vdd vss vcp ng nc pq nq fp fn ipre idac bias
xcb vdd vss ng nc pq nq itail iq imin chanbias
xcore vdd vss pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n core
xfol vdd vss out_p out_n vdd fp fn follower
xread vdd vss fp fn ipre idac vss t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b ck ckb hit readout

* wire loads
cw_vcp vcp vss 5f
cw_iq iq vss 5f
cw_imin imin vss 5f
cw_itail itail vss 5f
cw_fp fp vss 3f
cw_fn fn vss 3f
.ends channel
