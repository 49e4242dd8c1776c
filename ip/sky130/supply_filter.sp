* two-section rc filter that feeds the lna rails from the shared supply

.subckt supply_filter vdd vddl vddo vss
.param leg_width=16
.param leg1_length=31.75
.param leg2_length=8.27

* The PDK gives no current density for poly resistors, so legs are held to 0.1 mA/um
* of drawn width at the worst-case currents (12 mA here, 7.5 mA in the second section).

* vdd to vddl, 12 ohm, eight legs of 16 um
xr1_1 vdd vddl sky130_fd_pr__res_generic_po w={leg_width} l={leg1_length}
xr1_2 vdd vddl sky130_fd_pr__res_generic_po w={leg_width} l={leg1_length}
xr1_3 vdd vddl sky130_fd_pr__res_generic_po w={leg_width} l={leg1_length}
xr1_4 vdd vddl sky130_fd_pr__res_generic_po w={leg_width} l={leg1_length}
xr1_5 vdd vddl sky130_fd_pr__res_generic_po w={leg_width} l={leg1_length}
xr1_6 vdd vddl sky130_fd_pr__res_generic_po w={leg_width} l={leg1_length}
xr1_7 vdd vddl sky130_fd_pr__res_generic_po w={leg_width} l={leg1_length}
xr1_8 vdd vddl sky130_fd_pr__res_generic_po w={leg_width} l={leg1_length}

* vddl to vddo, 5 ohm, five legs of 16 um
xr2_1 vddl vddo sky130_fd_pr__res_generic_po w={leg_width} l={leg2_length}
xr2_2 vddl vddo sky130_fd_pr__res_generic_po w={leg_width} l={leg2_length}
xr2_3 vddl vddo sky130_fd_pr__res_generic_po w={leg_width} l={leg2_length}
xr2_4 vddl vddo sky130_fd_pr__res_generic_po w={leg_width} l={leg2_length}
xr2_5 vddl vddo sky130_fd_pr__res_generic_po w={leg_width} l={leg2_length}

* Each site stacks cap_mim_m3_2 on cap_mim_m3_1. Metal3 and metal5 carry the rail and
* the shared metal4 plate is vss, so the metal3 plate's capacitance to the substrate adds
* to the rail's decoupling. Extraction gives the plates but no capacitance for the poly
* leg bodies (about 0.5 pF to the substrate in all), which is small against the MIMs.

* vddl decoupling, 47 sites
xcl1_1 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_1 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_2 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_2 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_3 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_3 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_4 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_4 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_5 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_5 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_6 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_6 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_7 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_7 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_8 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_8 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_9 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_9 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_10 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_10 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_11 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_11 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_12 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_12 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_13 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_13 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_14 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_14 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_15 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_15 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_16 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_16 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_17 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_17 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_18 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_18 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_19 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_19 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_20 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_20 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_21 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_21 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_22 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_22 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_23 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_23 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_24 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_24 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_25 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_25 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_26 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_26 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_27 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_27 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_28 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_28 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_29 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_29 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_30 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_30 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_31 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_31 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_32 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_32 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_33 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_33 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_34 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_34 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_35 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_35 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_36 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_36 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_37 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_37 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_38 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_38 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_39 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_39 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_40 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_40 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_41 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_41 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_42 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_42 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_43 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_43 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_44 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_44 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_45 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_45 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_46 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_46 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xcl1_47 vss vddl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl2_47 vddl vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30

* vddo decoupling, 19 sites
xco1_1 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_1 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_2 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_2 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_3 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_3 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_4 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_4 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_5 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_5 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_6 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_6 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_7 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_7 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_8 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_8 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_9 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_9 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_10 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_10 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_11 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_11 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_12 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_12 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_13 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_13 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_14 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_14 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_15 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_15 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_16 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_16 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_17 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_17 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_18 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_18 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xco1_19 vss vddo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2_19 vddo vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
.ends supply_filter
