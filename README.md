# Jestra

Jestra is one pixel channel of a light-section range finder on SKY130 with 1.8 V devices. It flags a laser spot that is pulse-modulated at 10 kHz inside a photocurrent of 1 nA to 100 nA that is mostly background, once per 0.5 ms frame of five modulation periods, after calibrating its own offset at start-up. The background is removed in the current domain before any gain, and a chopped correlation over the frame recovers a laser photocurrent of 0.16 of the background (-16 dB).

```
          +--> a*Ipd ------------------------------+--> sub --> M_log --> Vmod --+
 pd --> copier                                     |                            |
          +--> a*Ipd --> M_nd --> HRES-C0-HRES-C1 (f2)                          +--> pair --> steering --> C2/C3 --> followers --> comparator --> hit
                                   |         +--> sinks (1-g)*a*Iavg at sub     |      (MPY+, MPY-)    out_p/out_n   (preamp, trim DAC, latch)
                                   |         +--> g*a*Iavg + Imin --> M_bl --> Vbl
 bias (constant-Vgs, start-up) --> every current and vcp      jestra_ctrl --> drivers --> mpy, int_rst, preset, cmp_clk, trim[7:0]
```

In column mode N channels share one comparator. Each row keeps its core, its own tail, filter and floor currents and its followers, which drive two column lines through select switches; the column-line sinks, the preamplifier (with an equaliser across its outputs), the trim DAC, the latch and the bias core are shared. The controller built with CHANNELS = N reads the rows in slots of four cycles ahead of each frame's first period.

```
 row k (k = 0 .. N-1):  core --> out_p/out_n --> followers --[sel k]--+--> fp/fn --> preamp (eq) + trim DAC --> latch --> hit
                        chanbias: its own I_tail, Iq and Imin on the column's gate lines
 column:  bias core with start-up, vcp, gate lines ng, nc, pq, nq, column-line sinks, preamp and DAC currents
 jestra_ctrl #(.CHANNELS(N)): frame of 500 + 4N cycles, one trim code a row, sel[N-1:0], eq, detect[N-1:0], cal_fail[N-1:0]
```

The corner of the filter's ladder is set by the gate bias of its pseudo-resistors (a 20 pA replica), not by the photocurrent. The filtered average is subtracted from the photocurrent at `sub`, and the difference, riding on a quarter of the average, drives a subthreshold log stage against a matched baseline. A weak-inversion pair matched to the log stage turns Vmod - Vbl back into a bounded current difference, which MPY+ and MPY- steer onto two 1 pF capacitors. Source followers, a degenerated PMOS preamplifier with an 8-bit current-steering trim DAC, and a StrongARM latch behind a short hold window make the decision. The controller `jestra_ctrl` runs the frame and, at start-up, an 8-bit successive-approximation search on the DAC with the laser off.

The core (copier, filter, log stage and integrator) is drawn in Magic (`layout/core.tcl`) as one cell, and every channel figure below is simulated with that core as extracted; the bias, drivers, followers, preamplifier, DAC and latch are the schematic netlists of `circuits/`.

## Results

