sg13g2 input device bench

* Every gate sits on vsweep through its own source, so one dc sweep of vsweep gives
* every device's id(vgs), and the ac run then sets each gate alone with vsweep at 0.
vsweep sweep 0 dc 0

* the input device's finger, rf mosfet
vg_finger g_finger sweep dc 0 ac 1
vd_finger d_finger 0 dc 0.9
xfinger d_finger g_finger 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

* the input device as planned, 40 fingers of 2 um
vg_wide g_wide sweep dc 0 ac 1
vd_wide d_wide 0 dc 0.9
xwide d_wide g_wide 0 0 sg13_lv_nmos w=80u l=0.13u ng=40 rfmode=1

* both again with the model's default rfmode = 0
vg_finger_rfmode0 g_finger_rfmode0 sweep dc 0 ac 1
vd_finger_rfmode0 d_finger_rfmode0 0 dc 0.9
xfinger_rfmode0 d_finger_rfmode0 g_finger_rfmode0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=0
vg_wide_rfmode0 g_wide_rfmode0 sweep dc 0 ac 1
vd_wide_rfmode0 d_wide_rfmode0 0 dc 0.9
xwide_rfmode0 d_wide_rfmode0 g_wide_rfmode0 0 0 sg13_lv_nmos w=80u l=0.13u ng=40 rfmode=0

* diode-connected fingers, as a replica runs
vdiode_rf diode_rf 0 dc 0.65
xdiode_rf diode_rf diode_rf 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
vdiode_plain diode_plain 0 dc 0.65
xdiode_plain diode_plain diode_plain 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=0

.control
set num_threads=1

* replica in dc, the same finger at either rfmode with vgs = vds = 0.65 V
op
let id_rfmode1_ua = -1e6*i(vdiode_rf)
let id_rfmode0_ua = -1e6*i(vdiode_plain)
let replica_dc_error_pct = 100*(id_rfmode0_ua/id_rfmode1_ua - 1)
echo "id_rfmode1_ua = $&id_rfmode1_ua"
echo "id_rfmode0_ua = $&id_rfmode0_ua"
echo "replica_dc_error_pct = $&replica_dc_error_pct"

set devices = ( finger wide finger_rfmode0 wide_rfmode0 )
set suffixes = ( none _wide _rfmode0 _wide_rfmode0 )
set widths = ( 2 80 2 80 )

* Each pass takes one drain voltage and its current densities in uA/um, finds each
* device's vgs from a 1 mV sweep and gm/id there, and reads fT where |h21| = 1.
foreach pass 1 2
  if $pass = 1
    let vds = 0.9
    set densities = ( 15 25 31 40 57 )
    set tag = ""
  else
    let vds = 1.0
    set densities = ( 15 25 39 57 )
    set tag = "_vds1"
  end
  foreach device $devices
    alter vd_$device dc = $&vds
    alter vg_$device dc = 0
  end
  dc vsweep 0.3 1.0 1m
  let vgs = v(sweep)
  set sweep_plot = $curplot

  foreach density $densities
    foreach index 1 2 3 4
      set device = $devices[$index]
      set suffix = $suffixes[$index]
      if $index = 1
        set suffix = ""
      end
      setplot $sweep_plot
      let current = $density*$widths[$index]*1e-6
      let drain = -i(vd_$device)
      let gm_id = deriv(drain)/drain
      meas dc vgs_{$density}{$tag}{$suffix}_v find vgs when drain = $&current
      meas dc gm_id_{$density}{$tag}{$suffix} find gm_id when drain = $&current
      let bias = vgs_{$density}{$tag}{$suffix}_v
      alter vg_$device dc = $&bias
    end

    ac dec 100 1g 300g
    let frequency_ghz = real(frequency)/1e9
    foreach index 1 2 3 4
      set device = $devices[$index]
      set suffix = $suffixes[$index]
      if $index = 1
        set suffix = ""
      end
      let h21 = abs(i(vd_$device)/i(vg_$device))
      meas ac ft_{$density}{$tag}{$suffix}_ghz find frequency_ghz when h21 = 1
    end
  end
end
.endc
.end
