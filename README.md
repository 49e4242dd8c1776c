# breadthband

breadthband is a wideband low-noise amplifier for the receiver of an impulse-radio UWB ranging chip, delivered as two hard macros. Each gives at least 8 dB of gain with a 50 ohm input match across its band, shares its supply with the chip's logic, and carries a bias trim that a production tester sets.

| macro | kit | band | supply |
|---|---|---|---|
| breadthband | SKY130 | 3.168 to 4.752 GHz, the lower EU UWB sub-band | 1.8 V (1.62 to 1.98 V) |
| breadthband_sg13g2 | IHP SG13G2 | 6.24 to 8.976 GHz, the upper sub-band widened down to hold UWB channel 5 | 1.2 V (1.08 to 1.32 V) |

The input is a common-gate stage whose transconductance sets the input resistance. What sets the design apart is that the match is trimmed from DC readings alone: a 4-bit current DAC feeds a replica of the input device, and the tester steps the code, reads the input branch's current and the gate and source voltages, computes the transconductance from adjacent codes and picks the code nearest the value that presents 50 ohm. The match is then set by a measured transconductance rather than by the models. The bias reference is proportional to absolute temperature, so the transconductance holds after a 27 C trim. The upper band's macro is the lower band's circuit, block for block, carried to SG13G2.

The repository is laid out for one macro a kit. Each macro's netlists, benches and layout scripts sit in `ip/KIT/`, `benches/KIT/` and `layout/KIT/` (KIT is sky130 or sg13g2), while the sign-off configurations in `signoff/`, the tester's harness and trim script in `benches/`, the Verilog-A model in `model/`, the measurement and trim code in `breadthband/`, the tests and the documents serve both.

## Lower band: breadthband in SKY130

### Block diagram

```
 VDD --[supply_filter]-- VDDL (core rail) --[second RC section]-- VDDO (output load only)

 IBIAS (PTAT) --[trim_dac]--> replica --[cg_bias]-- VB1 (RC) --+      VB1_TEST <-- R -- VB1
 TRIM3..0 -----^                                               |
 EN ---[inverters on VDDL]--> DAC switches, M2 mirror switch, VB1 and VB2 clamps
                          VDDL                                 |          VDDO
                           |                                   |           |
                          LD1 || CD1                          gate        RD2 + LD2
                           |                                   |           |
 RFIN ---+--- source [M1 common gate, DNW] drain --+-- Cc --+-- gate [M2] drain -- Cout -- RFOUT
         |                                                  |
        LS1                                                LG
         |                                                  |
       VSS_IN                            [cs_bias] VB2 (RC, MIM to VSS)
```

LS1, LD1, LG and LD2 are lumped inductor models outside the drawn core (`ip/sky130/inductor.sp`); everything else is the core, `breadthband_core`.

| block | file | contents |
|---|---|---|
| breadthband | ip/sky130/breadthband.sp | the macro: the core and its four inductors |
| breadthband_core | ip/sky130/breadthband_core.sp | the core, instantiating the six blocks below |
| cg_input | ip/sky130/cg_input.sp | M1 (52 fingers) in an isolated p-well, drain trim CD1, gate and body decoupling |
| cg_bias | ip/sky130/cg_bias.sp | replica of M1 (6 fingers), VB1 filter, VB1_TEST resistor, body resistor, VB1 clamp for sleep |
| trim_dac | ip/sky130/trim_dac.sp | reference diode on IBIAS, 9 fixed and 15 switched unit sources (lvt pfets, L = 4 um), steering switches (hvt pfets), bit inverters, the NAND gates that open every switch in sleep, and EN's inverters |
| cs_output | ip/sky130/cs_output.sp | Cc, M2, RD2 and the output blocking capacitor Cout (2 pF) |
| cs_bias | ip/sky130/cs_bias.sp | mirror leg of 16 units from the reference with its sleep switch (an hvt pfet), replica of M2, VB2 filter and decoupling, VB2 clamp for sleep |
| supply_filter | ip/sky130/supply_filter.sp | 12 ohm and 172 pF to VDDL, then 5 ohm and 69 pF to VDDO (supply_filter block bench, schematic, tt) |
| inductor | ip/sky130/inductor.sp | L, metal5 DC resistance, loss for Q = 8 at 4 GHz, 40 fF per nH to VSS a side, 10 fF across |

### Pins

| pin | type | function |
|---|---|---|
| RFIN | analog in | 50 ohm input, DC path to VSS_IN through LS1 |
| RFOUT | analog out | output into a 50 ohm load, AC coupled inside the macro |
| VDD | supply | 1.62 to 1.98 V, shared with the baseband logic |
| VSS | ground | core ground |
| VSS_IN | ground | return of LS1, where the tester reads M1's current, tied to VSS in use |
| IBIAS | bias | 50 uA at 27 C sunk by the chip's bias generator, proportional to absolute temperature, within 10 % of nominal. The pin sits 0.87 V above VSS at tt and at least 0.60 V at every corner with IBIAS at 110 % (ss_cold), so a cascoded sink that needs 0.45 V keeps its current (sparam bench, sign-off run, extracted core) |
| TRIM0..TRIM3 | digital in | binary trim code, 1.8 V CMOS levels, TRIM3 the MSB, static in use |
| VB1_TEST | analog out | VB1 through 11 kohm, for a DC voltmeter only |
| EN | digital in | 1.8 V CMOS from the chip's logic, high = on, low = sleep, or off when the chip also gates IBIAS |

