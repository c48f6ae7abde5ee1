SIGNOFF ?= signoff
CONFIG  := signoff/jestra.toml
PYTHON  ?= python3

.PHONY: all rtl channel test clean

all: rtl

rtl: build/jestra_ctrl.vvp

build/jestra_ctrl.vvp: rtl/jestra_ctrl.sv
	mkdir -p build
	iverilog -g2012 -s jestra_ctrl -o $@ $<

# channel at typical and 10 nA, with a plot of the integrators over a frame
channel: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --at ibg=10n --at mode=0 --out build/channel
	$(PYTHON) doc/plot_channel.py build/channel doc/channel_frame.png

# the whole sign-off, then the list of open items
test: rtl
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
