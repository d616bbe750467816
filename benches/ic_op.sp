ic_op: drain currents of both otas in phase 2 of each mode, from the settled transient
.param probe_stage=1
.include $ROOT/benches/ota_fixture.sp

.control
set num_threads=1
echo "* drain currents averaged over the last four clocks of a phase-2 rest" > ic_op.dat
set pmos = ( 1 2 3 4 7 8 11 12 13 14 17 20 21 23 26 28 30 )
set nmos = ( 5 6 9 10 15 16 18 19 22 24 25 27 29 )

foreach mode 1 0
  if $mode = 1
    let per = 488.28125e-9
    set label = fast
  else
    let per = 4e-6
    set label = slow
  end
  alterparam period = $&per
  alterparam mode_fast = $mode
  alterparam hold_high = 0
  reset
  foreach ota 1 2
    foreach index $pmos
      save @n.xota{$ota}.xm{$index}.nsg13_hv_pmos[ids]
    end
    foreach index $nmos
      save @n.xota{$ota}.xm{$index}.nsg13_hv_nmos[ids]
    end
  end
  let tend = 5e-6 + 32 * per
  let tfrom = tend - 4 * per
  let tstep = per / 400
  let tmax = per / 40
  tran $&tstep $&tend 0 $&tmax uic

  * a device missing from these lists, or listed with the wrong type, fails the measure
  foreach ota 1 2
    foreach index $pmos
      meas tran current avg @n.xota{$ota}.xm{$index}.nsg13_hv_pmos[ids] from=$&tfrom to=$&tend
      echo "id_{$label}_ota{$ota}_m{$index} = $&current" >> ic_op.dat
    end
    foreach index $nmos
      meas tran current avg @n.xota{$ota}.xm{$index}.nsg13_hv_nmos[ids] from=$&tfrom to=$&tend
      echo "id_{$label}_ota{$ota}_m{$index} = $&current" >> ic_op.dat
    end
  end

  * reference currents, m1 is the iref diode
  meas tran iref1 avg @n.xota1.xm1.nsg13_hv_pmos[ids] from=$&tfrom to=$&tend
  meas tran iref2 avg @n.xota2.xm1.nsg13_hv_pmos[ids] from=$&tfrom to=$&tend
  let iota1_ua = 1e6 * abs(iref1)
  let iota2_ua = 1e6 * abs(iref2)
  echo "iota1_{$label}_ua = $&iota1_ua"
  echo "iota2_{$label}_ua = $&iota2_ua"
end
.endc
.end
