* the comparator of a channel or of a column: preamplifier with its equaliser, trim dac and latch
.include preamp.spice
.include trimdac.spice
.include latch.spice

.subckt readout vdd vss fp fn ipre idac eq t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b ck ckb hit
xpre vdd vss fp fn ipre eq oa ob preamp
xdac vdd vss idac t7 t7b t6 t6b t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b oa ob trimdac
xlat vdd vss oa ob ck ckb hit latch

* wire loads
cw_oa oa vss 3f
cw_ob ob vss 3f
cw_hit hit vss 2f
.ends readout
