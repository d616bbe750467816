clkgen: non-overlap, early lead, rail excursion and supply current at both clock rates
.param tramp=5u fast=488.28125n slow=4u nfast=16 nslow=4
.param tfast={tramp + 0.25 * fast}
.param tslow={tfast + nfast * fast}
.param tstop={tslow + nslow * slow}
.csparam p_vdd={vdd} p_fast={fast} p_slow={slow} p_nfast={nfast} p_nslow={nslow}
.csparam p_tfast={tfast} p_tslow={tslow}

vdd vdd 0 pwl(0 0 {tramp} {vdd})

.include $ROOT/benches/clocktrain.sp

* clock pad driver, fast clocks and then slow ones, the rate changing at a rising edge
xclkfast clk_fast 0 clocktrain td={tfast} per={fast} np={nfast} amp={vdd}
xclkslow clk_src clk_fast clocktrain td={tslow} per={slow} np={nslow} amp={vdd}
rclk clk_src clk 1k
xwclk clk 0 cparasitic c=20f

xdut vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen

* load sources, kept apart from vdd so that idd is the clock generator's own current
vwell well 0 pwl(0 0 {tramp} {vdd})
vcm vcm 0 pwl(0 0 {tramp} {vcm})

* each phase line carries the gates it drives in int1, int2 and both cmfb cells, summed by width,
* with the comparator on P1, dacsel on P2 and the wire load of dsm. switch and cmfb gates sit over
* channels near VCM, the comparator and dacsel gates over the rails. the gate charge of a full swing
* at tt (nmos 1.35 fF/um over VCM and 2.25 fF/um over a rail, pmos 1.0 and 1.9 fF/um) puts about
* 62 fF on P1, 61 fF on P1B, 55 fF on P2, 52 fF on P2B, 35 fF on each early phase and 38 fF on
* each inverted early phase.
xlp1 vcm p1 vcm 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xlp1rail 0 p1 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xlp1well well p1 well well sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xwp1 p1 0 cparasitic c=40f
xlp1b vcm p1b vcm well sg13_hv_pmos w=20u l=0.45u ng=1 m=1
xwp1b p1b 0 cparasitic c=40f
xlp1e vcm p1e vcm 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xwp1e p1e 0 cparasitic c=30f
xlp1eb vcm p1eb vcm well sg13_hv_pmos w=8u l=0.45u ng=1 m=1
xwp1eb p1eb 0 cparasitic c=30f
xlp2 vcm p2 vcm 0 sg13_hv_nmos w=6u l=0.45u ng=1 m=1
xlp2rail 0 p2 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xlp2well well p2 well well sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xwp2 p2 0 cparasitic c=40f
xlp2b vcm p2b vcm well sg13_hv_pmos w=12u l=0.45u ng=1 m=1
xwp2b p2b 0 cparasitic c=40f
xlp2e vcm p2e vcm 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xwp2e p2e 0 cparasitic c=30f
xlp2eb vcm p2eb vcm well sg13_hv_pmos w=8u l=0.45u ng=1 m=1
xwp2eb p2eb 0 cparasitic c=30f

.tran {fast / 400} {tstop} 0 {fast / 40} uic

.control
set num_threads=1
run

let half = 0.5 * p_vdd
let nonoverlap_min = 1
let nonoverlap_max = -1
let lead_min = 1
let missing = 0

