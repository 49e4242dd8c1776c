Design review
=============

The plan was reviewed before circuit work by reviewers who had no part in it and were given only the requirements and the plan. Each case below is a failing case that they worked through by hand, with its fix and the test or run that covers it. A second reading of the plan added case C1, and a review of the landed design cases E1 to E5, V3 and V4.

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
     - signoff/breadthband.toml gives breadthband_core its layout with ``parasitics = "c"``, and signoff/breadthband_core.toml (kind analog) runs DRC, LVS, extraction and core_s21 on it.
   * - R2
     - Supply transfer peaks where the rail's low-pass meets the output's high-pass, and a 5 pF Cout with 116 pF of decoupling fails -20 dB near 200 MHz at ff_cold.
     - serious
     - Cout of 2 pF resonated with LD2, a second RC section for the output load, 172 pF and 69 pF of decoupling.
     - supply bench, 10 MHz to 1 GHz at 40 points a decade, at every corner (sign-off run, extracted core: -34.0 dB at tt, -31.5 dB at ss_cold).
   * - R3
     - Pairing the passives with the wrong process corners hid the worst gain and noise case and the worst stability case.
     - serious
     - ss_hot with low passives, ff_cold with high passives, ff_cold_lowrc for supply transfer. That pairing still left ss with high passives at 85 C outside the corners (E1), and the lock now pairs ss_hot with high passives and ss_cold with low.
     - Every row at the five locked corners, and the crossings outside CI in doc/crossings.rst (``make crossings``).
   * - R4
     - A fixed ideal series resistance in the inductor ignores metal5's temperature coefficient and corner, so Q at 85 C is overstated.
     - serious
     - DC resistance from the kit's res_generic_m5, the rest of the 4 GHz loss in a branch that is open at DC.
     - tests/test_inductor.py: Q of 8 within 5 % at 4 GHz and 27 C, DC resistance rising by metal5's coefficient at 85 C.
   * - R5
     - ngspice's shell ignores an exit status, so a refused trim would leave a stale code and the bench would go on to measure.
     - serious
     - The pick always writes the script that the deck sources. On a refusal the script prints a line beginning "Error:", which voids the run.
     - tests/test_trim.py (a sweep whose nearest code is an end exits non-zero and writes the error line, and the script is sourced in ngspice). The void runs at ss_hot and ss_cold in the first cut's sign-off run showed it at work.
   * - R6
     - The noise budget charged only the drain tank. The gate-side tank and LG's own loss add a second and third term.
     - serious
     - The budget carries the coupled pair's term and LG's loss separately.
     - noise bench, which prints the largest contributions by device. The table at tt is in the design notes below.
   * - R7
     - After a 27 C trim with a constant bias current, gm is about 15 % low at 85 C and the noise row fails at ss_hot.
     - serious
     - IBIAS is proportional to absolute temperature.
     - noise_figure and s11 rows at every corner, met on the extracted core (sign-off run).
   * - R8
     - Building LS1's resistance into the trim target trims silicon about 7 % low in gm.
     - serious
     - The procedure reads RFIN's DC level and uses the gate-source step, so LS1's resistance drops out. The reading is required: without it the procedure takes LS1's typical resistance, which follows the resistor corner, so the pick moves by codes.
     - tests/test_trim.py (a synthetic sweep with a known gm behind 10 ohm of LS1 is recovered within 1 %, with and without the RFIN column), and the trim figures that every bench prints.
   * - C1
     - End codes are refused, so a slow part that needs more current, with IBIAS 10 % low, asks the DAC for more than code 15.
     - serious
     - The DAC has fixed units under the 15 switched ones, so code 7 is nominal, and the sign-off configuration adds the row s11_bias_spread, which trims at every corner with IBIAS at 90 and 110 %. With M1 in moderate inversion (F1) the DAC has 9 fixed units, and the range runs from 56 to 150 % of the current at code 7.
     - s11_bias_spread and s21_bias_spread, met at all five corners with no void run (sign-off run, extracted core).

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
     - CD1 is small (a 3 um MIM), since LD1, M1 and Cc nearly fill the node. LD1 is 4.04 nH, set on the extracted core.
   * - m6
     - The DAC range was not related to IBIAS's accuracy.
     - IBIAS within 10 % at 27 C, and the range covers it with process spread (C1 and F1).
   * - m7
     - AC coupling the load outside Cout leaves RFOUT with no DC path.
     - Only the source is AC coupled.
   * - m8
     - A P1dB target of -16 dBm asks for more overdrive in M2 than its current gives.
     - -18 dBm target at tt; -17.9 dBm is reached at tt and -21.45 dBm at ff_cold_lowrc, the worst corner (compression bench, sign-off run, extracted core).
   * - m9
     - mu tends to 1/abs(S22) at 0.1 GHz with a 2 pF Cout.
     - Above 1 everywhere; 1.0097 at tt and 1.0063 at ff_cold_lowrc (sparam bench, sign-off run, extracted core).

