trim temperature bench
.include @HEADER@

* The tester trims at 27 C. Each device has a twin whose own temperature offset
* (trise, passed to PSP as dta) puts it at 27 C while the circuit stays at the corner's.
.param offset = @OFFSET@

* input device finger, rf mosfet
vnmos_gate nmos_gate 0 dc 0.6
vnmos nmos_drain 0 dc 0.9
xnmos nmos_drain nmos_gate 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
vnmos_twin nmos_twin 0 dc 0.9
xnmos_twin nmos_twin nmos_gate 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 trise={offset}

* pmos diode near 3 uA/um
vpmos pmos_source 0 dc 0.55
xpmos 0 0 pmos_source pmos_source sg13_lv_pmos w=4u l=0.5u
vpmos_twin pmos_twin 0 dc 0.55
xpmos_twin 0 0 pmos_twin pmos_twin sg13_lv_pmos w=4u l=0.5u trise={offset}

* rppd with 0.5 V across
vrppd rppd_top 0 dc 0.5
xrppd rppd_top 0 0 rppd w=1u l=10u
vrppd_twin rppd_twin 0 dc 0.5
xrppd_twin rppd_twin 0 0 rppd w=1u l=10u trise={offset}

* ptat current written with temper, as the harness's generator
bptat ptat 0 i = 50u*(temper + 273.15)/300.15
vptat ptat 0 dc 0

.control
set num_threads=1
setplot new
set store = $curplot

* corner, with the twins at 27 C
op
set run = $curplot
setplot $store
foreach device nmos pmos rppd
  let {$device}_corner_ua = -1e6*{$run}.i(v$device)
  let {$device}_twin_ua = -1e6*{$run}.i(v{$device}_twin)
end
let ptat_corner_ua = -1e6*{$run}.i(vptat)

* the trim's route to 27 C
dc temp 27 27 1
set run = $curplot
setplot $store
foreach device nmos pmos rppd
  let {$device}_sweep_ua = -1e6*{$run}.i(v$device)
end
let ptat_sweep_ua = -1e6*{$run}.i(vptat)

* the next analysis must be back at the corner's temperature
op
set run = $curplot
setplot $store
foreach device nmos pmos rppd
  let {$device}_after_ua = -1e6*{$run}.i(v$device)
end

* the control language's temperature, given after a reset
reset
set temp = 27
option temp = 27
op
set run = $curplot
setplot $store
foreach device nmos pmos rppd
  let {$device}_set_temp_ua = -1e6*{$run}.i(v$device)
end
let ptat_set_temp_ua = -1e6*{$run}.i(vptat)

* a later reset, as each trim code's alterparam needs, goes back to the corner's
reset
op
set run = $curplot
setplot $store
foreach device nmos pmos rppd
  let {$device}_reset_ua = -1e6*{$run}.i(v$device)
end

let sweep_error_max_pct = 0
let after_sweep_error_max_pct = 0
let after_reset_error_max_pct = 0
foreach device nmos pmos rppd
  let {$device}_sweep_error_pct = 100*({$device}_sweep_ua/{$device}_twin_ua - 1)
  let {$device}_set_temp_error_pct = 100*({$device}_set_temp_ua/{$device}_corner_ua - 1)
  let {$device}_shift_pct = 100*({$device}_sweep_ua/{$device}_corner_ua - 1)
  let after_error = 100*abs({$device}_after_ua/{$device}_corner_ua - 1)
  let sweep_error_max_pct = max(sweep_error_max_pct, abs({$device}_sweep_error_pct))
  let after_sweep_error_max_pct = max(after_sweep_error_max_pct, after_error)
  let reset_error = 100*abs({$device}_reset_ua/{$device}_corner_ua - 1)
  let after_reset_error_max_pct = max(after_reset_error_max_pct, reset_error)
  print {$device}_corner_ua {$device}_sweep_ua {$device}_set_temp_ua {$device}_twin_ua
  print {$device}_sweep_error_pct {$device}_set_temp_error_pct {$device}_shift_pct
end
print sweep_error_max_pct after_sweep_error_max_pct after_reset_error_max_pct

* the generator's current at 27 C is 50 uA by its definition
let ptat_sweep_error_pct = 100*(ptat_sweep_ua/50 - 1)
print ptat_corner_ua ptat_sweep_ua ptat_set_temp_ua ptat_sweep_error_pct
.endc
.end
