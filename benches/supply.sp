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

* three preset frames and one settling frame, then one frame averaged
.tran 5u {tframe + 2.5m}
.meas tran isupply avg i(vdd) from={tframe + 2m} to={tframe + 2.5m}
.meas tran idd_ua param='(-isupply - ibg)*1e6'
.end
