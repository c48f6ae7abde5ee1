Jestra pixel channel
====================

Jestra is one channel of a light-section range finder on SKY130 with 1.8 V devices. It flags a laser spot pulse-modulated at 10 kHz inside a photocurrent of 1 nA to 100 nA that is mostly background, once per 0.5 ms frame, after calibrating its own offset at start-up.

Operation
---------

The photodiode's cathode ``pd`` is held by a cascoded PMOS diode, and two cascoded copies of the photocurrent feed the background filter and the subtraction node ``sub``. The filter is an NMOS diode (M_nd) followed by two pseudo-resistors and two 1 pF MIM capacitors. The pseudo-resistors' gates sit one Vgs(20 pA) above M_nd's gate, so their conductance is set by the 20 pA bias and not by the photocurrent. The ladder's corner, from M_nd's gate to ``f2``, stays between 176 Hz and 331 Hz over background and corner on the extracted core (133 Hz at ss, 70 C and 1.62 V). At 1 nA the ladder loads M_nd's diode, so the corner from the photocurrent to the sinks lies below the ladder's, while at 100 nA the two agree. M_q and the pseudo-resistors are drawn at L = 1, so that their gate bias comes up from 20 pA within about 2.6 ms of the supply (failure note "Filter bias rising for 8 ms at ss and 70 C"). NMOS sinks matched to M_nd take three quarters of the filtered average from ``sub`` and a quarter towards the baseline. ``sub`` then carries the photocurrent less three quarters of its average, which rides on a quarter of the average plus a 20 pA floor, and the diode M_log turns it into Vmod. A matched diode M_bl carries the quarter of the average plus the same floor and gives Vbl.

An NMOS pair matched to M_log and M_bl takes Vmod and Vbl with a 2 nA tail, so its drain currents divide as I_log over I_bl. During MPY+ the pair's drains discharge C2 and C3, during MPY- they swap, and in the gaps both go to a dump node. Over a frame of five 100 us periods the common mode falls by about 0.45 V, and a laser in phase with MPY+ makes out_p - out_n positive. Two source followers, a degenerated PMOS preamplifier with an 8-bit current-steering trim DAC on its outputs, a StrongARM latch and a set-reset latch give the decision ``hit`` at each frame's strobe. The set-reset latch listens to the StrongARM only in a window that opens as the strobe rises and closes 30 to 47 ns later, when the strobe, delayed by a 350 kohm and 150 fF network, shuts the two hold gates; so nothing that happens while the StrongARM precharges at the strobe's fall reaches ``hit``.

At start-up the controller holds the filter in preset for three frames, lets it settle for one, then searches the trim code in eight frames, MSB first, with the laser off. A bit is kept when the comparator gives no hit, so the result c* is the largest code without a hit. The channel then runs at c* - thr (thr = 44 steps, about 20 mV), so a frame trips only when the laser adds more than the threshold.

.. image:: channel_frame.png

The integrators' outputs over a background frame and a -16 dB frame at 10 nA and typical conditions on the extracted core (``make channel`` at revision 570e1be, frame-end signal 95.7 mV, which runs ``signoff sim signoff/jestra.toml channel --corner tt --at ibg=10n --at mode=0``).

Channel ports
-------------

========== ============== ==========================================================
Port       Direction      Meaning
========== ============== ==========================================================
vdd, vss   supply         1.62 V to 1.98 V, ground
pd         analog input   photodiode cathode, anode at vss
mpy_p      digital input  steering phase, laser window
mpy_n      digital input  steering phase, dark window
int_rst    digital input  resets C2 and C3 to vdd
preset     digital input  shorts the filter's pseudo-resistors
cmp_clk    digital input  latch strobe
trim[7:0]  digital input  trim code, 128 adds nothing
hit        digital output decision held from one strobe to the next
========== ============== ==========================================================

Every digital input passes through kit inverters (``drivers``) before it reaches a switch.

Controller
----------

``jestra_ctrl`` runs at 1 MHz. One correlation period is 100 cycles and a frame is five periods. ``rst_n`` clears every register at once and is released through two flip-flops, so that a release near a clock edge cannot start some counters a cycle before the others; the strobe of frame 0 comes two cycles after the first rising clock edge that sees ``rst_n`` high.

============ ========================================================================
Cycle        Event
============ ========================================================================
0 (frame)    ``cmp_clk`` strobes the latch, ``frame`` pulses
1 (frame)    ``int_rst`` resets C2 and C3
10 (frame)   ``hit`` is sampled, the next trial code or ``detect`` is updated
2 to 49      ``mpy_p`` high
52 to 99     ``mpy_n`` high
0 to 49      ``laser_sync`` high, only after ``cal_done``
============ ========================================================================

