*ng_script
* the tester's conditions, 27 C and its own supply, for the macro named in $macro

* set temp and option temp after a reset do not reach the kits' OSDI devices, so
* each code's point is a temperature sweep of one point, which reaches them all and
* leaves the next analysis at the corner's temperature

alterparam tester=1
reset

echo "code,i_vss_in,v_vb1_test,v_rfin" > sweep.csv
let code = 0
while code < 16
  let level0 = $&tester_supply*(code - 2*floor(code/2))
  let level1 = $&tester_supply*(floor(code/2) - 2*floor(code/4))
  let level2 = $&tester_supply*(floor(code/4) - 2*floor(code/8))
  let level3 = $&tester_supply*floor(code/8)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  dc temp 27 27 1
  let current = i(vssin)
  let gate = v(vb1_test)
  let source = v(rfin)
  echo "$&code,$&current,$&gate,$&source" >> sweep.csv
  let code = code + 1
end

shell python3 -m breadthband.trim sweep.csv --script trim.sc --macro $macro --target-gm $&target_gm
source trim.sc

alterparam tester=0
reset
