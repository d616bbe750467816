ic_op: drain currents of both otas in each mode, averaged over the running modulator
.param tstart=5u period=488.28125n fastbias=1
.include $ROOT/benches/dsm_fixture.sp

xclksrc clk_src 0 clocktrain td={tstart + 0.25 * period} per={period} amp={vdd}
vmode mode_src 0 {fastbias * vdd}
vinp inp_src 0 pwl(0 0 {tstart} {vcm + 0.75 * 0.25})
vinn inn_src 0 pwl(0 0 {tstart} {vcm - 0.75 * 0.25})

.control
set num_threads=1
echo "* drain currents averaged over the last four of 32 clocks at +0.25 FS" > ic_op.dat
set pmos = ( 1 2 3 4 7 8 11 12 13 14 17 20 21 23 26 28 30 31 )
set nmos = ( 5 6 9 10 15 16 18 19 22 24 25 27 29 32 )

foreach mode 1 0
  if $mode = 1
    let per = 488.28125e-9
    let limit = per / 40
    set label = fast
  else
    let per = 4e-6
    let limit = per / 160
    set label = slow
  end
  alterparam period = $&per
  alterparam fastbias = $mode
  reset
  foreach ota 1 2
    foreach index $pmos
      save @n.xdut.xint{$ota}.xota.xm{$index}.nsg13_hv_pmos[ids]
    end
    foreach index $nmos
      save @n.xdut.xint{$ota}.xota.xm{$index}.nsg13_hv_nmos[ids]
    end
  end
  let tend = 5e-6 + 32 * per
  let tfrom = tend - 4 * per
  let tstep = per / 400
  let tmax = limit
  tran $&tstep $&tend 0 $&tmax uic

  * a device missing from these lists, or listed with the wrong type, fails the measure
  foreach ota 1 2
    foreach index $pmos
      meas tran current avg @n.xdut.xint{$ota}.xota.xm{$index}.nsg13_hv_pmos[ids] from=$&tfrom to=$&tend
      echo "id_{$label}_ota{$ota}_m{$index} = $&current" >> ic_op.dat
    end
    foreach index $nmos
      meas tran current avg @n.xdut.xint{$ota}.xota.xm{$index}.nsg13_hv_nmos[ids] from=$&tfrom to=$&tend
      echo "id_{$label}_ota{$ota}_m{$index} = $&current" >> ic_op.dat
    end
  end

  * reference currents, m1 is the iref diode
  meas tran iref1 avg @n.xdut.xint1.xota.xm1.nsg13_hv_pmos[ids] from=$&tfrom to=$&tend
  meas tran iref2 avg @n.xdut.xint2.xota.xm1.nsg13_hv_pmos[ids] from=$&tfrom to=$&tend
  let iota1_ua = 1e6 * abs(iref1)
  let iota2_ua = 1e6 * abs(iref2)
  echo "iota1_{$label}_ua = $&iota1_ua"
  echo "iota2_{$label}_ua = $&iota2_ua"
end
.endc
.end