All figures below come from one CI run (`.ci/run`, which calls `make test`) in a fresh clone with an empty HOME at revision 8914d99, with nothing else running on the machine. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C); the trim rows use 20 fixed mismatch seeds at each corner, 60 samples, all of which completed with no undecided read of `hit`.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Missed -16 dB frames after calibration, 1 nA, 10 nA, 100 nA | 0 | 0 | every corner | extracted core |
| Smallest frame-end signal at -16 dB | | 68.0 mV (83.6 mV at tt) | ss_cold, 1 nA | extracted core |
| False frames in ten background frames, 1 nA and 100 nA | 0 | 0 | every corner | extracted core |
| Missed -20 dB frames (stretch) | 0 | 0 (smallest signal 48.4 mV) | every corner | extracted core |
| Calibration time from vdd at 1.62 V | 10 ms | 6.04 ms, set by cal_done, rst_n released 20 us after vdd reaches 1.62 V | every corner and background | extracted core |
| Pair tail drain voltage at 1 nA | 220 mV | 271.2 mV | ff_hot | extracted core |
| Missing resets, strobes and steering edges in the channel bench | 0 | 0 | tt, 1 nA to 100 nA | extracted core |
| Ladder's corner of the filter, M_nd's gate to `f2`, 1 nA and 100 nA | 100 Hz to 1 kHz | 176.1 Hz to 331.2 Hz | ss_cold 100 nA to ff_hot 1 nA | extracted core |
| Copier margin over 4 UT, 1 nA and 100 nA | 100 mV | 131.2 mV | ff_hot, 100 nA | extracted core |
| Signal lost to front-end settling at 1 nA | 15% | 16.10%, 16.29%, 16.80%: missed, open | tt, ss_cold, ff_hot | extracted core |
| Integrator droop with the steering off, as a current | 20 pA | 3.44 pA (0.007 pA at tt) | ff_hot | extracted core |
| Largest trim step, referred to out_p - out_n | 1 mV | 0.82 mV | ss_cold, sample 10 of 60 | extracted core |
| Untrimmed offset over trim range, sigma | 0.25 | 0.034 | ss_cold | extracted core |
| Offset after trim, every seed | 1.5 mV | 0.64 mV | ff_hot, sample 6 of 60 | extracted core |
| Changes of `hit` after the strobe falls, half a trim step around balance | 0 | 0 | every corner | schematic latch |
| Wrong latch decisions at half a trim step | 0 | 0 | every corner | schematic latch |
| Comparator hysteresis, referred to out_p - out_n (printed, no row) | | 0.047 mV at tt, 0 at ss_cold, 0.33 mV at ff_hot | every corner | schematic latch |
| Supply current, photocurrent excluded | 4 uA | 1.47 uA (1 nA), 1.72 uA (100 nA) | tt | extracted core |
| Bias start-up after vdd reaches 1.62 V, Iq and Imin included | 250 us | 194.5 us | ff_hot, 1 ms ramp | schematic |
| Column bias start-up with 64 rows' gates | 250 us | 206.4 us | ff_hot, 1 ms ramp | schematic |
| Column readout (`scan`): wrong decisions, and decisions that change with the slot before | 0 | 0 and 0 | every corner | schematic |
| Column readout: preamplifier's settled fraction at the strobe (printed, no row) | | 0.74 to 0.83 | ff_hot to ss_cold | schematic |
| Bias loop phase margin (closed-loop estimate) | 45 deg | 76.3 deg | every corner | schematic |
| 20 kHz light of the same amplitude over the 10 kHz output | 0.05 | 0.024 | tt | model |
| Model against transistors, -16 dB frame signal, worst of 1, 10, 100 nA | 10% | 3.9%, 3.1%, 1.4% | tt, ss_cold, ff_hot | model, extracted core |
| Failures of the controller's self-checking bench around the model | 0 | 0 | typical parameters | RTL and model |
| Controller outputs unknown after reset in Icarus | 0 | 0 | | RTL |
| Router violations in the stock OpenROAD flow (sky130hd) | 0 | 0 | | controller |
| Worst setup and hold slack, slow and fast Liberty corners, 5% derate | 0 ns | 493.2 ns, 0.142 ns | slow; fast | controller |
| Copy mismatch of the copier at 1 nA, sigma of 20 seeds (estimate) | | 7.61% | tt | schematic copier |
| Frame noise at the integrators (estimate from .noise) | | 2.39, 0.96 and 0.69 mV rms | tt, 1, 10 and 100 nA | extracted core |
| DRC, LVS and extraction of the drawn core | clean | clean, 12,589 um2 | | drawn core |
| Wiring capacitance on `sub`, `vbl`, `f2`, `pd` | | 6.30, 15.86, 76.46, 7.36 fF | | drawn core |
| Planted faults `latch_window` (circuit), `gap_decode` (circuit, for the model), `pair_drains` (layout) and `mpy_n_window` (logic) | caught | caught | every corner; every corner (2.9e5 to 3.4e5%); LVS; logic bench (619 failures) | |

