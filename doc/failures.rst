Design failures
===============

Each failure met while the first cut was built, with its cause and its fix.

Replica never fed
-----------------

The first trim sweep read no current at any code. The DAC output was wired to a port of cg_bias that no device used, while the replica's diode node was internal. The port is now the replica's drain and gate (vb1r).

Trim sweep at the corner's temperature
--------------------------------------

At ss_hot and ss_cold the sweeps differed by 40 % in current at the same code, although the tester's conditions are the same (sign-off run, schematic). Every analysis of the sweep ran at the corner's temperature, so the PTAT bias source gave 19 % more or 22 % less current. In a script sourced from the control section, ngspice 45 ignored a lone ``option temp=27`` after ``reset``. The trim script now gives ``set temp=27`` before the option, and the run logs show the sweep at 27 C and the measurement at the corner's temperature.

Benches not seen to use the supply
----------------------------------

signoff refused every row because no deck used ``{vdd}``, which was read only inside the shared harness. Each deck now sets ``corner_supply={vdd}`` itself, and the harness derives the supply from it.

Worst-frequency measure in the supply bench
-------------------------------------------

A ``meas ... when transfer = worst`` that located the worst frequency found nothing on some runs, and signoff voided the figure that rested on it. The bench now prints the maximum alone.

Passband centred too high
-------------------------

With LD1 and LG at 4.2 nH the response peaked near 4.4 GHz and S21 was 6 dB at 3.17 GHz (sparam bench at tt, schematic, with a stand-in DAC while the DAC was built). LD1 is now 4.5 nH, LG 5 nH and CD1 a 3 um MIM, which gives 10.2 dB at the low edge at tt (sparam bench, schematic).

Trim target centred at the wrong code
-------------------------------------

With IBIAS at 60 uA the input presented 50 ohm near code 3 (trim_target bench at tt, schematic), because the replica runs at a lower drain-source voltage than M1 and M1 carries 23 % more than twelve times its current. IBIAS is now 50 uA, and the crossing falls at code 7.1 (``make trim-target``, schematic, tt).

Trim range at the slow corners (open)
-------------------------------------

At ss_cold the transconductance at code 15 is short of the 17.6 mS target, so the trim refuses and those runs are void. ss_hot trims at code 13, where the noise figure is 5.87 dB and S21 8.7 dB (noise and sparam benches in the sign-off run, schematic). With IBIAS 10 % low, ss_hot runs out of range too. Two causes add up: the slow process needs much more current for the same transconductance in moderate inversion, and the input resistance moves little with current in this design, because M1's output resistance and the drain load raise it. The cure is left to the closing of the corners, and the rows stand in signoff/pending.

Noise contributions at tt
-------------------------

The noise bench prints the largest contributions to the output noise at 4 GHz. At tt after trim (schematic, 290 K source) the noise figure is 5.00 dB and the shares are:

.. list-table::
   :header-rows: 1

   * - device
     - share of output noise power
   * - M1 (channel, including the kit's flicker term at 4 GHz)
     - 41.7 %
   * - source resistance
     - 32.4 %
   * - M2
     - 6.2 %
   * - LD1, DC resistance
     - 4.6 %
   * - RD1
     - 3.8 %

M1's share is the largest cause of the miss of the 4.5 dB stretch row. About a fifth of it is the kit's flicker term, which the model still gives at 4 GHz.
