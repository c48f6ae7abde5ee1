Design failures
===============

Each failure met while the channel was built, with its cause and its fix. Its figures come from the benches in `benches/` or from scratch decks of the same blocks, which are not kept, at the corner given.

Front end
---------

Photodiode of 169 fF instead of 50 fF
   The kit's n-diffusion diode takes its area in square micrometres and its perimeter as ``perim``, so a guess of 190 um2 gave 169 fF and ``pj`` was ignored. Fixed with area 55 and perim 30, which gives 49.5 fF at 1.2 V reverse bias.

Ladder corner of the filter at 1.24 kHz
   M_q was drawn at L = 20 against pseudo-resistors at L = 4, and the short-channel threshold broke the 6.5 W/L ratio. Fixed by drawing M_q (W = 1, L = 4) and each pseudo-resistor (W = 6.5, L = 4) at the same length. The ``lpf`` bench then gives a ladder corner (M_nd's gate to ``f2``) of 204 Hz to 289 Hz over the three corners at 1 nA and 100 nA.

Filter bias too slow to charge
   ``vq`` is charged by 20 pA, and large pseudo-resistor gates took tens of milliseconds to charge, so ``f2`` drifted by millivolts well after calibration. Fixed with smaller gate area, so ``vq`` settles within about 2 ms, near the end of the preset.

Preset switches leaking into the filter
   The PMOS halves of transmission-gate preset switches leaked a few picoamperes into ``f2`` and raised it by about 1 mV, which the average sinks turn into 3% of error. Fixed with NMOS-only preset switches.

Average sinks drawing 6 to 9% too much
   The sinks' drains sit at ``sub`` and the baseline mirror (0.7 V to 1.2 V) against the signal diode's 0.3 V to 0.5 V, and their output conductance made them draw more than M_nd even at L = 8. Fixed by cascoding the sinks from a diode stacked on M_nd, so their drains sit near M_nd's voltage. The remaining error is 1.4% at tt and 3.4% at ff_hot, in the safe direction.

Copier mirror too slow at 1 nA
   Mirror devices of W = 2, L = 8 put about 160 fF of gate on ``pd`` and gave a 7.6 us time constant, and W = 1, L = 8 still lost 25 to 28% of the signal to settling at 1 nA against the 15% of the budget. Three attempts followed. An 80 fF capacitor on ``vbl`` alone gave 15.4 to 17.0%. Mirrors of W = 2, L = 3.9 with it gave 9.9 to 11.0%, but the copy mismatch rose to a sigma of 6.6%. Mirrors of W = 1.5, L = 5.3 (the same 8 um2) with the 80 fF give 13.0 to 13.4% at every corner with the copy sigma unchanged at 5.65%, and were kept. The capacitor makes ``vbl`` lag the lift node on purpose, so the step of the lift node acts as a phase advance that cancels most of the lag of ``pd`` and ``sub``. The advance depends on the balance of the log and baseline currents, so under mismatch the loss spreads (mean 13.6%, worst 24% in 20 seeds at tt).

Copier cascodes without headroom at ss_cold and 100 nA
   The vcp replica of two regular PMOS diodes at 1 nA needed about 1.6 V at ss_cold, so ``vcp`` fell to 28 mV and the copier's cascodes kept 0.06 to 0.11 V. A new replica alone could not mend it, because ``sub`` sat at 1.25 V with the laser on, 0.34 V below the supply, where two saturated devices need 0.39 V. M_log, M_bl and the pair are now lvt devices, which lowers ``sub`` by 118 mV, the filter's sink cascodes are lvt, which lowers ``vn`` by 128 mV, and ``vcp`` comes from four hvt units in series at 23 nA, of the cascodes' own type. The smallest margin over 4 UT is now 131 mV. A wider lift diode gained only 49 mV and cost 33 mV of the pair's tail headroom at ff_hot.

Copier margin at the crossings of passives against transistors
   At 100 nA the copier's margin over 4 UT is 96.8 mV at ss with low R and C (1.62 V, 0 C, the sink cascode) and 90.3 mV at ff with high R and C (1.98 V, 70 C, the mirror devices), against the 100 mV of its row (``make crossings``, extracted core). The vcp replica's 23 nA comes from the bias generator and so follows the bias resistor, while the copier's current is the photocurrent, so the copier's devices and the sink cascode share out the headroom differently once the resistor leaves its corner with the transistors. Not mended in this revision; listed as open.

Front-end bench stalling on the supply ramp
   With some mirror sizes the front-end bench stalled at ss_cold and ff_hot during the supply ramp, because a full photocurrent at zero supply forward-biases the kit diode. The background now rises with the supply in that bench.

Lift diode too tall for the copier
   A lift diode of W = 1, L = 20 raised ``sub`` so far that the copier's cascodes lost their headroom at ss_cold. Changed to W = 1, L = 8, which still holds the pair's tail at 0.275 V at ff_hot and 1 nA.

Filter bias rising for 8 ms at ss and 70 C
   At ss, 70 C and 1.62 V with high R and C (the crossing ``ss_hot_low``) the channel at 100 nA calibrated in 9.51 ms, set by ``f2`` coming within 1 mV of its final value (7.16 ms at ss_cold). Only Iq charges ``vq``, the pseudo-resistors' gate bias, and there Iq is 11.2 pA against about 119 fF of gates (M_q W = 1, L = 4 and two pseudo-resistors W = 6.5, L = 4), so ``vq`` came within 5 mV of its level only 8.6 ms after the supply. Until ``vq`` is above ``vnd`` the pseudo-resistors are off, and after the preset ``f1`` and ``f2`` float and sag with the ladder's junction leakage until ``vq`` arrives. The bias (within 2% after 13 us), the open preset switches and the leakage alone do not keep ``f2`` moving.

   Four times Iq (with pseudo-resistors W = 2, L = 4 for the same conductance) settled ``vq`` within the preset and gave 6.04 ms, but Iq flows through M_q into M_nd, so the sinks took 8% more than the filtered copy at 1 nA and the settling loss at tt rose from 16.35% to 20.12%. It was not kept.

   Fixed by keeping Iq at 20 pA and shrinking the gates it charges: M_q W = 1, L = 1 and pseudo-resistors W = 6, L = 1, a quarter of the gate area (``circuits/lpf.spice``, ``layout/core.tcl``, and a ratio of 6 in the model, since at L = 1 a ratio of 6.5 put the ladder's corner at up to 359 Hz). ``vq`` now has about 39 fF and settles 1.1 ms (ff_hot) to 2.6 ms (the crossing) after the supply. The channel calibrates in 6.04 ms, set by cal_done, at the crossing and at every corner at 1, 10 and 100 nA, with no missed or false frame and a smallest -16 dB signal at the crossing of 51.3 mV at 1 nA. The ladder's corner, from M_nd's gate to ``f2``, is 176 Hz to 331 Hz over the three corners and 133 Hz to 161 Hz at the crossing (``signoff sim`` of ``channel`` and ``lpf`` at revision 81d9d13).

Bias
----

Long narrow PMOS outside the models
   A pfet of L = 25 has no model ("could not find a valid modelname"), and W = 0.42 or 1 with L = 20 stops ngspice at ss with "Pclm not positive". Every length is kept at 20 um or less, and the pA copies use an hvt device of W = 1.1, L = 15.

Mirror ratios across model bins
   A W = 4 copy of a W = 16 diode was 37% off, and W = 1, L = 20 pA copies were about 5 times too strong, because the devices fell into different size bins. Matched devices now share a bin, and the pA ratios were set by simulation.

vcp replica starving at ss_cold
   Two stacked diodes at 1 nA need 1.49 V at tt, so at 1.62 V and ss the replica's sink went into triode and cut Iq and Imin in half. The pA chain now runs from its own 1 nA diode. The replica itself was replaced later (see the copier's cascodes).

Start-up
   A two-diode start-up took about 300 us, a strong switched one left a false operating point at vr = 0.21 V at ss_cold, a vr-gated shutdown leaked at 70 C and failed the 1 ms ramp at ff, and a vx-gated one stayed at zero on slow ramps. A single lvt diode from ``pg`` to ``vx`` starts every corner and ramp, at the cost of a little leakage at ff_hot (loop gain 37.6 dB there).

Outputs moving with supply
   Output drains that follow vdd moved the currents by 11 to 27% per volt. Cascodes bring every output under 3% per volt. The first cascode bias left the mirror devices at 84 mV and 5% low, fixed with a W = 0.5, L = 8 bias diode.

Back end
--------

DAC segments drawn as one wide device
   A wide single-finger PMOS falls into another model bin, and in weak inversion a 32-unit segment gave 11.5 units, so code 0 to 1 stepped 2.1 mV and 127 to 128 went the wrong way. Every current device is now drawn as fingers of the unit width (nf equal to the unit count).

Preamplifier linear range
   With a weak-inversion pair the DAC took 0.7 of the tail at code 0 and the step doubled at the ends of the range. The pair is now degenerated by 325 kohm in each source and the DAC unit is 0.3 nA, so the full scale is 0.15 of the tail. The ends are 7% above the middle at tt and 21% at ff_hot, each measured at its own balance.

Hold latch remembering its state
   A NAND hold latch loaded the StrongARM's two outputs differently depending on its stored state, so it repeated its last decision for inputs of plus or minus 1 mV. Equal inverters now load both outputs, followed by a NOR set-reset latch.

Reset switch model check at ss
   pfet_01v8_hvt of W = 0.42, L = 0.5 fails the BSIM4 parameter check at ss. The reset switches use L = 1.

DAC unit mismatch
   With 8 um2 units the 127 to 128 carry spread about 0.2 mV and one seed reached 0.81 mV. The units are now 16 um2 (W = 2, L = 8).

Channel and benches
-------------------

Controller edges lost in co-simulation
   With the 1 MHz clock as an analog pulse, every edge became a breakpoint and 14 frames took 450 s. A digital clock (d_osc) removes those points, but Icarus cannot step back, so an output made inside an analog step had to be held off with the d_cosim delay (5 us), and where one analog step held two edges of the same output, only the last value came out: the 1 us int_rst pulses vanished and the integrators ran down to 0.3 V. The benches now keep analog steps at 2 us or less, a breakpoint source splits the edges of cycles 0, 1 and 2, the controller samples hit at cycle 10, and the channel bench counts frames that start without a reset (row ``frame_resets``).

Comparisons in ngspice control scripts
   ``let x = a > b`` redirects the output of ``let`` to a file named ``b``, so every decision read as 0. The scripts use ``gt`` and ``lt``.

Search stop passed over
   In three of 60 trim samples (tt seed 14, ss_cold seed 20, ff_hot seed 13) one of the stop conditions that the search sets up front never fired, so the loop's resumes fell one frame behind, the last one ran the transient to its end, and what followed met ngspice errors, which void the run. Each stop is now set just before the resume that needs it, as ``stop when time gt``, which fires at the first step past its time, and the stops before are deleted.

Co-simulation steps of 4 us
   With the channel bench's step limit raised from 2 us to 4 us, to save time, 4 of 5 frames at -16 dB were missed at tt and 1 nA and the frame signal read near zero, because decisions and phases of the controller were lost between steps. The limit stays at 2 us, and the bench now counts every edge of the strobe, the reset and the steering phases (row ``frame_edges``).

Device bypass
   ``.option bypass=1`` cut the channel bench's processor time by 40%, but it moved the -16 dB frame signal by 3% and the background difference by 1 mV against a run at reltol 1e-4, so it is not used. KLU alone agrees with the reference within 0.1% and is used.

Trim frames from the operating point
   Starting the trim search from the operating point, with the preset released at once, would have saved three frames. The operating point does not converge (gmin and source stepping fail, and ngspice falls back to a transient start), so slow nodes start wrong and the frame-end difference drifted by 9 mV over the search. The trim bench keeps the three preset frames, with the steering switched off in them.

Trapezoidal ringing at the strobe
   At reltol 1e-3 with trapezoidal integration the latch's clock rang between 1.65 V and 1.89 V on the strobe, the preamplifier's outputs moved by up to 17 mV with it, and the StrongARM decided against an input of 3.6 mV at its inputs. Two of 20 trim samples at tt ended 1.58 and 1.60 mV after trim. With Gear integration both end below 0.1 mV at the same processor time, and the channel's frame signal agrees with the trapezoidal reference at 1e-4 within 0.01%.

Strobe stepped over in the channel bench
   In the channel bench at tt and 1 nA the search ended 17 codes low in one run and 5 codes high in another run of the same deck with other saved nodes, and the latch decided against inputs of 6.5 mV and 10.6 mV at its own inputs. The bridges from the controller set no breakpoint at their edges, so one 4.3 ns step carried the strobe's rise and the StrongARM's first nanoseconds together, and the solver chose the side that fell. A pulse source in the controller include now has its corners where the strobe's bridge ramp starts and ends, which forces sub-nanosecond steps through the strobe's rise, and the search ends at 128 with every decision on the side of its input. A breakpoint every nanosecond over 11 ns did the same but cost 13% more processor time. The trim bench's own pulse sources already set breakpoints at their edges.

Inner node names
   A subcircuit's port takes the name of the net above it, so ``xdut.xcore.xlpf.f2`` does not exist and ``xdut.xcore.f2`` does.

Trim readout in dc
   A dc readout of the balance of every code needed gmin stepping at every point (the set-reset latch sits at its metastable point in dc), and took minutes. The readout now runs in the transient, with the fixture holding the integrators' outputs.

Preamplifier settling in the readout
   Readings taken 4 us after a change of the input or the code still showed the previous value, because the preamplifier's outputs carry the DAC's switch capacitance and settle in about 8 us. Newton steps then diverged. Each reading now waits 20 us.

False hit as the strobe falls
   In 4 of the first 60 trim samples the residual after trim was 1.2 to 4.2 mV, above one step. In tt sample 18 the strobe of code 96 resolved correctly, then ``outb`` stood at 1.12 V and ``outa`` at 0.70 V while ``hit`` was set, and the search ended 9 codes off. The first explanation was charge sharing through the small precharge devices of the inner nodes, and two mends followed from it: NOR hold gates closed by ``ckb``, which cured some samples, and a precharge delayed by about 4 ns, which cured two samples but made the channel report hits in 7 to 10 of 10 background frames and was taken back.

   The waveforms do not fit that explanation. At the step that shows ``outb`` at 1.12 V, ``ck`` is still at 1.80 V and no precharge device is on. A time step across the strobe's fall was rejected, and at the frames' tolerance (reltol 1e-3) the retry restarted the StrongARM in its other stable state while the hold gates were open. The same sample at 1e-4 ends 0.09 mV after trim, at 2.6 times the processor time. A StrongARM clock that falls 7 to 14 ns after ``ck`` also cured sample 18, but at 1e-3 it left the StrongARM metastable through whole strobes in some samples.

   The hold gates are now open only in a window that starts with the rising ``ck`` and ends when ``shut``, ``ck`` delayed through 350 kohm, 150 fF and two inverters, rises 30 to 47 ns later. The StrongARM resolves within 3 ns, and the gates close about 950 ns before the strobe falls, so neither the precharge, the integrator reset nor a numerical flip at the fall can reach ``hit``. Sample 18 then ends 0.13 mV after trim, and the ``strobe`` bench counts no change of ``hit`` after a strobe at any corner.

Supply bench solvers
   The supply bench ran trapezoidal integration at reltol 1e-4 without KLU, about 95 s a run. At tt, KLU alone saved 10 to 16% of that and moved the supply current by 0.12% at 100 nA. Gear with KLU at reltol 1e-4 took 27% more time points than the reference, a 10 us step limit with KLU saved 5%, and Gear with KLU at reltol 1e-3 took 42 s against 33 s for trapezoidal integration with KLU at the same tolerance. None of these is used. The bench now runs trapezoidal integration with KLU at reltol 1e-3 and averages the first frame after the preset, in about 28 s a run.

Trim readout at a looser tolerance
   At reltol 1e-3 the readout took a quarter fewer time points, about 2.5 s of processor time a sample, but its steps moved by up to 0.020 mV against reltol 1e-4 (ff_hot sample 12, the carry at 254) and by 0.011 to 0.012 mV at tt sample 12, ss_cold sample 12 and ff_hot sample 17. At reltol 3e-4 they moved by up to 0.024 mV (ff_hot sample 17, the carry at 63). The readout stays at reltol 1e-4.

Shorter readout slots
   Slots of 12 us in place of 20 us saved 7% of the readout's time points, but the step of the carry at 0 moved by 0.027 mV at tt sample 17, because the preamplifier had not settled. A slot takes 13 to 23 time points after a change of code and mostly 5 to 7 after a change of the fixture, three quarters of them in its first 10 us. The slots stay at 20 us.

Three readings a carry
   Reading the next code at the Newton point, without a reading of the code itself there, saved 8% of the readout's time points, but the step of the carry at 63 moved by 0.022 mV at tt sample 17. Every carry with a step keeps its four readings.

Laser pulse from the first trial frame
   The laser's envelope is zero before the first laser trial, so a laser pulse that starts there removes the laser's edges from eleven frames and saved 6 to 7% of the frames' time points. At ff_hot sample 12 the search then ended at 136 in place of 128, although every frame-end difference agreed within 6 uV. At the strobe that decides bit 3, oa stood 24 mV above ob, and a time step of 2.9 ns that ended 36 ns after the strobe, while the hold gates close, left ``hit`` at 0.83 V between the rails. It stayed there until the next strobe and was read as 0. Every laser trial then tripped, so the residual read 0.10 mV, while the balance of code 136 lay 3.4 mV below the frame-end difference. The laser pulse kept running from the first frame until the strobes near balance ran at reltol 1e-4 (Latch decisions damped by Gear, below); it now starts with the first laser trial, and ff_hot sample 12 ends at 128, as with the laser from the first frame, with no read of ``hit`` between the rails.

One preset frame in the trim bench
   To pay for the model, logic and flow benches, the trim bench's preset went from three frames to one, which at 10 nA is ten times what the filter needs to charge, and the search starts in frame 1. At tt on samples 1 to 6 this saved 11 s a sample (11.8 against 13.0 processor minutes for the six) and kept every c* and the steps within 0.006 mV; the untrimmed offset moved by up to 0.23 mV and the residual after trim by up to 0.23 mV (samples 4 and 6), because the filter's bias is still rising through the search. It is used; the whole CI run's trim rows are in the README.

Undecided hit taken as a decision
   The trim bench read a decision as ``v(hit)`` above or below half the supply at the frame's end, so the 0.83 V of the rejected laser-pulse variant above (ff_hot sample 12) was read as no hit, every laser trial then tripped, and residual_mv read 0.10 mV where the trim was about 3.4 mV off. A read of ``hit`` further than a quarter of the supply from both rails, in a search frame or a laser trial, is now undecided: the bench prints an ngspice error with the frame, the code and the voltage and quits with exit status 1, which voids every figure of the run, since all of them rest on the search. A copy that reads a node at half the supply in search frame 3 ended with ``Error: hit undecided at 0.9 V in search frame 3 (code 96)``, and signoff gave the three trim rows no value at tt. The channel bench reads ``hit`` where the controller samples it (ctrl_delay before the controller's outputs show its decision edge) in every frame from the first search frame, and ``detect`` where it reads it after calibration. An undecided read counts as a false frame in a background frame and as a missed frame in a laser frame; one in a search frame counts against every frame after calibration, whose code rests on it. Each is printed, with their number as undecided_reads. Copies at tt and 10 nA that read a node at half the supply gave false_frames 1 and missed_16db 1 (``hit`` after frame 12, ``detect`` after frame 14), and missed_16db 5, missed_20db 5 and false_frames 2 for a search frame. Normal runs print the same figures as before (trim at tt samples 1 and 2, the channel at tt and 10 nA).

