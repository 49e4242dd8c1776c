model bench, model: two tones 50 MHz apart about 4 GHz
.include model_paths.inc
.include model.params

.control
pre_osdi @OSDI@
.endc

nlna rfin rfout 0 breadthband_fit
vlow src mid dc 0 sin(0 10m @LOW_HZ@)
vhigh mid 0 dc 0 sin(0 10m @HIGH_HZ@)
rsource src rfin 50
rload rfout 0 50

.control
set num_threads=1
echo "index,vsource_peak" > model_levels.csv
save v(rfout)
set wr_vecnames
set wr_singlescale
let index = 0
foreach available_dbm @LEVELS@
  let peak = sqrt(8*50*1e-3*exp($available_dbm*ln(10)/10))
  set peak_text = "$&peak"
  set index_text = "$&index"
  alter @vlow[sin] = [ 0 $&peak @LOW_HZ@ ]
  alter @vhigh[sin] = [ 0 $&peak @HIGH_HZ@ ]
  tran 2p 50n 0 2p
  linearize v(rfout)
  wrdata model_tones_{$index_text}.txt v(rfout)
  echo "$index_text,$peak_text" >> model_levels.csv
  destroy all
  let index = index + 1
end
.endc
.end