### Trim

The DAC gives I_unit x (9 + code), with I_unit a quarter of IBIAS, so the range runs from 56 to 150 % of the current at code 7. M1 carries 52/6 of the replica's current, a little more through DIBL. The tester trims at 27 C and 1.8 V. For each code it reads the current into VSS_IN, the voltage at VB1_TEST and the DC level of RFIN through its bias tee. The RFIN reading is required: without it the procedure takes LS1's typical DC resistance from the macro's table, but that resistance follows the resistor corner, so the pick moves by codes and parts near either end of the range are refused. The transconductance at a code is the current step over the gate-source step between the adjacent codes. `python3 -m breadthband.trim SWEEP.csv --script OUT` picks the code nearest the target, prints `trim_code`, `trim_gm_ms` and `trim_slope`, and writes an ngspice control script. `trim_slope` is d(ln gm)/d(ln I) from the step below the pick to the step above it, and tells how well the pick is conditioned (0.5 or more in moderate inversion). The procedure refuses a truncated sweep, a missing or repeated code, a VB1 that does not rise with code, a NaN and a pick at either end of the range, with a non-zero exit and a script line beginning "Error:".

The target is 21.82 mS, `target_gm` in the macro's table. It is the transconductance at which the input presents 50 ohm at 4 GHz at the typical corner, interpolated between codes by `make trim-target` on the extracted core at tt, before the sleep devices were drawn. On the core as drawn now the same run gives 21.87 mS, at code 6.09 of the nine-unit DAC, 0.25 % higher and under a tenth of the 0.6 mS between codes there, so the target stands. The corners pick codes 2 (ff_cold_lowrc) to 11 (ss_hot) at nominal IBIAS, and 1 to 13 with IBIAS at 90 and 110 % (sign-off run, extracted core). Over the ten mismatch samples at ss_hot the pick spreads from code 10 to 12, so the range keeps one code at either end, and a slow part with IBIAS 10 % low and an unlucky draw can still ask for code 15 and be refused.

### Results

Every figure below is the worst over the five corners (tt; ss_hot, ss at 85 C and 1.62 V with high passives; ss_cold, ss at -40 C and 1.62 V with low passives; ff_cold and ff_cold_lowrc, ff at -40 C and 1.98 V with high and low passives), from the sign-off run `signoff run signoff/breadthband.toml` of 2026-12-24, after trim inside each run. The source says whether a figure comes from the extracted core with its inductors reattached or from the Verilog-A model fitted at the same corner to that core. Noise figure is from small-signal .noise against a 290 K source, and every in-band figure from a sweep of the band alone that holds 3.168 and 4.752 GHz as points. `doc/datasheet.rst` has the typical figures beside these.

| row | limit | worst figure | where | source | bench |
|---|---|---|---|---|---|
| function_typical, gain of a 4 GHz tone after power-up | at least 8 dB | 17.1 dB | tt | extracted | function |
| function, the same at every corner | at least 8 dB | 14.1 dB | ss_hot | extracted | function |
| power at 1.8 V, 27 C | at most 22 mW | 14.6 mW | tt | extracted | function |
| S21, lowest in band, edges included | at least 8 dB | 8.74 dB | ss_hot | extracted | sparam |
| S11, highest in band | -8 dB or below | -10.1 dB | ss_cold | extracted | sparam |
| S11 before trim, at code 7 (stretch) | -8 dB or below | -9.77 dB | ff_cold_lowrc | extracted | sparam |
| mu, lowest from 0.1 to 15 GHz | above 1 | 1.0063 | ff_cold_lowrc | extracted | sparam |
| mu', lowest from 0.1 to 15 GHz | above 1 | 1.0182 | ff_cold_lowrc | extracted | sparam |
| noise figure at 4 GHz | 5.5 dB or less | 5.28 dB | ss_hot | extracted | noise |
| noise figure at 4 GHz (stretch) | 4.5 dB or less | 5.28 dB, missed | ss_hot | extracted | noise |
| VDD to RFOUT, 10 MHz to 1 GHz | -20 dB or below | -31.5 dB | ss_cold | extracted | supply |
| input P1dB at 4 GHz | at least -22 dBm | -21.27 dBm | ff_cold | extracted | compression |
| model_agreement, model S21 less transistor S21 at 4 GHz | within 1 dB | -0.13 dB | ff_cold | model | model |
| IIP3, tones 50 MHz apart about 4 GHz (stretch) | at least -12 dBm | -11.3 dBm | ff_cold_lowrc | model | model |
| S11 over 10 mismatch samples | -8 dB or below | -11.2 dB | ss_hot, sample 2 | extracted | sparam |
| S21 over 10 mismatch samples | at least 8 dB | 8.67 dB | ss_hot, sample 1 | extracted | sparam |
| s11_bias_spread (project), IBIAS at 90 and 110 % | -8 dB or below | -10.1 dB | ss_cold, 90 % | extracted | sparam |
| s21_bias_spread (project), IBIAS at 90 and 110 % | at least 8 dB | 8.63 dB | ss_hot, 90 % | extracted | sparam |
| ibias_headroom (project), IBIAS pin above VSS with IBIAS at 110 % | at least 0.45 V | 0.603 V | ss_cold | extracted | sparam |
| model_band_agreement (project), largest in-band difference of model and transistor S21 | at most 1 dB | 0.50 dB | ss_cold | model | model |
| blocker_5g5 (project), gain lost by a -40 dBm 4 GHz tone beside a -25 dBm blocker at 5.5 GHz | at most 1 dB | 0.036 dB | ss_cold | extracted | blocker |
| blocker_2g45 (project), the same beside a -20 dBm blocker at 2.45 GHz | at most 1 dB | 0.118 dB | ff_cold | extracted | blocker |
| sleep_current (project), VDD less the IBIAS pin's current, EN low | at most 2 uA | 0.0049 uA | ss_hot | extracted | sleep |
| sleep_entry (project), EN falling to VDD under IBIAS plus 10 uA | at most 100 ns | 34 ns | ss_hot | extracted | sleep |
| wake_time (project), EN rising to the 4 GHz tone within 1 dB at RFOUT | at most 200 ns | 155 ns | ff_cold | extracted | wake |
| off_current (project), all of VDD with EN low and IBIAS gated | at most 2 uA | 0.018 uA | ss_hot | extracted | off |
| off_pin_low (project), lowest pin voltage in off mode | at least -0.3 V | -0.070 V | ff_cold_lowrc | extracted | off |
| core_s21 (signoff/breadthband_core.toml) | at least 8 dB | 8.74 dB | ss_hot | extracted | sparam |

