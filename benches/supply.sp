jestra supply current, photocurrent excluded
.include ../circuits/channel.spice
.include frame.inc
.include photodiode.inc

.param ibg=10n tframe=20u

vdd vdd 0 dc {vdd}
vcode vcode 0 dc 128
vlaser light 0 dc 0
venv env 0 dc 0
vbg bg 0 dc {ibg}
xdut vdd 0 pd mpy_p mpy_n int_rst preset cmp_clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 hit channel

* three preset frames, then the first frame after the preset averaged (within 0.06% of the next)
* KLU at the trim frames' tolerance, which moves the average by less than 0.03% from reltol 1e-4
.option klu reltol=1e-3
.tran 5u {tframe + 2m}
.meas tran isupply avg i(vdd) from={tframe + 1.5m} to={tframe + 2m}
.meas tran idd_ua param='(-isupply - ibg)*1e6'
.end