Latch decisions damped by Gear in the trim frames
   In the CI run at 61e622f trim sample 17 at tt (seed 17) ended the search at c* = 137, with steps of 0.46 mV near it, yet the laser trials put the trip point 1.06 mV above the last search frame (0.95 to 1.17 mV), more than one step. Neither the integrators nor the preamplifier differed between the search and the trials: the frame-end difference at rest stayed at -0.417 mV within 2 uV over frames 5 to 8, the integrators' common mode at 1.3370 V in every frame, and the preamplifier's at 0.7042 V. At the latch's own input (``oa - ob`` 10 ns before the strobe) the trip moved with the decision before: after a hit the latch gave a hit at -0.26 mV (code 138) and none at -2.50 mV (code 137); after no hit it gave none at +2.13 mV and a hit at +4.40 mV (the first two laser trials). With the preamplifier's gain of 4.9 that is a memory of at least 0.49 mV at out_p - out_n.

   The memory is the solver's. The same sample with the frames at reltol 1e-4 ends at c* = 138 with 0.11 mV after trim (189 s against 83 s of processor time). The ``strobe`` bench's new hysteresis search, strobes 500 us apart, finds 0.047 mV at tt and 0 at ss_cold and ff_hot at the project's tolerance (trapezoidal, reltol 1e-4; it resolves 0.047 mV). Finer searches of the same kind (0.016 to 0.031 mV) found 0.031 mV at tt, 0 at tt for mismatch seeds 5 and 17, and 0 with trapezoidal integration at 1e-3, but 0.31 to 0.53 mV with Gear at 1e-3, the frames' setting. Gear at 1e-3 crosses the StrongARM's regeneration, whose difference grows by e in about 0.25 ns, in steps of 150 to 1000 ps (27 time points in the first 60 ns of a strobe, against 110 points in steps of 5 to 50 ps at 1e-4). With steps of more than about a time constant the integration formulas no longer follow a growing mode (backward Euler, which restarts each breakpoint, damps it beyond two time constants; second-order Gear flips its sign between 1.5 and 4 and damps it beyond), so near balance the decision was left to what the previous decision had left in the latch. Tightening only Newton's tolerance (reltol 1e-4 with trtol 70, the time steps of 1e-3) left 0.38 mV, so it is the step length.

   The trim bench now runs each strobe with less than 10 mV between ``oa`` and ``ob`` (four times the damped band of about 2.5 mV there) at reltol 1e-4, from ``ck``'s rise through 0.9 of the supply for 8 ns, which covers the regeneration at every corner, and the rest of the frames at 1e-3. Sample 17 then ends at c* = 138 with 0.35 mV after trim, and its decisions agree with one trip between +0.85 and +2.02 mV at the latch's input whatever came before. A window from 0.5 us before the strobe to the read 1.5 us after it cost 20 to 26% more processor time, and one of 100 ns 9%. The resolved regeneration takes about 60 time points a strobe, and three changes pay for it: the laser pulse starts with the first laser trial (the envelope is zero before it), the strobe of the preset frame, which nothing reads, is left out, and each decision is read just before the strobe falls, 1 us after its rise and long after the hold gates shut, with the next code set there, where the fall already cuts the steps. The read before the fall also keeps out a second numerical failure: at ff_hot samples 7 and 8 the search had ended at 192 and 160, 56 and 28 codes from 136 and 132, because the set-reset latch itself flipped in the first step after the breakpoint of the strobe's fall (sample 7, the strobe of code 192 with ``oa`` 173 mV above ``ob``: ``hit`` went from 1.98 V to 0.04 V in one step of 0.56 ns, with both set inputs low and the hold gates shut). Those two samples had made the untrimmed offset's sigma at ff_hot 0.073 of the range; it is now 0.048. On tt samples 2 and 17, ss_cold sample 12 and ff_hot sample 12 a run takes 1.8 to 2.6% fewer time points than before and between 0.9% fewer and 0.7% more Newton iterations, which set its processor time. The ``channel`` bench strobes with the same solver settings and its controller samples ``hit`` after the fall, so its calibration may end a code off through the damping, which its rows, with 50 mV and more of margin, do not feel, and a flip of the hold latch at a fall would cost a frame; none showed in its rows.

   The hysteresis search first spent 2.6 times the bench's former time, because the strobe pattern's sign source set breakpoints every 16 us through the 500 us between strobes; its edges are now moved past the run's end. A step limit of 100 us between the strobes in place of 20 us gave trips of -0.73 to +0.73 mV and hysteresis figures of -0.30 to 1.34 mV, because trapezoidal steps that long left the held inputs ringing at the strobes; 20 us agrees with 4 us. With five halvings the bench takes about twice its former time (56 s against 26 s at tt on a loaded machine).