* per clock edge, the last line of one phase to turn off and the first line of the other to turn on
let edges = 2 * (p_nfast + p_nslow)
let edge = 0
while edge < edges
  let clock = floor(edge / 2)
  let rising = (edge - 2 * clock) = 0
  if clock < p_nfast
    let period = p_fast
    let start = p_tfast + clock * p_fast
  else
    let period = p_slow
    let start = p_tslow + (clock - p_nfast) * p_slow
  end
  let tk = start + 1n
  if rising
    set off = 2
    set on = 1
  else
    let tk = tk + 0.5 * period
    set off = 1
    set on = 2
  end
  let window = tk + 0.25 * period

  let t_late = 0
  let t_early = 0
  let t_late_b = 0
  let t_early_b = 0
  let t_on = 0
  let t_on_e = 0
  let t_on_b = 0
  let t_on_eb = 0
  meas tran t_late when v(p{$off})=$&half fall=1 td=$&tk > /dev/null
  meas tran t_early when v(p{$off}e)=$&half fall=1 td=$&tk > /dev/null
  meas tran t_late_b when v(p{$off}b)=$&half rise=1 td=$&tk > /dev/null
  meas tran t_early_b when v(p{$off}eb)=$&half rise=1 td=$&tk > /dev/null
  meas tran t_on when v(p{$on})=$&half rise=1 td=$&tk > /dev/null
  meas tran t_on_e when v(p{$on}e)=$&half rise=1 td=$&tk > /dev/null
  meas tran t_on_b when v(p{$on}b)=$&half fall=1 td=$&tk > /dev/null
  meas tran t_on_eb when v(p{$on}eb)=$&half fall=1 td=$&tk > /dev/null

  * substituted values carry six digits, so the times stay in vectors
  let last_off = t_late
  let first_on = t_on
  let earliest = t_late
  let latest = t_late
  foreach time t_early t_late_b t_early_b
    if $time > last_off
      let last_off = $time
    end
  end
  foreach time t_on_e t_on_b t_on_eb
    if $time < first_on
      let first_on = $time
    end
  end
  foreach time t_early t_late_b t_early_b t_on t_on_e t_on_b t_on_eb
    if $time < earliest
      let earliest = $time
    end
    if $time > latest
      let latest = $time
    end
  end
  if earliest <= tk
    let missing = missing + 1
  end
  if latest >= window
    let missing = missing + 1
  end

  let gap = first_on - last_off
  if gap < nonoverlap_min
    let nonoverlap_min = gap
  end
  if gap > nonoverlap_max
    let nonoverlap_max = gap
  end
  let lead = t_late - t_early
  if t_late_b - t_early_b < lead
    let lead = t_late_b - t_early_b
  end
  if lead < lead_min
    let lead_min = lead
  end
  let edge = edge + 1
end

* worst distance beyond either rail over every net of the cell, outputs included
let excursion = -p_vdd
foreach node xdut.clk_n xdut.clk_p xdut.p1_set xdut.p1_set_stack xdut.p1_buf xdut.p1_delay xdut.p1_delay_stack xdut.p1_late xdut.p2_set xdut.p2_set_stack xdut.p2_buf xdut.p2_delay xdut.p2_delay_stack xdut.p2_late p1 p1b p1e p1eb p2 p2b p2e p2eb
  let above = vecmax(v($node) - v(vdd))
  let below = vecmax(-v($node))
  if above > excursion
    let excursion = above
  end
  if below > excursion
    let excursion = below
  end
end

let idd_fast = 1
let idd_slow = 1
let from = p_tfast + 4 * p_fast
let to = p_tslow
meas tran idd_fast avg i(vdd) from=$&from to=$&to > /dev/null
let from = p_tslow + p_slow
let to = p_tslow + p_nslow * p_slow
meas tran idd_slow avg i(vdd) from=$&from to=$&to > /dev/null

if missing > 0
  echo clkgen: $&missing phase edges not found after their clock edge
else
  let nonoverlap_min_ns = 1e9 * nonoverlap_min
  let nonoverlap_max_ns = 1e9 * nonoverlap_max
  let early_lead_min_ns = 1e9 * lead_min
  print nonoverlap_min_ns nonoverlap_max_ns early_lead_min_ns
end
let excursion_mv = 1e3 * excursion
print excursion_mv

* a supply current that stayed at its start value was never measured
if idd_fast < 0 and idd_slow < 0
  let idd_fast_ua = -1e6 * idd_fast
  let idd_slow_ua = -1e6 * idd_slow
  print idd_fast_ua idd_slow_ua
else
  echo clkgen: supply current not measured
end
.endc
.end