============ ========= ================================================================
Port         Direction Meaning
============ ========= ================================================================
clk          in        1 MHz clock
rst_n        in        asynchronous reset, active low
hit          in        the channel's decision
thr[5:0]     in        detection threshold in trim steps (44 in the benches)
mpy_p/mpy_n  out       steering phases
int_rst      out       integrator reset
preset       out       filter preset, high in frames 0 to 2
cmp_clk      out       latch strobe
trim[7:0]    out       128 until the search, then the trial codes, then c* - thr
detect       out       decision of the last frame, after cal_done (one a channel)
frame        out       one cycle per frame
cal_done     out       high from frame 12 on
cal_fail     out       c* was 255 or below thr; the code is then saturated (0, or 255 - thr)
                       (one a channel)
laser_sync   out       10 kHz laser phase, low until the frame after cal_done
sel          out       one-hot select of a column's slot (one a channel, held high with one)
eq           out       preamplifier equaliser of a column's slot (held low with one channel)
============ ========= ================================================================

Calibration
-----------

Frames 0 to 2 hold the filter in preset, frame 3 lets it settle, and frames 4 to 11 try the trim code's bits from the top down, one a frame, with the laser off. At the strobe that ends a frame the latch says whether the code under trial already makes the comparator trip; a bit is kept when it does not. At cycle 10 of frame 12 the controller sets the operating code c* - thr and raises ``cal_done``, and ``laser_sync`` starts with frame 13.

``rst_n`` is to be released once vdd has reached 1.62 V. ``cal_done`` then rises 6,012 cycles after the first rising clock edge that sees ``rst_n`` high (``ctrl_start`` plus ``ctrl_cal_done`` in ``build/ctrl_timing.inc``, which make reads off the RTL), and that edge comes within a cycle of the release, so ``cal_done`` comes at most 6.013 ms after the release. The 10 ms of the calibration row therefore holds for a release up to 3.98 ms after vdd reaches 1.62 V, and for a column up to 10 ms less the column's time from reset to ``cal_done`` (section Column mode). The channel and column benches release ``rst_n`` 20 us after vdd reaches 1.62 V and count their calibration times from vdd at 1.62 V, so the longer delays are computed from the cycle counts and not simulated. The channel bench's 6.04 ms includes those 20 us, the wait for the clock's edge and the 5 us by which the bench's d_cosim delays each controller output.

.. image:: calibration.png

The sequence on the real-number model at 10 nA and typical parameters, with the laser at -16 dB from frame 13 (``make sweeps`` at revision 570e1be, ``build/model_sweeps/calibration.csv``, drawn by ``doc/plot_model.py``). The search ends at c* = 128 and the channel runs at code 84; every laser frame trips.

The trim DAC moves the comparator's balance in steps that are referred here to the integrators' difference. At typical the 255 steps lie between 0.36 mV and 0.48 mV (``make sweeps`` at revision 570e1be); the smallest are the segment carries in the middle of the range (127 to 128 and 159 to 160), where 31 binary units give way to one segment of 32. They come from the chain's balance at the seven segment codes and the five binary bits, simulated on the schematic blocks by the model bench at tt, and added as the DAC adds its units (``make sweeps``, ``build/model_sweeps/trim_steps.csv``).

.. image:: trim_steps.png

Results
-------

