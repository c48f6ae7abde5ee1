Design review
=============

The architecture was reviewed against the specification by reading and hand calculation before any circuit was drawn. A second reading of the architecture later added cases S1 to S3. Each finding is kept here with its failing case, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With G = Iq/UT the unbuffered R-C-R-C filter had its corner at 46 Hz, with a 3.4 ms slow pole drifting through calibration.
     - serious
     - Each pseudo-resistor has 6.5 times the W/L of M_q (G = 6.5 Iq/UT, about 300 Hz).
     - ``lpf`` bench, row ``lpf_corner`` (100 Hz to 1 kHz) at 1 nA and 100 nA, every corner.
   * - R2
     - The pair gains the shot noise at ``sub`` and the baseline 2.7 to 4.6 times at 1 nA, so the frame noise is about 2.4 mV rms, which a 10 mV threshold cannot hold off over ten frames.
     - serious
     - Threshold of 44 steps (about 20 mV). The noise is stated as an estimate by background.
     - ``noise`` bench (``.noise`` with the photocurrent's shot noise added), printed at 1, 10 and 100 nA.
   * - R3
     - One preset frame could not charge the filter at 1 nA, and a fixed-count calibration time could not show it.
     - serious
     - Preset for three frames, and cal_time_ms is the latest of cal_done, ``f2`` within 1 mV of its value at the end of the background frames, and the bias within 2 percent.
     - ``channel`` bench, row ``cal_time``.
   * - R4
     - A binary weak-inversion DAC step reached about 1.8 mV at ff_hot on the worst of 20 seeds.
     - serious
     - Eight bits, top three thermometer-coded, units of at least 8 um2, 0.45 mV step at typical.
     - ``trim`` bench, row ``trim_step``, 20 seeds at every corner.
   * - R5
     - Frame trials for every bit weight cost about 48 frames a sample, beyond the CPU budget.
     - serious
     - The trim bench reads the weights in the same sample with the integrators held, and keeps to 16 frames.
     - ``trim`` bench, and the CI time in the README.
   * - R6
     - ``vls`` falls about 150 mV from ss_cold to ff_hot, leaving the pair's tail near 0 V and halving I_tail at 1 nA.
     - serious
     - Stacks standing on ground are held to the headroom rule at ff_hot, stacks hanging from vdd at ss_cold.
     - ``channel`` bench prints the tail's drain voltage (``tail_mv``) at every corner.
   * - R7
     - A binary steering DAC gives (2c - 127) units, so code 64 was not zero.
     - minor
     - One dummy unit on the opposite output, (2c - 256) units, code 128 is zero.
     - ``trim`` bench weight readout, ``comparator`` bench.
   * - R8
     - cal_fail never flagged a search that ended at the top code.
     - minor
     - cal_fail when c* is 255 or below thr.
     - Controller RTL; the self-checking logic bench is not built yet and is listed as pending.
   * - R9
     - On a 1 ms supply ramp vdd keeps rising 182 us after 1.62 V.
     - minor
     - Bias outputs must move less than about 5 percent per volt of supply.
     - ``bias_start`` bench at ramp = 1 ms, row ``bias_startup``.
   * - R10
     - A 2x background step after calibration gives about 9 mV of apparent signal in the next frame.
     - minor
     - None needed, it stays inside the 20 mV threshold.
     - Background-step case of the ``channel`` bench, printed and not gated.
   * - S1
     - The detect row is held on the extracted core, but the only configuration is of kind models, so no run checks DRC, LVS or the extracted core. A 60 fF routing load on ``sub`` adds about 10 us to its time constant at 1 nA and would go unseen, as would a wrong connection.
     - serious
     - A configuration of kind analog for the drawn core, with DRC, LVS and extraction, and the channel bench on the extracted core at every corner.
     - Not built yet: the core is not drawn. Listed in ``signoff/pending`` (``layout_core``, ``detect_extracted``).
   * - S2
     - With a weak-inversion preamplifier the DAC takes 0.70 of the tail at code 0, so the pair's gm halves and a 0.45 mV step becomes about 1 mV at the ends of the range, while a readout referred through one gain reports the middle step.
     - serious
     - The preamplifier pair is degenerated (325 kohm in each source) and the DAC unit is 0.3 nA, so the DAC's full scale is 0.15 of the tail. The trim bench refers every code to the input that balances it.
     - ``trim`` bench, row ``trim_step``; ``comparator`` bench prints the steps at the ends and in the middle.
   * - S3
     - ``laser_sync`` toggling from reset would fire the laser during the search, trimming a return out as offset or setting cal_fail.
     - serious
     - The controller holds ``laser_sync`` low until cal_done and starts it at the next frame boundary. The channel bench drives its laser from ``laser_sync``.
     - ``controller`` bench (``laser_before_cal``), ``channel`` bench. The self-checking logic bench is not built yet and is listed in ``signoff/pending``.