Repairs of the first cut
------------------------

The sign-off run of the first transistor-level cut (schematic) gave four cases, each fixed at its cause with no limit eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - case
     - failing case
     - fix
     - covered by
   * - F1
     - The trim ran out of range at both ends. M1 ran at 58 uA/um with gm/ID of 6.3 per volt, so gm rose only as ID to the power 0.29 over the codes, while the corners spread from 15.9 to 19.8 mS at code 7.
     - M1 has 52 fingers of 2 um at L = 0.15 um and runs at 19.1 uA/um (1.99 mA) with gm/ID of 11.0 per volt at tt after trim. The replica has 6 fingers at L = 0.15 um, split between both ends of M1's row. A longer channel would have cut the replica's DIBL error but raised the channel noise (doc/failures.rst), so the spread of that error, of LS1's resistance and of IBIAS is budgeted in the DAC, which has 9 fixed units (56 to 150 % of the current at code 7). The trim procedure prints ``trim_slope``, d(ln gm)/d(ln ID) from the code below the pick to the code above it, on every run.
     - s11_bias_spread at all five corners with IBIAS at 90 and 110 % and no void run. ``trim_slope`` at the picked code from 0.51 (ss_hot) to 0.64 (ff_cold_lowrc), and the codes picked run from 3 (ff_cold_lowrc) to 12 (ss_hot) at nominal IBIAS and from 2 to 14 with IBIAS at 90 and 110 % (sign-off run, extracted core). Between codes 1 and 14 the slope runs from 0.48 to 0.69 over the corners and IBIAS settings (the same sweeps). It falls under 0.5 only at the top codes of the slow corners, which no pick reaches. tests/test_trim.py recovers the exponent of a power-law sweep (0.3, 0.5 and 1.0) and refuses a slope at an end code.
   * - F2
     - The noise figure at ss_hot was 5.87 dB against 5.5 dB.
     - RD1 is gone, and LS1, LD1 and LD2 are tuned so that the common-gate stage presents 50 ohm at a higher transconductance (21.82 mS, ``make trim-target`` on the extracted core). The contributions at tt and ss_hot are in the design notes below.
     - noise_figure at every corner: 4.03 dB at tt and 5.26 dB at ss_hot, with ss_hot at high passives (sign-off run, extracted core).
   * - F3
     - S21 ran from 10.2 to 14.1 dB in band at tt and fell to 8.7 dB at the low band edge at ss_hot.
     - The passband was centred again on the extracted core (LS1 4.4 nH, LD1 4.04 nH, LG 5.3 nH, LD2 3.0 nH). The ripple at tt is 6.3 dB, not the plan's 2 dB, after six recorded attempts (doc/failures.rst). It stands in signoff/pending.
     - s21 at every corner, with the band edges as points (lowest 8.85 dB at ss_hot) and core_s21 on the extracted core at tt, ss_hot and ff_cold (sign-off runs, extracted core).
   * - F4
     - Ideal elements in the core (the strap resistor in trim_dac, the p-well junction in cg_input, and the wire, bottom-plate and poly estimates in every block) cannot be drawn, and LVS refuses them.
     - They are gone from the core's schematic. The extracted netlist carries the drawn wiring and plates. What extraction lacks is listed in the design notes.
     - lvs of signoff/breadthband_core.toml, and the planted layout fault tests/faults/vb2_pair_strap_to_vss.patch, which that check catches.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - case
     - fix
     - test or run that covers it
   * - P1
     - The schematic carries no well diode. The body of M1 and its replica is decoupled by a 1.6 pF MIM pair, and the trim target is set on the extracted core.
     - lvs of signoff/breadthband_core.toml. ``make trim-target`` on the extracted core at tt gives 21.82 mS at code 6.72, the value of ``target_gm`` in the macro's table, benches/sky130/macro.spice. On the core with the sleep devices it gives 21.87 mS at code 6.09 of the nine-unit DAC, under a tenth of a code step away, so the value stands.
   * - P2
     - The S21 and noise budgets are checked at ss, 85 C, 1.62 V with high passives, and mu and mu' at ff_cold_lowrc.
     - The locked corner ss_hot now has high passives (E1), so every row is judged there, and mu and mu_prime at ff_cold_lowrc (1.0063 and 1.0181, sign-off run, extracted core). The other crossings are in doc/crossings.rst (``make crossings``, extracted core).
   * - P3
     - M1 is sized from its own simulated current at the trimmed code, and the budgets at 1.62 V carry the supply term.
     - The trim figures of every bench (code, gm and slope), and s21 and noise_figure at ss_hot and ss_cold (sign-off run, extracted core).
   * - p1
     - The design notes state the resistor-body capacitance that extraction leaves out.
     - Design notes below.
   * - p2
     - The inductor model's 40 fF per nH at each terminal also stands for the lead from the core's edge.
     - ip/sky130/inductor.sp.
   * - p3
     - M1 runs at 19.1 uA/um at tt after trim, under the 25 uA/um of the plan.
     - Trim sweep of the sparam bench (1.99 mA in 104 um at code 7, tt, extracted core).
   * - p4
     - The supply current is 6.5 to 8.2 mA in all, with M2 near 5.7 mA for the input P1dB at the fast corners, and the power runs from 10.6 to 15.2 mW.
     - power_mw of the function bench at every corner, from 10.6 mW at ss_cold to 15.2 mW at ff_cold_lowrc (function bench, extracted core). The power row itself is judged at tt only, 14.8 mW (sign-off run).