Drawn core
----------

Instances redrawn by the generator
   Giving ``magic::gencell`` a name that is already in the cell redraws that instance as the new device. Naming the capacitor dummies like the copier's dummies turned those into capacitors. Every instance name in the script is unique.

Guard ring without sides
   A ring whose box was given from its top-left corner came out with no sides and one contact on each. The box must start at the lower left.

Filter units too far from a tap
   The middle units of the filter array were more than 15 um from a substrate tap (LU.2). The vss rails between the rows are tapped.

Wide metal and the capacitors
   Dummy plates of metal 1 wider than 3 um need 0.28 um to other metal 1, so the row pitch went to 4.6 um. Signals land on metal 4 at least 1.5 um from any MIM plate (capm.11), and every capacitor shares one metal 3 bottom plate.

Unequal integrating capacitors
   The first routing ran out_p along the dummy units and out_n between the active ones, which gave 82.0 fF and 67.7 fF to ground, a 1.4% mismatch of the 1 pF capacitors. Two metal 4 tracks in every gap between columns, one short and one long for each output, balance them (77.2 fF and 77.6 fF).

Settling loss on the drawn core
   The first floorplan put 11.9 fF on ``sub`` and 20.7 fF on the source of the sub sinks' cascode, and the front end lost 21% of the signal to settling at 1 nA. The log pair now sits under the copier's ``sub`` output, the floor mirror beside the copier and the filter's cascodes under it, which brought ``sub`` to 6.3 fF and the loss to 16.3 to 16.7% (CI run at revision 4ca0fc8), still above the 15% of the budget. Each femtofarad on ``sub`` costs about 0.8%, on the cascode's source 0.25% and on ``pd`` 0.2%. A larger or smaller baseline capacitor makes it worse (17.4% at 5.5 um, 18.2% at 7.0 um). The row stays open after these attempts.