The figures come from one CI run (``.ci/run``, which calls ``make test``) in a fresh clone with an empty HOME at revision 8914d99, with nothing else running on the machine. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C), and the trim rows use 20 fixed mismatch seeds at each, 60 complete samples. "Extracted core" means the drawn core as extracted, with the other blocks as schematics; "model" means the real-number model with its parameters from those netlists at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Where
     - Source
   * - Missed -16 dB frames after calibration, 1 nA to 100 nA
     - 0
     - 0
     - every corner
     - extracted core
   * - Frame-end signal at -16 dB, smallest
     -
     - 68.0 mV (83.6 mV at tt)
     - ss_cold, 1 nA
     - extracted core
   * - False frames in ten background frames
     - 0
     - 0
     - every corner, 1 nA and 100 nA
     - extracted core
   * - Missed -20 dB frames (stretch)
     - 0
     - 0, smallest signal 48.4 mV
     - every corner
     - extracted core
   * - Calibration time from vdd at 1.62 V
     - 10 ms
     - 6.04 ms, set by cal_done, rst_n released 20 us after vdd reaches 1.62 V
     - every corner and background
     - extracted core
   * - Pair tail drain voltage at 1 nA
     - 220 mV
     - 271.2 mV
     - ff_hot
     - extracted core
   * - Missing resets, strobes and steering edges
     - 0
     - 0
     - tt, 1 nA to 100 nA
     - extracted core
   * - Ladder's corner of the filter, M_nd's gate to ``f2``
     - 100 Hz to 1 kHz
     - 176.1 Hz to 331.2 Hz
     - every corner, 1 nA and 100 nA
     - extracted core
   * - Copier margin over 4 UT
     - 100 mV
     - 131.2 mV
     - ff_hot, 100 nA
     - extracted core
   * - Signal lost to front-end settling at 1 nA
     - 15%
     - 16.10%, 16.29%, 16.80% (open)
     - tt, ss_cold, ff_hot
     - extracted core
   * - Integrator droop with the steering off, as a current
     - 20 pA
     - 3.44 pA (0.007 pA at tt, 0.003 pA at ss_cold)
     - ff_hot
     - extracted core
   * - Largest trim step
     - 1 mV
     - 0.82 mV
     - ss_cold, 60 samples
     - extracted core
   * - Untrimmed offset over trim range, sigma
     - 0.25
     - 0.034
     - ss_cold
     - extracted core
   * - Offset after trim
     - 1.5 mV
     - 0.64 mV
     - ff_hot, 60 samples
     - extracted core
   * - Changes of ``hit`` after the strobe falls
     - 0
     - 0
     - every corner
     - schematic latch
   * - Wrong latch decisions at half a trim step
     - 0
     - 0
     - every corner
     - schematic latch
   * - Comparator hysteresis, referred to out_p - out_n (no row)
     -
     - 0.047 mV at tt, 0 at ss_cold, 0.33 mV at ff_hot, to the 0.047 mV that the search resolves
     - every corner
     - schematic latch
   * - Supply current, photocurrent excluded
     - 4 uA
     - 1.47 uA at 1 nA, 1.72 uA at 100 nA
     - tt
     - extracted core
   * - Bias start-up after vdd reaches 1.62 V, Iq and Imin included
     - 250 us
     - 194.5 us (109.2 us on the 10 us ramp)
     - ff_hot, 1 ms ramp
     - schematic
   * - Bias loop phase margin (estimate from the closed loop)
     - 45 deg
     - 76.3 deg
     - every corner
     - schematic
   * - Copy mismatch of the copier at 1 nA, sigma (estimate)
     -
     - 7.61%
     - tt, 20 seeds
     - schematic copier
   * - 20 kHz light of the same amplitude over the 10 kHz output
     - 0.05
     - 0.024 (0.018 at ss_cold)
     - tt and ff_hot
     - model
   * - Model against transistors, -16 dB frame signal, worst of 1, 10, 100 nA
     - 10%
     - 3.9%, 3.1%, 1.4%
     - tt, ss_cold, ff_hot
     - model and extracted core
   * - Failures of the controller's self-checking bench
     - 0
     - 0
     - typical parameters
     - RTL and model
   * - Outputs unknown after reset
     - 0
     - 0
     -
     - RTL
   * - Router violations, controller
     - 0
     - 0
     -
     - OpenROAD flow
   * - Worst setup and hold slack, slow and fast corners, 5% derate
     - 0 ns
     - 493.2 ns and 0.142 ns
     - slow, fast
     - OpenROAD flow
   * - Frame noise at the integrators (estimate from .noise)
     -
     - 2.39, 0.96 and 0.69 mV rms at 1, 10 and 100 nA
     - tt
     - extracted core

The settling loss misses its 15% on the extracted core and stands open, with its attempts in the failure notes.

Limits of the channel
---------------------

Two cases lie outside the specification's rows and are limits of the channel, not faults to be trimmed away. Their figures come from ``make cases`` at revision 570e1be on the extracted core at tt.

A dark pixel, below the 1 nA range, inverts. With no background a -16 dB return of 0.16 nA misses 5 of 5 frames at a frame-end difference of -43.0 mV, because the copier's input and ``sub`` on their picoampere floor lag the 10 kHz modulation by more than 90 degrees; a return of 16 nA is detected in every frame (71.8 mV). A fixed pedestal current at ``pd`` cannot mend it: the filter removes three quarters of it, and lifting the pole at ``sub`` to 30 kHz takes about 1.2 nA, which would halve the 1 nA signal at ss_cold. A pedestal that shrinks as the background grows is not built.

A background step inside a frame's last window reads as signal in that frame, because within one frame it cannot be told from the laser. A halving 25 us before the frame's end gives about the step times 25 us of charge against the laser's five windows of 48 us; it reads +26.6 mV and gives one false frame at 1 nA, and +44.5 mV with one false frame at 100 nA. A doubling at 10 nA reads -29.7 mV and gives none. Later frames are unaffected once the filter has followed the step. A laser of ten times the background at 10 nA is detected in every frame (611 mV).

Crossings of the ranges
-----------------------

