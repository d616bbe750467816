ic_op: drain currents of both otas at the phase-2 operating point of each mode
.param probe_stage=1
.csparam probe_stage={probe_stage} vdd_value={vdd}
.include $ROOT/benches/ota_fixture.sp

.control
set num_threads=1
set vdd0 = "$&vdd_value"
echo "* drain currents at the phase-2 operating point" > ic_op.dat

foreach mode 1 0
  if $mode = 1
    set label = fast
  else
    set label = slow
  end
  set bad_op = 0
  set hold = 0
  .include $ROOT/benches/settle.sp

  * a device missing from these lists, or listed with the wrong type, leaves an empty value that icreport rejects
  if $bad_op = 0
    foreach ota 1 2
      foreach index 1 2 3 4 7 8 11 12 13 14 17 20 21 23 26
        let current = @n.xota{$ota}.xm{$index}.nsg13_hv_pmos[ids]
        echo "id_{$label}_ota{$ota}_m{$index} = $&current" >> ic_op.dat
        unlet current
      end
      foreach index 5 6 9 10 15 16 18 19 22 24 25
        let current = @n.xota{$ota}.xm{$index}.nsg13_hv_nmos[ids]
        echo "id_{$label}_ota{$ota}_m{$index} = $&current" >> ic_op.dat
        unlet current
      end
    end

    * reference currents, m1 is the iref diode
    let iota1_ua = 1e6 * abs(@n.xota1.xm1.nsg13_hv_pmos[ids])
    let iota2_ua = 1e6 * abs(@n.xota2.xm1.nsg13_hv_pmos[ids])
    echo "iota1_{$label}_ua = $&iota1_ua"
    echo "iota2_{$label}_ua = $&iota2_ua"
  else
    echo "mode $label: operating point common mode more than 5 mV from the settled transient, no currents written"
  end
end
.endc
.end
