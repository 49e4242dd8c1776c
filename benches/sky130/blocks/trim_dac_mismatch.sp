trim_dac mismatch bench
.include kit.spice

* the kit section sets MC_MM_SWITCH to 0, and a later .param overrides it
.param MC_MM_SWITCH=1
.include seed.spice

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

* code sweep at 27 C and 1.8 V, one mismatch sample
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
echo "lsb_ua = $&lsb_ua"
echo "nominal_ua = $&nominal_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "monotonic = $&monotonic"
echo "ibias_v = $&ibias_v"
.endc
.end
