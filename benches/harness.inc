* board and tester around the macro

.param tester=0 trim_code=7 ibias_scale=1
.param vsupply={tester ? 1.8 : corner_supply}
.param bit0={trim_code-2*floor(trim_code/2)}
.param bit1={floor(trim_code/2)-2*floor(trim_code/4)}
.param bit2={floor(trim_code/4)-2*floor(trim_code/8)}
.param bit3={floor(trim_code/8)}

xdut rfin rfout vdd 0 vss_in ibias trim0 trim1 trim2 trim3 vb1_test breadthband

* bias generator, proportional to absolute temperature, 50 uA at 27 C
* the ptat current feeds a wide-swing cascoded nfet mirror that sinks the pin, like
* the chip's generator. Its current is within 1 % of the ptat value with the pin at
* 0.41 V and above at every corner (0.28 V at -40 C), and falls away below that.
* Its own supply node keeps the transfer from vdd unchanged, and long channels keep
* its mismatch near 0.2 %.
vgenerator generator 0 {vsupply}
bsink_ref generator sink_ref i={50u*ibias_scale*(temper+273.15)/300.15}
bsink_bias generator sink_bias i={50u*ibias_scale*(temper+273.15)/300.15}
xsink_bias sink_bias sink_bias 0 0 sky130_fd_pr__nfet_01v8 l=8 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_ref sink_ref_tail sink_ref 0 0 sky130_fd_pr__nfet_01v8 l=8 w=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xsink_ref_cascode sink_ref sink_bias sink_ref_tail 0 sky130_fd_pr__nfet_01v8 l=2 w=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsink_out sink_out_tail sink_ref 0 0 sky130_fd_pr__nfet_01v8 l=8 w=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xsink_out_cascode ibias sink_bias sink_out_tail 0 sky130_fd_pr__nfet_01v8 l=2 w=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
ribias ibias 0 1meg
cibias ibias 0 0.5p

* trim pins, static cmos levels from the tester
vtrim0 trimsrc0 0 {vsupply*bit0}
vtrim1 trimsrc1 0 {vsupply*bit1}
vtrim2 trimsrc2 0 {vsupply*bit2}
vtrim3 trimsrc3 0 {vsupply*bit3}
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k

* vss_in through the tester's ammeter
vssin vss_in 0 0

* pad and esd, 150 fF
cpad rfin 0 150f
