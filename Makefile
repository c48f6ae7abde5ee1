SIGNOFF ?= signoff
CONFIG  := signoff/jestra.toml
PYTHON  ?= python3

.PHONY: all rtl layout venv check channel column scan cases crossings logic flow flow-column column-model ctrl-equivalence model-params sweeps doc doc-core test clean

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

# a column's controller and its timing, CHANNELS from the name (build/jestra_ctrl_c3.vvp,
# build/ctrl_timing_c3.inc)
build/jestra_ctrl_c%.vvp: rtl/jestra_ctrl.sv
	mkdir -p build
	iverilog -g2012 -s jestra_ctrl -P jestra_ctrl.CHANNELS=$* -o $@ $<

build/ctrl_timing_c%.inc: benches/ctrl_timing.sv rtl/jestra_ctrl.sv
	mkdir -p build
	iverilog -g2012 -s ctrl_timing -P ctrl_timing.CHANNELS=$* -o build/ctrl_timing_c$*.vvp $^
	vvp -n build/ctrl_timing_c$*.vvp +out=$@

# the controller with one channel against the one before the column (revision REFERENCE_RTL):
# a proof by induction in Yosys, and a simulation compared output by output over calibrations,
# run frames and resets (not in CI)
REFERENCE_RTL := 91663b1
ctrl-equivalence:
	mkdir -p build/equivalence
	git show $(REFERENCE_RTL):rtl/jestra_ctrl.sv | sed 's/^module jestra_ctrl /module jestra_ctrl_reference /' \
	    > build/equivalence/jestra_ctrl_reference.sv
	yosys -q -l build/equivalence/formal.log tb/jestra_equivalence.ys
	grep "Of those cells" build/equivalence/formal.log
	iverilog -g2012 -s jestra_equivalence_tb -o build/equivalence/equivalence.vvp tb/jestra_equivalence_tb.sv \
	    rtl/jestra_ctrl.sv build/equivalence/jestra_ctrl_reference.sv
	vvp -n build/equivalence/equivalence.vvp | tee build/equivalence/equivalence.log
	grep -qx "mismatches = 0" build/equivalence/equivalence.log

# the drawn core, from its Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null

# the Python that draws the plots: a virtual environment with the NumPy and Matplotlib pinned in
# doc/requirements.txt for Python 3.11, made once from python3 (the stamp is remade when the
# requirements change)
VENV_BASE   ?= python3
VENV        := build/venv
PLOT_PYTHON := $(VENV)/bin/python
venv: $(VENV)/installed

$(VENV)/installed: doc/requirements.txt
	rm -rf $(VENV)
	$(VENV_BASE) -m venv $(VENV)
	$(PLOT_PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --only-binary=:all: -r doc/requirements.txt
	touch $@

# channel at typical and 10 nA, with a plot of the integrators over a frame
channel: rtl layout venv
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --at ibg=10n --at mode=0 --out build/channel
	$(PLOT_PYTHON) doc/plot_channel.py build/channel build/channel/channel_frame.png

# cases outside the specification's rows, at typical (not in CI): dark pixel (mode 1, returns of
# 0.16 nA and 16 nA), background halving (mode 4), a laser of ten times the background (mode 2)
# and a background doubling (mode 3)
cases: rtl layout
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --at ibg=1n,100n --at mode=1,4 --out build/cases/low_high || status=$$?; \
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --at ibg=10n --at mode=2,3 --out build/cases/middle || status=$$?; \
	exit $$status

# the block benches at the crossings of the ranges, and the channel at the first two and at
# ss_hot_low, where the filter settles last (not in CI)
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_fast_rc,ff_hot_slow_rc,ss_hot_low
crossings: rtl layout
	@status=0; \
	$(SIGNOFF) sim benches/crossings.toml bias_start bias_loop lpf frontend strobe --corner $(CROSSINGS) --out build/crossings/blocks || status=$$?; \
	$(SIGNOFF) sim benches/crossings.toml channel --corner ss_cold_high,ff_hot_low,ss_hot_low --at ibg=1n,100n --at mode=0 --out build/crossings/channel || status=$$?; \
	exit $$status

# a column of three channels on transistors at typical, with the controller of a column (not in CI):
# 1 nA and 100 nA with the -16 dB laser, 10 nA dark
column: rtl layout build/jestra_ctrl_c3.vvp build/ctrl_timing_c3.inc
	$(SIGNOFF) sim $(CONFIG) column --corner tt --out build/column

# the column's readout with mismatch (not in CI, which runs the scan bench without mismatch at every
# corner): two samples at typical
scan:
	$(SIGNOFF) sim $(CONFIG) scan --corner tt --samples 2 -j 2 --out build/scan

# the controller around the real-number model, and its reset test
logic:
	$(SIGNOFF) sim $(CONFIG) logic --out build/logic

# the controller through the stock OpenROAD flow for sky130hd, with its route and slack figures
flow:
	$(PYTHON) flow/run_flow.py build/flow

# the same for the controller of a column of eight (not in CI)
flow-column:
	$(PYTHON) flow/run_flow.py --channels 8 build/flow_column

# records too long for CI, on the model at typical (model/params_tt.txt): frame signal against SBR,
# response against modulation frequency, the calibration sequence and the trim DAC's steps, with
# the datasheet's curves beside them in build/model_sweeps
sweeps: rtl venv
	rm -rf build/model_sweeps
	$(PYTHON) model/bench/model_sweeps.py calibration trim sbr frequency
	$(PLOT_PYTHON) doc/plot_model.py build/model_sweeps build/model_sweeps

# columns of 8 and 64 channels on the model at typical (model/params_tt.txt) under the controller:
# calibration and six frames with the laser at -16 dB on some channels, into build/column_model
column-model:
	$(PYTHON) model/bench/model_column.py

# the committed pictures of doc/, from the runs above: the core's picture is drawn by the klayout
# module of the kit's Python, $(PYTHON_EXE), and is made first so that a missing klayout fails early
doc: doc-core channel sweeps
	cp build/channel/channel_frame.png doc/channel_frame.png
	cp build/model_sweeps/sbr.png build/model_sweeps/frequency.png build/model_sweeps/calibration.png \
	   build/model_sweeps/trim_steps.png doc/

doc-core: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it names the Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) doc/plot_core.py build/layout/core.gds doc/core.png

# the model's parameters at typical, from the model bench, for the logic bench (committed)
model-params: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model-params
	(echo "# copied by make model-params"; cat build/model-params/spec/model/tt/model_params.txt) > model/params_tt.txt

# tests of the benches' own measurement scripts, and of the plots' Python (tests/test_venv.py)
check: venv
	$(PYTHON) -m unittest discover -s tests
	$(PYTHON) -m unittest discover -s flow

# the whole sign-off of the drawn core and of the channel, then the list of open items
test: rtl layout check
	@status=0; \
	$(SIGNOFF) run signoff/core.toml || status=$$?; \
	$(SIGNOFF) extract signoff/core.toml core --to build/layout/extracted >/dev/null && \
	$(PYTHON) layout/netcap.py build/layout/extracted/core.spice build/signoff/core/report.json core sub vbl f2 pd \
	|| status=1; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
