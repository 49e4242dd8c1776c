Design failures
===============

Each failure met while the design was built, with its cause and its fix.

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

In-band ripple (open)
---------------------

The plan asks for at most 2 dB of in-band ripple at tt. The response rises from the low band edge to a peak near 4.2 GHz, set by the interstage tank (LG with M2's gate), and the ripple at tt is 5.9 dB, from 10.5 to 16.4 dB (sparam bench in the sign-off run, extracted core). Three attempts were recorded, each on the sparam bench at tt, schematic: Cc from 8 to 12 um and CD1 from 3 to 8 um, with and without RD1 (best 3.8 dB, with RD1 at 5.6 kohm, which costs 0.35 dB of noise figure); LD2 at 1.5 and 2.5 nH and LG at 4.5 and 5.5 nH (LD2 moves the gain and not its slope, LG moves the peak); and a grid of CD1, LG and Cc together (no point under 4.4 dB). Flattening the pair needs a lower Q at d1 or g2, and any resistor that lowers it costs noise figure, which has 0.24 dB of margin at ss_hot and misses at the crossing with high passives. The rows that the locked limits hold (S21 of at least 8 dB at every corner) are met, so the ripple is left as a plan target that is not met.

Noise figure at ss, 85 C, 1.62 V with high passives (open)
----------------------------------------------------------

At this crossing of the specification's ranges the inductors' DC resistance is at its highest, their Q at 4 GHz falls to 6.3, and the noise figure is 5.56 dB against 5.5 dB (``make crossings``, extracted core). The case is kept as the project's row noise_figure_hot_highrc and stands in signoff/pending. Three attempts were recorded at this crossing:

- Tank retunes on the schematic with the 50 ohm target (LD1 at 5.2 nH without CD1, LG at 5.5 nH with Cc of 9 um, LS1 at 4.3 nH): 5.65 to 5.78 dB (noise bench, schematic).
- The trim target 10 % above the 50 ohm value: 5.50 dB, with S11 at ss_hot still -11.9 dB (noise and sparam benches, schematic). It was not taken, because the target is defined as the transconductance that presents 50 ohm.
- The tanks retuned on the extracted core, with the target set again for each candidate (LS1 4.0 nH, LG 5.3 nH): 5.56 dB (``make crossings``, extracted core).

The inductors' loss is the cause. LD1 and LG give 11 % of the output noise at ss_hot with Q of 8.2, and at Q of 6.3 their loss at 4 GHz is 30 % higher.