Real-number model
-----------------

The figures below come from the ``model`` bench at tt unless another corner is named: the worst of the two -16 dB frames at 1 nA, model against transistors.

Pole on ``pd`` alone
   With the copier's pole as the only dynamics the model read 17% high at 1 nA and within 4% at 10 nA. The pair's gates and the lift node move together: when the laser steps, ``vls`` rises with ``sub`` and ``vbl`` lags it through its 80 fF, which is the phase advance that the baseline capacitor is there for. The model now solves ``pd``, ``sub``, ``vbl`` and ``vls`` together with the capacitance matrix taken from small-signal injections on the extracted core, and each diode's conductance I / (n UT) follows its current. The matrix is not symmetric, because the copy into ``sub`` lags ``pd`` by about 0.9 us at 1 nA (an entry of -18 fF). This brought 1 nA to 13% and put the model's pair ratio within 1% of the transistors' through the laser period.

Frame signal compressed by the pair's drains
   At 10 nA the gates' voltages gave a 12% larger difference of the pair's currents than the integrators' charge showed, and the shortfall grew through the frame. The branch steered onto the lower capacitor has less drain voltage and loses current (about 0.37 per volt of the difference between the drains at tt). The model takes this from two operating points with the integrators 100 mV apart; 10 nA then agreed within 3%.