The locked P1dB row names a schematic transient. The core is drawn, so the compression bench runs on the extracted core like every other bench. In the same run at tt the noise figure is 4.05 dB, S21 runs from 11.3 to 17.7 dB in band and the power is 14.6 mW (extracted), and the model's IIP3 is -8.2 dBm. Of the plan's targets at the worst corners, the noise figure (5.28 dB at ss_hot against 5.3 dB), S21 with IBIAS at 90 % (8.63 dB against 8.3 dB) and the input P1dB (-21.27 dBm at ff_cold and -21.17 dBm at ff_cold_lowrc against -21.5 dBm) are met. The compression bench of the sign-off run of 2026-12-23 read it 0.26 dB lower at ff_cold (-21.53 dBm, extracted core) with a step of 10 ps, which halving showed to be too long (datasheet, Benches). The supply current settles within 1 % of its operating point 382 to 430 ns after the supply ramp starts (function bench, same run). In sleep the macro draws at most 0.0049 uA from VDD beyond the IBIAS pin's current, and 0.018 uA in off mode. It enters sleep within 34 ns and wakes within 155 ns (sleep, wake and off benches, same run). The one open item is listed with its figure and reason in `signoff/pending`, which CI prints: the in-band ripple of 6.3 dB at tt against the plan's 2 dB, which a flatter pair buys only with the noise figure at ss_hot (`doc/failures.rst`). `doc/crossings.rst` has every bench at the crossings that the locked corners leave out, the mode benches among them at ff, 85 C and 1.98 V with both passive corners, where leakage is highest. `doc/ranging.rst` has the group delay at the centres of channels 1 to 3 at each process and passive corner, its drift with temperature and supply after a calibration at 27 C and 1.8 V, which is the ranging error, and apart from it the spread over the corners, which the calibration removes (`make ranging`, extracted core).

### Model

`model/breadthband.va` is the macro as a two-port, compiled by OpenVAF (`make model`, into `build/model/breadthband.osdi`). A parallel R, C and L at the input is fitted to S11, a cubic transconductance of the input pin's voltage with a clamp past its peak drives two equal resonators coupled by a capacitance, and a parallel R and C sit at the output. A white noise current at the input pin gives the noise figure at 4 GHz. The model bench (`python3 -m breadthband.model_bench`, a command bench of `signoff/breadthband.toml`) runs the sparam and noise benches' own decks on the core at the corner, then a single tone at four levels, fits the parameters with `breadthband.model`, runs the compiled model in ngspice, and prints each figure with `_core_` or `_model_` in its name (the fitted parameters start with `fit_`). The fit's tests recover a second-order bandpass, a coupled pair and a cubic of known coefficients, and refuse a truncated or garbled simulation output.

`make records` runs what is too long for sign-off on the model fitted at each corner: a two-tone sweep from -40 to -10 dBm per tone with its IIP3 and its 3:1 slope, and the group delay across the band, in 3.2 MHz steps, against the extracted core's. The results are in `doc/model_records.rst`.

### Layout

