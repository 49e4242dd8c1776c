* two rc sections from the shared supply: the core's rail vddl and the output stage's vddo

.subckt supply_filter vdd vddl vddo vss
.param leg_width=20u
.param leg_length=2u
.param cell_side=72u

* rppd carries at most 1.2 mA/um of width (SG13G2 Process Specification, section 2.8). The legs
* carry under 0.06 mA/um at ss, 85 C with IBIAS at 110 % (11 mA in the first section, 6.6 mA in
* the second).

* vdd to vddl, 2.95 ohm at 27 C: ten legs of 29.5 ohm, contacts under an eighth of each
xr1_1 vdd vddl vss rppd w={leg_width} l={leg_length}
xr1_2 vdd vddl vss rppd w={leg_width} l={leg_length}
xr1_3 vdd vddl vss rppd w={leg_width} l={leg_length}
xr1_4 vdd vddl vss rppd w={leg_width} l={leg_length}
xr1_5 vdd vddl vss rppd w={leg_width} l={leg_length}
xr1_6 vdd vddl vss rppd w={leg_width} l={leg_length}
xr1_7 vdd vddl vss rppd w={leg_width} l={leg_length}
xr1_8 vdd vddl vss rppd w={leg_width} l={leg_length}
xr1_9 vdd vddl vss rppd w={leg_width} l={leg_length}
xr1_10 vdd vddl vss rppd w={leg_width} l={leg_length}

* vddl to vddo, 1.97 ohm in fifteen legs, so the two sections drop 50 mV at ss_hot with IBIAS at 110 %
xr2_1 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_2 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_3 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_4 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_5 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_6 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_7 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_8 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_9 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_10 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_11 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_12 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_13 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_14 vddl vddo vss rppd w={leg_width} l={leg_length}
xr2_15 vddl vddo vss rppd w={leg_width} l={leg_length}

* Cells of 72 um square stay under the kit's 8 pF and 5625 um2 for one MIM device. Bottom plates
* go to vss, so the metal5 plate's capacitance to the substrate brings no substrate noise onto a
* rail. The 50 cells hold 0.26 mm2 of MIM, above the 0.175 mm2 that the SG13G2 Layout Rules
* recommend for a whole chip (section 6.11, MIM.gR).

* vddl decoupling, 350 pF: 1 ns with the first section
xcl_1 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_2 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_3 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_4 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_5 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_6 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_7 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_8 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_9 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_10 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_11 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_12 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_13 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_14 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_15 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_16 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_17 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_18 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_19 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_20 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_21 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_22 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_23 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_24 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_25 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_26 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_27 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_28 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_29 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_30 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_31 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_32 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_33 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_34 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_35 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_36 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_37 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_38 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_39 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_40 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_41 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_42 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_43 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_44 vddl vss cap_cmim w={cell_side} l={cell_side}
xcl_45 vddl vss cap_cmim w={cell_side} l={cell_side}

* vddo decoupling, 39 pF: about 40 times the output's blocking capacitor
xco_1 vddo vss cap_cmim w={cell_side} l={cell_side}
xco_2 vddo vss cap_cmim w={cell_side} l={cell_side}
xco_3 vddo vss cap_cmim w={cell_side} l={cell_side}
xco_4 vddo vss cap_cmim w={cell_side} l={cell_side}
xco_5 vddo vss cap_cmim w={cell_side} l={cell_side}
.ends supply_filter
