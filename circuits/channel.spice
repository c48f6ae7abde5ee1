* jestra pixel channel
.include core.spice
.include bias.spice
.include drivers.spice
.include follower.spice
.include preamp.spice
.include trimdac.spice
.include latch.spice

.subckt channel vdd vss pd mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 hit
xdrv vdd vss mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ mp mpb mn mnb gp gpb rs rsb pr prb ck ckb t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b drivers
xbias vdd vss vcp iq imin itail fp fn ipre idac bias
xcore vdd vss pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n core
xfol vdd vss out_p out_n fp fn follower
xpre vdd vss fp fn ipre oa ob preamp
xdac vdd vss idac t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b oa ob trimdac
xlat vdd vss oa ob ck ckb hit latch

* wire loads
cw_vcp vcp vss 5f
cw_iq iq vss 5f
cw_imin imin vss 5f
cw_itail itail vss 5f
cw_fp fp vss 3f
cw_fn fn vss 3f
cw_oa oa vss 3f
cw_ob ob vss 3f
cw_hit hit vss 2f
.ends channel