Beyond the three corners, each block's shortest bench and the channel were run once, outside CI, by ``make crossings`` at revision 0650824, whose core this revision keeps: slow and cold at high supply (ss_cold_high: ss, 0 C, 1.98 V, high R and C), fast and hot at low supply (ff_hot_low: ff, 70 C, 1.62 V, low R and C), and the passives against the transistors (ss_cold_fast_rc: ss, 0 C, 1.62 V, low R and C; ff_hot_slow_rc: ff, 70 C, 1.98 V, high R and C). The core is the extracted one; the channel ran at the first two crossings.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - Result over the crossings
     - Worst at
   * - Bias start-up, 10 us and 1 ms ramps (bias_startup)
     - 250 us
     - 75.3 us
     - ff_hot_slow_rc
   * - Bias loop phase margin (bias_stability)
     - 45 deg
     - 72.8 to 76.3 deg
     - ff_hot_slow_rc
   * - Ladder's corner of the filter, M_nd's gate to ``f2``, 1 nA and 100 nA (lpf_corner)
     - 100 Hz to 1 kHz
     - 183.7 to 442.8 Hz
     - ff_hot_slow_rc 100 nA, ss_cold_fast_rc 1 nA
   * - Copier margin over 4 UT, 1 nA and 100 nA (copier_margin)
     - 100 mV
     - 90.3 mV and 96.8 mV, missed; 124.4 mV or more at the other two
     - ff_hot_slow_rc and ss_cold_fast_rc, 100 nA
   * - Settling loss at 1 nA (settling_loss)
     - 15%
     - 15.4 to 17.6%, missed as at the corners
     - ff_hot_low
   * - Changes of ``hit`` after the strobe falls (latch_flips)
     - 0
     - 0
     - every crossing
   * - Wrong decisions at half a trim step (latch_decisions)
     - 0
     - 0
     - every crossing
   * - Missed -16 dB and -20 dB frames, false frames, 1 nA and 100 nA (detect, stretch_20db, no_false)
     - 0
     - 0
     - ss_cold_high, ff_hot_low
   * - Frame-end signal at -16 dB
     -
     - 74.4 mV to 96.5 mV
     - ss_cold_high 1 nA
   * - Calibration time
     - 10 ms
     - 6.04 to 6.82 ms
     - ss_cold_high 100 nA
   * - Pair tail drain voltage at 1 nA (tail_headroom)
     - 220 mV
     - 268.6 mV
     - ff_hot_low
   * - Missing resets and edges (frame_resets, frame_edges)
     - 0
     - 0
     - ss_cold_high, ff_hot_low

The filter's bias was redrawn after that run (M_q and the pseudo-resistors at L = 1, failure note "Filter bias rising for 8 ms at ss and 70 C"), and ``make crossings`` now also runs slow and hot at low supply (ss_hot_low: ss, 70 C, 1.62 V, high R and C), where the filter settles last. The figures of the redrawn filter at that crossing come from ``signoff sim`` of the block benches and the channel at revision 81d9d13 on the extracted core. With the redrawn filter the block benches at all five crossings give a ladder corner (M_nd's gate to ``f2``) of 133.4 Hz (ss_hot_low, 100 nA) to 351.4 Hz (ss_cold_fast_rc, 1 nA) and a settling loss of 15.0 to 21.5% (ss_hot_low) at the same revision; the other figures in the table above are those of revision 0650824.

.. list-table::
   :header-rows: 1

   * - Figure (row), ss_hot_low
     - Limit
     - 1 nA
     - 100 nA
   * - Missed -16 dB frames, false frames (detect, no_false)
     - 0
     - 0, 0
     - 0, 0
   * - Missed -20 dB frames (stretch_20db)
     - 0
     - 0
     - 0
   * - Frame-end signal at -16 dB, smallest
     -
     - 51.3 mV
     - 61.2 mV
   * - Calibration time (cal_time)
     - 10 ms
     - 6.04 ms (``f2`` settled at 1.53 ms)
     - 6.04 ms (``f2`` settled at 2.53 ms; 9.51 ms before the redraw)
   * - Ladder's corner of the filter, M_nd's gate to ``f2`` (lpf_corner)
     - 100 Hz to 1 kHz
     - 161.4 Hz
     - 133.4 Hz
   * - Copier margin over 4 UT (copier_margin)
     - 100 mV
     -
     - 120.0 mV
   * - Settling loss (settling_loss)
     - 15%
     - 21.5%, missed as at the corners
     -

The column mode redrew the bias since (section Column mode) and added the select switches and the equaliser. With the redrawn bias the start-up at the five crossings reads at most 204.7 us on the ``bias_start`` bench and 214.7 us with the gates of 64 rows (ff_hot_slow_rc on the 1 ms ramp), from ``signoff sim`` of ``benches/crossings.toml`` at revision 26b0e78; the other figures of the table were not run again.

The copier's margin falls under its row at the crossings of passives against transistors because the vcp replica's current follows the bias resistor while the copier's current does not; it is listed in ``signoff/pending`` (``crossing_copier_margin``).

Column mode
-----------

A column of N channels shares one comparator. Each channel keeps its core, its own tail, filter and floor currents (``chanbias``) and its two followers, which become the row's source followers onto the two column lines ``fp`` and ``fn`` through NMOS select switches. The column-line sinks, the preamplifier, the trim DAC, the latch and the bias core are shared (``circuits/column.spice``, eight rows of ``circuits/row.spice``). The channel is the same circuit as a column of one, with its select held on and the equaliser off.

