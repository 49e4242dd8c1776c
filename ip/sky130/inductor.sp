* lumped model of a metal5 spiral inductor
*
* The kit has no inductor model, so this is the one block built from ideal
* elements. It stays outside the drawn core. The DC resistance is the kit's
* metal5 resistor for an 8 um trace of the spiral's length, so it follows
* the resistor corner and temperature. The remaining loss at 4 GHz sits in
* rloss, which is open at DC through cblock, sized for Q = 8 at 4 GHz at tt
* and 27 C.

.subckt inductor a b vss ind=4n
.param lnh = {ind*1e9}
.param trace = {600*lnh}
.param omega = {2*3.14159265*4e9}
.param xl = {omega*ind}
.param rdc = {0.02781*trace/8}
.param rloss = {xl*xl/(xl/8 - rdc)}
.param cblock = {4/(omega*xl)}

* winding
rdc a n1 sky130_fd_pr__res_generic_m5 w=8 l={trace}
lw n1 b {ind}
rloss n1 n2 {rloss}
cblock n2 b {cblock}

* metal5 to substrate, 40 fF per nH a side, 10 fF across. The terminal capacitance also
* stands for the lead from the core's edge to the spiral (about 26 fF for 200 um of metal5),
* which neither the extracted core nor the winding carries.
cbot_a a vss {40f*lnh}
cbot_b b vss {40f*lnh}
cwind a b 10f
.ends inductor
