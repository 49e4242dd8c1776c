supply_filter block bench
.include ../../../ip/sg13g2/supply_filter.sp

.param ibias_scale=1

* filter under its ptat loads, ac drive on vdd
vsupply vdd 0 dc {vdd} ac 1
xfilter vdd vddl vddo 0 supply_filter
bcore vddl 0 i=3.4m*ibias_scale*(temper+273.15)/300.15
voutput vddo output_load 0
boutput output_load 0 i=5m*ibias_scale*(temper+273.15)/300.15

* output stage stand-in: 60 ohm drain load, 1 pF blocking capacitor into 50 ohm
rdrain vddo drain 60
cout drain out 1p
rload out 0 50

* Capacitance at one rail is read from a copy of the filter whose other two pins are
* held at ac ground, so both sections drop out of the imaginary part of the admittance.
vhold_l hold_l 0 dc {vdd}
vprobe_l probe_l 0 dc {vdd} ac 1
xfilter_l hold_l probe_l hold_l 0 supply_filter

vhold_o hold_o 0 dc {vdd}
vprobe_o probe_o 0 dc {vdd} ac 1
xfilter_o hold_o hold_o probe_o 0 supply_filter

.control
set num_threads=1

op
let drop_vddl_mv = 1000*(v(vdd) - v(vddl))
let drop_vddo_mv = 1000*(v(vdd) - v(vddo))
let r1_ohm = (v(vdd) - v(vddl))/(-i(vsupply))
let r2_ohm = (v(vddl) - v(vddo))/i(voutput)
let load_ma = -1000*i(vsupply)
echo "drop_vddl_mv = $&drop_vddl_mv"
echo "drop_vddo_mv = $&drop_vddo_mv"
echo "r1_ohm = $&r1_ohm"
echo "r2_ohm = $&r2_ohm"
echo "load_ma = $&load_ma"

ac lin 1 1meg 1meg
let c_vddl_pf = 1e12*imag(-i(vprobe_l))/(2*pi*1e6)
let c_vddo_pf = 1e12*imag(-i(vprobe_o))/(2*pi*1e6)
echo "c_vddl_pf = $&c_vddl_pf"
echo "c_vddo_pf = $&c_vddo_pf"

* the sweep holds 10 MHz and 1 GHz as its first and last points
ac dec 20 10meg 1g
let last = length(frequency) - 1
let vddl_db = vdb(vddl)
let vddo_db = vdb(vddo)
let vddl_transfer_max_db = vecmax(vddl_db)
let vddo_transfer_max_db = vecmax(vddo_db)
let vddl_transfer_1g_db = vddl_db[last]
let vddo_transfer_1g_db = vddo_db[last]
let standin_out_transfer_max_db = vecmax(vdb(out))
let sweep_low_hz = real(frequency[0])
let sweep_high_hz = real(frequency[last])
echo "sweep_low_hz = $&sweep_low_hz"
echo "sweep_high_hz = $&sweep_high_hz"
echo "vddl_transfer_max_db = $&vddl_transfer_max_db"
echo "vddo_transfer_max_db = $&vddo_transfer_max_db"
echo "vddl_transfer_1g_db = $&vddl_transfer_1g_db"
echo "vddo_transfer_1g_db = $&vddo_transfer_1g_db"
echo "standin_out_transfer_max_db = $&standin_out_transfer_max_db"
.endc
.end