The settling loss misses its 15% by 1.1 to 1.8 points on the extracted core and stands open in `signoff/pending` with its attempts. It is the only row of either configuration that is not met. The steering and dump switches are hvt devices since revision 4e253ec, which cut their leakage at ff_hot from about 162 pA to 3.4 pA an integrator, and the model now carries the integrators' coupling, a source factor of the log diodes, the charge taken at each window's start and the remaining leakage (`doc/failures.rst`, section Real-number model). The pseudo-resistors' bias was redrawn at L = 1 so that the channel calibrates in 6.04 ms also at ss, 70 C and 1.62 V, where it took 9.51 ms (`signoff sim` of the channel at the crossing `ss_hot_low` of `make crossings`, revision 81d9d13). The trim bench fails a run that reads `hit` between the rails and runs every strobe at reltol 1e-4, because Gear at the frames' reltol of 1e-3 gave the latch's decisions a memory of about 0.5 mV and, with the column bias, left one sample's `hit` at 0.78 V.

Outside the specification's rows, two cases are stated in the datasheet as limits of the channel and stay in `signoff/pending`: a dark pixel (a return of 0.16 nA with no background misses 5 of 5 frames at -43.0 mV; a return of 16 nA gives 71.8 mV) and a background step inside a frame (a halving gives one false frame at 1 nA, +26.6 mV, and at 100 nA, +44.5 mV; a doubling at 10 nA gives -29.7 mV), both from `make cases` at revision 570e1be on the extracted core. A laser of ten times the background at 10 nA is detected in every frame (611 mV). The copier's margin at the crossings of passives against transistors (90.3 mV and 96.8 mV at 100 nA, `make crossings` at revision 0650824) stands open too. The datasheet holds the crossings' table and the model's records (`make sweeps` at revision 570e1be).

The column mode is a first cut at typical. `make column` (revision d29fa61, three rows on transistors at tt with the controller of a column in d_cosim) detected every -16 dB frame at 1 nA (85.3 mV) and 100 nA (100.9 mV) and flagged no background frame and no frame of the dark row at 10 nA, with codes 84, 85 and 85 and cal_done at 6.19 ms; the supply per channel was 0.354, 0.375 and 0.599 uA at 1, 10 and 100 nA against the budget of 2.5 Idc + 2 nA + 1.3 uA / N (0.44 to 0.69 uA with three rows). On the model a column of 8 and one of 64 channels calibrate to the model's balance and detect every laser frame with no false one (`make column-model`, revision f7cbc54), and the controller of eight channels routes with no violation (`make flow-column`, 492.2 ns of setup and 0.163 ns of hold slack). What the column still lacks (its transistor runs beyond tt, the column-line kick on the bias, the scan bench's processor time) is in `signoff/pending` and the datasheet's section Column mode.

The CI run took 1598 s (26.6 minutes) on this machine's 8 cores and 175.8 processor minutes in all (10,460 s user and 87 s system, the simulators included), and ended SIGNOFF PASS for the core and SIGNOFF OPEN for the channel, with the settling loss as the one open row. That is 13.7 processor minutes more than the run at revision a10f94f. The `scan` bench's three runs take about 4 processor minutes each, more than the 5 minutes planned for the column's benches in all, and this is listed in `signoff/pending`. The processor time was not split by bench in this run. Runs that shared the machine with other simulations read up to a fifth higher, so the README cites only runs with nothing else running.

## Commands

