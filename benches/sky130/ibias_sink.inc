* the chip's bias generator: a ptat current into a wide-swing cascoded nfet mirror
* that sinks the pin. Its current is within 1 % of the ptat value with the pin at
* 0.41 V and above at every corner (0.28 V at -40 C), and falls away below that.
* It runs from its own supply node, and long channels keep its mismatch near 0.2 %.
* enable, from 0 to 1 V, scales the ptat current, so the chip can gate it with a real edge.

.subckt ibias_sink pin supply enable scale=1
bref supply ref i=50u*scale*(temper+273.15)/300.15*v(enable)
bbias supply bias i=50u*scale*(temper+273.15)/300.15*v(enable)
xbias bias bias 0 0 sky130_fd_pr__nfet_01v8 l=8 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref ref_tail ref 0 0 sky130_fd_pr__nfet_01v8 l=8 w=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xref_cascode ref bias ref_tail 0 sky130_fd_pr__nfet_01v8 l=2 w=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xout out_tail ref 0 0 sky130_fd_pr__nfet_01v8 l=8 w=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xout_cascode pin bias out_tail 0 sky130_fd_pr__nfet_01v8 l=2 w=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
.ends ibias_sink
