* one channel of a column: its core, its own currents and its followers onto the column lines
.include core.spice
.include chanbias.spice
.include follower.spice
.include drivers.spice

.subckt row vdd vss pd vcp ng nc pq nq mp mpb mn mnb gp gpb rs rsb pr prb sel fp fn
xcb vdd vss ng nc pq nq itail iq imin chanbias
xcore vdd vss pd vcp iq imin itail mp mpb mn mnb gp gpb rs rsb pr prb out_p out_n core
xfol vdd vss out_p out_n sg fp fn follower
xsel vdd vss sel sg sgb driver

* wire loads
cw_iq iq vss 5f
cw_imin imin vss 5f
cw_itail itail vss 5f
cw_sg sg vss 2f
.ends row