The preamplifier's outputs carry long diode loads with a cross-coupled pair, about a microsecond's time constant, so in a column a slot would otherwise leave a fifth to a half of the slot before at the strobe. An NMOS switch (W = 1, L = 0.15) shorts ``oa`` and ``ob`` while the channel and its code change and releases them two cycles before the strobe. Each channel's per-channel currents come from devices in its row whose gates are the column's gate lines, so a channel's mismatch moves only its own currents. The column bias drives the gates of up to 64 rows: its reference diodes run at four times (``ng``), 64 times (``pq``) and 32 times (``nq``) their former currents at the same current density, and ``pq`` is pulled down during start-up until ``nq`` reaches its level. This costs 162 nA of the column's supply and starts the bias with 64 rows' gates within the 250 us of the bias row.

Column ports
~~~~~~~~~~~~

============== ============== ==========================================================
Port           Direction      Meaning
============== ============== ==========================================================
vdd, vss       supply         1.62 V to 1.98 V, ground
pd0 to pd7     analog input   the rows' photodiode cathodes
mpy_p, mpy_n   digital input  steering phases, every row
int_rst        digital input  resets every row's C2 and C3
preset         digital input  shorts every row's filter
cmp_clk        digital input  latch strobe
eq             digital input  shorts the preamplifier's outputs
sel0 to sel7   digital input  connects row k's followers to the column lines
trim[7:0]      digital input  trim code of the row in its slot
hit            digital output decision held from one strobe to the next
============== ============== ==========================================================

Slot timing
~~~~~~~~~~~

``jestra_ctrl`` with CHANNELS = N opens each frame with a readout gap of N slots of four cycles, then runs the five periods of the channel. A frame is 500 + 4N cycles (532 us for eight channels). The cycles below are counted from the frame's start, and the events of the first period repeat in the four after it.

==================== ========================================================================
Cycle                Event
==================== ========================================================================
4k                   ``sel[k]`` rises, ``trim`` takes channel k's code, ``eq`` high, ``frame``
                     pulses with k = 0
4k + 1, 4k + 2       ``eq`` low, the preamplifier settles
4k + 3               ``cmp_clk`` strobes; ``sel[k]`` falls at 4k + 4
4k + 7               channel k's ``hit`` is read (4N + 3, in the first period, for the last)
4N + 1               ``int_rst`` resets every row
4N + 2 to 4N + 49    ``mpy_p`` high
4N + 52 to 4N + 99   ``mpy_n`` high
4N to 4N + 49        ``laser_sync`` high after ``cal_done``, low in the gap
==================== ========================================================================

Outside the gap every ``sel`` is low. The calibration is the channel's: three preset frames, one settling frame and eight search frames, in each of which every channel tries its own bit in its own slot, so ``cal_done`` rises in frame 12 (6.4 ms from reset for eight channels, 9.3 ms for 64, so the 10 ms of the calibration row is passed above 76 channels). Each channel then runs at its own c* - thr. ``detect`` and ``cal_fail`` are vectors of N, and ``cal_fail[k]`` follows the channel's rule. With CHANNELS = 1 ``sel`` is held high and ``eq`` low, and every other output is the former controller's, cycle by cycle (``make ctrl-equivalence``: an induction proof in Yosys against the controller before the column mode, and 151,790 compared samples over 159 frames with random ``hit``, thresholds and resets).

Column results
~~~~~~~~~~~~~~

In CI (revision 8914d99) the ``scan`` bench holds eight rows' integrator outputs on their 1 pF capacitors, each row at its own code (104 to 167), and reads them through the select switches, the column lines, the equalised preamplifier, the DAC and the latch in the slot timing. Each row's balance is searched in that timing, and the test frames set the rows alternately 200 mV and half a trim step from it, with every large difference of either sign ahead of each small one. The ``column_start`` bench starts the column bias with the gates of 64 rows on its lines.

=================================================== ============ ===================================== =============
Figure                                              Limit        Result                                Where
=================================================== ============ ===================================== =============
Wrong decisions, 200 mV and half a step             0            0                                     every corner
Decisions that change with the slot before          0            0 (0.002 to 0.004 mV of memory)       every corner
Settled fraction of the preamplifier at the strobe               0.76, 0.83, 0.74                      tt, ss_cold, ff_hot
Settling error at the strobe, referred to the input              0.23, 0.24, 0.32 mV (0.49 to 0.72 of  tt, ss_cold, ff_hot
                                                                 a step)
Start-up of the column bias with 64 rows' gates     250 us       206.4 us (107.3 to 134.7 us on the    ff_hot, 1 ms ramp
                                                                 10 us ramp)
=================================================== ============ ===================================== =============

The settling error is the difference between the preamplifier's output at the strobe and its settled value for the same input, and most of it is a shift with the code that the calibration takes in. With two mismatch samples at tt (``make scan`` at revision 84cb320, with the search then 2 mV wide in five frames) there was no wrong or slot-dependent decision either, with a settled fraction of 0.77 to 0.78.

``make column`` runs three rows on transistors at tt through start-up, calibration, two background frames and three frames with the -16 dB laser, with the controller of a column in d_cosim: row 0 at 1 nA and row 1 at 100 nA take the laser, row 2 at 10 nA stays dark. The core is the drawn one as extracted. At revision d29fa61 every laser frame tripped and no background or dark frame did:

