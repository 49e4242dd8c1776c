* the upper band's macro: drawn core and its four inductors

.subckt breadthband_sg13g2 rfin rfout vdd vss vss_in ibias trim0 trim1 trim2 trim3 en vb1_test
xcore rfin rfout vdd vss ibias trim0 trim1 trim2 trim3 en vb1_test vddl d1 g2 vb2 p2 d2 breadthband_sg13g2_core

* source choke
xls1 rfin vss_in vss inductor ind=1.5n
* cg drain tank
xld1 vddl d1 vss inductor ind=2n
* interstage shunt to the decoupled vb2
xlg g2 vb2 vss inductor ind=1.4n
* shunt peaking
xld2 p2 d2 vss inductor ind=1.52n
.ends breadthband_sg13g2
