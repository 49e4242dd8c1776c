compression bench: trim, then a transient power sweep at 4 GHz
.include ../../ip/sky130/breadthband.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

vvdd vdd 0 {vsupply}

* 50 ohm source, ac coupled, amplitude set by the sweep below
vin src 0 dc 0 sin(0 10m {test_frequency})
rsource src srcac 50
cblock srcac rfin 10p
rload rfout 0 50

.control
set num_threads=1
source $ROOT/benches/sky130/trim.ctl

* -36 to -6 dBm available in 2 dB steps, 60 ns each so that the bias rc settles
echo "index,vsource_peak" > levels.csv
save v(rfout)
set wr_vecnames
set wr_singlescale
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let available_dbm = -36 + 2*$index
  let peak = sqrt(8*50*1e-3*exp(available_dbm*ln(10)/10))
  set peak_text = "$&peak"
  alter @vin[sin] = [ 0 $&peak $&test_frequency ]
  tran 5p 60n 0 10p
  wrdata tran_{$index}.txt v(rfout)
  echo "$index,$peak_text" >> levels.csv
  destroy
end
.endc
.end
