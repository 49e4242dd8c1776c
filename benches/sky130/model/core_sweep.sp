model bench, core: trim, then a short transient power sweep at 4 GHz
.include paths.inc
.include @BENCHES@/macro.spice
.param corner_supply={vdd}
.include @BENCHES@/harness.inc

vvdd vdd 0 {vsupply}

* 50 ohm source, ac coupled, amplitude set by the sweep below
vin src 0 dc 0 sin(0 10m {test_frequency})
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50

.control
set num_threads=1
set macro = sky130
source @BENCHES@/../trim.ctl

echo "index,vsource_peak" > core_levels.csv
save v(rfin) v(rfout)
set wr_vecnames
set wr_singlescale
let index = 0
foreach available_dbm @LEVELS@
  let peak = sqrt(8*50*1e-3*exp($available_dbm*ln(10)/10))
  set peak_text = "$&peak"
  set index_text = "$&index"
  alter @vin[sin] = [ 0 $&peak $&test_frequency ]
  tran 5p @STEP_NS@n 0 10p
  wrdata core_tran_{$index_text}.txt v(rfin) v(rfout)
  echo "$index_text,$peak_text" >> core_levels.csv
  destroy
  let index = index + 1
end
.endc
.end
