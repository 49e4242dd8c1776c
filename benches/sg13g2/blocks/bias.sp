bias blocks bench
.include ../../../ip/sg13g2/trim_dac.sp
.include ../../../ip/sg13g2/cg_bias.sp
.include ../../../ip/sg13g2/cs_bias.sp

.param ibias_scale = 1
.csparam supply = {vdd}

* vddl after the supply filter's drop
vddl vddl 0 {vdd-0.03}

* blocks as the core wires them
xdac vddl 0 ibias trim0 trim1 trim2 trim3 en dac_out en_b trim_dac
viout dac_out iout 0
xcg 0 iout en_b vb1 vb1_test cg_bias
xcs vddl 0 ibias en_b vb2 cs_bias

* m1's gate decoupling, which sits in the input stage
cdecouple vb1 0 2p

* stand-ins for m1 and m2
xm1 m1_drain vb1 0 0 sg13_lv_nmos w=80u l=0.13u ng=40 rfmode=1
vm1 m1_drain 0 {vdd}
xm2 m2_drain vb2 0 0 sg13_lv_nmos w=96u l=0.13u ng=48 rfmode=1
vm2 m2_drain 0 0.8

* chip's ptat bias, sunk from the pin
vpin ibias sink 0
bsink sink 0 i=50u*ibias_scale*(temper+273.15)/300.15

* ac probes for the filters' time constants, open at dc
iprobe1 0 vb1 dc 0 ac 1
iprobe2 0 vb2 dc 0 ac 1

* pins, each driven through 1 kohm
ven drive_en 0 {vdd}
ren drive_en en 1k
vtrim0 drive0 0 0
vtrim1 drive1 0 0
vtrim2 drive2 0 0
vtrim3 drive3 0 0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

.control
set num_threads=1
setplot new
set store = $curplot
let high = supply

* every code, at the corner's temperature
let iout_ua = vector(16)
let m1_ma = vector(16)
let code = 0
while code < 16
  let drive0 = high*(code - 2*floor(code/2))
  let drive1 = high*(floor(code/2) - 2*floor(code/4))
  let drive2 = high*(floor(code/4) - 2*floor(code/8))
  let drive3 = high*floor(code/8)
  alter vtrim0 dc = $&drive0
  alter vtrim1 dc = $&drive1
  alter vtrim2 dc = $&drive2
  alter vtrim3 dc = $&drive3
  op
  set result = $curplot
  setplot $store
  let iout_ua[code] = {$result}.i(viout)*1e6
  let m1_ma[code] = -{$result}.i(vm1)*1e3
  let current = iout_ua[code]
  echo "iout_code{$&code}_ua = $&current"
  if code = 7
    let ibias_pin_v = {$result}.v(ibias)
    let ibias_ua = {$result}.i(vpin)*1e6
    let vb1_v = {$result}.v(vb1)
    let vb1_test_v = {$result}.v(vb1_test)
    let vb2_v = {$result}.v(vb2)
    let m2_ma = -{$result}.i(vm2)*1e3
    let supply_ua = -{$result}.i(vddl)*1e6
    let mirror_vsd_v = {$result}.v(vddl) - {$result}.v(xcs.mirror)
  end
  if code = 15
    let unit_vsd_v = {$result}.v(vddl) - {$result}.v(xdac.fixed1)
  end
  let code = code + 1
end

foreach code 0 7 8 15
  let current = m1_ma[$code]
  echo "m1_code{$code}_ma = $&current"
end

let mid_ua = (iout_ua[7] + iout_ua[8])/2
let lsb_ua = (iout_ua[15] - iout_ua[0])/15
let steps = iout_ua[1,15] - iout_ua[0,14]
let dnl_max_lsb = vecmax(abs(steps/lsb_ua - 1))
let monotonic = vecmin(steps) gt 0
let range_ratio = iout_ua[15]/iout_ua[0]
let range_low_pct = 100*iout_ua[0]/mid_ua
let range_high_pct = 100*iout_ua[15]/mid_ua
let unit_ua = iout_ua[1] - iout_ua[0]
let m1_ratio = m1_ma[7]*1e3/iout_ua[7]
echo "mid_ua = $&mid_ua"
echo "lsb_ua = $&lsb_ua"
echo "unit_ua = $&unit_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
echo "range_ratio = $&range_ratio"
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
echo "m1_ratio = $&m1_ratio"
echo "ibias_pin_v = $&ibias_pin_v"
echo "ibias_ua = $&ibias_ua"
echo "vb1_v = $&vb1_v"
echo "vb1_test_v = $&vb1_test_v"
echo "vb2_v = $&vb2_v"
echo "m2_ma = $&m2_ma"
echo "supply_ua = $&supply_ua"
echo "unit_vsd_v = $&unit_vsd_v"
echo "mirror_vsd_v = $&mirror_vsd_v"

* filter poles at code 7, seen from vb1 and vb2
alter vtrim0 dc = $&high
alter vtrim1 dc = $&high
alter vtrim2 dc = $&high
alter vtrim3 dc = 0
ac dec 50 100k 1g
let vb1_mag = mag(v(vb1))
let vb2_mag = mag(v(vb2))
let vb1_edge = vb1_mag[0]/sqrt(2)
let vb2_edge = vb2_mag[0]/sqrt(2)
meas ac vb1_pole when vb1_mag = vb1_edge
meas ac vb2_pole when vb2_mag = vb2_edge
set result = $curplot
setplot $store
let vb1_kohm = {$result}.vb1_mag[0]*1e-3
let vb2_kohm = {$result}.vb2_mag[0]*1e-3
let vb1_tau_ns = 1e9/(2*pi*{$result}.vb1_pole)
let vb2_tau_ns = 1e9/(2*pi*{$result}.vb2_pole)
echo "vb1_kohm = $&vb1_kohm"
echo "vb2_kohm = $&vb2_kohm"
echo "vb1_tau_ns = $&vb1_tau_ns"
echo "vb2_tau_ns = $&vb2_tau_ns"

* sleep, en low with ibias on, code 7
alter ven dc = 0
op
set result = $curplot
setplot $store
let sleep_current_ua = (-{$result}.i(vddl) - {$result}.i(vpin))*1e6
let sleep_iout_ua = {$result}.i(viout)*1e6
let sleep_vb1_v = {$result}.v(vb1)
let sleep_vb2_v = {$result}.v(vb2)
let sleep_m1_ua = -{$result}.i(vm1)*1e6
let sleep_m2_ua = -{$result}.i(vm2)*1e6
echo "sleep_current_ua = $&sleep_current_ua"
echo "sleep_iout_ua = $&sleep_iout_ua"
echo "sleep_vb1_v = $&sleep_vb1_v"
echo "sleep_vb2_v = $&sleep_vb2_v"
echo "sleep_m1_ua = $&sleep_m1_ua"
echo "sleep_m2_ua = $&sleep_m2_ua"
.endc
.end
