trim target bench: input match and transconductance at every code, tester conditions
.include ../../ip/sg13g2/breadthband_sg13g2.sp
.include macro.spice
.param corner_supply={vdd}
.include harness.inc

vvdd vdd 0 {vsupply}

vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock port1 rfin 10p
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set macro = sg13g2
source $ROOT/benches/trim.ctl

* the match is judged at the corner's temperature and supply
echo "code,s11_max_db,zin_real_7g5,zin_imag_7g5" > match.csv
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam trim_code=$code
  reset
  sp lin 77 $&band_low $&band_high
  let s11_db = db(S_1_1)
  let worst = vecmax(s11_db)
  let zin = 50*(1+S_1_1)/(1-S_1_1)
  let zin_real = real(zin[35])
  let zin_imag = imag(zin[35])
  echo "$code,$&worst,$&zin_real,$&zin_imag" >> match.csv
  destroy
end
.endc
.end