Frames taken before the filter's bias had settled
   The first transistor frames started from a supply ramp and ran the laser 2 ms later. The pseudo-resistors' gate bias ``vq`` charges from the 20 pA of M_q and was still rising by 0.18 V/ms, so the filter did not follow the laser's average, and at 10 nA the frames agreed with a model whose filter was frozen. Starting from the operating point did not converge (gmin and source stepping failed, and ngspice's transient start left the pair at one rail). The bench now puts 3 pC onto ``vq`` during the ramp, which its diode trims to the settled value, and fails when ``vq`` moves more than 1 mV over the background frame.

Window charge against another background's tail
   Each window's charge was first taken against the tail current at its own background, while the model uses the 10 nA tail throughout, so at 1 nA it integrated 2% too much. The weights are now taken against the current the model uses, per background, with the tail's fall as the integrators' level falls (about 11% per volt). In the CI run at revision 61e622f the model reads 10.3% high at tt and 9.6% at ss_cold, both at 1 nA.

Leaking steering switches at ff_hot
   At ff_hot the model read 12 to 24% high at every background. The integrators lost 94 mV over a preset frame with the steering off, about 190 pA each, through the minimum-length steering and dump switches at 70 C (162 pA on the ``leakage`` bench). In a window the off switch of each branch joins the other integrator to the branch's drain, so the higher integrator fed the lower one's branch and the frame signal shrank. The switches are now hvt devices of the same size, which leak about 2 pA each at ff_hot with 0.5 V across them in a deck of one device, against 410 pA for the former switch (3.4 pA per integrator on the ``leakage`` bench, 0.007 pA at tt), so the drawn core keeps its floorplan. A length of 0.35 um with standard threshold leaks less (0.8 pA) but widens the switch row by 1.2 um, which shorted the row's wiring into the pair in the drawn core (LVS and DRC failed). With the leakage mended the model read 12.4% high at ff_hot, as high as at the other corners.

Coupling between the integrating capacitors
   The interleaved capacitors C2 and C3 couple by 21.8 fF in the extracted core. The model took each capacitor with the other held, which is right for the common mode but lets a difference of charge move the difference of voltage 1.9% too far, and the window weights, taken against the same capacitors, added as much again. The transistors' integrators showed a pair gain 4% below the static one (slope factor 1.33 against 1.28 at every background), while the pair alone with its drains held matched the static gain. The model now takes the capacitance matrix of the two integrators (the current of the other holding source in the same injection) and counts only the capacitance to ground in the window weights. This brought the model to 6.4% high at 1 nA and 6.3% low at 100 nA at tt.

Log diodes taken as answering their sources as strongly as their gates
   At 100 nA the log stage's swing for the -16 dB laser was 17.0 mV in operating points of the transistors and 14.9 mV in the model, and 15.0 mV against 14.5 mV at 1 nA. The model took the diodes as I = I_s exp((V_g / n - V_s) / UT), but a diode-connected device whose drain follows its gate answers its source less than its gate: with the current held, ``vbl`` moves 1.15 to 1.17 times ``vls``, not n times (1.22 to 1.30). The model now carries a source factor k (0.92 at 1 nA, 0.78 at 100 nA at tt) from the same operating points, and n comes out as 1.27 to 1.47. The error then read 7 to 9% high at every background and corner.

Charge at each window's start
   Each window's start takes from either integrator a charge that grows with its distance from the other one, as well as the common charge that the window weights carry. Across the first 2.5 us of each window the transistors lost up to 0.9 mV more of the difference than the model by the fifth period at every background. A fit over the frames gave 2.6 mV per volt of the difference, about 3 fF, the same at 1, 10 and 100 nA. The model bench measures it in a frame of its own: the 10 nA run adds a dark frame whose integrators are set 80 mV apart by a fixture through the reset, and the step of the difference at each window's start, less the window's own slope, gives c_edge (5.6 fF at tt, 5.2 fF at ss_cold, 6.1 fF at ff_hot). The model takes c_edge (V_self - V_other) from each integrator at each window's start. The comparison frame is not used for it. The error is then 4.1% (tt), 3.7% (ss_cold) and 1.7% (ff_hot) at the worst background (``signoff sim signoff/jestra.toml model`` at the three corners at revision f67e6ad). With the filter's bias at L = 1 (front end, "Filter bias rising for 8 ms at ss and 70 C") the CI run at revision a10f94f gives 3.9%, 3.2% and 1.4%. What remains is the split of the common charge between the tail and the window starts, which the datasheet describes.

Column mode
-----------

Picoampere gate lines slow with one channel already
   The ``bias_start`` bench counted only the resistor's voltage, the tail and the column-line sinks, and read 65.6 us at tt. ``pq`` falls from vdd and ``nq`` rises on 1 nA, so Iq and Imin came within 2% only about 370 us after vdd reached 1.62 V at tt (10 us ramp), and had not settled within the run at ss_cold. The bench now counts Iq, Imin and vdd - vcp as well, read at the channel's own output devices, and fails when a current still moves by more than 0.5% over its last 100 us.

Column bias too slow with 64 channels' gates
   Each channel hangs about 66 fF on ``ng``, 61 fF on ``pq`` and on ``nq`` and 21 fF on ``vcp``, 4.2 pF and 3.9 pF at 64 rows. With the channel's bias the start-up with 64 channels' gates read 400 to 582 us at every corner. Scaling the reference diodes with the current that feeds them (``ng`` four times, ``pq`` 64 times, ``nq`` 32 times, at the same current density, so the lines keep their voltages) still left about 450 us at ss_cold, because each diode's own gates grow with it. A kick finishes the job: while ``nq`` is still low, a 2 nA pull-up holds a small NMOS on that pulls ``pq`` down hard, and as ``nq`` passes its level it grounds the kick. The column bias then starts in 107 to 135 us on the 10 us ramp and in at most 206 us on the 1 ms ramp (ff_hot), and draws 162 nA more than before.

Trapezoidal ringing on picoampere ammeters
   A settled 20 pA output read 14.8 pA through its ammeter with trapezoidal integration, against 20.0 pA at the device and 21.0 pA at the operating point. Both start-up benches integrate with Gear.

Multiplier on a subcircuit instance
   ``m=64`` on a subcircuit instance was not applied in ngspice-45 here (a copier instance left its ``pd`` at -171 V). The start-up bench writes its 64 rows as instances and puts ``m`` only on kit devices.

Column bench reading the slot before
   The first run of ``make column`` ended channel 0 at code 148 against 84, and flagged the dark channel in the three laser frames. The controller in d_cosim shows each output 5 us after the edge that made it, which suits the channel's reading 10 cycles after its strobe, but a column reads ``hit`` four cycles after its strobe, so every read came before the strobe had reached the latch and each channel took the decision of the slot before. The column's include runs the controller at a 3 us delay, still longer than the 2 us analog step.

Extra flip-flops in the channel's controller
   With one channel the gap flag and the slot counter survived synthesis as three flip-flops, because the gap flag fed back on itself and Yosys could not see that it stays low. Its next value is gated by the column parameter.

Routing time of the controller's flow
   The two new ports' tie cells made the die 60 nm wider, so that the next metal 4 strap of the power grid fell under the right edge's metal 3 pins, whose vias came within spacing of two pins. Detailed routing took 852 s over about 30 iterations instead of 44 s, though it ended with no violation. The pins are kept off the right edge.

Trim samples lost with the column bias
   The first CI run with the column bias (revision def9e5e) lost 3 of its 60 trim samples. At ss_cold samples 8 and 20 the operating point failed every stepping method, and at tt sample 7 ``hit`` read 0.78 V after the strobe of code 128 in the first search frame, a strobe that ran at reltol 1e-3 because its preamplifier outputs lay more than 10 mV apart. The trim bench now gives the solver starting values for the bias lines, and every strobe runs at 1e-4 for its first 8 ns; both samples then completed, and sample 7 decided at 1e-4. The scan bench at ff_hot stopped because channel 5's trip lay more than 2 mV outside the others' after its first frame; its search now starts 4 mV wide and halves six times.
