# breadthband

breadthband is a wideband low-noise amplifier for the receiver of an impulse-radio UWB ranging chip, delivered as a hard macro in SKY130. It gives at least 8 dB of gain with a 50 ohm input match across the lower EU UWB sub-band (3.168 to 4.752 GHz), shares a 1.8 V supply with the chip's baseband logic, and carries a bias trim that a production tester sets.

The input is a common-gate stage whose transconductance sets the input resistance. What sets the design apart is that the match is trimmed from DC readings alone: a 4-bit current DAC feeds a replica of the input device, and the tester steps the code, reads the input branch's current and the gate and source voltages, computes the transconductance from adjacent codes and picks the code nearest the value that presents 50 ohm. The match is then set by a measured transconductance rather than by the models. The bias reference is proportional to absolute temperature, so the transconductance holds after a 27 C trim.

## Block diagram

```
 VDD --[supply_filter]-- VDDL (core rail) --[second RC section]-- VDDO (output load only)

 IBIAS (PTAT) --[trim_dac]--> replica --[cg_bias]-- VB1 (RC) --+      VB1_TEST <-- R -- VB1
 TRIM3..0 -----^                                               |
                          VDDL                                 |          VDDO
                           |                                   |           |
                          LD1   RD1 || CD1                    gate        RD2 + LD2
                           |                                   |           |
 RFIN ---+--- source [M1 common gate, DNW] drain --+-- Cc --+-- gate [M2] drain -- Cout -- RFOUT
         |                                                  |
        LS1                                                LG
         |                                                  |
       VSS_IN                            [cs_bias] VB2 (RC, MIM to VSS)
```

LS1, LD1, LG and LD2 are lumped inductor models outside the drawn core (`ip/inductor.sp`); everything else is the core, `breadthband_core`.

| block | file | contents |
|---|---|---|
| breadthband | ip/breadthband.sp | the macro: the core and its four inductors |
| breadthband_core | ip/breadthband_core.sp | the core, instantiating the six blocks below |
| cg_input | ip/cg_input.sp | M1 in an isolated p-well, drain RD1 and CD1, gate and body decoupling |
| cg_bias | ip/cg_bias.sp | replica of M1 (2 of its 24 fingers), VB1 filter, VB1_TEST resistor, body resistor |
| trim_dac | ip/trim_dac.sp | reference diode on IBIAS, 10 fixed and 15 switched unit sources, steering switches and drivers |
| cs_output | ip/cs_output.sp | Cc, M2, RD2 and the output blocking capacitor Cout (2 pF) |
| cs_bias | ip/cs_bias.sp | mirror leg from the reference, replica of M2, VB2 filter and decoupling |
| supply_filter | ip/supply_filter.sp | 12 ohm and 172 pF to VDDL, then 5 ohm and 69 pF to VDDO (supply_filter block bench, schematic, tt) |
| inductor | ip/inductor.sp | L, metal5 DC resistance, loss for Q = 8 at 4 GHz, 40 fF per nH to VSS a side, 10 fF across |

## Pins

| pin | type | function |
|---|---|---|
| RFIN | analog in | 50 ohm input, DC path to VSS_IN through LS1 |
| RFOUT | analog out | output into a 50 ohm load, AC coupled inside the macro |
| VDD | supply | 1.62 to 1.98 V, shared with the baseband logic |
| VSS | ground | core ground |
| VSS_IN | ground | return of LS1, where the tester reads M1's current, tied to VSS in use |
| IBIAS | bias | 50 uA at 27 C sunk by the chip's bias generator, proportional to absolute temperature, within 10 % of nominal; the pin sits about 1.25 V below VDDL (trim_dac block bench, schematic, tt) |
| TRIM0..TRIM3 | digital in | binary trim code, 1.8 V CMOS levels, TRIM3 the MSB, static in use |
| VB1_TEST | analog out | VB1 through 11 kohm, for a DC voltmeter only |

## Trim

The DAC gives I_unit x (10 + code), so code 7 is nominal and the range is 59 to 147 %. The tester trims at 27 C and 1.8 V. For each code it reads the current into VSS_IN, the voltage at VB1_TEST and the DC level of RFIN through its bias tee. The transconductance at a code is the current step over the gate-source step between the adjacent codes. `python3 -m breadthband.trim SWEEP.csv --script OUT` picks the code nearest the target and writes an ngspice control script. It refuses a truncated sweep, a missing or repeated code, a VB1 that does not rise with code, a NaN and a pick at either end of the range, with a non-zero exit and a script line beginning "Error:".

