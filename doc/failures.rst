Design failures
===============

Each failure met while the design was built, with its cause and its fix.

Replica never fed
-----------------

The first trim sweep read no current at any code. The DAC output was wired to a port of cg_bias that no device used, while the replica's diode node was internal. The port is now the replica's drain and gate (vb1r).

Trim sweep at the corner's temperature
--------------------------------------

At ss_hot and ss_cold the sweeps differed by 40 % in current at the same code, although the tester's conditions are the same (sign-off run, schematic). Every analysis of the sweep ran at the corner's temperature, so the PTAT bias source gave 19 % more or 22 % less current. In a script sourced from the control section, ngspice 45 ignored a lone ``option temp=27`` after ``reset``. The trim script then gave ``set temp=27`` before the option, and the run logs showed the sweep at 27 C and the measurement at the corner's temperature. Since the upper band, the one trim script of both macros takes each code's point from a one-point temperature sweep instead (below).

Benches not seen to use the supply
----------------------------------

signoff refused every row because no deck used ``{vdd}``, which was read only inside the shared harness. Each deck now sets ``corner_supply={vdd}`` itself, and the harness derives the supply from it.

Worst-frequency measure in the supply bench
-------------------------------------------

A ``meas ... when transfer = worst`` that located the worst frequency found nothing on some runs, and signoff voided the figure that rested on it. The bench now prints the maximum alone.

Passband centred too high
-------------------------

With LD1 and LG at 4.2 nH the response peaked near 4.4 GHz and S21 was 6 dB at 3.17 GHz (sparam bench at tt, schematic, with a stand-in DAC while the DAC was built). LD1 went to 4.5 nH, LG to 5 nH and CD1 to a 3 um MIM, which gave 10.2 dB at the low edge at tt (sparam bench, schematic). The tanks were tuned again on the extracted core (below).

Trim target centred at the wrong code
-------------------------------------

With IBIAS at 60 uA the input presented 50 ohm near code 3 (trim_target bench at tt, schematic), because the replica runs at a lower drain-source voltage than M1 and M1 carries 23 % more than twelve times its current. IBIAS is now 50 uA, and the crossing falls at code 7.1 (``make trim-target``, schematic, tt).

Trim range at the slow corners
------------------------------

At ss_cold the transconductance at code 15 was short of the 17.6 mS target, so the trim refused and those runs were void. ss_hot trimmed at code 13, where the noise figure was 5.87 dB and S21 8.7 dB (noise and sparam benches in the sign-off run of the first cut, schematic). M1 ran at 58 uA/um in velocity saturation, where gm rose only as ID to the power 0.29, while its spread over process stayed large. M1 now has 52 fingers of 2 um and runs near 16 uA/um with gm/ID near 12 per volt at tt, and its replica has 8 fingers at L = 0.15 um. The corners now ask for codes 3 (ff_cold_lowrc) to 11 (ss_cold) at nominal IBIAS (sparam bench at every corner, extracted core).

Scratch runs without the sign-off settings
------------------------------------------

A plain ngspice run of the input stage gave M1 about 20 % less current than the sign-off run at the same code. signoff starts ngspice with ``set ngbehavior=hsa``, which changes how the kit's model cards are read. Every scratch run now starts from a copy of the ``.spiceinit`` that signoff writes into its run folder.

LS1's resistance in the trim range
----------------------------------

