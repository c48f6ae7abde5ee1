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

The filter's corner is set by the gate bias of its pseudo-resistors (a 20 pA replica), not by the photocurrent. The filtered average is subtracted from the photocurrent at `sub`, and the difference, riding on a quarter of the average, drives a subthreshold log stage against a matched baseline. A weak-inversion pair matched to the log stage turns Vmod - Vbl back into a bounded current difference, which MPY+ and MPY- steer onto two 1 pF capacitors. Source followers, a degenerated PMOS preamplifier with an 8-bit current-steering trim DAC, and a StrongARM latch make the decision. The controller `jestra_ctrl` runs the frame and, at start-up, an 8-bit successive-approximation search on the DAC with the laser off.

## Results

All figures below come from one CI run of `make test` (`signoff run signoff/jestra.toml`) at revision a120598, whose circuits and benches this revision keeps, on the schematic netlists, at tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C). Trim rows use 20 fixed mismatch seeds at each corner.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| Missed -16 dB frames after calibration, 1 nA, 10 nA, 100 nA | 0 | 0 | every corner | schematic |
| Smallest frame-end signal at -16 dB | | 63.3 mV | ss_cold, 1 nA | schematic |
| Margin of that signal over the threshold (44 nominal steps) | | 43.4 mV | ss_cold, 1 nA | schematic |
| False frames in ten background frames | 0 | 0 | every corner, 1 nA to 100 nA | schematic |
| Missed -20 dB frames (stretch) | 0 | 0 | every corner | schematic |
| Calibration time from vdd at 1.62 V | 10 ms | 6.04 ms (6.89 ms worst) | tt (ss_cold, 100 nA) | schematic |
| Pair tail drain voltage at 1 nA | 220 mV or more | 262 mV | ff_hot | schematic |
| Filter corner, 1 nA and 100 nA | 100 Hz to 1 kHz | 247 Hz to 354 Hz | ss_cold 100 nA to ff_hot 1 nA | schematic |
| Largest trim step, referred to out_p - out_n | 1 mV | 0.88 mV | ss_cold (57 of 60 samples, see below) | schematic |
| Untrimmed offset over trim range, sigma | 0.25 | 0.069 | ff_hot | schematic |
| Offset after trim, every seed | 1.5 mV | 4.16 mV, missed in 7 of 57 samples | tt and ff_hot | schematic |
| Supply current, photocurrent excluded | 4 uA | 1.28 uA (1 nA), 1.53 uA (100 nA) | tt | schematic |
| Bias start-up after vdd reaches 1.62 V | 250 us | 82 us | ss_cold, 10 us ramp | schematic |
| Bias loop phase margin (closed-loop estimate) | 45 deg | 76 deg | every corner | schematic |
| Frame noise at the integrators (estimate from .noise) | | 2.2, 1.0 and 0.73 mV rms | tt, 1, 10 and 100 nA | schematic |
| Dark pixel, -16 dB return of 1 nA (printed) | | 5 of 5 frames missed | tt | schematic |
| Laser ten times the background (printed) | | 0 missed | tt, 10 nA | schematic |
| Background doubling after calibration (printed) | | 0 false | tt, 10 nA | schematic |

Three trim samples (tt seed 14, ss_cold seed 20, ff_hot seed 13) end in ngspice errors: a stop condition of their search was passed over and the run went on to its end, so signoff voids them and the trim rows stand open. The offset after trim misses its limit in some seeds because the comparator's hold latch can change state as the strobe falls (`doc/failures.rst`). Both stand in `signoff/pending`, with the real-number model, the logic bench and flow, the drawn core and the planted faults, which are not built yet.

Every figure comes from the schematic netlists in `circuits/` (the core is not drawn yet), simulated in ngspice with the kit's models through `signoff`.

## Commands

```
make test       # build the controller for d_cosim, run the whole sign-off, print the open items
make channel    # channel at typical and 10 nA, and doc/channel_frame.png of the integrators over a frame
```

`make test` is the CI command (`.ci/run` installs what it needs and calls it). It needs `signoff`, the project's sign-off tool, with ngspice, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every limit not yet met and every part not yet built, with its reason. `make channel` also needs Python with NumPy and Matplotlib.

The whole CI (`.ci/run` in a fresh clone with an empty HOME) took 30 minutes on this machine's 8 cores, 218 CPU-minutes in all, and ended SIGNOFF OPEN. A channel run takes about 5 CPU-minutes and a trim sample about 3, above the 3 and 1 of the budget.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, `core.spice` and `channel.spice` above them |
| `rtl/jestra_ctrl.sv` | the controller |
| `benches/` | ngspice testbenches, with `ctrl.inc` (controller in d_cosim), `frame.inc` (bench-driven controls) and `photodiode.inc` |
| `signoff/` | `jestra.toml`, the project's copy of the locked limits, and `pending` |
| `doc/` | `design_review.rst`, `failures.rst`, the plot script |

The ports of the channel and of the controller, the frame timing and the main sizes of each block are in `doc/datasheet.rst`.
