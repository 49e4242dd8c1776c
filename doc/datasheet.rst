breadthband datasheet
=====================

breadthband is a wideband low-noise amplifier for the receiver of an impulse-radio UWB ranging chip, delivered as a hard macro in SKY130. It gives at least 8 dB of gain with its input matched to 50 ohm across the lower EU UWB sub-band, 3.168 to 4.752 GHz, from a 1.8 V supply that it shares with the chip's baseband logic. Its input match is set by a bias trim that the production tester adjusts from DC readings.

The input stage is a common-gate nfet_01v8 (M1) in an isolated p-well, whose transconductance sets the input resistance. Its source choke LS1 resonates the pad, Cgs and Csb near mid-band. The drain tank (LD1 with CD1) and the interstage tank (LG) are coupled by a MIM capacitor Cc into an over-coupled pair, which feeds a common-source stage (M2) with a shunt-peaking load (RD2 and LD2) and a 2 pF MIM output blocking capacitor. VB1 comes from a replica of M1 fed by a 4-bit binary current DAC, and VB2 from a pfet mirror into a replica of M2. Both bias lines carry RC filters. The core runs from a local rail VDDL behind a res_generic_po resistor and 172 pF of MIM decoupling, and the output stage's load from a second RC section (VDDO). The bias reference IBIAS is proportional to absolute temperature, which holds M1's transconductance after a 27 C trim.

Block diagram
-------------

::

    VDD --[R 12 ohm, 172 pF]-- VDDL --[R 5 ohm, 69 pF]-- VDDO

    IBIAS --[trim DAC, TRIM3..0]--> replica of M1 --[RC]-- VB1 ---+    VB1_TEST <-- 11 kohm -- VB1
    EN --[inverters on VDDL]--> DAC switches, M2 mirror switch,   |
                                VB1 and VB2 clamps                |
                            VDDL                                 gate          VDDO
                             |                                    |              |
                          LD1 || CD1                              |          RD2 + LD2
                             |                                    |              |
    RFIN ---+--- source [M1, common gate] drain ---+--- Cc ---+--- gate [M2] drain --- Cout --- RFOUT
            |                                                 |
           LS1                                               LG
            |                                                 |
          VSS_IN                                  VB2 [replica of M2, RC, MIM]

