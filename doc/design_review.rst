Design review
=============

The plan was reviewed before circuit work by reviewers who had no part in it and were given only the requirements and the plan. Each case below is a failing case that they worked through by hand, with its fix and the test or run that covers it. A second reading of the plan added case C1.

Serious cases
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A single configuration of kind models could never run the core as kind analog for DRC and LVS, so rows called extracted would be judged on the schematic.
     - serious
     - The models configuration gives the drawn core its layout with capacitance extraction, and the core gets its own configuration of kind analog.
     - Comes with the drawn core. Until then the core is judged on the schematic, which signoff notes, and the drawn core is a pending item.
   * - R2
     - Supply transfer peaks where the rail's low-pass meets the output's high-pass, and a 5 pF Cout with 116 pF of decoupling fails -20 dB near 200 MHz at ff_cold.
     - serious
     - Cout of 2 pF resonated with LD2, a second RC section for the output load, 172 pF and 69 pF of decoupling.
     - supply bench, 10 MHz to 1 GHz at 40 points a decade, at every corner (sign-off run, schematic: -33.4 dB at tt, -31.6 dB at ff_cold_lowrc).
   * - R3
     - Pairing the passives with the wrong process corners hid the worst gain and noise case and the worst stability case.
     - serious
     - ss_hot with low passives, ff_cold with high passives, ff_cold_lowrc for supply transfer.
     - Every row at the five locked corners. The crossing runs outside CI are pending.
   * - R4
     - A fixed ideal series resistance in the inductor ignores metal5's temperature coefficient and corner, so Q at 85 C is overstated.
     - serious
     - DC resistance from the kit's res_generic_m5, the rest of the 4 GHz loss in a branch that is open at DC.
     - tests/test_inductor.py: Q of 8 within 5 % at 4 GHz and 27 C, DC resistance rising by metal5's coefficient at 85 C.
   * - R5
     - ngspice's shell ignores an exit status, so a refused trim would leave a stale code and the bench would go on to measure.
     - serious
     - The pick always writes the script that the deck sources. On a refusal the script prints a line beginning "Error:", which voids the run.
     - tests/test_trim.py (a sweep whose nearest code is an end exits non-zero and writes the error line, and the script is sourced in ngspice). The void runs at ss_hot and ss_cold in the sign-off run show it at work.
   * - R6
     - The noise budget charged only the drain tank. The gate-side tank and LG's own loss add a second and third term.
     - serious
     - The budget carries the coupled pair's term and LG's loss separately.
     - noise bench, which prints the largest contributions by device. The table at tt is in the design notes below.
   * - R7
     - After a 27 C trim with a constant bias current, gm is about 15 % low at 85 C and the noise row fails at ss_hot.
     - serious
     - IBIAS is proportional to absolute temperature.
     - noise_figure and s11 rows at every corner. At ss_hot they are pending (see C1).
   * - R8
     - Building LS1's resistance into the trim target trims silicon about 7 % low in gm.
     - serious
     - The procedure reads RFIN's DC level and uses the gate-source step, so LS1's resistance drops out. Without the reading it takes the datasheet value.
     - tests/test_trim.py (a synthetic sweep with a known gm behind 10 ohm of LS1 is recovered within 1 %, with and without the RFIN column), and the trim figures that every bench prints.
   * - C1
     - End codes are refused, so a slow part that needs more current, with IBIAS 10 % low, asks the DAC for more than code 15.
     - serious
     - The DAC has 10 fixed units, so code 7 is nominal and the range is 59 to 147 %. The sign-off configuration adds the row s11_bias_spread, which trims at every corner with IBIAS at 90 and 110 %.
     - s11_bias_spread. The case still holds: at ss_cold the target needs more than code 15 even at nominal IBIAS, and at ss_hot with IBIAS 10 % low, so those runs are void. It is listed in signoff/pending.

Minor cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - case
     - failing case
     - fix
   * - m1
     - A noisy 50 ohm load reads a matched 3 dB pad as 6 dB.
     - The load is noiseless in the noise bench, and tests/test_post.py reads a 3 dB pad at 290 K as 3 dB.
   * - m2
     - The kit's nfet has no gate resistance and extraction adds none.
     - M1's fingers are 2 um wide and contacted at both ends (estimate below).
   * - m3
     - M1 and its replica in one p-well had two body nets.
     - One body net, a port of cg_input and cg_bias, with one res_high_po.
   * - m4
     - cap_mim_m4_2 is not in the kit.
     - The stacked MIM is sky130_fd_pr__cap_mim_m3_2.
   * - m5
     - LD1's own capacitance left the drain node short of budget.
     - LD1 is 4.5 nH and CD1 is small, since LD1, M1 and Cc nearly fill the node.
   * - m6
     - The DAC range was not related to IBIAS's accuracy.
     - IBIAS within 10 % at 27 C, and the range covers it with process spread (see C1 for what is still open).
   * - m7
     - AC coupling the load outside Cout leaves RFOUT with no DC path.
     - Only the source is AC coupled.
   * - m8
     - A P1dB target of -16 dBm asks for more overdrive in M2 than its current gives.
     - -18 dBm target at tt; -16.8 dBm is reached at tt (compression bench, sign-off run, schematic).
   * - m9
     - mu tends to 1/abs(S22) at 0.1 GHz with a 2 pF Cout.
     - Above 1 everywhere; 1.009 at tt (sparam bench, sign-off run, schematic).

Design notes
------------

Gate resistance of M1 is estimated from the poly sheet resistance of about 48 ohm per square: a 2 um finger of 0.15 um length contacted at both ends gives about 48 x (2 / 0.15) / 12 = 53 ohm a finger, or 2.2 ohm for 24 fingers in parallel. Against a source of 50 ohm that adds about 0.04 to the noise factor, which the schematic does not show.

The noise contributions at tt from the noise bench are in doc/failures.rst with the noise figure that they give.
