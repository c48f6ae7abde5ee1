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

The filter's corner is set by the gate bias of its pseudo-resistors (a 20 pA replica), not by the photocurrent. The filtered average is subtracted from the photocurrent at `sub`, and the difference, riding on a quarter of the average, drives a subthreshold log stage against a matched baseline. A weak-inversion pair matched to the log stage turns Vmod - Vbl back into a bounded current difference, which MPY+ and MPY- steer onto two 1 pF capacitors. Source followers, a degenerated PMOS preamplifier with an 8-bit current-steering trim DAC, and a StrongARM latch behind a short hold window make the decision. The controller `jestra_ctrl` runs the frame and, at start-up, an 8-bit successive-approximation search on the DAC with the laser off.

The core (copier, filter, log stage and integrator) is drawn in Magic (`layout/core.tcl`) as one cell, and every channel figure below is simulated with that core as extracted; the bias, drivers, followers, preamplifier, DAC and latch are the schematic netlists of `circuits/`.

## Results

All figures below come from one CI run (`.ci/run`, which calls `make test`) in a fresh clone with an empty HOME at revision 61e622f. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C); the trim rows use 20 fixed mismatch seeds at each corner, 60 samples, all of which completed.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Missed -16 dB frames after calibration, 1 nA, 10 nA, 100 nA | 0 | 0 | every corner | extracted core |
| Smallest frame-end signal at -16 dB | | 72.5 mV (83.9 mV at tt) | ss_cold, 1 nA | extracted core |
| False frames in ten background frames, 1 nA and 100 nA | 0 | 0 | every corner | extracted core |
| Missed -20 dB frames (stretch) | 0 | 0 (smallest signal 49.6 mV) | every corner | extracted core |
| Calibration time from vdd at 1.62 V | 10 ms | 6.04 ms, 7.16 ms worst | tt; ss_cold 100 nA | extracted core |
| Pair tail drain voltage at 1 nA | 220 mV | 271.9 mV | ff_hot | extracted core |
| Missing resets, strobes and steering edges in the channel bench | 0 | 0 | tt, 1 nA to 100 nA | extracted core |
| Filter corner, 1 nA and 100 nA | 100 Hz to 1 kHz | 235.5 Hz to 332.5 Hz | ss_cold 100 nA to ff_hot 1 nA | extracted core |
| Copier margin over 4 UT, 1 nA and 100 nA | 100 mV | 131.2 mV | ff_hot, 100 nA | extracted core |
| Signal lost to front-end settling at 1 nA | 15% | 16.35%, 16.54%, 16.68%: missed, open | tt, ss_cold, ff_hot | extracted core |
| Largest trim step, referred to out_p - out_n | 1 mV | 0.81 mV | ss_cold, sample 12 of 60 | extracted core |
| Untrimmed offset over trim range, sigma | 0.25 | 0.073 | ff_hot | extracted core |
| Offset after trim, every seed | 1.5 mV | 1.06 mV | tt, sample 17 of 60 | extracted core |
| Changes of `hit` after the strobe falls, half a trim step around balance | 0 | 0 | every corner | schematic latch |
| Wrong latch decisions at half a trim step | 0 | 0 | every corner | schematic latch |
| Supply current, photocurrent excluded | 4 uA | 1.30 uA (1 nA), 1.55 uA (100 nA) | tt | extracted core |
| Bias start-up after vdd reaches 1.62 V | 250 us | 83.5 us | ss_cold, 10 us ramp | schematic |
| Bias loop phase margin (closed-loop estimate) | 45 deg | 76.3 deg | every corner | schematic |
| 20 kHz light of the same amplitude over the 10 kHz output | 0.05 | 0.035 (0.030 at tt) | ff_hot | model |
| Model against transistors, -16 dB frame signal, worst of 1, 10, 100 nA | 10% | 10.3%, 9.6%, 23.8%: missed, open | tt, ss_cold, ff_hot | model, extracted core |
| Failures of the controller's self-checking bench around the model | 0 | 0 | typical parameters | RTL and model |
| Controller outputs unknown after reset in Icarus | 0 | 0 | | RTL |
| Router violations in the stock OpenROAD flow (sky130hd) | 0 | 0 | | controller |
| Worst setup and hold slack, slow and fast Liberty corners, 5% derate | 0 ns | 492.1 ns, 0.147 ns | slow; fast | controller |
| Copy mismatch of the copier at 1 nA, sigma of 20 seeds (estimate) | | 5.65% | tt | schematic copier |
| Frame noise at the integrators (estimate from .noise) | | 2.39, 0.97 and 0.69 mV rms | tt, 1, 10 and 100 nA | extracted core |
| DRC, LVS and extraction of the drawn core | clean | clean, 12,589 um2 | | drawn core |
| Wiring capacitance on `sub`, `vbl`, `f2`, `pd` | | 6.30, 15.86, 76.72, 7.36 fF | | drawn core |
| Planted faults `latch_window` (circuit), `pair_drains` (layout) and `mpy_n_window` (logic) | caught | caught | every corner; LVS; logic bench | |
| Planted fault `gap_decode` (circuit, for the model) | caught | not judged, open | | model |