Review of the landed design
---------------------------

The drawn core as it first met every row was read again as a design review reads a landed design: netlists, benches, layout, sign-off figures, crossings and Touchstone files. The lock then paired ss_hot with high passives and ss_cold with low, and drew the mismatch samples at ss_hot. The plan's revision that added the sleep and off modes, the ranging and WLAN figures and the LEF was read in the same way, which gave the cases V1 to V4 and the minor cases v1 to v3.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - ss, 85 C, 1.62 V with high passives (inductor Q of 6.3) stood only as a crossing. There the noise figure was 5.56 dB, S21 8.05 dB and 7.90 dB with IBIAS at 90 %, and mismatch samples fell under 8 dB.
     - serious
     - The locked ss_hot is that case. LS1, LD1 and LD2 are retuned so that the input presents 50 ohm at 21.82 mS, the replica has 6 fingers and the DAC 8 fixed units for the higher current, 9 since the harness lost its 1 Mohm across IBIAS (doc/failures.rst).
     - noise_figure, s21 and s21_mismatch at ss_hot: 5.28 dB, 8.74 dB and 8.67 dB over the ten samples, against the plan's 5.3 and 8.3 dB (sign-off run, extracted core).
   * - E2
     - The in-band ripple at tt was 5.9 dB and the edges set the S21 row while the peak bought nothing.
     - minor
     - Six attempts at a flatter pair (doc/failures.rst). Each lowered the matched transconductance and took the noise figure at ss_hot past 5.5 dB, so the ripple is left open.
     - ``s21_ripple_db`` of the sparam bench at every corner (6.3 dB at tt, sign-off run, extracted core), and the row ripple_tt in signoff/pending.
   * - E3
     - The input P1dB at ff_cold was 0.4 dB from the limit, and gain added for E1 takes it first.
     - serious
     - M2's mirror leg has 16 DAC units in place of 14, about 5.7 mA in M2.
     - p1db at every corner: -21.27 dBm at ff_cold and -21.17 dBm at ff_cold_lowrc, against the plan's -21.5 dBm (sign-off run, extracted core, the compression bench at a step proven by halving). At the old bench's 10 ps step it had read -21.53 dBm (doc/failures.rst).
   * - E4
     - s11_bias_spread reads S11 only, so S21 with IBIAS at 90 % had no row.
     - serious
     - The project row s21_bias_spread.
     - s21_bias_spread at every corner, lowest 8.63 dB at ss_hot with IBIAS at 90 % (sign-off run, extracted core).
   * - E5
     - The wide sweep has no point at 3.168 or 4.752 GHz, and the in-band figures read grid points only. Interpolated at 4.752 GHz S21 was 0.2 dB under the figure.
     - serious
     - The sparam bench sweeps the band alone in 3.2 MHz steps, with both edges, 4 GHz and the centre and edges of channels 1 to 3 as points, and every in-band figure (S21, S11 before and after trim, S22, the ripple, the model's band agreement and its group delay) comes from it. The band search refuses a sweep without its edges.
     - tests/test_rf.py (a single pole read at 4.752 GHz, and a 50 MHz grid refused), tests/test_post.py (S21 of an amplifier with an output pole read at its upper edge, under the value at the wide sweep's last in-band point), tests/test_records.py.
   * - V1
     - With IBIAS still sinking in sleep, its current must come from VDD through the reference, or, with the reference opened, the sink drives the pin below VSS until a junction to the substrate conducts next to M1, while a VDD figure reads nanoamps and passes.
     - serious
     - Three modes. Sleep (EN low) keeps the reference diode carrying IBIAS, and its row counts the current from VDD less the IBIAS pin's, which the harness reads on an ammeter in series with the pin. Off is EN low with IBIAS gated by the chip (the harness's sink gated with a 10 ns edge), and its row counts all of VDD's current, with the lowest voltage on any pin.
     - sleep_current, off_current and off_pin_low at every corner (sleep and off benches): the sleep current at most 0.0049 uA (ss_hot) with 39 to 60 uA through the IBIAS pin, the off current at most 0.018 uA (ss_hot), and no pin lower than -0.070 V in off mode (sign-off run, extracted core). At the crossing ff, 85 C, 1.98 V, where leakage is highest, the sleep and off currents are 0.12 and 0.13 uA (``make crossings``), after the DAC's and the mirror's switches became hvt pfets (doc/failures.rst).
   * - V2
     - Released from VDDL on waking, the reference line (about 24 pF of the DAC's and the mirror's gates) has only IBIAS to pull it down, which takes longer than the 200 ns wake-up, and bypassing the VB1 or VB2 filter does nothing for it.
     - serious
     - The reference line stays alive in sleep. NAND gates open the out and the dump switch of every switched DAC unit, EN's complement opens the fixed units' switches and a pfet in the M2 mirror's drain, and nfet clamps pull VB1 and VB2 to VSS. The wake bench wakes the macro from a settled sleep with the trim code held.
     - wake_time and sleep_entry at every corner (wake and sleep benches): the wake takes 91 to 155 ns (ff_cold the slowest) and the entry 18 to 34 ns (sign-off run, extracted core). ``make wake-from-off`` reports the wake from off, where the reference line has risen towards VDDL (``doc/datasheet/wake_from_off.rst``). The planted fault ``tests/faults/vb1_clamp_gate_on_vss.patch`` (the VB1 clamp's gate on VSS) leaves M1 to stop as VB1 leaks away, and sleep_entry catches it (faults check of the sign-off run).
   * - V3
     - The IBIAS pin sat 0.25 V above VSS at ss, -40 C, 1.62 V, where the chip's cascoded sink is in triode, while the bench's ideal source hid it.
     - serious
     - The reference, the DAC's units and the M2 mirror are lvt pfets at L = 4 um, and every bench draws IBIAS through a transistor-level cascoded nfet sink fed by the PTAT current, within 1 % of its current from 0.41 V up.
     - ``ibias_pin_v`` of the sparam bench at every corner and the project row ibias_headroom: at least 0.60 V with IBIAS at 110 %, at ss_cold (sign-off run, extracted core).
   * - V4
     - The group delay's spread over the corners mixed process with temperature (ss_hot against ss_cold), while the ranging error after a calibration at 27 C and 1.8 V is the drift with temperature and supply at fixed process and passives.
     - serious
     - ``make ranging`` runs the sparam bench on the extracted core at tt and at ss and ff with each passive corner, over -40 to 85 C at 1.8 V and over 1.62 to 1.98 V at 27 C, with the trim at 27 C and 1.8 V inside each run. The largest drift at the channels' centres is the ranging error, and the spread over the corners is given apart.
     - ``doc/ranging.rst``, tests/test_ranging.py (drift from the calibration run, codes that disagree refused), tests/test_rf.py (a pure delay and a single pole, a grid without a channel's centre or edge refused).

Minor cases of the same review:

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - case
     - failing case
     - fix
   * - v1
     - With EN low during the trim sweep, every operating point is a sleep point and the trim refuses.
     - The harness holds EN at the supply through the trim. The sleep, wake and off benches take EN low only after it, by a parameter or a source altered after ``benches/sky130/trim.ctl`` has run.
   * - v2
     - A wake figure judged against a short run's own end can pass a slow tail.
     - The reference is the tone's envelope over the last 40 ns of 60 ns with the macro on, in the same run, and the envelope must stay within 1 dB for the last 50 ns of the record or the run gives no figure. The envelope at the run's end is printed as ``wake_final_db``.
   * - v3
     - More VB1 decoupling, the lever on noise, lengthens the VB1 filter and with it the wake.
     - VB1's filter stays at 22 kohm and 1.6 pF (35 ns), and cg_bias notes that more decoupling must come with a smaller resistor. The wake is set by this filter (``doc/datasheet/wake.png``).

Review of the upper-band plan
-----------------------------

The plan that carries the design to the upper sub-band in SG13G2 was reviewed in the same way. Its case U5 bore on the lower band's benches and was taken first. The other cases came with the upper band's first cut, whose figures below are from the sign-off run of ``signoff/breadthband_sg13g2.toml`` on the schematic with estimated wire loads (of 2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - Every current follows the PTAT IBIAS (1.19 times at 85 C) and M2's mirror is untrimmed, while every stack was budgeted at 1.08 V and -40 C. An RD2 sized there, 116 to 122 ohm, drops 0.73 to 0.87 V at ss_hot, and M2 is left in triode.
     - serious
     - Resistive drops are budgeted at ss, 85 C, 1.08 V, high passives and IBIAS at 110 %, gate-source stacks at ss and -40 C. RD2 is 60 ohm of rppd (20 by 4.4 um), and the two filter sections 2.95 and 1.97 ohm.
     - The function bench prints vddl_v, vddo_v, filter_drop_mv and m2_vds_min_v at every corner, and the project row m2_headroom holds M2's lowest drain-source voltage over the settled tone to 0.5 V with IBIAS at 110 %: 0.602 V at ss_hot.
   * - U2
     - 40 mV of filter drop with 4 to 5 ohm closes only at 27 C. At ss_hot the first section drops 48 to 79 mV, and for 40 mV it needs 2.5 to 3 ohm, after which the supply row needs 330 to 400 pF of decoupling, 0.22 to 0.26 mm2 of cap_cmim.
     - serious
     - The first section is ten rppd legs of 20 by 2 um, 2.95 ohm, the second fifteen, 1.97 ohm, and VDDL carries 350 pF of cap_cmim in 45 cells of 72 um, VDDO 39 pF in 5. No MOS capacitance is used. The drop to VDDO is 49.6 mV at ss_hot with IBIAS at 110 % (supply_filter block bench). The kit's layout rules recommend at most 0.175 mm2 of MIM on a chip (MIM.gR), and the decoupling alone takes 0.26 mm2, which the floorplan of the drawn core must answer.
     - The function bench's filter_drop_mv at every corner (39.9 mV at most, at ss_hot with IBIAS at 110 %), supply_rejection at every corner (-22.9 dB at worst, at ss_cold, and -24.0 dB at tt). The core's size comes with its LEF once it is drawn.
   * - U3
     - The noise budget gave M1's channel 0.9 and the output stage 0.1 of the noise factor, while the lower band's drawn core measured 1.7 and 0.27 at ss_hot, so the upper band projected to 5.5 to 6.3 dB at ss_hot.
     - serious
     - M1 at 1.3 and the output stage at 0.2 at tt, 4.55 dB at tt. The first cut also found that the RF model gives every device 40 ohm of gate resistance whatever its finger count, so M1 is twenty devices of two fingers and M2 24, and VB1 and VB2 carry 8 pF (failures, Upper band).
     - The noise bench at every corner, and the terms at tt and ss_hot against the plan's in the design notes (``make noise-terms``): 4.46 dB at tt and 5.46 dB at ss_hot, M1 1.08 and 1.34, the drain pair and spirals 0.48 and 0.78, the output stage 0.23 and 0.39. The plan's 5.1 dB at ss_hot before the core is drawn is not met yet and stands in ``signoff/pending``.
   * - U4
     - The kit has no metal corner and no metal temperature coefficient, so four inductors on TopMetal2's typical 11 mohm per square would have Q = 10 at every corner and temperature, which hides about 0.4 to 0.5 dB of S21 and 0.1 dB of noise figure at ss_hot and damps ff_cold_lowrc more than silicon would.
     - serious
     - ``ip/sg13g2/inductor.sp`` takes the corner's ``topmetal2_rsh`` for 800 um of 8 um trace a nH, with 3800 ppm/K, and a loss branch across the winding, open at DC, whose resistance goes as the inverse square root of the resistivity. Q at 7.5 GHz is 10.0 at 27 C, 12.0 at -40 C and 8.8 at 85 C with typical metal, 7.4 at 85 C with high metal.
     - ``tests/test_inductor_sg13g2.py``: DC resistance at 27 and 85 C and against the sheet resistance, Q at 7.5 GHz at -40, 27 and 85 C. s21 and noise_figure at ss_hot and mu at ff_cold_lowrc in the sign-off run.
   * - U5
     - The lower band's sign-off run alone took about 370 minutes of one core, while CI's limit is 120 minutes on a machine that may have 2 cores, so the two macros together would take about four hours there.
     - serious
     - Each macro's sign-off run is held to 90 minutes of one core with no run over 8 minutes. The benches simulate a tone only while a figure needs it, at steps that halving moves by at most 0.05 dB, 0.1 dB for P1dB, 2 ns and 0.01 uA: the power-up, the sleep and the off mode without a tone at long steps, the compression levels in one transient, the wake from a settled sleep, and the wake from off outside the sign-off run. Each planted fault is aimed at the shortest bench whose figure it moves, the LG return at s21 and the VB1 clamp at sleep_entry on the sleep bench.
     - ``.ci/run`` prints each sign-off run's wall and processor time and its longest run: 50.7 minutes of one core for ``signoff/breadthband.toml``, its longest run 143 s, and 1.6 minutes for ``signoff/breadthband_core.toml`` (clean clone of main, 2026-12-24, README). ``make steps`` gives each transient bench at tt at its step, at half of it and at the old step (datasheet, Benches). With the upper band's first cut, ``signoff/breadthband.toml`` took 56.8 minutes of one core, ``signoff/breadthband_core.toml`` 1.9 and ``signoff/breadthband_sg13g2.toml`` 36.5, its longest run 179 s (clean clone of main, 2026-12-24, README).
   * - U6
     - The trim sweep at 27 C relied on ``set temp`` and ``option temp`` after ``reset``, which were reported not to reach the kit's OSDI devices, so every corner's trim would run at the corner's temperature.
     - serious
     - The one trim script of both macros (``benches/trim.ctl``) takes each code's point from ``dc temp 27 27 1``. The temperature bench on this machine found that ``set temp`` and ``option temp`` after a ``reset`` do reach the OSDI devices, and that the next ``reset``, which every code's ``alterparam`` needs, brings back the corner's temperature, so the one-point sweep is the route that holds either way. The PTAT source's ``temper`` follows the sweep too (50.000 uA at 27 C against 59.66 uA at ss_hot).
     - Project rows at ss_hot on the temperature bench: trim_temperature, an nmos, a pmos diode and an rppd resistor in the sweep at 27 C against the same devices held at 27 C by their own temperature offset, within 0.1 % (2e-14 %), and trim_temperature_moves, the nmos's current falling by at least 10 % from the corner's (-28.7 %).


Minor cases of the same review:

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - failing case
     - fix
     - covered by
   * - u1
     - An fT of 40 GHz at 40 uA/um implies more gate capacitance than the model's overlaps, and the default rfmode = 0 has no gate resistance or non-quasi-static term.
     - M1 and M2 use the RF MOSFET (rfmode = 1) and M1 runs near 25 uA/um after trim at tt. The project's one-device run gives, for an 80 um device at VDS 0.9 V, fT of 22.8, 31.6, 36.1, 42.1 and 51.5 GHz and gm/ID of 11.1, 9.5, 8.8, 8.1 and 7.0 per volt at 15, 25, 31, 40 and 57 uA/um; a single 2 um finger has about 27 % less fT, since the model card lengthens the channel's charge for fewer than three fingers. DC does not depend on rfmode or finger count.
     - The device bench at tt (``signoff sim signoff/breadthband_sg13g2.toml device``).
   * - u2
     - Magic's extracted devices carry no pre_layout, so the model's own wiring allowance would add to the extracted wiring.
     - The schematic keeps as = 0 and pre_layout = 1 and adds estimated wire loads at RFIN, D1, G2 and D2. The extracted figures will be checked against a run with pre_layout = 0.
     - Listed in ``signoff/pending`` with the drawn core.
   * - u3
     - SG13G2 has no high-threshold thin-oxide device, and a longer lv device was said to leak more.
     - Every sleep switch is an lv device at L = 0.13 um. The bias block bench at ff and 85 C gives 0.28 uA from VDDL less IBIAS, with stand-ins for M1 and M2. In this kit the premise holds for the nmos only: an lv pmos leaks 4.15 nA/um at L = 0.13 um and 0.99 nA/um at 0.2 um at ff and 85 C, and pmos switches at 0.2 um would give 0.105 uA. The switches stay at minimum length until this macro's sleep bench is built.
     - The bias block bench at ff with 85 C. The sleep and off rows of this macro are listed in ``signoff/pending``.
   * - u4
     - rhigh bias filters at ff_cold have about 1.6 times tt's time constant.
     - The VB1 and VB2 filters are rppd, 3 and 2.5 kohm with 8 pF each, about 25 ns, within 10 % of tt's at ff_cold.
     - The bias block bench's time constants. The wake bench of this macro is listed in ``signoff/pending``.
   * - u5
     - No row covers IBIAS at 90 and 110 %, nor the crossing ff at -40 C and 1.08 V.
     - Project rows s11_bias_spread and s21_bias_spread at every corner, and ibias_headroom with IBIAS at 110 %.
     - S11 -12.1 dB at worst (ss_cold, IBIAS at 90 %), S21 9.28 dB (ss_hot, 90 %), the IBIAS pin 0.457 V (ss_hot, 110 %), the trim's codes 3 to 9. The crossings are listed in ``signoff/pending``.
   * - u6
     - An over-coupled pair with kQ 1.5 covers the band within 2 dB only with Q1 at 5.15 or less, so the pair alone takes the whole ripple target.
     - The sparam bench prints the ripple and both edges' S21 at every corner.
     - s21_ripple_db, s21_low_edge_db and s21_high_edge_db in the sign-off run: 2.06 to 2.64 dB over the corners, 2.38 dB at tt, the lower edge 10.41 to 12.68 dB and the upper 9.41 to 12.34 dB.
   * - u7
     - With rsil in the first section the supply row at ff_cold_lowrc sits 3.3 dB above tt.
     - rppd in both sections.
     - supply_rejection at every corner: -22.9 dB at worst, at ss_cold, and -24.0 dB at tt.

Design notes
------------

Noise
~~~~~

The noise bench gives the contributions at 4 GHz by device. On the extracted core every finger of M1 and M2 is a device of its own, so the shares below were summed over the fingers of each device from the bench's own output, noise.txt (noise bench at tt and ss_hot, extracted core, 290 K source).

.. list-table::
   :header-rows: 1

   * - source of noise
     - share at tt (4.03 dB)
     - share at ss_hot (5.26 dB)
   * - source resistance
     - 40.4 %
     - 34.4 %
   * - M1, of which the kit's flicker term
     - 41.7 %, 5.7 %
     - 43.0 %, 3.6 %
   * - LD1, DC resistance and loss
     - 8.0 %
     - 9.2 %
   * - M2
     - 3.5 %
     - 4.9 %
   * - LG
     - 3.5 %
     - 5.1 %
   * - LS1
     - 2.3 %
     - 2.5 %
   * - RD2
     - 0.4 %
     - 0.7 %

In a fixed circuit the noise figure of the common-gate stage falls as its transconductance rises, by about 0.14 dB a mS at ss_hot, while the trim sets the transconductance at which the input presents 50 ohm. That point depends as much on the drain impedance, through M1's output resistance, as on the transconductance itself. The drain and interstage tuning therefore moves the noise figure twice, once through its own loss and once through the matched transconductance. Every tuning step was judged with the trim target set again on the extracted core.

What extraction leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~

The core's schematic carries no ideal element. The extracted netlist has the drawn devices, the MIM plates and the wiring capacitance, and leaves out the following.

- Resistor bodies. Magic extracts no capacitance under a poly resistor. RD2 (res_generic_po, 20 by 24 um) has about 51 fF to the substrate, half of it on p2, where LD2 and Cout of 2 pF make it small. The legs of the supply filter carry about 0.5 pF, on rails decoupled by 172 and 69 pF. The high-poly resistors of the bias filters are under 1 fF each.
- Well junctions. The deep n-well under M1 and its replica is extracted as linear capacitance, with no diode, and the body is held at RF ground by a 1.6 pF MIM pair.
- Gate resistance. The kit's nfet has none and extraction adds none. With the poly at about 48 ohm per square, a 2 um finger of 0.15 um contacted at both ends gives about 48 x (2 / 0.15) / 12 = 53 ohm, or about 1 ohm for M1's 52 fingers in parallel. Against a source of 50 ohm that adds about 0.02 to the noise factor.
- The leads to the four spirals, which the inductor model's terminal capacitance stands for.

Behavioural model
~~~~~~~~~~~~~~~~~

The model is fitted in steps, each from the trimmed, extracted core at the same corner. The input network (parallel R, C and L, with L held at 100 nH or below) is a linear least-squares fit of the input admittance in the band, and the output network (parallel R and C) one of the output admittance. With both held, the pair's centre, Q, coupling and gain are fitted to S21 in dB from 3.0 to 5.0 GHz from a fixed grid of starts. The cubic comes from the single-tone sweep, where the fundamental's gain is a straight line in the square of the input pin's amplitude, using only the levels within 2 dB of the small-signal gain. The noise current follows from the noise figure at 4 GHz in closed form, since it sits at the same node as the source's own noise current.

The model follows S21 in dB within 0.31 dB across the band at every corner (model_band_agreement, worst at ss_cold), and within 0.13 dB at 4 GHz (model_agreement, worst at ff_cold), both from the model bench in the sign-off run, fitted to the extracted core. It has no phase fit, so its group delay is that of its own four poles and is only close to the core's (``doc/model_records.rst``). A fault that detunes one tank of the pair, such as LG entered as 3.5 nH in place of 5.3 nH, takes the core's response out of the shape of two equal coupled tanks, and the model then misses the core by 1.16 to 3.75 dB in band at four of the five corners and by 0.78 dB at ss_hot (faults check of the sign-off run, extracted core). The planted fault ``tests/faults/lg_digits_transposed.patch`` is that slip, aimed at model_band_agreement.

Upper band's first cut
~~~~~~~~~~~~~~~~~~~~~~

The figures in this section are from the sign-off run of ``signoff/breadthband_sg13g2.toml`` of 2026-12-24 on the schematic with estimated wire loads, read from the benches' printed figures at each corner.

M1 carries 1.88 mA at the tester's 27 C and 1.2 V at tt (code 6 of the trim sweep), 23.5 uA/um over its 80 um, with gm/ID of 9.5 per volt at the trim's 17.8 mS. That is just under the plan's 25 to 40 uA/um. A 64 um M1 at the same transconductance read 0.1 dB more noise figure at tt (scratch decks, outside the project), so the width stays. The trim's slope d(ln gm)/d(ln I) is 0.68 at tt.

.. list-table::
   :header-rows: 1

   * - corner
     - trim code
     - VDDL (V)
     - VDDO (V)
     - filter drop (mV)
     - M2's lowest VDS (V)
     - the same, IBIAS at 110 %
     - IBIAS pin, IBIAS at 110 % (V)
     - S21 at 6.24 / 8.976 GHz (dB)
     - ripple (dB)
     - noise figure (dB)
   * - tt
     - 6
     - 1.178
     - 1.168
     - 32.2
     - 0.808
     - 0.779
     - 0.635
     - 12.32 / 11.20
     - 2.38
     - 4.46
   * - ss_hot
     - 7
     - 1.054
     - 1.042
     - 37.8
     - 0.632
     - 0.602
     - 0.457
     - 10.41 / 9.41
     - 2.06
     - 5.46
   * - ss_cold
     - 6
     - 1.065
     - 1.058
     - 21.9
     - 0.804
     - 0.782
     - 0.489
     - 11.24 / 11.35
     - 2.57
     - 3.72
   * - ff_cold
     - 5
     - 1.300
     - 1.291
     - 29.4
     - 0.957
     - 0.929
     - 0.820
     - 12.57 / 10.95
     - 2.50
     - 3.95
   * - ff_cold_lowrc
     - 5
     - 1.303
     - 1.295
     - 25.1
     - 1.003
     - 0.980
     - 0.823
     - 12.68 / 12.34
     - 2.64
     - 3.56

The drop from VDD to VDDO is at most 39.9 mV, at ss_hot with IBIAS at 110 %, inside the plan's 55 mV. The supply filter's block bench, whose stand-in loads draw the plan's full currents, gives 49.6 mV there.

The noise factor at 7.5 GHz splits into the plan's terms as below, against a 290 K source. M1 and the output stage are each within 0.05 of their terms at tt. The drain pair and the spirals take 0.48 against 0.35, most of it in the drain tank's spiral, and at ss_hot, with TopMetal2 at 14.5 mohm per square and 85 C, its Q is near 7.4 and its term grows by 60 %. That term is the one to cut before the core is drawn (failures, Upper band).

.. include:: noise_terms_sg13g2.rst