```
make test       # build the controller for d_cosim and the drawn core, run both sign-offs, print the open items
make layout     # the drawn core, build/layout/core.gds, from layout/core.tcl
make check      # unit tests of the benches' measurement scripts and of the plots' Python in build/venv
make channel    # channel at typical and 10 nA, and build/channel/channel_frame.png of the integrators over a frame
make column     # a column of three rows on transistors at typical (1 nA and 100 nA with the laser, 10 nA dark), about an hour
make column-model  # columns of 8 and 64 channels on the model under the controller, into build/column_model
make scan       # the column's readout bench with two mismatch samples at typical
make flow-column   # the controller of eight channels through the flow, into build/flow_column
make ctrl-equivalence  # the controller with one channel against the one before the column mode, proof and simulation
make cases      # cases outside the specification's rows at typical: dark pixel, background steps, strong laser
make crossings  # the block benches at the crossings of the ranges, and the channel at three of them
make logic      # the controller's self-checking bench around the model, and its reset test in Icarus
make sweeps     # records on the model at typical: signal against SBR, response against frequency, calibration, trim steps, and their curves, in build/model_sweeps
make doc        # the committed pictures of doc/ anew: channel and sweeps, their pictures copied, and doc/core.png drawn
make model-params  # the model's typical parameters, model/params_tt.txt, from the model bench at tt
make flow       # the controller through OpenROAD-flow-scripts ($FLOW_HOME) for sky130hd into build/flow, with its route and slack figures
```

`make test` is the CI command (`.ci/run` installs what it needs and calls it). It needs `signoff`, the project's sign-off tool, with ngspice, Icarus Verilog, Magic, Netgen, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU time and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every limit not yet met and every part not yet built, with its reason. The plots are drawn by a virtual environment that the Makefile makes once in `build/venv` (`make venv`, which `make channel`, `make sweeps` and `make check` call) from `python3` with the NumPy and Matplotlib pinned in `doc/requirements.txt`, installed by pip. `make channel` and `make sweeps` write their pictures under `build/` only; `make doc` copies them over the committed ones in `doc/` and draws `doc/core.png` with `doc/plot_core.py`, which needs the klayout module of the Python that `$PYTHON_EXE` names.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block; `core.spice`, `readout.spice` (preamplifier, DAC, latch) and `row.spice` join blocks, `channel.spice` is the channel and `column.spice` a column of eight |
| `layout/core.tcl` | Magic script that draws the core; `netcap.py` prints the extracted wiring capacitance |
| `rtl/jestra_ctrl.sv` | the controller |
| `model/` | `jestra_channel.sv`, the real-number model of the channel (core, comparator and the channel around them), `jestra_column.sv`, N cores on one comparator, and `params_tt.txt`, the parameters at typical |
| `tb/` | the controller's self-checking benches around the model (channel and column), its reset test, the equivalence bench and proof script of `make ctrl-equivalence`, and `logic.py`, which runs the logic bench |
| `flow/` | the controller's OpenROAD-flow-scripts configuration, SDC, hooks and `run_flow.py` |
| `model/bench/` | the model bench, `model.py` with `model_core.sp`, `model_chain.sp`, `model_frames.sp` and `model_channel.sv`, `model_sweeps.py`, which runs the model's records on the same harness, and `model_column.py`, the columns of `make column-model` |
| `benches/` | ngspice testbenches, with `ctrl.inc` and `ctrl_column.inc` (controller of the channel and of a three-row column in d_cosim, sharing `ctrl_common.inc`), `ctrl_timing.sv` (frame timing read off the RTL), `frame.inc` (bench-driven controls), `photodiode.inc`, `edges.py` (edge count of the channel bench) and `crossings.toml` |
| `signoff/` | `jestra.toml` (the channel), `core.toml` (the drawn core), the project's copy of the locked limits, and `pending` |
| `tests/` | unit tests of `edges.py`, `netcap.py` and the plots' Python in `build/venv`; `faults/` holds the planted faults, patches applied to a copy |
| `doc/` | `datasheet.rst`, `design_review.rst`, `failures.rst`, the plot scripts, their pictures and `requirements.txt`, the pinned packages of the plots' Python |

The ports of the channel and of the controller, the frame timing, the drawn core and the main sizes of each block are in `doc/datasheet.rst`.