============================================ ===================================================
Figure                                       Result
============================================ ===================================================
Missed laser frames, 1 nA and 100 nA         0 of 3, 0 of 3
False frames, 1 nA and 100 nA rows           0 of 2, 0 of 2
False frames, dark row at 10 nA              0 of 5 (largest frame-end difference -0.44 mV)
Smallest frame-end signal at -16 dB          85.3 mV (1 nA), 100.9 mV (100 nA)
Codes after calibration                      84, 85, 85; no ``cal_fail``, no undecided read
Calibration time from vdd at 1.62 V          6.19 ms, set by ``cal_done``
============================================ ===================================================

The supply of the column over the background frames splits into each row's own current, less its photocurrent, and the shared blocks' 1.03 uA. The shared current is below the channel's because the column-line sinks carry current only while a row is selected.

========== =================== =============================== ===============================
Background Row's own current   Per channel, three channels     Per channel, eight (estimate)
========== =================== =============================== ===============================
1 nA       10.1 nA             0.354 uA (budget 0.44 uA)       0.139 uA (budget 0.17 uA)
10 nA      31.0 nA             0.375 uA (budget 0.46 uA)       0.160 uA (budget 0.19 uA)
100 nA     255.1 nA            0.599 uA (budget 0.69 uA)       0.384 uA (budget 0.41 uA)
========== =================== =============================== ===============================

The budget is 2.5 Idc + 2 nA + 1.3 uA / N. The eight-channel figures add an eighth of the three-channel run's shared current to each row's own, so they leave out the sinks' longer gap.

