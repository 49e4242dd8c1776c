supply_filter block bench
.include kit.spice
.include ../../../ip/sky130/supply_filter.sp

.param supply=1.8
.param core_current=4m
.param output_current=6m

* filter under load, ac drive on vdd
vsupply vdd 0 dc {supply} ac 1
xfilter vdd vddl vddo 0 supply_filter
icore vddl 0 {core_current}
ioutput vddo 0 {output_current}

* output stage stand-in: 100 ohm drain load, 2 pF coupling into 50 ohm
rdrain vddo drain 100
cout drain out 2p
rload out 0 50

* Capacitance at one rail is read from a copy of the filter whose other two pins are
* held at ac ground, so both resistors drop out of the imaginary part of the admittance.
vhold_l hold_l 0 dc {supply}
vprobe_l probe_l 0 dc {supply} ac 1
xfilter_l hold_l probe_l hold_l 0 supply_filter

vhold_o hold_o 0 dc {supply}
vprobe_o probe_o 0 dc {supply} ac 1
xfilter_o hold_o hold_o probe_o 0 supply_filter

.control
set num_threads=1

op
let drop_vddl_mv = 1000*(v(vdd) - v(vddl))
let drop_vddo_mv = 1000*(v(vdd) - v(vddo))
let r1_ohm = (v(vdd) - v(vddl))/(@icore[dc] + @ioutput[dc])
let r2_ohm = (v(vddl) - v(vddo))/@ioutput[dc]
echo "drop_vddl_mv = $&drop_vddl_mv"
echo "drop_vddo_mv = $&drop_vddo_mv"
echo "r1_ohm = $&r1_ohm"
echo "r2_ohm = $&r2_ohm"

ac lin 1 1meg 1meg
let c_vddl_pf = 1e12*imag(-i(vprobe_l))/(2*pi*1e6)
let c_vddo_pf = 1e12*imag(-i(vprobe_o))/(2*pi*1e6)
echo "c_vddl_pf = $&c_vddl_pf"
echo "c_vddo_pf = $&c_vddo_pf"

ac dec 20 10meg 1g
meas ac vddl_at_200m find vdb(vddl) at=200meg
meas ac vddo_at_200m find vdb(vddo) at=200meg
meas ac vddo_max max vdb(vddo) from=10meg to=1g
meas ac out_max max vdb(out) from=10meg to=1g
let vddl_transfer_db_at_200m = vddl_at_200m
let vddo_transfer_db_at_200m = vddo_at_200m
let vddo_transfer_max_db = vddo_max
let standin_out_transfer_max_db = out_max
echo "vddl_transfer_db_at_200m = $&vddl_transfer_db_at_200m"
echo "vddo_transfer_db_at_200m = $&vddo_transfer_db_at_200m"
echo "vddo_transfer_max_db = $&vddo_transfer_max_db"
echo "standin_out_transfer_max_db = $&standin_out_transfer_max_db"
.endc
.end