With ten fixed DAC units, the code picked at ff_cold_lowrc with IBIAS 10 % high came within one code of the end of the range. LS1's DC resistance is the kit's metal5, which moves by 20 % between the resistor corners, and through the source degeneration that moves M1's current at a given code by about 9 %. Added to DIBL's share (M1 carries more than the finger ratio times the replica's current, and that excess moves with process) and to IBIAS's 10 %, the spread needed a wider range. The code range was first widened with seven fixed units in place of ten. Once the trim target was set on the extracted core (see below), two more fixed units centred the range again. With nine fixed units code 7 is 16 units, and the range runs from 56 to 150 % of that current.

A longer channel for M1
-----------------------

M1 and its replica at L = 0.18 um cut the DIBL excess from 1.73 to 1.32 times (current at 1.7 V against 0.75 V drain-source, 15 uA/um, tt), but the channel noise per unit gm at 4 GHz rose from about 1.2 to 1.64 times 4kT, and the noise figure at ss_hot rose with it (device decks at tt, and noise bench at ss_hot, schematic). M1 stays at L = 0.15 um, and the replica's spread is budgeted in the DAC range.

The drain resistor and the noise figure
---------------------------------------

With RD1 (high-poly, 11 kohm) across LD1 the noise figure at ss_hot was 5.71 dB against 5.5 dB (noise bench, schematic). RD1's own share was 3 %, and it lowered the drain impedance, so the input resistance reached 50 ohm at a lower transconductance. Without RD1 the figure was 5.44 dB. RD1 is gone, and LD1's loss and M1 load the drain tank.

Input P1dB at the fast corners
------------------------------

Without RD1 the first stage has more gain, and the input P1dB at ff_cold fell to -22.3 dBm against -22 dBm (compression bench, schematic). M2's gate swing sets the compression. M2's mirror leg now has 14 DAC units instead of 10, so M2 runs near 5 mA instead of about 3.6 mA, and the input P1dB at ff_cold is -21.9 dBm (compression bench, schematic).

Passband after extraction
-------------------------

The first extraction of the drawn core moved the passband down, because the wiring adds about 46 fF to d1 and 41 fF to rfin. S21 fell to 7.2 dB at 4.75 GHz at ss_hot (sparam bench, extracted core). LD1 is now 4.0 nH instead of 4.5 nH, which brings S21 at ss_hot back to 10.1 dB.

Trim target on the extracted core
---------------------------------

On the extracted core the input presented 50 ohm at 17.77 mS instead of 18.68 mS (``make trim-target``, tt), because the wiring at rfin and the coupling from d1 to rfin change the input admittance. Trimmed to that lower transconductance, the noise figure at ss_hot was 5.54 dB (noise bench, extracted core).

Larger gate decoupling (two stacked pairs of 30 um MIMs, 7.2 pF in place of 1.6 pF) was tried first. It lowers the noise figure at a fixed transconductance, but the input then presents 50 ohm at only 16.28 mS, and trimmed there the noise figure at ss_hot was 5.68 dB (noise bench, extracted core). The change was taken out again.

The cure is in the tanks. The input resistance of the common-gate stage rises with the impedance at its drain, so the matched transconductance, and with it the noise figure, follows the tuning of LD1 and LG. With LS1 at 4.0 nH and LG at 5.3 nH the input presents 50 ohm at 19.58 mS (``make trim-target``, extracted core, tt), and the noise figure at ss_hot is 5.26 dB (noise bench, extracted core). Each candidate was judged with its own trim target, set first on the extracted core at tt, because a fixed target hides this effect.

MIM bottom-plate spacing in the core
------------------------------------

The output stage passed DRC alone but failed cap2m.2b in the core. In the supply filter the shared metal4 plate of every site is VSS, so in the core every VSS metal4 shape counts as a MIM bottom plate. The VSS tie above the VB2 pair sat 1.0 um from that pair's VB2 plate, which the rule holds to 1.2 um. The tie is now 1.4 um away.

Input network fit with 1/L at zero
----------------------------------

The first fit of the model's input network returned an inductance past 1e33 H, and the fit refused it (model bench at tt). The admittance's imaginary part was solved by least squares on the columns w and -1/w, which differ by twenty decades, so the solver's cut-off dropped the 1/L column. The columns are now scaled to the middle of the band, and the fit returns 2.9 nH and 0.57 pF at tt.

A coupled pair that the fit could not pin down
----------------------------------------------

The first model had two resonators with their own centre and Q, six parameters for a response that has four poles and a gain. The coupling then traded against the gain and the Qs, the fit settled on couplings from 0.02 to 0.5 with the same residual, and S21 at 4 GHz came out 0.27 to 0.54 dB low at every corner (model bench, extracted core). The model now has two equal tanks, with one centre frequency, one Q and the coupling, fitted from 3.0 to 5.0 GHz, and S21 at 4 GHz agrees within 0.11 dB at every corner (model bench in the sign-off run, extracted core).

Noise bench over frequency
--------------------------

When the noise bench went from one frequency to a sweep across the band, for the datasheet's curve, ``wrdata noise.txt all`` wrote the integrated totals, because ngspice makes that plot current after a sweep and not after a single point. The post refused the table. The bench now returns to the plot of spectral densities with ``setplot previous`` before it writes, and the noise figure at 4 GHz is unchanged at 4.29 dB at tt (noise bench, extracted core).

IBIAS pin below the generator's compliance
------------------------------------------

At ss, -40 C, 1.62 V the IBIAS pin sat 0.26 V above VSS with IBIAS at 110 % (sparam bench, extracted core), because the reference diode was a pfet_01v8 whose source-gate voltage reached 1.3 V there. The chip's cascoded sink needs 0.4 to 0.5 V, and the bench's ideal source had hidden the squeeze. The reference, the DAC's units and the M2 mirror are now pfet_01v8_lvt at L = 4 um (a unit is w=16 nf=2). At L = 2 um the lvt unit's current sigma was 1.1 %, over the 1 % of the unit, and a narrower unit at L = 4 um left only 0.05 V of margin (unit decks over 120 mismatch instances at tt, and operating points at ss, -40 C, outside the project). The pin now sits at least 0.60 V above VSS at every corner with IBIAS at 110 %, and the benches draw IBIAS through a cascoded nfet sink that loses current below 0.41 V (sign-off run, extracted core).

S21 at ss_hot one trim step from the limit
------------------------------------------

With the lvt reference the pin sits 0.39 V higher, so the 1 Mohm across it draws more, and the DAC gives about 0.9 % more current a code. At ss_hot the trim then picked code 10 in place of 11, and S21 fell from 8.05 to 7.97 dB (sparam bench, extracted core, outside the project), while code 11 gave 8.07 dB. The row's margin was smaller than one trim step, and the core as it stood also missed it with IBIAS at 98 or 101 %. The margin came back with the retune below, not from the DAC.

Noise figure at ss_hot
----------------------

Once ss_hot carried high passives (inductor Q of 6.3 at 4 GHz), the noise figure there was 5.56 dB against 5.5 dB and the plan's 5.3 dB, with S21 at 7.88 dB at the upper band edge (noise and sparam benches, extracted core). Three levers were tried, each judged with its own trim target set again at tt.

- More gate decoupling on VB1 (2 and 5 pF added to the 1.6 pF). The input then presents 50 ohm at a lower transconductance (17.9 and 17.3 mS against 19.6 mS), and the noise figure at ss_hot rose to 5.73 and 5.77 dB (noise bench, extracted core with ideal capacitors added, outside the project). The common-gate stage's input resistance is set as much by its drain impedance through the channel's output resistance as by its transconductance, and the trim lands on a lower current.
- Damping at G2, by a resistor to VB2 (1 and 2 kohm) or by shunt feedback from D2 to G2 (0.3 to 2 kohm). Both flatten the band and raise the matched transconductance, but their own noise wins: 5.62 dB at 2 kohm, and at 1 kohm or less the trim ran out of range (same runs).
- A higher matched transconductance from the tuning. The noise figure at ss_hot falls by about 0.14 dB for each mS of transconductance at a fixed circuit (5.76, 5.56 and 5.40 dB at 18.4, 19.8 and 21.0 mS, sparam and noise benches with the target forced, extracted core, outside the project), and the input match barely moves. LS1 at 4.4 nH, LD1 at 4.04 nH and LD2 at 3.0 nH raise the transconductance at which the input presents 50 ohm to 21.82 mS (``make trim-target``, extracted core, tt), which also lifts S21.

The third lever was taken. The DAC had no range for the higher current, so the replica of M1 has 6 fingers in place of 8 (M1 carries 52/6 of its current) and the DAC 8 fixed units in place of 9. The noise figure at ss_hot is 5.26 dB, S21 8.85 dB with its band edges, and the picks run from code 2 to 14 over the corners with IBIAS at 90 and 110 % (sign-off run, extracted core).

Trim range after the replica change
-----------------------------------

With the 6-finger replica and the earlier tuning the trim refused at ff_cold_lowrc, because the nearest code was 0 at nominal IBIAS and at 110 % (sparam bench, extracted core, target 19.58 mS). The replica ratio moves M1's current a code by a third, and the range only comes right with the higher trim target of the retuned tanks, where ff_cold_lowrc picks code 3 and code 2 with IBIAS at 110 %.

Input P1dB with the higher gain
-------------------------------

The retune raised the gain at ff_cold, and the input P1dB there fell from -21.6 to -21.7 dBm (compression bench, extracted core, outside the project) against the plan's -21.5 dBm. M2's current sets the compression, so its mirror leg has 16 DAC units in place of 14, about 5.7 mA in M2. The input P1dB is now -21.41 dBm at ff_cold and -21.45 dBm at ff_cold_lowrc (sign-off run, extracted core).

Power-up with the longer reference line
---------------------------------------

The function bench started its tone 150 ns after the supply ramp and took the power from 180 to 200 ns. With the lvt units at L = 4 um the reference line carries about 24 pF of gate, which IBIAS alone pulls down from VDDL, so the supply current was still rising there (11.4 mW at tt against 14.2 mW settled). The bench now runs an operating point after the trim, starts the tone at 600 ns and takes the power from 640 to 660 ns. Its post prints ``startup_ns``, the time after which the supply current stays within 1 % of the operating point's, and refuses a run that has not settled when the tone starts. The first version of that check took the settled current from the end of the run, under the tone, and at -40 C the -30 dBm tone raises the mean supply current by 1.6 %, so it never passed. The start-up time is 368 to 417 ns over the corners (sign-off run, extracted core).

Model fit under the planted LG fault
------------------------------------

With LG entered as 3.5 nH in place of 5.3 nH, the retuned core's input at ff_cold looks like a capacitance whose susceptance rises faster than the frequency, and the least-squares fit of the model's input network asked for a negative 1/L. The fit refused it, the model bench gave no value at that corner, and signoff counted the planted fault as not caught (faults check of a sign-off run). The parallel inductance is now held at 100 nH or below by a bounded linear fit, since 100 nH carries under 2 % of the input admittance in the band, while a negative capacitance is still refused. Under the fault the model then misses the core by 1.16 to 3.75 dB in band at four corners and by 0.78 dB at ss_hot (faults check, ``signoff run signoff/breadthband.toml --only faults``, extracted core), and the normal fits keep an inductance near 3 nH.

Mirror sleep switch that never turned on
----------------------------------------

The first sleep switch in the M2 mirror's leg was an nfet from the mirror's drain to vb2r, its gate on the buffered EN at VDDL. Its source sits at vb2r, 0.87 to 0.98 V above VSS with 150 to 240 uA in the replica, so at VDDL = 1.5 V the switch had 0.5 to 0.6 V of gate drive against a threshold raised by its body, and the mirror lost 80 to 93 % of its current at every process corner (an operating point of the reference, the mirror and the replica alone, outside the project). The wake bench showed it first: the tone at RFOUT before sleep was 7 dB lower at ss_hot and 11 dB lower at ss_cold than with the switch that replaced it (schematic). The switch is now a pfet, its gate on EN's complement, whose source is the mirror's drain. At w = 32 um it costs the mirror at most 1.6 %, at ss, -40 C and VDDL = 1.5 V, against 2.8 % at 16 um.

Clamp wiring under the interstage node
--------------------------------------

The first drawing of the VB1 clamp ran its wires and EN's complement under the D1 plate, which added 3.25 fF to D1 and cost 0.14 dB of S21 at ss_hot (core_s21 of signoff/breadthband_core.toml, extracted core, outside the project). The clamp's feed now leaves east of the deep n-well and EN's complement crosses to the input stage above D1's plate, so D1 carries 0.4 fF more than before the sleep parts were drawn.

Sleep current at ff and 85 C
----------------------------

The sleep current met its 2 uA at every locked corner (0.087 uA at most, sign-off run, extracted core), but at the crossing ff, 85 C, 1.98 V it was 7.4 uA with high passives and 7.6 uA with low (``make crossings``, extracted core). In sleep the reference line stays alive, so the DAC's units and the mirror stay on behind their open switches, and a pfet_01v8 at L = 0.15 um with VDDL across it leaks about 250 nA at ff and 85 C for 4 um of width (an operating point of one switch, outside the project). The off current there was 0.48 uA, since in off mode the units are off as well. The steering, fixed and mirror switches are now pfet_01v8_hvt of the same size, which leaks about 0.03 nA in the same operating point. On the schematic the sleep current at ff and 85 C fell to 0.17 uA, while the trim picks and the input P1dB at ff_cold_lowrc did not move (wake, sparam and compression benches, outside the project). On the extracted core it is 0.12 uA at that crossing with either passive corner (``make crossings``, sleep bench) and at most 0.0049 uA at the locked corners (sign-off run).

Trim range after the harness lost its 1 Mohm
--------------------------------------------

The harness had a 1 Mohm resistor across IBIAS, left from the ideal current source that the transistor sink replaced, and in off mode it alone would have drawn about 1.5 uA from VDD through the reference diode. With it gone, the reference carries the PTAT current alone, 1.9 % less at the tester's 27 C and 1.8 V, and the picks rose by up to a code. At ss_hot the sixth mismatch sample then asked for code 15, the end of the range, and the trim refused it, so the mismatch rows had no value (sign-off run, extracted core, with 8 fixed units). The DAC has 9 fixed units again, which moves every pick down a code: the picks had run from 2 (ff_cold_lowrc, IBIAS at 110 %) to 15, and now run from 1 to 13 (sign-off run, extracted core).

In-band ripple (open)
---------------------

The plan asks for at most 2 dB of in-band ripple at tt. The drain and interstage tanks form a pair whose upper mode, near 4.3 GHz, is set by the drain tank and is stronger than the lower mode near 3.0 GHz, because the capacitive coupling grows with frequency. The ripple at tt is 6.3 dB with the band edges as points of the sweep (sparam bench in the sign-off run, extracted core). Three attempts were recorded before the core was drawn, each on the sparam bench at tt, schematic: Cc from 8 to 12 um and CD1 from 3 to 8 um, with and without RD1 (best 3.8 dB, with RD1 at 5.6 kohm, which costs 0.35 dB of noise figure); LD2 at 1.5 and 2.5 nH and LG at 4.5 and 5.5 nH; and a grid of CD1, LG and Cc together (no point under 4.4 dB). Three more were recorded on the extracted core at tt, each with its own trim target, outside the project:

- A search over LD1, LG, Cc and CD1 with S21 held at 11 dB or more: 4.1 dB at best.
- The same with LD2, or with a resistor from G2 to VB2: 3.8 and 4.4 dB.
- The same with shunt feedback from D2 to G2: 3.8 dB.

Each flatter pair lowers the drain impedance at 4 GHz, where the trim target is set, so the input presents 50 ohm at 18 to 19 mS, and the noise figure at ss_hot rose to 5.9 to 6.0 dB against the limit of 5.5 dB. A flat band and the noise figure at ss_hot pull the same tuning in opposite directions in this stage, and the noise figure is a limit of the specification while the ripple is a target of the plan. The ripple stays open in signoff/pending with its best figure.

Tone benches read at 10 ps steps
--------------------------------

The function, compression, wake and off benches stepped their tones at 10 ps at most. Halving that step at tt moved the function bench's gain from 17.23 to 17.13 dB and the compression bench's P1dB from -18.00 to -17.87 dBm, and the next halving moved P1dB by 0.23 dB more (``make steps``, extracted core). A 4 GHz tone gets 25 steps a period at 10 ps, and the trapezoidal rule shifts each tank's resonance by about (omega h)^2 / 12, 0.5 %, which moves the gain where the pair's response is steep. P1dB moves about four times as much as the gain at the levels that bracket it, since the gain there falls by only 0.25 dB for each dB of input. The tone benches now step at 5 ps at most and the compression bench at 2.5 ps, where halving moves each figure within its bound (datasheet, Benches).

Input P1dB target
-----------------

The plan sets the input P1dB at -21.5 dBm at every corner. With its 10 ps step the compression bench read -21.53 dBm at ff_cold and -21.52 dBm at ff_cold_lowrc, after the harness lost its 1 Mohm across IBIAS and M2's mirror, which the trim does not set, lost 1.9 % of its current with the reference. The target was listed as open. With the step proven by halving, the same core reads -21.27 dBm at ff_cold and -21.17 dBm at ff_cold_lowrc (compression bench in the sign-off run, extracted core), so the target is met without a change to the circuit.

Upper band
----------

Gate resistance of the RF MOSFET
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With M1 as one sg13_lv_nmos of 40 fingers of 2 um at rfmode = 1, the noise figure at tt read 6.3 to 7.6 dB across the band, and 21 % of the output noise came from M1's gate resistance (scratch sparam and noise decks with ideal bias, schematic, outside the project). The kit's RF model card sets a gate resistance offset of 40 ohm a device (rgo) that does not fall with the finger count, so 40 fingers and 80 fingers read the same. Eight devices of five fingers brought the noise figure at tt to 4.0 dB, and twenty devices of two fingers for M1 and 24 for M2 took 0.2 and 0.13 dB more off. Splitting further, to forty devices of one finger, gained nothing more (4.35 against 4.32 dB at 7.5 GHz), since the model card lengthens the channel's charge for fewer than three fingers.

Bias decoupling at 7.5 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 2 pF on VB1 and on VB2, as the lower band has, S21 lost 1.5 dB at the band's lower edge and the noise figure rose by 0.1 dB against ideal bias (scratch decks, schematic, tt, outside the project). VB2 is LG's cold end and VB1 the common-gate device's gate, and 2 pF is 11 ohm at 7.5 GHz. Both now have 8 pF, 2.7 ohm, with the filter resistors cut to 3 and 2.5 kohm to keep the time constants near 25 ns.

Replica ratio
~~~~~~~~~~~~~

With the replica at 4 of M1's 40 fingers, M1 carried 12 times the replica's current rather than 10, because its drain sits at VDDL while the replica's sits at its own gate-source voltage. The input presented 50 ohm at code 1.06 (``make trim-target MACRO=sg13g2``, schematic, tt), one code from the end of the range. The replica now has 6 fingers, and the crossing fell at code 7.6.

The benches' bias generator at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sink had its mirror and cascodes at L = 16 um, with a follower on 3 uA and 100 kohm driving the mirror's 45 pF of gates. After the supply ramp the pin's rise kicked those gates through the output devices, and the supply current drifted for several microseconds, past its operating point and back, so the function bench's start-up never settled (function bench at tt, schematic). At L = 4 um with the follower on 10 kohm the loop through the high-impedance reference node rang at about 13 MHz instead. 20 pF on that node makes it the dominant pole, and the supply current now settles within 1 % 225 ns after the ramp starts. The sink still holds its current within 1 % from 0.34 V up at every corner (ibias_sink bench). Before that, two designs of the sink itself had missed its 1 %: with the mirror's gates on the reference cascode's drain, the weak-inversion mirror's 0.3 V of gate voltage left that cascode in triode and the sink read 10 % high at 1.2 V, so a follower now lifts the drain; and a single diode for the cascode bias let the mirror's drains swing from 0.2 to 0.4 V over the corners (-2.2 % at 0.35 V at ss_hot), so the bias is now a replica of the cascode on a diode at a quarter of the mirror's density (ibias_sink bench at every corner).

Trim target bench at a placeholder target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of ``make trim-target MACRO=sg13g2`` stopped before it measured anything: the bench trims first, as every bench does, and the table's first target of 18 mS lay outside the codes' range, so the pick refused at code 0 and voided the run (trim_target bench, schematic, tt). A target inside the range let the bench run, and its own result then set the table's target, which the trim script now hands to the pick from the deck's table.

Compression levels below the compression point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first compression bench stepped from -26 to -14 dBm in 10 ns levels at 1.25 ps, took 5.5 minutes at tt and never compressed by 1 dB (0.74 dB at -14 dBm, compression bench at tt, schematic). The levels now run from -20 to -8 dBm in 6 ns levels at 2.5 ps, under three minutes, and halving the step moves P1dB by 0.02 dB (README, Benches).

Noise records with spaces in their names
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's poly resistors run through the r3_cmc OSDI model, whose noise sources carry names such as ``nr1_body thermal noise``. ngspice writes those names with their spaces into the header of ``wrdata``, so the header named 3533 columns over rows of 2913, and the noise bench's post script refused the record. The reader of a noise table now joins every word that does not begin a noise vector to the name before it, and a test holds it to such a header.

Output stage unstable at the low-passive corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With LD2 at 1.75 nH, 20 mirror units (about 6 mA in M2) and 2.4 kohm across LG, mu fell to 0.78 and mu' to -3.8 at 6.25 GHz at ff_cold_lowrc, and mu to 0.88 at ss_cold, where S22 rose above 0 dB (sparam bench in a sign-off run, schematic). Both corners have low passives, TopMetal2 at 7.5 mohm per square and spirals of Q near 15 at -40 C. Below its own resonance the gate tank is inductive, and through M2's gate-drain capacitance that shows as negative resistance at the drain. LD2 back at 1.52 nH and 16 mirror units brought mu to 0.96, and 1.4 kohm across LG to 1.054 at 6.25 GHz at ff_cold_lowrc, at the cost of about 0.1 dB of noise figure at ss_hot. A 7 to 20 ohm resistor in series with M2's gates was tried instead and cost up to 3 dB of S21 before it gave the same margin.

Supply transfer through a large Cout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A tuning search took Cout to 3.5 pF, where the transfer from VDD to the output read -19.2 dB at 280 MHz at ss_cold and ff_cold_lowrc (supply bench in a sign-off run, schematic). Below the output's high-pass corner the ripple on VDDO reaches the load in proportion to Cout. 2 pF gives -22.9 dB at both corners and -24.0 dB at tt (supply bench, schematic).

Noise figure at ss_hot against the plan's target (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan asks for 5.1 dB at 7.5 GHz at ss_hot on the schematic before the core is drawn. The first cut reads 5.46 dB there, inside the limit of 5.5 dB (noise bench in the sign-off run, schematic). The drain tank's spiral is the largest excess over the plan's terms (design notes), and each step that lowers its loss raises the ripple. Three attempts were recorded on the sparam and noise benches at tt and ss_hot with the trim target set again for each (schematic, outside the sign-off run):

- A search over LS1, LD1, LG, LD2, Cc, CD1, Cout and both damping resistors at a fixed target: 5.37 dB, with Cout at 3.5 pF, which then failed the supply row (above).
- LD1 from 2.0 to 2.2 nH with CD1 at 4 fF, and LG at 1.55 nH: 5.27 and 5.15 dB, with S21 at ss_hot down to 8.6 and 8.0 dB, against the plan's 9 dB.
- 20 mirror units in M2's bias, about 6 mA: 5.37 dB, with mu under 1 at ff_cold_lowrc (above).

The target stays open in signoff/pending with its figure.
