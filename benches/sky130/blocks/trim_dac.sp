trim_dac block bench
.include kit.spice
.include ../../../ip/sky130/trim_dac.sp

xdac vddl 0 ibias trim0 trim1 trim2 trim3 en iout en_b trim_dac

* bias generator, the harness's cascoded ptat sink
.include ../ibias_sink.inc
vgenerator generator 0 1.8
venable enable 0 1
xsink ibias generator enable ibias_sink
cbias ibias 0 0.5p

vddl vddl 0 1.8
ven en 0 1.8
viout iout 0 0.9

* trim drivers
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

* code sweep at 27 C and 1.8 V
let vhigh = 1.8
let iout_ua = vector(16)
let code = 0
while code < 16
  let drive0 = vhigh*(code - 2*floor(code/2))
  let drive1 = vhigh*(floor(code/2) - 2*floor(code/4))
  let drive2 = vhigh*(floor(code/4) - 2*floor(code/8))
  let drive3 = vhigh*floor(code/8)
  alter vtrim0 dc = $&drive0
  alter vtrim1 dc = $&drive1
  alter vtrim2 dc = $&drive2
  alter vtrim3 dc = $&drive3
  op
  set result = $curplot
  setplot $store
  let iout_ua[code] = {$result}.i(viout)*1e6
  if code = 7
    let supply_ua = -{$result}.i(vddl)*1e6
    let ibias_v = {$result}.v(ibias)
  end
  let current_ua = iout_ua[code]
  echo "iout_code{$&code}_ua = $&current_ua"
  let code = code + 1
end

let lsb_ua = (iout_ua[15] - iout_ua[0])/15
let nominal_ua = iout_ua[7]
let steps = iout_ua[1,15] - iout_ua[0,14]
let dnl_max_lsb = vecmax(abs(steps/lsb_ua - 1))
let ideal_ua = iout_ua[0] + lsb_ua*vector(16)
let inl_max_lsb = vecmax(abs((iout_ua - ideal_ua)/lsb_ua))
let monotonic = vecmin(steps) gt 0
let range_low_pct = 100*iout_ua[0]/nominal_ua
let range_high_pct = 100*iout_ua[15]/nominal_ua
echo "lsb_ua = $&lsb_ua"
echo "nominal_ua = $&nominal_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "monotonic = $&monotonic"
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
echo "supply_ua = $&supply_ua"
echo "ibias_v = $&ibias_v"

* compliance of codes 0 and 15 at three temperatures
* trim high is taken 0.1 V above vddl at the low supply, the worst case allowed.
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let index = 0
while index < 3
  let temp = temps[index]
  option temp=$&temp
  if temp < 0
    let magnitude = -temp
    set label = "m{$&magnitude}c"
  else
    set label = "{$&temp}c"
  end

  let code = 0
  while code < 16
    let high_nominal = 1.8*code/15
    let high_low = 1.6*code/15
    alter vddl dc = 1.8
    alter viout dc = 0.9
    alter vtrim0 dc = $&high_nominal
    alter vtrim1 dc = $&high_nominal
    alter vtrim2 dc = $&high_nominal
    alter vtrim3 dc = $&high_nominal
    op
    set nominal = $curplot
    setplot $store
    alter vddl dc = 1.5
    alter viout dc = 1.05
    alter vtrim0 dc = $&high_low
    alter vtrim1 dc = $&high_low
    alter vtrim2 dc = $&high_low
    alter vtrim3 dc = $&high_low
    op
    set low = $curplot
    setplot $store
    let current_ua = {$nominal}.i(viout)*1e6
    let error_pct = 100*({$low}.i(viout)/{$nominal}.i(viout) - 1)
    echo "iout_code{$&code}_{$label}_ua = $&current_ua"
    echo "compliance_error_pct_code{$&code}_{$label} = $&error_pct"
    if code = 0
      let pin_nominal = {$nominal}.v(ibias)
      let pin_low = {$low}.v(ibias)
      echo "ibias_v_{$label} = $&pin_nominal"
      echo "ibias_v_{$label}_vddl_low = $&pin_low"
    end
    let code = code + 15
  end
  let index = index + 1
end
.endc
.end