`layout/sky130/breadthband_core.tcl` draws the core in Magic from the kit's device generators, with one script a region: the supply filter's MIM array across the top, the trim DAC, the input stage (M1 and its replica in one deep n-well, the replica's fingers at both ends of M1's row) and the output stage (M2 with its replica at the row's ends, Cc, Cout, RD2, the mirror and the VB2 filter). The sleep parts sit beside the nodes that they switch. EN's inverter and buffer, the bit inverters and the out and dump NAND gates form one row above the DAC's units, and the fixed units' switches take EN_B from a channel line of their own. The VB1 clamp is east of M1's deep n-well, the VB2 clamp between RF's foot and M2's ring, and the mirror's sleep switch under the mirror's drains, in the mirror's n-well. Every pin and inductor terminal is labelled on metal at the core's edge, EN on metal3 beside TRIM0..TRIM3. The core is 400 by 464 um and passes DRC and LVS (`signoff run signoff/breadthband_core.toml`, SIGNOFF PASS). `make layout` also writes the core's LEF abstract, `build/layout/breadthband_core.lef`, with each pin on its own metal and the rest of the cell as obstruction, and the configuration lists it so that signoff checks its size and pins.

![drawn core](doc/layout.png)

`doc/layout.png` is made by `make layout-png` from `build/layout/breadthband_core.gds`.

## Upper band: breadthband_sg13g2 in SG13G2

breadthband_sg13g2 is the same circuit for 6.24 to 8.976 GHz on the chip's 1.2 V logic supply. The band starts at the lower edge of UWB channel 5 (6240 to 6739.2 MHz) and holds channel 9 (7737.6 to 8236.8 MHz) well inside. A published 130 nm design of this topology for this band drew 18.4 mW at 1.2 V and came out of silicon 10 % low in frequency (Design and characterization of a 130 nm CMOS broadband low-noise amplifier, sections 4.6 and 5). This macro aims to hold the whole band at every corner on less power. It is a first cut of transistors on the schematic, with estimated wire loads, and is not drawn yet.

### Block diagram

```
 VDD (1.2 V) --[supply_filter]-- VDDL --[second section]-- VDDO (output load only)

 IBIAS (PTAT) --[trim_dac]--> replica --[cg_bias]-- VB1 (RC, 8 pF) --+      VB1_TEST <-- R -- VB1
 TRIM3..0 -----^                                                     |
 EN ---[inverters on VDDL]--> DAC switches, M2 mirror switch, VB1 and VB2 clamps
                          VDDL                                       |          VDDO
                           |                                         |           |
                     LD1 || CD1 || RP1                              gate        RD2 + LD2
                           |                                         |           |
 RFIN ---+--- source [M1 common gate, 20 devices] drain --+-- Cc --+-- gate [M2, 24 devices] drain -- Cout -- RFOUT
         |                                                         |
        LS1                                                    LG || RP2
         |                                                         |
       VSS_IN                                   [cs_bias] VB2 (RC, 8 pF to VSS)
```

LS1, LD1, LG and LD2 are lumped TopMetal2 inductor models outside the core (`ip/sg13g2/inductor.sp`); everything else is the core, `breadthband_sg13g2_core`.

| block | file | contents |
|---|---|---|
| breadthband_sg13g2 | ip/sg13g2/breadthband_sg13g2.sp | the macro: the core and its four inductors, LS1 1.5 nH, LD1 2 nH, LG 1.4 nH and LD2 1.52 nH |
| breadthband_sg13g2_core | ip/sg13g2/breadthband_sg13g2_core.sp | the core, instantiating the six blocks below |
| cg_input | ip/sg13g2/cg_input.sp | M1, twenty sg13_lv_nmos RF devices of two 2 um fingers, body on the substrate; CD1, the drain tank's damping RP1, 8 pF of gate decoupling |
| cg_bias | ip/sg13g2/cg_bias.sp | replica of M1 (6 fingers against 40), VB1 filter, VB1_TEST resistor, VB1 clamp for sleep |
| trim_dac | ip/sg13g2/trim_dac.sp | reference diode of 4 sg13_lv_pmos units (16 by 2 um) on IBIAS, 12 fixed and 15 switched units, a switch for each unit, EN's inverters, the bit inverters and the NAND gates that open every switch in sleep |
| cs_output | ip/sg13g2/cs_output.sp | Cc, the gate tank's damping RP2, M2 (24 RF devices of two 2 um fingers), RD2 and the output blocking capacitor Cout |
| cs_bias | ip/sg13g2/cs_bias.sp | mirror leg of 16 units from the reference with its sleep switch, replica of M2 (one of its 24 devices), VB2 filter and 8 pF, VB2 clamp for sleep |
| supply_filter | ip/sg13g2/supply_filter.sp | 2.95 ohm of rppd and 350 pF of cap_cmim to VDDL, then 1.97 ohm and 39 pF to VDDO (supply_filter block bench, schematic, tt) |
| inductor | ip/sg13g2/inductor.sp | L, TopMetal2's DC resistance from the corner's sheet resistance with 3800 ppm/K, a loss branch for Q = 10 at 7.5 GHz that follows the square root of the resistivity, capacitance of the spiral and its lead to the substrate |

The RF model of the kit's MOSFET (rfmode = 1) carries gate resistance and a non-quasi-static channel. It puts a fixed 40 ohm of gate resistance in every device, whatever its finger count, so M1 and M2 are split into small devices. In the first scratch runs with ideal bias, outside the project, that took the noise figure at 7.5 GHz and tt from 7.0 to 4.0 dB on the schematic (failures, Upper band).

### Pins

| pin | type | function |
|---|---|---|
| RFIN | analog in | 50 ohm input, DC path to VSS_IN through LS1 |
| RFOUT | analog out | output into a 50 ohm load, AC coupled inside the macro |
| VDD | supply | 1.08 to 1.32 V, shared with the chip's logic |
| VSS | ground | core ground and substrate |
| VSS_IN | ground | return of LS1, where the tester reads M1's current, tied to VSS in use |
| IBIAS | bias | 50 uA at 27 C sunk by the chip's bias generator, proportional to absolute temperature, within 10 % of nominal. The pin sits 0.65 V above VSS at tt and at least 0.46 V with IBIAS at 110 % (ss_hot, sparam bench, sign-off run, schematic) |
| TRIM0..TRIM3 | digital in | binary trim code, 1.2 V CMOS levels, TRIM3 the MSB, static in use |
| VB1_TEST | analog out | VB1 through 10 kohm, for a DC voltmeter only |
| EN | digital in | 1.2 V CMOS from the chip's logic, high = on, low = sleep |

### Trim

The same procedure as the lower band's, at 27 C and the tester's 1.2 V. The DAC gives I_unit x (12 + code), with I_unit a quarter of IBIAS, from 62 to 138 % of the current between codes 7 and 8. The target is 17.89 mS, `target_gm` in the macro's table, the transconductance at which the input presents 50 ohm at 7.5 GHz at tt, interpolated between codes by `make trim-target MACRO=sg13g2` (code 6.1, schematic). The corners pick codes 5 (ff_cold and ff_cold_lowrc) to 7 (ss_hot) at nominal IBIAS, 3 to 9 with IBIAS at 90 and 110 %, and 6 to 8 over the ten mismatch samples at ss_hot (sign-off run, schematic).

### Results

Every figure below is the worst over the five corners (tt; ss_hot, ss at 85 C and 1.08 V with high passives and TopMetal2 at 14.5 mohm per square; ss_cold, ss at -40 C and 1.08 V with low passives and 7.5 mohm per square; ff_cold and ff_cold_lowrc, ff at -40 C and 1.32 V with high and low passives), from the sign-off run `signoff run signoff/breadthband_sg13g2.toml` of 2026-12-24, after trim inside each run, on the schematic with estimated wire loads. Noise figure is from small-signal .noise against a 290 K source, and every in-band figure from a sweep of the band alone that holds 6.24 and 8.976 GHz as points.

| row | limit | worst figure | where | source | bench |
|---|---|---|---|---|---|
| function_typical, gain of a 7.5 GHz tone after power-up | at least 8 dB | 12.5 dB | tt | schematic | function |
| function, the same at every corner | at least 8 dB | 10.7 dB | ss_hot | schematic | function |
| power at 1.2 V, 27 C | at most 22 mW | 9.05 mW | tt | schematic | function |
| S21, lowest in band, edges included | at least 8 dB | 9.41 dB | ss_hot | schematic | sparam |
| S11, highest in band | -8 dB or below | -12.1 dB | ss_cold | schematic | sparam |
| S11 before trim, at code 7 (stretch) | -8 dB or below | -12.3 dB | ss_cold | schematic | sparam |
| mu, lowest from 0.1 to 30 GHz | above 1 | 1.0070 | ff_cold_lowrc | schematic | sparam |
| mu', lowest from 0.1 to 30 GHz | above 1 | 1.0031 | ss_cold | schematic | sparam |
| noise figure at 7.5 GHz | 5.5 dB or less | 5.46 dB | ss_hot | schematic | noise |
| noise figure at 7.5 GHz (stretch) | 4.5 dB or less | 5.46 dB, missed | ss_hot | schematic | noise |
| VDD to RFOUT, 10 MHz to 1 GHz | -20 dB or below | -22.9 dB | ss_cold | schematic | supply |
| input P1dB at 7.5 GHz | at least -22 dBm | -12.3 dBm | ss_hot | schematic | compression |
| model_agreement, model S21 less transistor S21 at 7.5 GHz | within 1 dB | not built, open | | model | |
| IIP3 of the model (stretch) | at least -12 dBm | not built | | model | |
| S11 over 10 mismatch samples | -8 dB or below | -13.3 dB | ss_hot, sample 7 | schematic | sparam |
| S21 over 10 mismatch samples | at least 8 dB | 9.23 dB | ss_hot, sample 6 | schematic | sparam |
| s11_bias_spread (project), IBIAS at 90 and 110 % | -8 dB or below | -12.1 dB | ss_cold, 90 % | schematic | sparam |
| s21_bias_spread (project), IBIAS at 90 and 110 % | at least 8 dB | 9.28 dB | ss_hot, 90 % | schematic | sparam |
| ibias_headroom (project), IBIAS pin above VSS with IBIAS at 110 % | at least 0.40 V | 0.457 V | ss_hot | schematic | sparam |
| m2_headroom (project), M2's lowest drain-source voltage over the tone with IBIAS at 110 % | at least 0.5 V | 0.602 V | ss_hot | schematic | function |
| trim_temperature (project), a device in the trim's sweep at 27 C against the same device held at 27 C | within 0.1 % | 2e-14 % | ss_hot | schematic | temperature |
| trim_temperature_moves (project), the input device's current from 85 C to the sweep's 27 C | at most -10 % | -28.7 % | ss_hot | schematic | temperature |

At tt the noise figure is 4.46 dB, S21 runs from 11.2 to 13.6 dB in band (ripple 2.38 dB, 12.3 dB at 6.24 GHz and 11.2 dB at 8.976 GHz) and the input P1dB is -11.9 dBm. The macro draws 9.05 mW, against the anchor's 18.4 mW (same run, schematic). Against the plan's targets, the power, P1dB, S11 and the IBIAS pin's headroom are met, S21 at ss_hot (9.41 against 9 dB) too, while S21 at tt (11.2 against 12 dB), the ripple at tt (2.38 against 2 dB), the supply transfer (-24.0 dB at tt against -26 dB, -22.9 dB at ss_cold against -23 dB) and the noise figure at ss_hot (5.46 against 5.1 dB) are not, and stand in `signoff/pending` with the model, the drawn core, the mode benches, the faults and the crossings that are not built yet. The noise figure at ss_hot sits 0.04 dB inside its limit. The sign-off run's own figures at every corner (rails, M2's headroom, filter drop, IBIAS pin, band edges, trim codes) are in the design review's design notes.

The sign-off run of `signoff/breadthband_sg13g2.toml` took 36.5 minutes of one core in CI, its longest simulation 179 s (Set-up and use).

## Set-up and use

On a fresh machine of this project's kind (ngspice, Magic, OpenVAF, the sky130A and ihp-sg13g2 kits under `$PDK_ROOT` and `signoff` come with it), two commands do all the set-up and run the work. `make typical` and `make test` each install what they need first (`make setup`: patch from Debian if it is missing, and the `breadthband` Python package with numpy, scipy, scikit-rf, matplotlib and pytest), then build the layout and the model.

| command | what it does |
|---|---|
| `make typical` | the main job at typical: power-up, trim and the test tone through the whole macro (`MACRO=sg13g2` for the upper band) |
| `make test` | the test command: pytest, then `signoff run` in full on each configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the core and its regions in Magic into `build/layout/` (`make layout-REGION` for one region) |
| `make trim-target` | input resistance and transconductance at every code, from which the trim target is set, on the lower band's extracted core or, with `MACRO=sg13g2`, the upper band's schematic |
| `make noise-terms` | the upper band's noise factor at 7.5 GHz split into the plan's terms at tt and ss_hot, from its last sign-off run, into `doc/noise_terms_sg13g2.rst` |
| `make crossings` | every bench once at the six crossings outside the locked corners, into `doc/crossings.rst` |
| `make layout-png` | the picture of the drawn core, `doc/layout.png` |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/` |
| `make records` | the model's two-tone sweep and group delay at every corner, into `doc/model_records.rst` |
| `make ranging` | the group delay's drift with temperature and supply at each process and passive corner, into `doc/ranging.rst` |
| `make steps` | each transient bench at tt at its step, at half of it and at the step of the bench it replaced, into `doc/datasheet/steps.rst` |
| `make wake-from-off` | the wake from off at every locked corner, a reported figure outside the sign-off run, into `doc/datasheet/wake_from_off.rst` |
| `make datasheet` | the tables and curves of `doc/datasheet.rst` from the last sign-off run in `build/signoff/` |
| `make views` | the extracted netlist with its inductors, a Touchstone file a corner after trim, the compiled model and the core's LEF abstract, into `build/views/` |
| `make block-trim_dac`, `make block-supply_filter` | one of the lower band's block benches in plain ngspice (`CORNER=ss` and so on); the upper band's block benches run with `signoff sim` (Benches) |
| `make block-trim_dac-mismatch` | the DAC's code sweep over ten fixed mismatch seeds |

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

CI's machine may have only 2 cores and CI must finish within 120 minutes, so each macro's sign-off run, faults included, is held to 90 minutes of one core with no simulation run over 8 minutes. After each sign-off run `make test` prints its wall time, its processor time (the user and system time of signoff and of every simulation it waited for) and its longest simulation run. On a clean clone of main with an empty HOME (`.ci/run` on this project's 8-core machine, 2026-12-24, at the commit that added the upper band's first cut), `signoff/breadthband.toml` took 638 s of wall time and 56.8 minutes of one core (3357 s user, 52 s system), its longest run 171 s (the wake bench at ss_hot), `signoff/breadthband_core.toml` 66 s and 1.9 minutes, and `signoff/breadthband_sg13g2.toml` 298 s and 36.5 minutes (2148 s user, 39 s system), its longest run 179 s (the compression bench at ss_cold). `.ci/run` took 17 min 51 s in all.

The macro has no synthesised logic. The trim bits are static pins into the DAC's transistor-level drivers, so no logic bench, flow or logic fault applies.

## Benches

Plain ngspice decks under `benches/KIT/`, fed from `{vdd}`. Each one first runs the tester's trim at 27 C and the tester's supply (`benches/trim.ctl`, shared by both macros), then measures at the corner's temperature and supply. The trim takes each code's point from a one-point temperature sweep (`dc temp 27 27 1`), which reaches every device, the kits' OSDI models among them, and leaves the next analysis at the corner's temperature. Each kit's `harness.inc` places the macro and the kit's model of the chip's bias generator, and includes the shared `benches/tester.inc`. The generator is a wide-swing cascoded sink fed by a PTAT current from its own supply node (`benches/KIT/ibias_sink.inc`), which holds its current within 1 % from 0.41 V up on SKY130 and 0.35 V up on SG13G2, can be gated off with a 10 ns edge, and has 0.5 pF on the pin and an ammeter in series. The tester drives the trim pins and EN through 1 kohm, EN high except where the sleep, wake, off and wake_from_off benches take it low after the trim, and reads the VSS_IN ammeter. Every bench has the 150 fF pad. The source is 50 ohm and AC coupled, the load 50 ohm directly on RFOUT.

A tone is simulated only while a figure needs it, since its steps set the cost. Where it is absent the steps are long, and where it is present they are at most 5 ps (2.5 ps for compression), which halving moves by at most 0.05 dB, 0.1 dB for P1dB, 2 ns and 0.01 uA. Every transient scales its steps by the harness's `step_scale`, 1 in sign-off. `make steps` runs each transient bench at tt with half its step and at the step of the bench it replaced, into the datasheet's Benches section. The blocker bench keeps its 5 ps step and its windows.

The lower band's benches:

| bench | analysis | figures |
|---|---|---|
| function | supply ramp from zero without the tone, 600 ns at 1 ns steps, the supply current checked against the operating point's; then a -30 dBm 4 GHz tone from that operating point, 40 ns, read over its last 8 periods, the power over its last 20 ns | gain_db, power_mw, startup_ns |
| sparam | .sp from 0.05 to 15 GHz in 50 MHz steps after trim, for mu and mu' from 0.1 to 15 GHz and S21 at 2.45 and 5.5 GHz, and across the band alone in 3.2 MHz steps after trim and at code 7 (both edges, 4 GHz and the centre and edges of channels 1 to 3 are points), then the IBIAS pin's operating point | s21_min_db, s21_max_db, s21_ripple_db, s11_max_db, s11_before_trim_max_db, s22_max_db, mu_min, mu_prime_min, s21_2g45_db, s21_5g5_db, gd_ch1_ps to gd_ch3_ps, gd_ch1_spread_ps to gd_ch3_spread_ps, ibias_pin_v |
| noise | .noise from 2.8 to 5.2 GHz, noiseless load, contributions by device at 4 GHz | nf_4g_db |
| supply | .ac from the VDD pin, 10 MHz to 1 GHz at 40 points a decade | ripple_gain_max_db |
| compression | one transient at 4 GHz whose available power steps where the sine crosses zero every 15 ns: -36 dBm, then -24 to -12 dBm in 2 dB steps, the source and the output read over the last 8 periods of each level's dwell, 120 ns in all | p1db_in_dbm, gain_small_db |
| blocker | a -40 dBm tone at 4 GHz alone, then beside a -25 dBm blocker at 5.5 GHz, then beside a -20 dBm blocker at 2.45 GHz, 100 ns each on a 50 MHz grid, read over the last 20 ns window | tone_gain_db, blocker_5g5_db, blocker_2g45_db, each run's settling_db |
| sleep | no tone; on for 20 ns, then EN low for 600 ns, at 0.2 ns steps | sleep_current_ua, sleep_ibias_ua, sleep_entry_ns, sleep_pin_min_v |
| wake | a -30 dBm 4 GHz tone throughout; 60 ns on from the operating point, whose last 40 ns set the level; then from the operating point in sleep, EN rising at 20 ns, 260 ns | wake_time_ns, wake_final_db, rfout_before_sleep_mv, pin_min_v |
| off | no tone; EN low and IBIAS gated at 100 ns, 20 us at 10 ns steps | off_current_ua, off_ibias_ua, off_ibias_pin_v, off_pin_min_v |
| wake_from_off | no row, `make wake-from-off`: the tone's level when on as in the wake bench, then from the settled off state EN and IBIAS back at 20 ns with the tone, 1.2 us at steps of at most 10 ps | wake_from_off_ns |
| trim_target | no row, `make trim-target`: match and transconductance at every code | target_gm_ms |
| model | command: the sparam and noise decks and a short power sweep on the core, the fit, and the compiled model's S-parameters, noise and two tones | s21_delta_db, s21_band_error_db, iip3_dbm |

The upper band's benches, in `benches/sg13g2/`, carry the same measurements to its band. Every transient was first timed at tt, and its step proven by halving it at tt on the final circuit (the last column, `signoff sim signoff/breadthband_sg13g2.toml BENCH --corner tt --at step_scale=0.5`, schematic). At tt the function bench takes about a minute and the compression bench under three, after the compression bench's first version, 80 ns of levels from -26 dBm at 1.25 ps, took 5.5 minutes and never reached compression.

| bench | analysis | figures | halving the step at tt |
|---|---|---|---|
| function | supply ramp from zero without the tone, 400 ns at 1 ns steps; then a -30 dBm 7.5 GHz tone from that operating point, 20 ns at steps of at most 2.5 ps, read over its last 8 periods, the power, the rails and M2's drain over its last 10 ns | gain_db, power_mw, startup_ns, vddl_v, vddo_v, filter_drop_mv, m2_vds_min_v | gain 12.467 to 12.446 dB, start-up 224.8 to 224.5 ns, power 9.0507 to 9.0509 mW |
| sparam | .sp from 0.1 to 30 GHz in 50 MHz steps after trim, and across the band alone in 2.4 MHz steps after trim and at code 7 (both edges, 7.5 GHz and the centre and edges of channels 5 and 9 are points), then the IBIAS pin's operating point | as the lower band's, with s21_low_edge_db, s21_high_edge_db, s21_7g5_db and gd_ch5_ps, gd_ch9_ps | no step |
| noise | .noise from 6.24 to 8.976 GHz in 36 MHz steps, 7.5 GHz among them, noiseless load, contributions by device at 7.5 GHz | nf_7g5_db | no step |
| supply | .ac from the VDD pin, 10 MHz to 1 GHz at 40 points a decade | ripple_gain_max_db | no step |
| compression | one transient at 7.5 GHz whose available power steps where the sine crosses zero every 6 ns: -36 dBm, then -20 to -8 dBm in 2 dB steps, 48 ns at steps of at most 2.5 ps | p1db_in_dbm, gain_small_db | P1dB -11.861 to -11.838 dBm, gain 12.479 to 12.458 dB |
| trim_target | no row, `make trim-target MACRO=sg13g2`: match at 7.5 GHz and transconductance at every code | target_gm_ms | no step |
| temperature | command, at ss_hot: one nmos, one pmos diode and one rppd resistor at the corner, in a one-point temperature sweep at 27 C, after `set temp` and `option temp`, and held at 27 C by their own temperature offset | sweep_error_max_pct, nmos_shift_pct | no step |

The upper band's block benches have no row and run with `signoff sim signoff/breadthband_sg13g2.toml BENCH --corner CORNER`: `device` (fT and gm/ID of the input device's finger and of an 80 um device at five current densities, u1 of the design review), `bias` (the DAC, both replicas and the mirror with stand-ins for M1 and M2, every code, sleep current), `supply_filter` (drops and rail transfer with stand-in loads) and `ibias_sink` (the benches' bias generator's current against its pin voltage).

Each macro's own figures stand once, in `benches/KIT/macro.spice`: the band's edges, the test tone (4 or 7.5 GHz), the centres and width of the UWB channels (1 to 3, or 5 and 9), the WLAN blockers at 2.45 and 5.5 GHz, the span over which mu and mu' are judged, the tester's supply (1.8 or 1.2 V), the trim target and LS1's typical DC resistance, which the trim takes for a sweep read without RFIN. Each is a `.param` of a plain number with a `.csparam` beside it, so the decks use `{name}` in netlist lines and `$&name` in control lines, where ngspice prints a value with six significant digits; the table holds no value with more. The trim script hands the deck's own target to the pick. The Python package reads the same file with `breadthband.macro.macro_table("sky130")` or `("sg13g2")`, and each module that serves a macro takes `--macro`.

The measurement code (`breadthband.spice`, `breadthband.rf`, `breadthband.post`) turns ngspice output into scikit-rf networks and computes mu, mu', group delay, noise figure, P1dB and the trim pick. Each reader of a transient record holds it to one check (one-dimensional, of equal length, finite, time rising, at least four samples) and takes it onto a uniform grid through a cubic spline, since a straight line between ngspice's steps of up to 10 ps reads a 4 GHz tone 0.5 % low. Its tests use known answers (a tone sampled every 10 ps reads within 0.002 % of its amplitude, a 3 dB pad at 290 K reads 3 dB, a matched 3 dB attenuator gives mu of 2, a cubic gives its P1dB, a response that falls across the band is read at its upper edge, an exponential supply current settles at tau ln 100, a pure delay and a single pole give their group delay, three sines of the 50 MHz grid read at their own amplitudes over one 20 ns window, a tone returning as 1 - exp(-t / tau) within 1 dB at tau ln 9.2, a supply current's fall in sleep) and refuse truncated or garbled inputs, a band sweep without its edges, a band sweep without a channel's centre or edges, a wide sweep without 2.45 or 5.5 GHz, a blocker run whose source lacks its blocker, a tone that still moves from one window to the next, a wake whose tone has not come back or that lacks the tone's level when on, a compression record that stops before its last level or has a level without a source tone, a sleep whose current stays up, and an off current that moves in its last window.

## Documents

- `doc/design_review.rst`: the reviews of both plans, each case with its fix and the test or run that covers it, and the design notes.
- `doc/noise_terms_sg13g2.rst`: the upper band's noise terms, generated by `make noise-terms` and included in the design notes.
- `doc/failures.rst`: design failures met on the way, with cause and fix, and the open items with their attempts.
- `doc/datasheet.rst`: the datasheet, whose tables and curves under `doc/datasheet/` are generated by `make datasheet`.
- `doc/crossings.rst`: the benches at the crossings outside the locked corners, generated by `make crossings`.
- `doc/model_records.rst`: the model's two-tone sweep and group delay, generated by `make records`.
- `doc/ranging.rst`: the group delay at the channels' centres, its drift after a calibration at 27 C and 1.8 V and its spread over the corners, generated by `make ranging`.
