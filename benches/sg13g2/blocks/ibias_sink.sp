ibias_sink block bench
.include ../ibias_sink.inc

.param ibias_scale=1

* pin swept from a source, enable high
vsupply supply 0 dc {vdd}
venable enable 0 dc 1
vpin pin 0 dc 0.5
xsink pin supply enable ibias_sink scale={ibias_scale}

* the ptat current that the sink should carry
bptat ptat 0 v=50u*ibias_scale*(temper+273.15)/300.15

.control
set num_threads=1

dc vpin 0 1.325 5m
let error_pct = 100*(-i(vpin)/v(ptat) - 1)
let error_magnitude = abs(error_pct)
meas dc error_0v30_pct find error_pct at=0.30
meas dc error_0v35_pct find error_pct at=0.35
meas dc error_0v40_pct find error_pct at=0.40
meas dc error_0v50_pct find error_pct at=0.50
meas dc error_1v2_pct find error_pct at=1.2
meas dc error_max_pct max error_magnitude from=0.35 to=1.32
meas dc pin_min_v when error_magnitude=1 cross=last

* leakage with enable low
alter venable dc 0
alter vpin dc 0.5
op
let off_leakage_na = -1e9*i(vpin)
echo "off_leakage_na = $&off_leakage_na"
.endc
.end
