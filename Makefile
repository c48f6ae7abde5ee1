SIGNOFF ?= signoff
CONFIG  := signoff/jestra.toml
PYTHON  ?= python3

.PHONY: all rtl layout check channel crossings test clean

all: rtl

rtl: build/jestra_ctrl.vvp build/ctrl_timing.inc

build/jestra_ctrl.vvp: rtl/jestra_ctrl.sv
	mkdir -p build
	iverilog -g2012 -s jestra_ctrl -o $@ $<

# the frame timing of the benches, read off the RTL
build/ctrl_timing.inc: benches/ctrl_timing.sv rtl/jestra_ctrl.sv
	mkdir -p build
	iverilog -g2012 -s ctrl_timing -o build/ctrl_timing.vvp $^
	vvp -n build/ctrl_timing.vvp +out=$@

# the drawn core, from its Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null

# channel at typical and 10 nA, with a plot of the integrators over a frame
channel: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --at ibg=10n --at mode=0 --out build/channel
	$(PYTHON) doc/plot_channel.py build/channel doc/channel_frame.png

# the block benches at the crossings of the ranges, and the channel at the first two (not in CI)
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_fast_rc,ff_hot_slow_rc
crossings: rtl
	$(SIGNOFF) sim benches/crossings.toml bias_start bias_loop lpf frontend strobe --corner $(CROSSINGS) --out build/crossings/blocks
	$(SIGNOFF) sim benches/crossings.toml channel --corner ss_cold_high,ff_hot_low --at ibg=1n,100n --at mode=0 --out build/crossings/channel

# tests of the benches' own measurement scripts
check:
	$(PYTHON) -m unittest discover -s tests

# the whole sign-off, then the list of open items
test: rtl check
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