LS1, LD1, LG and LD2 are lumped inductor models (L, the metal5 trace's DC resistance, a loss branch for Q = 8 at 4 GHz, 40 fF per nH to VSS at each end and 10 fF across). They are not part of the drawn core, ``breadthband_core``, and the integrator draws the spirals beside it.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - function
   * - RFIN
     - analog in
     - 50 ohm input, DC path to VSS_IN through LS1
   * - RFOUT
     - analog out
     - output into a 50 ohm load, AC coupled inside the macro
   * - VDD
     - supply
     - 1.62 to 1.98 V, shared with the baseband logic
   * - VSS
     - ground
     - core ground
   * - VSS_IN
     - ground
     - return of LS1, where the tester reads M1's current, tied to VSS in use
   * - IBIAS
     - bias
     - 50 uA at 27 C sunk by the chip's bias generator, proportional to absolute temperature. The pin sits 0.87 V above VSS at tt and at least 0.60 V at every corner with IBIAS at 110 %, so a cascoded sink that needs 0.45 V keeps its current (see below)
   * - TRIM0 to TRIM3
     - digital in
     - binary trim code, 1.8 V CMOS levels, TRIM3 the most significant bit, static in use
   * - VB1_TEST
     - analog out
     - VB1 through 11 kohm, for a DC voltmeter only
   * - EN
     - digital in
     - 1.8 V CMOS from the chip's logic, high = on, low = sleep, or off when the chip also gates IBIAS (see Modes)

The core's pins, and the terminals of the four inductors (VDDL, D1, G2, VB2, P2 and D2), are labelled on metal at the edge of the drawn core.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply VDD
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - source and load
     - 50 ohm each, the source AC coupled
   * - IBIAS
     - 50 uA at 27 C, proportional to absolute temperature, within 10 % of nominal
   * - trim
     - at 27 C and 1.8 V on the tester, code held static afterwards

Electrical characteristics
--------------------------

Each row holds after trim. The typical figure is at tt (1.8 V, 27 C) and the worst is over the five corners tt, ss_hot (1.62 V, 85 C, high passives), ss_cold (1.62 V, -40 C, low passives), ff_cold (1.98 V, -40 C, high passives) and ff_cold_lowrc (1.98 V, -40 C, low passives), with the ten mismatch samples at ss_hot where a row names them. Every in-band figure comes from a sweep of the band alone in 3.2 MHz steps, which holds 3.168 and 4.752 GHz and the centres and edges of channels 1 to 3 as points. Noise figures come from small-signal .noise against a 290 K source. The source column says whether a figure comes from the extracted core with its inductors reattached or from the Verilog-A model fitted to it. Stretch rows gate nothing.

.. include:: datasheet/characteristics.rst

The drawn core alone, with the inductors reattached, in its own configuration of DRC, LVS and one row:

.. include:: datasheet/core.rst

One figure of the plan is still open and is listed in ``signoff/pending``. The in-band ripple at tt is 6.3 dB against the plan's 2 dB (sparam bench in the sign-off run, extracted core), with its attempts: a flatter pair lowers the transconductance at which the input presents 50 ohm, and with it the noise figure's margin at ss_hot. The input P1dB meets the plan's -21.5 dBm at every corner, -21.27 dBm at worst (ff_cold, compression bench, same run). The crossings outside the locked corners are in ``doc/crossings.rst``, where every row of the specification is met and only the stretch noise figure is missed.

Benches
-------

Each bench trims at 27 C and 1.8 V inside its run and then measures at the corner. The transient benches simulate a tone only while a figure needs it. The power-up, the sleep and the off mode run without one at long steps, and each tone starts from an operating point or a settled state, at steps short enough that halving them moves each figure by at most 0.05 dB (0.1 dB for P1dB, 2 ns for times, 0.01 uA for currents). The compression bench holds its levels in one transient, so the bias carries over from one level to the next rather than starting again at each. The table gives each transient bench's figures at tt at its own step, at half of it and at the step of the bench it replaced, beside that bench's figures. The benches before these read the tone with 10 ps steps, which halving moved by 0.1 dB of gain and 0.13 dB of P1dB (``make steps`` at tt, extracted core, the table below). At that old step the new benches agree with the old within the same bounds, so what separates the columns at the old and the new step is the old step's error.

.. include:: datasheet/steps.rst

Bias pin and power-up
---------------------

.. include:: datasheet/bias.rst

The IBIAS pin's voltage is taken at the sparam bench's operating point after trim, with the bias generator modelled as a cascoded nfet sink whose current holds within 1 % from 0.41 V up. The start-up time runs from the start of the supply ramp (0 to VDD in 20 ns) until the supply current stays within 1 % of its operating-point value. It is set by the reference line, about 24 pF of the DAC's and the mirror's gates, which only IBIAS pulls down from VDDL.

Modes
-----

EN, from the chip's logic, and whether the chip's bias generator still sinks IBIAS select the mode.

.. list-table::
   :header-rows: 1

   * - mode
     - EN
     - IBIAS
     - what runs
   * - on
     - high
     - on
     - everything, every row above
   * - sleep
     - low
     - on
     - only the reference diode, which carries IBIAS and holds the reference line at its operating voltage
   * - off
     - low
     - gated by the chip
     - nothing

EN drives two inverters on VDDL. With EN low, NAND gates open both the out and the dump switch of every switched DAC unit, the fixed units' switches open, a pfet in the M2 mirror's drain opens, and nfet clamps pull VB1 and VB2 to VSS. Nothing is added in series with M1, M2 or the RF path. The reference line, about 24 pF of the DAC's and the mirror's gates, never moves in sleep, so waking is set by the DAC's outputs and the bias filters, chiefly VB1's 35 ns. The trim code stays on the TRIM pins through sleep and is not read again on waking. In off mode the reference line rises towards VDDL, and on waking only IBIAS pulls it down, which is why the wake from off is slower and has no limit.

.. include:: datasheet/modes.rst

The sleep current is the current from VDD less the IBIAS pin's, which the reference diode passes on from VDDL. It is the mean over the last 100 ns of 600 ns of sleep without a tone, and the 100 ns before it must agree. The sleep entry runs from EN falling until the current from VDD stays under the IBIAS pin's current plus 10 uA (sleep bench). The wake time runs from EN rising (a 100 ps edge through 1 kohm) out of a settled sleep, the operating point with EN low, until the envelope of a -30 dBm tone at 4 GHz at RFOUT, read over 1 ns windows, stays within 1 dB of its level with the macro on (wake bench). The off current is all of VDD's, the mean over the last 2 us of 20 us after EN falls and the generator is gated with a 10 ns edge, and the lowest pin voltage is taken over the same 20 us (off bench, without a tone).

The wake from off starts from the settled off state, with EN and IBIAS back together, and is read as the wake is. It has no limit and is run outside the sign-off run by ``make wake-from-off``:

.. include:: datasheet/wake_from_off.rst

At ff, 85 C and 1.98 V, the crossing where leakage is highest, the sleep current is 0.12 uA and the off current 0.13 uA with either passive corner, the wake takes 146 ns with high passives and 87 ns with low, and the entry 33 and 21 ns (``make crossings``, extracted core, ``doc/crossings.rst``). In sleep the DAC's units and the mirror stay on behind their open switches, so those switches are hvt pfets. A pfet_01v8 of the same size leaks about 250 nA at ff and 85 C with VDDL across it, and with such switches the sleep current there was 7.4 to 7.6 uA.

.. image:: datasheet/wake.png

Ranging
-------

The LNA's group delay is part of the range that a ranging exchange measures. Each chip's delay is calibrated once at 27 C and 1.8 V after trim, so what then moves with temperature and supply is range error, at 33.4 ps a centimetre. The table gives, for each channel, the group delay at its centre at tt, its variation across the channel's 499.2 MHz, the largest drift over -40 to 85 C at 1.8 V and over 1.62 to 1.98 V at 27 C at any process and passive corner, and apart from these the spread of the calibrated delay over the corners, which the calibration removes. ``doc/ranging.rst`` has every corner and condition, and the commands.

.. include:: datasheet/ranging.rst

The ranging error is 40.0 ps (1.20 cm), the drift of channel 2's delay at -40 C at ff with high passives. Temperature sets it, and the supply moves the delay by 3.9 ps at most. Channel 2, where the delay is longest, drifts the most. The figures come from ``make ranging`` on the extracted core with the sleep devices, the trim at 27 C and 1.8 V inside each run. Passive corners with tt are not run, since ``signoff sim`` reaches a passive corner only from a locked corner that has it.

Beside WLAN
-----------

A receiver beside WLAN sees its 2.45 and 5.5 GHz bands at the input. The table gives S21 at both (from the sparam bench's wide sweep, which holds them as points) and the gain that a -40 dBm tone at 4 GHz loses when a WLAN blocker comes with it, -20 dBm at 2.45 GHz or -25 dBm at 5.5 GHz (blocker bench, transients on a common 50 MHz grid, the tone's amplitude read over whole 20 ns windows after the bias has settled). The project rows blocker_2g45 and blocker_5g5 hold each loss to at most 1 dB.

.. include:: datasheet/wlan.rst

Trim procedure
--------------

The DAC gives I_unit x (9 + code), with I_unit a quarter of IBIAS, so the range runs from 56 to 150 % of the current at code 7. The tester trims at 27 C and 1.8 V. For each code from 0 to 15 it sets the TRIM pins and reads three DC values: the current into VSS_IN, the voltage at VB1_TEST, and the DC level of RFIN through its bias tee. The transconductance at a code is the current step over the gate-source step (the VB1 step less the RFIN step) between the adjacent codes, central where both exist. The procedure picks the code whose transconductance is nearest 21.82 mS, the value at which the input presents 50 ohm at 4 GHz at the typical corner (``make trim-target``, extracted core, tt), and writes it to the TRIM pins' source.

.. code-block:: text

    python3 -m breadthband.trim SWEEP.csv --script OUT

The sweep is a CSV with the header ``code,i_vss_in,v_vb1_test,v_rfin``, one row a code. The procedure prints ``trim_code``, ``trim_gm_ms`` and ``trim_slope``. ``trim_slope`` is d(ln gm)/d(ln I) from the step below the pick to the step above it and tells how well the pick is conditioned, 0.5 or more in moderate inversion (0.58 at tt in the sign-off run, extracted core). The RFIN reading is required. Without it the procedure takes LS1's DC resistance as its typical 9.2 ohm (4.4 nH of metal5 at 27 C), but that resistance follows the resistor corner, so the pick moves by codes and parts near either end of the range are refused.

The procedure refuses, with a message and a non-zero exit, a sweep that

- is empty, truncated or has an unreadable number, a NaN, or a missing or repeated code,
- has a VB1 that does not rise with code, or a gate-source step that does not rise,
- picks code 0 or 15, the ends of the range, where the DAC cannot move further.

The tester's readings at tt in the sign-off run, with the transconductance between codes:

.. include:: datasheet/tester.rst

Over the corners the picks run from code 2 (ff_cold_lowrc) to 11 (ss_hot) at nominal IBIAS, and from 1 to 13 with IBIAS at 90 and 110 % (sign-off run, extracted core). Over the ten mismatch samples at ss_hot the pick spreads from code 10 to 12. The range keeps one code at either end, and a slow part with IBIAS 10 % low and an unlucky draw can still ask for code 15, which the procedure refuses.

Main curves
-----------

Each curve is after trim, on the extracted core with the inductors reattached, from the sign-off run named under it. The shaded span is the band.

.. image:: datasheet/sparameters.png

.. image:: datasheet/noise_figure.png

.. image:: datasheet/compression.png

.. image:: datasheet/supply.png

.. image:: datasheet/trim.png

Behavioural model
-----------------

``model/breadthband.va`` is a two-port (``rfin``, ``rfout``, ``gnd``) compiled by OpenVAF for ngspice. The input is a parallel R, C and L to ground fitted to S11 in the band. A cubic transconductance of the input pin's voltage, with a clamp past its peak, drives a pair of equal resonators coupled by a capacitance. The second resonator drives the output, a parallel R and C. An input-referred white noise current at the input pin gives the noise figure at 4 GHz.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - meaning
   * - r_in, c_in, l_in
     - ohm, F, H
     - input network, fitted to S11 in the band
   * - f_centre
     - Hz
     - resonance of each tank alone
   * - q_tank
     - 
     - loaded Q of each tank
   * - coupling
     - 
     - coupling capacitance over tank capacitance
   * - gm
     - S
     - small-signal transconductance from the second tank to the output, per volt of drive
   * - c3
     - 1/V^2
     - third-order coefficient, drive = v - c3 v^3 of the input pin's voltage v, clamped at its peak
   * - r_out, c_out
     - ohm, F
     - output network, fitted to S22 in the band
   * - noise_current
     - A/sqrt(Hz)
     - input-referred noise current at the input pin

The model bench fits the parameters at each corner from the trimmed, extracted core (the sparam and noise benches' own decks, and a single tone at 4 GHz at -36, -30, -24 and -21 dBm), runs the compiled model in ngspice, and compares. The resonators, coupling and gain are fitted to S21 in dB from 3.0 to 5.0 GHz. Its figures are in the table above (model_agreement, model_band_agreement and iip3). The two-tone sweep from -40 to -10 dBm and the group delay are in ``doc/model_records.rst`` (``make records``).

Use the model for system simulation in the band. It has no reverse transmission, no supply or bias pins and no trim, and the clamp makes its compression harder than the transistors' past P1dB.

Layout
------

The drawn core is 400 by 464 um. It passes DRC and LVS (``signoff run signoff/breadthband_core.toml``). Every pin and inductor terminal is labelled on metal at the core's edge, and its LEF abstract (``breadthband_core.lef``) gives each pin on its own metal with the rest of the cell as obstruction.

.. image:: layout.png

Views
-----

``make views`` writes into ``build/views/`` what an integrator takes from the macro: the extracted core netlist with the inductor models and the macro around it (``breadthband_extracted.spice``, capacitance only, without the kit's device models), a Touchstone file after trim at each of the five corners (``breadthband_CORNER.s2p``), the compiled model (``breadthband.osdi``) with its source, the model's parameters fitted at each corner (``breadthband_CORNER.model``) and the core's LEF abstract (``breadthband_core.lef``). It runs the model bench at the five corners first, which runs the sparam bench's deck inside it, so it takes a few minutes. These files are not committed.

The tables and curves above are made by ``make datasheet`` from the last sign-off run's ``spec/values.csv`` and run folders, with its generator ``breadthband/datasheet.py``.
