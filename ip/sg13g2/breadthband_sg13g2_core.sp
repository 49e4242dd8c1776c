* drawn core of the upper band's lna, without its four inductors

.include cg_input.sp
.include cg_bias.sp
.include trim_dac.sp
.include cs_output.sp
.include cs_bias.sp
.include supply_filter.sp

.subckt breadthband_sg13g2_core rfin rfout vdd vss ibias trim0 trim1 trim2 trim3 en vb1_test vddl d1 g2 vb2 p2 d2
xfilter vdd vddl vddo vss supply_filter
xdac vddl vss ibias trim0 trim1 trim2 trim3 en iout en_b trim_dac
xbias1 vss iout en_b vb1 vb1_test cg_bias
xinput vddl vss rfin d1 vb1 cg_input
xbias2 vddl vss ibias en_b vb2 cs_bias
xoutput vss d1 g2 vb2 d2 p2 vddo rfout cs_output
.ends breadthband_sg13g2_core
