Design failures
===============

Each failure met while the first cut was built, with its cause and its fix. The runs named are block or channel benches at the corner given.

Front end
---------

Photodiode of 169 fF instead of 50 fF
   The kit's n-diffusion diode takes its area in square micrometres and its perimeter as ``perim``, so a guess of 190 um2 gave 169 fF and ``pj`` was ignored. Fixed with area 55 and perim 30, which gives 49.5 fF at 1.2 V reverse bias.

Filter corner of 1.24 kHz
   M_q was drawn at L = 20 against pseudo-resistors at L = 4, and the short-channel threshold broke the 6.5 W/L ratio. Fixed by drawing M_q (W = 1, L = 4) and each pseudo-resistor (W = 6.5, L = 4) at the same length. The ``lpf`` bench then gives 204 Hz to 289 Hz over the three corners at 1 nA and 100 nA.

Filter bias too slow to charge
   ``vq`` is charged by 20 pA, and large pseudo-resistor gates took tens of milliseconds to charge, so ``f2`` drifted by millivolts well after calibration. Fixed with smaller gate area, so ``vq`` settles within about 2 ms, near the end of the preset.

Preset switches leaking into the filter
   The PMOS halves of transmission-gate preset switches leaked a few picoamperes into ``f2`` and raised it by about 1 mV, which the average sinks turn into 3% of error. Fixed with NMOS-only preset switches.

Average sinks drawing 6 to 9% too much
   The sinks' drains sit at ``sub`` and the baseline mirror (0.7 V to 1.2 V) against the signal diode's 0.3 V to 0.5 V, and their output conductance made them draw more than M_nd even at L = 8. Fixed by cascoding the sinks from a diode stacked on M_nd, so their drains sit near M_nd's voltage. The remaining error is 1.4% at tt and 3.4% at ff_hot, in the safe direction.

Copier mirror too slow at 1 nA
   Mirror devices of W = 2, L = 8 put about 160 fF of gate on ``pd`` and gave a 7.6 us time constant. Changed to W = 1, L = 8. The settling loss at 1 nA is still 25 to 28% against the 15% of the budget, which is a trade against the matching of the two copies (a sigma of 3.5% of the copy pair at L = 8).

Lift diode too tall for the copier
   A lift diode of W = 1, L = 20 raised ``sub`` so far that the copier's cascodes lost their headroom at ss_cold. Changed to W = 1, L = 8, which still holds the pair's tail at 0.275 V at ff_hot and 1 nA.