Since that run the trim bench fails a run that reads `hit` between the rails, and runs each strobe within 10 mV of balance at the latch's input at reltol 1e-4, because Gear at the frames' reltol of 1e-3 damped the latch's regeneration and gave its decisions a memory of about 0.5 mV (`doc/failures.rst`, Latch decisions damped by Gear in the trim frames). With that bench (`signoff sim` of the 60 samples on branch `hit`, outside CI) tt sample 17, the 1.06 mV above, ends 0.35 mV after trim, and the worst residual is 0.53 mV at tt (0.45 mV at ss_cold, 0.49 mV at ff_hot); the largest step is unchanged at 0.81 mV, and the untrimmed offset's sigma at ff_hot falls from 0.073 to 0.048 of the range, as two samples there no longer end the search 28 and 56 codes off. The `strobe` bench now also prints the comparator's hysteresis, referred to out_p - out_n: 0.047 mV at tt and 0 at ss_cold and ff_hot, to the 0.047 mV that its search resolves; no row reads it.

The settling loss misses its 15% by 1.4 to 1.7 points on the extracted core (13.0 to 13.4% on the schematic) and stands open in `signoff/pending` with its attempts. The model's agreement with the transistors misses its 10% at tt (10.3%, at 1 nA) and at ff_hot (23.8%), where the steering switches leak about 190 pA at 70 C and the model has no leakage; it stands open with its attempts, and so the planted fault `gap_decode` cannot be judged by signoff; run by hand at tt on a copy with its patch (`signoff sim` of the model bench at revision 61e622f), the model misses the faulty transistors by 3.4e5% at 10 nA. The project's own findings outside the specification's rows stand open too. Three of them come from runs outside CI, at revision 4ca0fc8 for the first two and 0650824 for the third, each on the extracted core, whose circuits this revision keeps: a dark pixel (a return of 0.16 nA with no background misses 5 of 5 frames at -42.9 mV; a return of 16 nA gives 71.2 mV, `make cases`), a background step after calibration (halving gives one false frame at 1 nA, +26.4 mV, and at 100 nA, +43.9 mV; doubling at 10 nA gives -30.0 mV, `make cases`), and the copier margin at the crossings of passives against transistors (90.3 mV and 96.8 mV at 100 nA, `make crossings`). A laser of ten times the background at 10 nA is detected in every frame (588 mV, `make cases`). The datasheet holds the crossings' table and the model's records (`make sweeps`).

That CI run took 1743 s (29.1 minutes) on this machine's 8 cores and 202.6 processor minutes in all (12,060 s user and 97 s system, the simulators included), and ended SIGNOFF PASS for the core and SIGNOFF OPEN for the channel. Of that, the 60 trim samples took about 138 processor minutes (122, 151 and 139 s a sample at tt, ss_cold and ff_hot), the nine channel runs about 51, the model bench about 6 and its planted fault about 2, and the controller's flow about 3. The total is over its 180 processor minutes and stands open in `signoff/pending` (`cpu_per_run`). The machine is shared, and the same decks ran 10 to 20% slower in this run than at revision 4ca0fc8 (a trim sample at tt took 122 s against 103 s, though it now runs two frames fewer). A second CI run at revision 218ff57, which differs from 61e622f only in documents, open items and one variable's name, gave every figure unchanged and took 2070 s and 245.5 processor minutes (a trim sample at tt 133 s, at ss_cold 177 s), so the load of the machine moves the total by a fifth.

## Commands

```
make test       # build the controller for d_cosim and the drawn core, run both sign-offs, print the open items
make layout     # the drawn core, build/layout/core.gds, from layout/core.tcl
make check      # unit tests of the benches' measurement scripts and of the plots' Python in build/venv
make channel    # channel at typical and 10 nA, and build/channel/channel_frame.png of the integrators over a frame
make cases      # cases outside the specification's rows at typical: dark pixel, background steps, strong laser
make crossings  # the block benches at the crossings of the ranges, and the channel at two of them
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
| `circuits/` | one hand-written SPICE subcircuit a block, `core.spice` and `channel.spice` above them |
| `layout/core.tcl` | Magic script that draws the core; `netcap.py` prints the extracted wiring capacitance |
| `rtl/jestra_ctrl.sv` | the controller |
| `model/` | `jestra_channel.sv`, the real-number model of the channel, and `params_tt.txt`, its parameters at typical |
| `tb/` | the controller's self-checking bench around the model, its reset test, and `logic.py`, which runs both |
| `flow/` | the controller's OpenROAD-flow-scripts configuration, SDC, hooks and `run_flow.py` |
| `model/bench/` | the model bench, `model.py` with `model_core.sp`, `model_chain.sp`, `model_frames.sp` and `model_channel.sv`, and `model_sweeps.py`, which runs the model's records on the same harness |
| `benches/` | ngspice testbenches, with `ctrl.inc` (controller in d_cosim), `ctrl_timing.sv` (frame timing read off the RTL), `frame.inc` (bench-driven controls), `photodiode.inc`, `edges.py` (edge count of the channel bench) and `crossings.toml` |
| `signoff/` | `jestra.toml` (the channel), `core.toml` (the drawn core), the project's copy of the locked limits, and `pending` |
| `tests/` | unit tests of `edges.py`, `netcap.py` and the plots' Python in `build/venv`; `faults/` holds the planted faults, patches applied to a copy |
| `doc/` | `datasheet.rst`, `design_review.rst`, `failures.rst`, the plot scripts, their pictures and `requirements.txt`, the pinned packages of the plots' Python |

The ports of the channel and of the controller, the frame timing, the drawn core and the main sizes of each block are in `doc/datasheet.rst`.
