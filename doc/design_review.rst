Design review
=============

The architecture was reviewed against the specification by reading and hand calculation before any circuit was drawn. A second reading of the architecture later added cases S1 to S3. After the first cut, the remaining work was reviewed against the landed netlists and benches and one failing trim sample's waveforms, which added cases T1 to T9. A review of the landed channel, which ran CI in a fresh clone and held-out channel runs, added cases U1 to U8. A review of the plan's column mode against the landed netlists, by reading and hand calculation, added cases C1 to C5. Each finding is kept here with its failing case, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With G = Iq/UT the unbuffered R-C-R-C ladder had its corner at 46 Hz, with a 3.4 ms slow pole drifting through calibration.
     - serious
     - Each pseudo-resistor has 6.5 times the W/L of M_q (G = 6.5 Iq/UT, a ladder corner of about 300 Hz).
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
     - Controller RTL; the ``logic`` bench forces the model's offset past both ends of the DAC's range and checks ``cal_fail`` and the clamped code (row ``logic_bench``).
   * - R9
     - On a 1 ms supply ramp vdd keeps rising 182 us after 1.62 V.
     - minor
     - Bias outputs must move less than about 5 percent per volt of supply.
     - ``bias_start`` bench at ramp = 1 ms, row ``bias_startup``.
   * - R10
     - A 2x background step after calibration was estimated at about 9 mV of apparent signal in the next frame. The landed channel gives -28.9 mV in the frame of a doubling at 10 nA, so only its sign keeps it from tripping (see T3).
     - minor, raised to serious by T3
     - None in this revision. The step lies outside the specification's rows and is listed as open.
     - Doubling (10 nA) and halving (1 nA and 100 nA) cases of the ``channel`` bench, ``make cases``.
   * - S1
     - The detect row is held on the extracted core, but the only configuration is of kind models, so no run checks DRC, LVS or the extracted core. A 60 fF routing load on ``sub`` adds about 10 us to its time constant at 1 nA and would go unseen, as would a wrong connection.
     - serious
     - A configuration of kind analog for the drawn core, with DRC, LVS and extraction, and the channel bench on the extracted core at every corner.
     - ``signoff/core.toml`` (drc, lvs and pex of the drawn core, with the planted layout fault ``pair_drains``), and every ``channel`` row on the extracted core at every corner.
   * - S2
     - With a weak-inversion preamplifier the DAC takes 0.70 of the tail at code 0, so the pair's gm halves and a 0.45 mV step becomes about 1 mV at the ends of the range, while a readout referred through one gain reports the middle step.
     - serious
     - The preamplifier pair is degenerated (325 kohm in each source) and the DAC unit is 0.3 nA, so the DAC's full scale is 0.15 of the tail. The trim bench refers every code to the input that balances it.
     - ``trim`` bench, row ``trim_step``. The ``comparator`` bench prints the steps at the ends and in the middle (0.45 to 0.48 mV at tt, ``signoff sim`` at revision 532c6ee); CI does not run it, as no row reads it.
   * - S3
     - ``laser_sync`` toggling from reset would fire the laser during the search, trimming a return out as offset or setting cal_fail.
     - serious
     - The controller holds ``laser_sync`` low until cal_done and starts it at the next frame boundary. The channel bench drives its laser from ``laser_sync``.
     - ``controller`` bench (``laser_before_cal`` = 0, laser rising at 6.526 ms after cal_done at 6.016 ms, ``signoff sim`` at tt at revision 532c6ee); CI does not run it, as no row reads it. The ``channel`` bench drives its laser from ``laser_sync``. The ``logic`` bench checks that ``laser_sync`` stays low until ``cal_done`` and first rises at a frame boundary (row ``logic_bench``).
   * - T1
     - The comparator changed its decision as the strobe fell. In trim sample 18 at tt the strobe of code 96 left ``outb`` at 1.12 V and ``outa`` at 0.70 V with ``hit`` set, and the search ended 9 codes off, 4.16 mV after trim. The review traced it to the small precharge devices of the inner nodes. The waveforms show ``ck`` still high at that step: a time step across the strobe's fall was rejected at the frames' reltol of 1e-3 and the retry restarted the StrongARM in its other state while the hold gates were open. Trapezoidal steps also rang on the strobe and let numerical kickback decide strobes near balance (tt samples 2 and 9, up to 1.6 mV after trim).
     - serious
     - The hold gates are open only from the rise of ``ck`` until ``shut``, ``ck`` delayed 30 to 47 ns, so nothing at the strobe's fall reaches ``hit``. The channel and trim benches integrate with Gear. At the frames' reltol of 1e-3 Gear damped the StrongARM's regeneration, which gave the trim search's decisions a memory of about 0.5 mV at out_p - out_n (tt sample 17, 1.06 mV after trim), so the trim bench runs each strobe within 10 mV of balance at the latch's input at 1e-4, and a read of ``hit`` between the rails fails the run.
     - ``strobe`` bench, rows ``latch_flips`` and ``latch_decisions`` (max 0) at every corner, and its hysteresis figures (no row); the trim rows on 60 complete samples; the planted fault ``latch_window``.
   * - T2
     - A dark pixel inverts. With no background and a return of 0.16 nA the frame-end difference is negative (-42.9 mV at tt on the extracted core, 5 of 5 frames missed; a return of 16 nA gives 71.2 mV), because the copier's diode and ``sub`` on their picoampere floor lag the modulation by more than 90 degrees.
     - serious, outside the specification's rows
     - None. A fixed pedestal current at the copier's input cannot mend it inside the 1 nA budget, because the filter removes three quarters of it and lifting the pole at ``sub`` to 30 kHz takes about 1.2 nA, which would halve the 1 nA signal at ss_cold. The datasheet states the dark pixel as a limit below the 1 nA range; a pedestal that shrinks as the background grows is later work.
     - Dark-pixel case (mode 1) of the ``channel`` bench at returns of 0.16 nA and 16 nA, ``make cases`` outside CI (-43.0 mV and 5 of 5 frames missed, 71.8 mV, at revision 570e1be); listed in ``signoff/pending``.
   * - T3
     - A background step of either sign reads as a laser or as its absence. A halving after calibration gives a positive frame-end difference and a false frame: +26.4 mV at 1 nA and +43.9 mV at 100 nA, one false frame each, at tt on the extracted core; a doubling at 10 nA gives down to -30.0 mV.
     - serious, outside the specification's rows
     - None. Within one frame a step in the last window cannot be told from the laser; the datasheet states it as a limit of the channel.
     - Halving (mode 4) at 1 nA and 100 nA and doubling (mode 3) at 10 nA of the ``channel`` bench, ``make cases`` outside CI (+26.6 mV and +44.5 mV with one false frame each, -29.7 mV, at revision 570e1be); listed in ``signoff/pending``.
   * - T4
     - Four drawn leaves under a schematic ``core`` would leave the wiring of ``sub``, ``vbl`` and ``f2`` out of every netlist, and a crossed ``sub`` and ``vbl`` at the integrator would pass DRC, LVS and every row.
     - serious
     - The core is drawn and listed as one cell.
     - ``signoff/core.toml`` (drc, lvs, pex and one row on the core), the ``channel`` rows on the extracted core.
   * - T5
     - The controller's timing was hard-wired into the channel bench. With frames 1 us off the bench's origin four strobes in a row and the first MPY- edge of each frame were lost while every reset came through. A reset synchroniser of two clocks moves every frame by two cycles.
     - serious
     - ``make`` reads the frame timing off the RTL into ``build/ctrl_timing.inc``, from which the channel bench, the bench-driven frame controls and the breakpoints take their times, the first strobe included (``ctrl_start``, now 2 with the synchroniser). The bench counts every strobe, reset and steering edge at the switch drivers.
     - Rows ``frame_resets`` and ``frame_edges`` (max 0) of the ``channel`` bench; tests of ``benches/edges.py``. With the synchroniser the channel at tt and 1 nA (``signoff sim`` at revision 7b9c069) missed no reset and no edge and calibrated in 6.04 ms.
   * - T6
     - The model had no pole at ``sub`` and ``vbl``. With only the pole on ``pd`` it lost 11% at 1 nA where the transistors lost 25 to 28%, so it read about 21% high there while agreeing within 1% at 10 nA.
     - serious
     - The model solves ``pd``, ``sub``, ``vbl`` and ``vls`` together, with their capacitance matrix from small-signal injections on the extracted core and each diode's conductance following its current; the pair's drain pull, the window charges and the tail's fall with the integrators' level come from the transistors too. The agreement figure is the worst of 1, 10 and 100 nA.
     - Row ``model_agreement`` of the ``model`` bench at every corner, met since U1 and U2: 3.9%, 3.2% and 1.4% at tt, ss_cold and ff_hot in the CI run at revision a10f94f.
   * - T7
     - A model fault in the drivers could not be caught. The two windows are exactly one 20 kHz period apart, so only a difference in their charge leaks, and a driver slip moves the ratio by nanoseconds' worth.
     - serious
     - The model integrates each window with the charge that the transistors put on the integrators in it, and the drivers' edge delays. The planted fault is a slip in the drivers' gap decode (``mpy_p`` on both inputs), which closes the dump switches in every MPY- window.
     - Planted fault ``gap_decode`` (``tests/faults/gap_decode.patch``). It joins both integrators through the dump node, so the transistor frames lose their signal and ``model_agreement`` catches it; ``harmonic_20k`` stays near 0.03 under it, because the windows' total charges barely move. No planted fault moves ``harmonic_20k``; listed in ``signoff/pending`` (``fault_window_charge``).
   * - T8
     - CI had about 10% of headroom before the extracted core, with a trim sample near 3 CPU-minutes and a channel run near 5.
     - serious for CI
     - KLU in the channel and trim benches, a 10 us step limit in the trim frames, steering off in the trim bench's preset frames and readout, no settling frame and three laser trials in the trim bench, and the cases outside the specification's rows moved to ``make cases``. One extracted channel run was timed at 6.8 processor minutes before the targets were fixed.
     - The CI time and processor time in the README: the CI run at revision a10f94f, alone on the machine, took 22.7 minutes on 8 cores and 162.1 processor minutes (see U5).
   * - T9
     - The crossings of the ranges were misnamed, and fast and hot at low supply had no run.
     - minor
     - The crossings are slow and cold at high supply, fast and hot at low supply, and passives against transistors both ways.
     - ``make crossings``, results in the datasheet; the copier's margin misses at the crossings of passives against transistors and is listed.
   * - U1
     - The minimum-length steering and dump switches leaked about 190 pA each at ff_hot against the 2 nA tail (162 pA per integrator on the ``leakage`` bench), so the higher integrator fed the lower one's branch and the frame signal shrank by 12 to 24%.
     - serious
     - The six switches are hvt devices of the same size, which leak 3.4 pA per integrator at ff_hot, and the drawn core keeps its floorplan. The model carries the leakage that remains, from the ``leakage`` deck run by the model bench at its corner.
     - Row ``leakage`` (max 20 pA, 1% of the tail) of the ``leakage`` bench at every corner: 3.44 pA at ff_hot, 0.007 pA at tt and 0.003 pA at ss_cold in the CI run at revision a10f94f (162 pA at ff_hot with the former switches, ``signoff sim`` at revision 3a5ef35).
   * - U2
     - The model's agreement missed its 10% at tt (10.3%) and ff_hot (23.8%), so signoff could not judge the planted fault ``gap_decode``.
     - serious
     - Besides the leakage (U1): the coupling of 21.8 fF between the interleaved integrating capacitors, a source factor for the log diodes, and the charge that each window's start takes from either integrator, measured in a held frame of the model bench's own (failure notes, section Real-number model). The gross check at 10 nA comes before that frame is read, so a fault that breaks it still gives a figure.
     - Row ``model_agreement`` at every corner: 3.9% (tt), 3.2% (ss_cold) and 1.4% (ff_hot) in the CI run at revision a10f94f; under the fault 2.9e5% to 4.3e5%. The planted fault ``gap_decode`` fails it.
   * - U3
     - The trim bench took a ``hit`` left between the rails as a decision (0.83 V for a frame in a rejected variant at ff_hot sample 12, read as no hit, residual 0.10 mV against a trim about 3.4 mV off).
     - serious
     - A read further than a quarter of the supply from both rails is undecided. The trim bench then quits with an error, which voids the sample's figures. The channel bench counts it as a missed frame in a laser frame and a false frame in a background frame, and one in a search frame against every frame after calibration.
     - The trim rows on 60 samples and the ``channel`` rows at every corner in the CI run at revision a10f94f; copies with a node at half the supply read as ``hit`` failed as intended (failure note "Undecided hit taken as a decision").
   * - U4
     - In tt sample 17 the laser trials put the trip point 1.06 mV above the last search frame, more than one step of 0.46 mV.
     - minor, with 0.44 mV left to the row
     - The memory was the solver's: Gear at the frames' reltol of 1e-3 stepped across the StrongARM's regeneration and damped it, which left about 0.5 mV of hysteresis at out_p - out_n. The trim bench runs each strobe near balance at reltol 1e-4. The comparator itself shows 0 to 0.031 mV of hysteresis at the project's tolerance.
     - ``strobe`` bench, hysteresis figures at every corner (no row); row ``trim_residual`` in the CI run at revision a10f94f: 0.59 mV at worst (ff_hot sample 1), and 0.10 mV in tt sample 17.
   * - U5
     - The CI's 202.6 and 245.5 processor minutes came from runs on a shared machine; alone on an idle machine it took 169.
     - serious for CI
     - The README cites only a CI run with nothing else on the machine, with its time and processor minutes.
     - The README: the CI run at revision a10f94f, alone on the machine, took 1361 s on 8 cores and 162.1 processor minutes.
   * - U6
     - At ss, 70 C and 1.62 V with 100 nA, cal_time was 9.51 ms, set by ``f2``: the pseudo-resistors' gate bias ``vq`` charged from 11 pA through about 119 fF and arrived only 8.6 ms after the supply. The same crossing gave the smallest -16 dB signal, 50.6 mV at 1 nA.
     - serious
     - M_q and the pseudo-resistors at L = 1 (W = 1 and W = 6), a quarter of the gate area on the same 20 pA. Four times Iq was tried and not kept, because it upset the sinks by 8% at 1 nA.
     - The crossing ``ss_hot_low`` in ``make crossings``: cal_time 6.04 ms at 1 nA and 100 nA, set by cal_done, and 51.3 mV at 1 nA (``signoff sim`` at revision 81d9d13); row ``cal_time`` at every corner in the CI run at revision a10f94f: 6.04 ms at every corner and background, set by cal_done.
   * - U7
     - ``make channel`` in a fresh clone simulated the channel and then stopped, because its plot needs Matplotlib, which nothing installed; it also rewrote a committed picture.
     - serious
     - The Makefile sets up ``build/venv`` with NumPy and Matplotlib pinned in ``doc/requirements.txt``; ``make channel`` and ``make sweeps`` draw under ``build/``, and ``make doc`` refreshes the committed pictures.
     - ``make check`` (``tests/test_venv.py``) in CI; ``make channel`` in a fresh clone with an empty HOME (exit 0 at revision a10f94f).
   * - U8
     - ``drivers.spice`` wrote one three-inverter chain fourteen times, the model bench's decks sat among the block benches, and its script opened with a summary of its code.
     - minor
     - One ``driver`` subcircuit (the same devices and port nodes, 71 devices), the model bench in ``model/bench``, and a one-line docstring.
     - The ``strobe`` and ``controller`` benches print the same figures on both netlists (``signoff sim`` at tt at revision 3a5ef35 and on the new drivers); the planted fault ``gap_decode`` was regenerated for the new file.
   * - C1
     - In a column the shared preamplifier's outputs (long diode loads with a cross-coupled pair, about 1 us) keep 22 to 45% of the slot before at a strobe one cycle after the channel and code change: a false hit next to a laser row, and a search tens of steps off.
     - serious
     - An NMOS equaliser across the preamplifier's outputs, high in the first cycle of a four-cycle slot and released two cycles before the strobe.
     - ``scan`` bench (eight held rows read through the select switches, column lines, equalised preamplifier, DAC and latch, each row at its own code, around each row's balance found in the slot timing), rows ``scan_wrong`` and ``scan_memory`` at every corner in the CI run at revision 8914d99 (no wrong or slot-dependent decision, settled fraction 0.74 to 0.83) and two mismatch samples at tt in ``make scan`` (revision 84cb320, none either); ``make column`` at revision d29fa61: codes 84, 85 and 85, no missed or false frame.
   * - C2
     - CI has no room for a transistor column: 169 of its 180 processor minutes are spent, and three rows cost about 17 at one corner.
     - serious
     - The column's calibration and frames run on the model (``make column-model``, 8 and 64 channels) and on transistors in ``make column``, outside CI. CI adds only the ``scan`` and ``column_start`` benches. The scan bench's three runs cost about 12 processor minutes against the 5 allowed, and its mismatch samples moved to ``make scan``; listed in ``signoff/pending``.
     - The CI run at revision 8914d99: 1598 s on 8 cores and 175.8 processor minutes, in the README; ``make column`` took about an hour of one core.
   * - C3
     - A fixed pedestal current cannot mend the dark pixel inside the 1 nA budget, because the filter removes three quarters of it.
     - serious
     - No pedestal; the dark pixel is stated as a limit of the channel below its 1 nA range.
     - ``make cases`` (dark case, revision 570e1be), datasheet section Limits of the channel, ``signoff/pending`` (``dark_pixel``).
   * - C4
     - Every row's own current devices hang on the column's gate lines; 64 rows put about 4 pF on ``ng``, ``pq`` and ``nq``, which their 1 nA and 25 nA diodes could not start within 250 us. The channel's own ``pq`` and ``nq`` took about 370 us already, which the start-up bench never read.
     - serious
     - Reference diodes at four, 64 and 32 times their currents at the same density, and ``pq`` pulled down until ``nq`` reaches its level; ``bias_start`` reads Iq, Imin and ``vcp`` too.
     - ``column_start`` bench with 64 rows' gates, row ``column_start`` at every corner and both ramps, and the tightened ``bias_startup`` row, in the CI run at revision 8914d99: 107.3 to 206.4 us with 64 rows' gates, 78.5 to 194.5 us for the channel.
   * - C5
     - The supply per channel left out the background: each row draws 2.5 Idc besides its tail.
     - minor
     - The budget is 2.5 Idc + 2 nA + 1.3 uA / N.
     - ``make column`` at revision d29fa61: 0.354, 0.375 and 0.599 uA a channel at 1, 10 and 100 nA with three rows (budget 0.44, 0.46 and 0.69 uA).
   * - D1
     - The filter corner given was the ladder's (M_nd's gate to ``f2``), above the photocurrent's at 1 nA, and the calibration time's ``rst_n`` release was unstated.
     - minor
     - Stated in the datasheet.
     - ``lpf`` bench, RTL cycle counts (release bound not simulated).
