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

RESULTS_TABLE

Every figure comes from the schematic netlists in `circuits/` (the core is not drawn yet), simulated in ngspice with the kit's models through `signoff`. The `run` column names the command that made the figure.

## Commands

```
make test       # build the controller for d_cosim, run the whole sign-off, print the open items
make channel    # channel at typical and 10 nA, and doc/channel_frame.png of the integrators over a frame
```

`make test` is the CI command (`.ci/run` installs what it needs and calls it). It needs `signoff`, the project's sign-off tool, with ngspice, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every limit not yet met and every part not yet built, with its reason. `make channel` also needs Python with NumPy and Matplotlib.

CI_TIME

## Files

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, `core.spice` and `channel.spice` above them |
| `rtl/jestra_ctrl.sv` | the controller |
| `benches/` | ngspice testbenches, with `ctrl.inc` (controller in d_cosim), `frame.inc` (bench-driven controls) and `photodiode.inc` |
| `signoff/` | `jestra.toml`, the project's copy of the locked limits, and `pending` |
| `doc/` | `design_review.rst`, `failures.rst`, the plot script |

The controller's ports and timing, the block ports and the benches are described in `doc/datasheet.rst`.
