Jestra pixel channel
====================

Jestra is one channel of a light-section range finder on SKY130 with 1.8 V devices. It flags a laser spot pulse-modulated at 10 kHz inside a photocurrent of 1 nA to 100 nA that is mostly background, once per 0.5 ms frame, after calibrating its own offset at start-up.

Operation
---------

The photodiode's cathode ``pd`` is held by a cascoded PMOS diode, and two cascoded copies of the photocurrent feed the background filter and the subtraction node ``sub``. The filter is an NMOS diode (M_nd) followed by two pseudo-resistors and two 1 pF MIM capacitors. The pseudo-resistors' gates sit one Vgs(20 pA) above M_nd's gate, so their conductance is set by the 20 pA bias and not by the photocurrent, and the corner stays between 247 Hz and 354 Hz over background and corner. NMOS sinks matched to M_nd take three quarters of the filtered average from ``sub`` and a quarter towards the baseline. ``sub`` then carries the photocurrent less three quarters of its average, which rides on a quarter of the average plus a 20 pA floor, and the diode M_log turns it into Vmod. A matched diode M_bl carries the quarter of the average plus the same floor and gives Vbl.

An NMOS pair matched to M_log and M_bl takes Vmod and Vbl with a 2 nA tail, so its drain currents divide as I_log over I_bl. During MPY+ the pair's drains discharge C2 and C3, during MPY- they swap, and in the gaps both go to a dump node. Over a frame of five 100 us periods the common mode falls by about 0.48 V, and a laser in phase with MPY+ makes out_p - out_n positive. Two source followers, a degenerated PMOS preamplifier with an 8-bit current-steering trim DAC on its outputs, a StrongARM latch and a set-reset latch give the decision ``hit`` at each frame's strobe.

At start-up the controller holds the filter in preset for three frames, lets it settle for one, then searches the trim code in eight frames, MSB first, with the laser off. A bit is kept when the comparator gives no hit, so the result c* is the largest code without a hit. The channel then runs at c* - thr (thr = 44 steps, about 20 mV), so a frame trips only when the laser adds more than the threshold.

.. image:: channel_frame.png

The integrators' outputs over a background frame and a -16 dB frame at 10 nA and typical conditions (``make channel``, which runs ``signoff sim signoff/jestra.toml channel --corner tt --at ibg=10n --at mode=0``).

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

``jestra_ctrl`` runs at 1 MHz. One correlation period is 100 cycles and a frame is five periods.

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
detect       out       decision of the last frame, after cal_done
frame        out       one cycle per frame
cal_done     out       high from frame 12 on
cal_fail     out       c* was 255 or below thr; the code is then saturated (0, or 255 - thr)
laser_sync   out       10 kHz laser phase, low until the frame after cal_done
============ ========= ================================================================

Results
-------

The figures come from one run of ``make test`` (``signoff run signoff/jestra.toml``) on the schematic netlists. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C), and the trim rows use 20 fixed mismatch seeds at each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Where
   * - Missed -16 dB frames after calibration, 1 nA to 100 nA
     - 0
     - 0
     - every corner
   * - Frame-end signal at -16 dB, smallest
     -
     - 63.3 mV (75.9 mV at tt)
     - ss_cold, 1 nA
   * - False frames in ten background frames
     - 0
     - 0
     - every corner
   * - Missed -20 dB frames (stretch)
     - 0
     - 0
     - every corner
   * - Calibration time from vdd at 1.62 V
     - 10 ms
     - 6.04 ms, 6.89 ms worst
     - tt, ss_cold at 100 nA
   * - Pair tail drain voltage at 1 nA
     - 220 mV
     - 262 mV
     - ff_hot
   * - Filter corner
     - 100 Hz to 1 kHz
     - 247 Hz to 354 Hz
     - every corner, 1 nA and 100 nA
   * - Largest trim step
     - 1 mV
     - 0.88 mV
     - ss_cold, 57 of 60 samples
   * - Untrimmed offset over trim range, sigma
     - 0.25
     - 0.069
     - ff_hot
   * - Offset after trim
     - 1.5 mV
     - 4.16 mV, 7 of 57 samples missed (open)
     - tt and ff_hot
   * - Supply current, photocurrent excluded
     - 4 uA
     - 1.28 uA at 1 nA, 1.53 uA at 100 nA
     - tt
   * - Bias start-up after vdd reaches 1.62 V
     - 250 us
     - 82 us
     - ss_cold, 10 us ramp
   * - Bias loop phase margin (estimate from the closed loop)
     - 45 deg
     - 76 deg
     - every corner
   * - Frame noise at the integrators (estimate from .noise)
     -
     - 2.2, 1.0 and 0.73 mV rms at 1, 10 and 100 nA
     - tt

Blocks
------

============ ==========================================================================
Block        Main choices
============ ==========================================================================
copier       pfet_01v8_hvt mirrors W = 1, L = 8, cascodes W = 1, L = 4 on ``vcp``
lpf          M_nd four units of W = 2, L = 8; sinks three and one unit, cascoded; M_q W = 1,
             L = 4; pseudo-resistors W = 6.5, L = 4; two 22.4 um MIM squares
logstage     M_log and M_bl W = 2, L = 1; lift diode W = 1, L = 8; 20 pA floor mirror
integrator   pair W = 2, L = 1 matched to M_log; PMOS steering, dump and reset switches;
             two 1 pF MIM capacitors
follower     NMOS W = 2, L = 4 on 0.25 uA sinks
preamp       PMOS pair W = 40, L = 0.5 with 325 kohm degeneration, 0.5 uA tail, gain about 6
trimdac      PMOS units W = 2, L = 8 of 0.3 nA, seven thermometer segments of 32 units,
             binary 16 to 1, one dummy unit
latch        StrongARM, equal inverters, NOR set-reset latch
bias         constant-Vgs loop with 4.6 Mohm res_high_po (about 100 nA), 1 pF compensation,
             lvt start-up diode, cascoded mirrors
============ ==========================================================================
