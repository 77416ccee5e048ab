Design notes
============

Each note records a failure met while designing Gibrel, its cause and the fix. Figures are from
schematic simulations in ngspice with the kit's typical and corner models.

Divider and DAC
---------------

INN dummy carried current
   The first dummy units on INN had their sink gates on vss. A long 0.5/16 um sink at ff_hot has a
   threshold near 0.08 V and still conducts about 3.7 nA at zero gate voltage, which put 70 nA on
   INN at code 15 (about 0.5 mV at the node). The dummy cascode now has its gate on vss and its
   source open, and the dummy sink is shorted as an array dummy. INN draws 0.39 nA at ff_hot.

Reference and output units disagreed by up to 0.7 %
   With a 1/16 um sink under a 4/2 um cascode, drain-induced barrier lowering in the cascode made the
   reference (about 0.2 V across its cascode) and the outputs (about 0.5 V) differ by 0.35 to 0.72 %,
   and Rout fell to 136 MOhm at ff_hot. The cascode is now 8/4 um: the error is below 0.12 % and
   Rout is 438 MOhm a unit at ff_hot.

Low-voltage cascode tight at ff_hot
   The long NMOS threshold is about 0.08 V at ff_hot, so the gate line left the reference cascode
   only about 0.09 V. A narrower sink (0.5/16 um) in strong inversion raises the gate line. Matching
   holds within 0.18 % with the cascode-bias current 20 % off either way.

Bias and V-to-I converter
-------------------------

Pass device near triode at ss_cold
   Only 0.106 V was left across the pass device at ss_cold, against 0.14 V needed. The drop that
   sets vcp was raised to eleven resistor units.

Op-amp systematic offset followed temperature
   The tail current came from the bias, which rises with temperature, while the pass current is
   VREF/Rvi, so the load and pass current densities drifted apart (-1.4 mV at ss_cold, +1.9 mV at
   ff_hot). The tail is now a copy of one pass unit plus a small keeper from the bias, and the
   offset is at most 0.65 mV.

Input-pair offset underestimated
   A 4/4 um pair gave 0.76 mV sigma over 20 samples but 1.4 mV over 40. The pair is now 8/4 um
   (0.93 mV over 40 samples).

Whole front end
---------------

Power over the limit
   The first whole-circuit power run printed 262.5 uW at tt against 250 uW, with 85 uW from the
   rail and 177 uW from vdd. The comparator and SR latch drew 112 uA against a 70 uA budget, and the
   bias and V-to-I converter 25 uA against 15 uA.

Benches
-------

Comparison operators in ngspice control scripts
   In a .control block, ``>`` and ``<`` redirect output and input, so ``let hit = a > b`` wrote a
   file and left hit wrong. The benches use ``gt`` and ``lt``.

Vectors lost between analyses
   A ``let`` after an analysis creates its vector in that analysis's plot, so loop variables went
   stale once the next analysis made a new plot current. Each probe now copies its measurement into
   a shell variable, destroys the plots and continues in the constant plot.

Measurements printed as figures
   ``meas`` prints ``name = value``, which reads as a figure. Measurements print to /dev/null, and
   only the echoed figures remain.