On the real-number model (``make column-model`` at revision f7cbc54, offsets drawn with a sigma of 0.031 of the DAC's span for each channel and once for the comparator) a column of eight ends every search on the model's balance, detects 25 of 25 laser frames and no background frame, and raises ``cal_done`` at 6.42 ms. A column of 64 does the same over 165 laser and 155 background frames, with codes from 102 to 142 and ``cal_done`` at 9.33 ms. The logic bench's column case (eight channels around the model) checks the slot schedule, the one-hot select, each channel's code against its model offset, ``detect`` per channel at 1, 10 and 100 nA, ``cal_fail`` for two channels balanced past either end of the DAC (codes 0 and 211) and a reset in the middle of calibration; the planted slip ``mpy_n_window`` fails it with the channel's cases (619 failures in all). The controller of eight channels through the flow (``make flow-column`` at revision f7cbc54) has 1,189 cells (10,065 um2) after synthesis and 208 flip-flops, on a die of 160.6 um, with no router violation, 492.2 ns of setup slack and 0.163 ns of hold slack at a 5% derate.

The column is a first cut at typical. The ``scan`` rows run without mismatch at every corner in CI and with two mismatch samples at tt in ``make scan``; the three-row transistor run is at tt only. At each gap's start the column lines rise from ground, where the sinks left them in the periods, and kick the gate line ``ng`` by about 30 mV through the sinks' large devices, so the DAC's reference current runs about 10% high for some 300 us. It repeats every frame, so the calibration takes it in, but the DAC's step in the slot timing is about 10% above the one the trim bench measures. These and the scan bench's processor time are listed in ``signoff/pending``.

Drawn core
----------

The core (copier, filter, log stage and integrator) is drawn as one cell ``core`` by ``layout/core.tcl``, a Magic script that places the kit's devices and writes out every wire; ``make layout`` writes ``build/layout/core.gds``. It measures 121.3 um by 103.8 um, 12,589 um2, of which the two 1 pF integrating capacitors take the lower half.

.. image:: core.png

- The copier's three mirror devices are interdigitated with dummies at the row ends, each cascode under its mirror's drain; the log stage's mirrors share the copier's n-well inside one n-tap ring.
- M_log, M_bl and the pair's two devices stand in a common-centroid quad, M_log and M_bl on one diagonal, the pair on the other, with a dummy at each row end, in a p-tap ring.
- M_nd's four units sit on the corners of one array, the baseline sink in its middle and the three sub sinks around it, with dummies at the row ends.
- C2 and C3 are four 11.18 um MIM units each in a checkerboard inside a ring of dummy units; C1 and C0 stand in a column to their right, with the baseline capacitor above them.
- ``sub`` runs from the copier straight down onto M_log's gate and ``vbl`` beside the pair, both clear of the phases, which enter on the far side of the switches. Supplies run in rings of metal 1 and metal 2.

The extracted wiring capacitance, from ``make test`` (``signoff extract`` of ``signoff/core.toml`` and ``layout/netcap.py``), is 6.30 fF on ``sub``, 15.86 fF on ``vbl``, 76.72 fF on ``f2`` and 7.36 fF on ``pd``. ``signoff run signoff/core.toml`` runs DRC, LVS and extraction of the core, the ladder's corner (M_nd's gate to ``f2``) through the extracted core at every corner, and the planted layout fault ``pair_drains`` (the pair's drain tracks crossed), which LVS catches.

Real-number model
-----------------

``model/jestra_channel.sv`` is a real-number SystemVerilog model of the channel with the ports of ``channel`` (``pd`` as a photocurrent), run in Icarus under the controller itself. It reads its parameters at time 0 from the file named by ``+model_params``, integrates with backward-Euler steps of 20 ns after every input change, growing to 1 us, and makes the same decisions as the latch at each strobe. The model has no noise.

============== ==========================================================================
Block          Equations
============== ==========================================================================
copier         ``pd`` carries the input diode's current I_in = I_s exp((vdd - V_pd) / (n_pd UT));
               each copy is a I_in
log nodes      ``pd``, ``sub``, ``vbl`` and ``vls`` are solved together, C dV/dt = J(V), with the
               capacitance matrix C and diodes I = I_s exp((V_g / n - k V_s) / UT), k below
               1 for the log diodes, so each node's time constant follows C n UT / I; the
               matrix carries the copy's lag
filter         the log of the copy through the ladder G-C0-G-C1, G = 6 Iq / UT, shorted in
               preset; the sinks take s and g times the exponential of its output
pair           I_a / I_b = (I_log / I_bl)^(n_log / n_pair), with I_a + I_b the tail current,
               which falls with the integrators' level; the branch steered onto the lower
               capacitor loses current as exp(k (V_da - V_db))
integrators    C2 and C3 reset to vdd, with their coupling C_pn, discharged by their branch in
               MPY+ and MPY- with each window's charge and the drivers' edge delays; each
               window's start takes c_edge (V_self - V_other) from either; the off switches
               leak i_leak, from the higher integrator into the lower one's branch in a
               window; the drains' steps pull on ``sub`` and ``vbl`` through their
               gate-drain capacitance
comparator     latch input = A (out_p - out_n) + offset + DAC(code), the DAC as seven
               segments and five binary bits; ``hit`` is the sign at the strobe
============== ==========================================================================

The ``model`` bench takes every parameter at its corner from simulations of the drawn core as extracted and of the schematic blocks (``model/bench/model.py``): operating points with test currents into ``sub`` and ``vbl`` and the laser held on give the diodes' slopes, the copy's gain and the sinks' shares; injections at 20 kHz give the capacitance matrix; the chain's balance at the segment and bit codes gives the DAC; and a transistor run of preset, background and laser frames gives the drivers' delays and each window's charge. It then runs the model over the same frames at 1, 10 and 100 nA and prints the largest difference of the -16 dB frame's signal (``model.error_pct``), and the signal of 20 kHz light of the same amplitude over that of 10 kHz, at two phases (``model.ratio_20k``). ``make model-params`` writes ``model/params_tt.txt``, which the logic bench and the model's records use.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model against transistors, worst of 1, 10, 100 nA
     - 20 kHz over 10 kHz
   * - tt
     - 3.9% (1 nA, +3.9%; 10 nA, +2.2%; 100 nA, +2.4%)
     - 0.024
   * - ss_cold
     - 3.1% (1 nA, +3.1%; 10 nA, +1.3%; 100 nA, +1.3%)
     - 0.018
   * - ff_hot
     - 1.4% (1 nA, +0.6%; 10 nA, -1.4%; 100 nA, -0.9%)
     - 0.024

The figures come from the CI run at revision 8914d99; a positive error means that the model reads high. Besides the blocks above, the model carries the coupling between the two integrating capacitors (21.8 fF), the off switches' leakage from the ``leakage`` deck at its corner (3.4 pA at ff_hot, picoamperes' thousandths elsewhere), and a charge c_edge (V_self - V_other) that each window's start takes from either integrator, 5.2 fF to 6.1 fF, measured in a dark frame of the 10 nA run whose integrators a fixture sets 80 mV apart; the comparison frame is not used for any parameter. The error that remains comes from how the integrators' common charge is split. A transistor run of the 1 nA frames at tt, set beside the model window by window (outside CI, on the CI run's netlists and parameters), shows the model's charge in the middle of each window 5.4% above the transistors' in the first period and 1.1% above in the last, and its difference high by about as much (7.4% to 0.9%), while the window starts agree within about 0.3 mV. The transistors' tail current hardly moves with the integrators' level in mid-window, and the total charge of a window falls with the level because each window's start takes less as the integrators near the dump node. The model puts the whole fall into the tail current (about 11% per volt), so its tail is too high early in the frame. Under the planted fault ``gap_decode`` the model misses the transistors by 2.9e5% to 3.4e5% at 10 nA, at every corner.

The records below are too long for CI and come from the model at typical (``make sweeps`` at revision 570e1be, ``model/bench/model_sweeps.py`` and ``doc/plot_model.py``). Between -10 dB and the first missed frame the frame-end signal falls with the laser's amplitude, and the model detects every frame down to -29 dB at 1 nA, -30 dB at 10 nA and -31 dB at 100 nA. With no noise in the model these levels are set by the 44-step threshold alone; on silicon the frame noise (2.4 mV rms at 1 nA, an estimate) and the calibration's scatter come on top.

.. image:: sbr.png

Against the modulation frequency the correlation passes 10 kHz and its odd multiples, about a third at 30 kHz and a sixth at 50 kHz at 10 nA and 100 nA, and 2 kHz at a fifth, the rate at which a frame of five periods repeats. At 1 nA the front end's settling cuts 30 kHz to 11% and 50 kHz to 3%. Elsewhere the largest frame signal of eight frames stays under 9% of the 10 kHz signal (20 kHz: 2.2%, 1.5% and 1.5% at 1, 10 and 100 nA).

.. image:: frequency.png

Controller implementation
-------------------------

The logic bench (``tb/jestra_tb.sv``, run by ``tb/logic.py``) runs ``jestra_ctrl`` around the model with its typical parameters and checks the frame schedule, the search result against the model's balance within one step, the operating code, ``cal_fail`` at both ends of the DAC's range, ``laser_sync`` held low until ``cal_done`` and starting at a frame boundary, ``detect`` against the model's decision, and a reset in the middle of the search. Its column case (``tb/jestra_column_tb.sv``) runs eight channels around the model's column (section Column mode). The reset test (``tb/jestra_reset_tb.sv``) counts outputs that are unknown after ``rst_n`` is asserted and released, with one channel and with eight. Both print their figures to the ``logic`` bench; the planted slip ``mpy_n_window`` (MPY- one cycle short) must fail the logic bench.

``flow/run_flow.py`` takes the controller through OpenROAD-flow-scripts for sky130hd with both Liberty corners (ss_100C_1v60 and ff_n40C_1v95), a 5% derate early and late, and half the 1 us period as input and output delay.

============================== =====================================================
Figure                         Result
============================== =====================================================
Cells after synthesis          326 cells, 2,680 um2, with the tie cells of ``sel`` and ``eq``
Placed and routed              435 cells (50 flip-flops), 3,181 um2, with 77 tap cells;
                               die 83.8 um by 83.8 um at 40% utilisation
Router violations              0
Worst setup slack, 5% derate   493.2 ns (slow corner)
Worst hold slack, 5% derate    0.142 ns (fast corner)
============================== =====================================================

The synthesis figure comes from the flow's run at revision f7cbc54, the placed sizes from its run at revision 9318f19, before the column's two ports added their tie cells and widened the die by 60 nm, and the violations and slacks from the CI run. The hold check that binds is the removal of ``cycle`` against the second synchroniser stage at the fast corner.

Blocks
------

============ ==========================================================================
Block        Main choices
============ ==========================================================================
copier       pfet_01v8_hvt mirrors W = 1.5, L = 5.3 (8 um2, light gate load on ``pd``),
             cascodes W = 2, L = 1 on ``vcp``; the vcp replica is four hvt units
             W = 0.42, L = 15 on a 23 nA diode W = 7.4, L = 4
lpf          M_nd four units of W = 2, L = 8; sinks three and one unit, cascoded by lvt
             devices; M_q W = 1, L = 1; pseudo-resistors W = 6, L = 1; two 22.4 um
             MIM squares
logstage     M_log and M_bl lvt W = 2, L = 1; lift diode W = 1, L = 8; 20 pA floor
             mirror; 80 fF on ``vbl`` for the baseline's phase advance
integrator   pair lvt W = 2, L = 1 matched to M_log; hvt PMOS steering, dump and reset
             switches; C2 and C3 each four interleaved 11.18 um MIM units (1 pF)
follower     NMOS W = 2, L = 4 on 0.25 uA sinks, each through an NMOS select switch
             W = 1, L = 0.15 (about 1 mV at 0.25 uA)
preamp       PMOS pair W = 40, L = 0.5 with 325 kohm degeneration, 0.5 uA tail, gain about 6;
             equaliser NMOS W = 1, L = 0.15 across the outputs
chanbias     a row's own tail (W = 1.86, L = 12.5), Iq (hvt W = 1.1, L = 15 with a
             cascode) and Imin (W = 1.27, L = 20 with a cascode) on the gate lines
trimdac      PMOS units W = 2, L = 8 of 0.3 nA, seven thermometer segments of 32 units,
             binary 16 to 1, one dummy unit
latch        StrongARM with an 8 um input pair, NOR set-reset latch behind two NOR3 hold
             gates, hold window from a res_high_po of 350 kohm and a 150 fF MIM
bias         constant-Vgs loop with 4.6 Mohm res_high_po (about 100 nA), 1 pF compensation,
             lvt start-up diode, cascoded mirrors. Reference diodes of 100 nA (``ng``),
             64 nA (``pq``) and 32 nA (``nq``), each at its former current density, drive
             the gates of 64 channels, and ``pq`` is pulled down while ``nq`` is below
             its level
============ ==========================================================================