The target is 17.6 mS. It is the transconductance at which the input presents 50 ohm at 4 GHz at the typical corner, interpolated between codes by `make trim-target` (schematic, tt; the crossing falls at code 7.14).

## Results at the typical corner

Every figure below is from the schematic at tt (1.8 V, 27 C, typical passives), after trim inside the same run, from `signoff run signoff/breadthband.toml`. Noise figure is from small-signal .noise against a 290 K source.

| row | limit | figure | bench |
|---|---|---|---|
| function_typical, gain of a 4 GHz tone after power-up | at least 8 dB | 12.7 dB | function |
| power at 1.8 V, 27 C | at most 22 mW | 12.7 mW | function |
| S21, lowest in band | at least 8 dB | 10.2 dB | sparam |
| S11, highest in band | -8 dB or below | -14.7 dB | sparam |
| S11 before trim, at code 7 (stretch) | -8 dB or below | -14.7 dB | sparam |
| mu, lowest from 0.1 to 15 GHz | above 1 | 1.009 | sparam |
| mu', lowest from 0.1 to 15 GHz | above 1 | 1.025 | sparam |
| noise figure at 4 GHz | 5.5 dB or less | 5.00 dB | noise |
| noise figure at 4 GHz (stretch) | 4.5 dB or less | 5.00 dB, missed | noise |
| VDD to RFOUT, 10 MHz to 1 GHz | -20 dB or below | -33.4 dB | supply |
| input P1dB at 4 GHz | at least -22 dBm | -16.8 dBm | compression |
| S11 over 10 mismatch samples | -8 dB or below | -14.6 dB worst | sparam |
| S21 over 10 mismatch samples | at least 8 dB | 9.7 dB worst | sparam |

The trim picked code 7 at tt. The rows at the other corners, the model rows and the parts not built yet are listed with their figures in `signoff/pending`, which CI prints. The largest open items are the trim range at ss_cold, where the target transconductance needs more current than code 15 gives, and the noise figure at ss_hot (5.87 dB against 5.5 dB, same sign-off run, schematic).

## Set-up and use

Two commands set up a fresh machine of this project's kind (ngspice, the sky130A kit under `$PDK_ROOT` and `signoff` come with it):

```
apt-get update && apt-get install -y make patch
make setup
```

`make setup` installs the `breadthband` Python package with numpy, scipy, scikit-rf and pytest.

| command | what it does |
|---|---|
| `make typical` | the main job at typical: power-up, trim and a 4 GHz tone through the whole macro |
| `make test` | the test command: pytest, then `signoff run` in full on each configuration in `signoff/`, then prints `signoff/pending` |
| `make trim-target` | input resistance and transconductance at every code, from which the trim target is set |
| `make block-trim_dac`, `make block-supply_filter` | one block's own bench in plain ngspice (`CORNER=ss` and so on) |
| `make block-trim_dac-mismatch` | the DAC's code sweep over ten fixed mismatch seeds |

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

The macro has no synthesised logic. The trim bits are static pins into the DAC's transistor-level drivers, so no logic bench, flow or logic fault applies.

## Benches

Plain ngspice decks under `benches/`, fed from `{vdd}`. Each one first runs the tester's trim at 27 C and 1.8 V (`benches/trim.ctl`), then measures at the corner's temperature and supply. They share `benches/harness.inc`: the PTAT IBIAS source (with 1 Mohm and 0.5 pF across it), the trim pins through 1 kohm, the 150 fF pad and the VSS_IN ammeter. The source is 50 ohm and AC coupled, the load 50 ohm directly on RFOUT.

| bench | analysis | figures |
|---|---|---|
| function | supply ramp from zero, then a -30 dBm 4 GHz tone, 200 ns | gain_db, power_mw |
| sparam | .sp from 0.1 to 15 GHz after trim, and at code 7 | s21_min_db, s11_max_db, s11_before_trim_max_db, mu_min, mu_prime_min |
| noise | .noise at 4 GHz, noiseless load, contributions by device | nf_4g_db |
| supply | .ac from the VDD pin, 10 MHz to 1 GHz at 40 points a decade | ripple_gain_max_db |
| compression | 16 transients from -36 to -6 dBm available, 60 ns each | p1db_in_dbm |
| trim_target | match and transconductance at every code | target_gm_ms |

The measurement code (`breadthband.spice`, `breadthband.rf`, `breadthband.post`) turns ngspice output into scikit-rf networks and computes mu, mu', noise figure, P1dB and the trim pick. Its tests use known answers (a 3 dB pad at 290 K reads 3 dB, a matched 3 dB attenuator gives mu of 2, a cubic gives its P1dB) and refuse truncated or garbled inputs.

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the test or run that covers it.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
