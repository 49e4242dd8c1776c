* the macro: drawn core and its four inductors

.subckt breadthband rfin rfout vdd vss vss_in ibias trim0 trim1 trim2 trim3 en vb1_test
xcore rfin rfout vdd vss ibias trim0 trim1 trim2 trim3 en vb1_test vddl d1 g2 vb2 p2 d2 breadthband_core

* source choke, resonates the pad, cgs and csb near mid-band
xls1 rfin vss_in vss inductor ind=4.4n
* cg drain tank
xld1 vddl d1 vss inductor ind=4.04n
* interstage shunt to the decoupled vb2
xlg g2 vb2 vss inductor ind=5.3n
* shunt peaking, resonates cout at 2.5 GHz below the band
xld2 p2 d2 vss inductor ind=3n
.ends breadthband
