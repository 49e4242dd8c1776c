* lumped model of a topmetal2 spiral inductor
*
* The kit has no inductor model, so this is the one block built from ideal
* elements. It stays outside the drawn core. The kit has no metal corner and
* no temperature coefficient for its metals either, so TopMetal2 takes the
* figures of the kit's process specification (table of sheet resistances,
* RSTM2 and TC1RSTM2): 7.5, 11 and 14.5 mohm per square at 27 C and 3800 ppm/K.
* The corner's sheet resistance arrives as the parameter topmetal2_rsh.

.subckt inductor a b vss ind=2n
.param lnh = {ind*1e9}
.param omega = {2*3.14159265*7.5e9}
.param xl = {omega*ind}

* Three square turns of an 8 um trace at 3 um spacing hold about 750 um per nH
* from 1 to 3 nH (modified Wheeler expression), and the underpass adds the rest.
.param trace = {800*lnh}
.param rdc = {topmetal2_rsh*trace/8}

* loss branch for Q = 10 at 7.5 GHz with typical metal at 27 C, dc part included
.param qt = 10
.param rdc_typical = {0.011*trace/8}
.param rskin_typical = {(qt*xl*xl + sqrt(qt*qt*xl*xl*xl*xl + 4*qt*rdc_typical*xl*xl*(xl - qt*rdc_typical)))/(2*(xl - qt*rdc_typical))}
* in parallel the loss goes as 1/R, so R scales as sqrt(0.011/rsh) and tc1, tc2 fit 1/sqrt(1 + 3.8e-3 dT) at -40 and 85 C
.param rskin = {rskin_typical*sqrt(0.011/topmetal2_rsh)}
.param cblock = {4/(omega*xl)}

* winding
rdc a n1 {rdc} tc1=3.8e-3
lw n1 b {ind}
rskin n1 n2 {rskin} tc1=-1.972e-3 tc2=5.822e-6
cblock n2 b {cblock}

* TopMetal2 to substrate is 3.233 aF/um2 and 31.175 aF/um of edge (the kit's Magic
* extraction rules, nominal capacitances, topmetal2 to substrate). The turns lie 3 um
* apart and some 10 um above the substrate, so they act as one plate 11 um wide per um
* of trace, with fringe along outlines of two thirds of the trace's length.
.param cspiral = {trace*(11*3.233e-18 + 2/3*31.175e-18)}

* each end's lead from the core's edge, 200 um of 8 um TopMetal2
.param clead = {200*(8*3.233e-18 + 2*31.175e-18)}

cbot_a a vss {cspiral/2 + clead}
cbot_b b vss {cspiral/2 + clead}

* underpass on TopMetal1 under three turns, 12.965 aF/um2 and its edges
cwind a b 6f
.ends inductor
