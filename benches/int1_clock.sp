int1_clock: extracted first integrator clocked in each mode, dac alternating, cs2 load on its outputs
.param period=488.28125n gap=8n early=3n edge=2n
.param half={period / 2}
.csparam p_gap={gap} p_early={early}
.param ibench=1u rbench=2g uin=0.1

.include $ROOT/build/cells/tgate.spice

xdut vdd 0 inp inn x1p x1n vcm refp refn iref
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int1

* supply, references and input
vdd vdd 0 {vdd}
vvcm vcm_bench 0 {vcm}
rvcm vcm_bench vcm 100
vrefp refp_bench 0 {vcm + 0.75}
rrefp refp_bench refp 100
vrefn refn_bench 0 {vcm - 0.75}
rrefn refn_bench refn 100
vinp inp_bench 0 {vcm + uin / 2}
rinp inp_bench inp 1k
vinn inn_bench 0 {vcm - uin / 2}
rinn inn_bench inn 1k

* ota1 reference current as the bias cell's cascoded sink delivers it (1 uA and 62.5 nA by its mirror
* ratios), with the cell's output resistance (about 2 Gohm and 15 Gohm)
biref iref 0 i = {ibench} * tanh(v(iref) / 0.05)
riref iref 0 {rbench}

* bench phases, phase 1 first; d alternates from clock to clock, 1 in the first phase 2
vp1 p1_bench 0 pulse({vdd} 0 {half - gap} {edge} {edge} {half + gap - edge} {period})
vp1b p1b_bench 0 pulse(0 {vdd} {half - gap} {edge} {edge} {half + gap - edge} {period})
vp1e p1e_bench 0 pulse({vdd} 0 {half - gap - early} {edge} {edge} {half + gap + early - edge} {period})
vp1eb p1eb_bench 0 pulse(0 {vdd} {half - gap - early} {edge} {edge} {half + gap + early - edge} {period})
vp2 p2_clock 0 pulse(0 {vdd} {half} {edge} {edge} {half - gap - edge} {period})
vp2b p2b_clock 0 pulse({vdd} 0 {half} {edge} {edge} {half - gap - edge} {period})
vp2e p2e_clock 0 pulse(0 {vdd} {half} {edge} {edge} {half - gap - early - edge} {period})
vp2eb p2eb_clock 0 pulse({vdd} 0 {half} {edge} {edge} {half - gap - early - edge} {period})
vselp selp_bench 0 pulse(0 {vdd} {half} {edge} {edge} {half - gap - edge} {2 * period})
vselpb selpb_bench 0 pulse({vdd} 0 {half} {edge} {edge} {half - gap - edge} {2 * period})
vseln seln_bench 0 pulse(0 {vdd} {half + period} {edge} {edge} {half - gap - edge} {2 * period})
vselnb selnb_bench 0 pulse({vdd} 0 {half + period} {edge} {edge} {half - gap - edge} {2 * period})

* the summing nodes and cmc have no dc path, so the operating point is taken with phase 2 also
* high, which ties them to vcm and cmref through the integrator's own switches, and with the
* outputs held at vcm, since the cmfb's switches alone cannot hold them against the ota; phase 2
* opens at once, so the cmfb capacitors start near their settled charge
vp2s p2_bench p2_clock pulse({vdd} 0 {early} {edge} {edge} 1 2)
vp2bs p2b_bench p2b_clock pulse({-vdd} 0 {early} {edge} {edge} 1 2)
vp2es p2e_bench p2e_clock pulse({vdd} 0 0 {edge} {edge} 1 2)
vp2ebs p2eb_bench p2eb_clock pulse({-vdd} 0 0 {edge} {edge} 1 2)
.ic v(x1p)={vcm} v(x1n)={vcm}
rp1 p1_bench p1 1k
rp1b p1b_bench p1b 1k
rp1e p1e_bench p1e 1k
rp1eb p1eb_bench p1eb 1k
rp2 p2_bench p2 1k
rp2b p2b_bench p2b 1k
rp2e p2e_bench p2e 1k
rp2eb p2eb_bench p2eb 1k
rselp selp_bench selp 1k
rselpb selpb_bench selpb 1k
rseln seln_bench seln 1k
rselnb selnb_bench selnb 1k

* second-integrator input: cs2 samples x1 in phase 1 and is emptied in phase 2, when its top plates
* meet int2's summing node, which vcm stands in for
xsl1p x1p c2bp p1 p1b vdd 0 tgate
xsl1n x1n c2bn p1 p1b vdd 0 tgate
xsl2p vcm c2bp p2 p2b vdd 0 tgate
xsl2n vcm c2bn p2 p2b vdd 0 tgate
xst1p c2tp vcm p1e p1eb vdd 0 tgate
xst1n c2tn vcm p1e p1eb vdd 0 tgate
xst2p c2tp vcm p2e p2eb vdd 0 tgate
xst2n c2tn vcm p2e p2eb vdd 0 tgate
xc2p1 c2tp c2bp cap_cmim w=5.72u l=5.72u
xc2p2 c2tp c2bp cap_cmim w=5.72u l=5.72u
xc2p3 c2tp c2bp cap_cmim w=5.72u l=5.72u
xc2p4 c2tp c2bp cap_cmim w=5.72u l=5.72u
xc2p5 c2tp c2bp cap_cmim w=5.72u l=5.72u
xc2n1 c2tn c2bn cap_cmim w=5.72u l=5.72u
xc2n2 c2tn c2bn cap_cmim w=5.72u l=5.72u
xc2n3 c2tn c2bn cap_cmim w=5.72u l=5.72u
xc2n4 c2tn c2bn cap_cmim w=5.72u l=5.72u
xc2n5 c2tn c2bn cap_cmim w=5.72u l=5.72u

* wire loads of the modulator's top level
xwvcm vcm 0 cparasitic c=80f
xwrefp refp 0 cparasitic c=80f
xwrefn refn 0 cparasitic c=80f
xwinp inp 0 cparasitic c=20f
xwinn inn 0 cparasitic c=20f
xwiref iref 0 cparasitic c=10f
xwx1p x1p 0 cparasitic c=10f
xwx1n x1n 0 cparasitic c=10f
xwc2bp c2bp 0 cparasitic c=4f
xwc2bn c2bn 0 cparasitic c=4f
xwc2tp c2tp 0 cparasitic c=3f
xwc2tn c2tn 0 cparasitic c=3f

.control
set num_threads=1
set clocks = 40
set lead = 8
echo clocks = $clocks > params.txt
echo lead = $lead >> params.txt
echo ideal = 0.2 >> params.txt

foreach mode 1 0
  if $mode = 1
    set name = fast
    set per = 488.28125e-9
    set ibench = 1e-6
    set rbench = 2e9
    set steps = 40
  else
    set name = slow
    set per = 4e-6
    set ibench = 62.5e-9
    set rbench = 15e9
    set steps = 160
  end
  alterparam period = $per
  alterparam ibench = $ibench
  alterparam rbench = $rbench
  reset

  let tstop = $clocks * $per
  let tstep = $per / 400
  let tmax = $per / $steps
  set tstop = "$&tstop"
  save v(x1p) v(x1n) v(inp) v(inn) v(refp) v(refn) v(selp) v(seln) v(vcm) v(iref) i(vdd)
  tran $&tstep $&tstop 0 $&tmax
  let x1 = v(x1p) - v(x1n)
  let u = v(inp) - v(inn)
  let ref = v(refp) - v(refn)
  let dac = v(selp) - v(seln)
  let cm = (v(x1p) + v(x1n)) / 2 - v(vcm)

  * ota1 bias over the judged clocks
  let from = $lead * $per
  unlet supply
  unlet bias
  meas tran supply avg i(vdd) from=$&from to=$tstop > /dev/null
  meas tran bias avg v(iref) from=$&from to=$tstop > /dev/null
  let supply_ua = -1e6 * supply
  echo "{$name}-scan: supply current $&supply_ua uA, iref at $&bias V"

  * per clock: u at the end of phase 1, the rest 0.5 ns before p2e starts to fall, the movement of
  * x1 over the last tenth of phase 2, and the decision from the selects in mid phase 2
  * echo prints six digits, so the movement is taken here rather than from two printed values
  let span = $per / 2 - p_gap - p_early
  echo "time u ref d x1 move cm" > int1_{$name}.txt
  let k = 0
  while k lt $clocks
    let sampled = k * $per + span - 0.5e-9
    let ending = (k + 1) * $per - p_gap - p_early - 0.5e-9
    let tenth = ending - span / 10
    let middle = k * $per + $per / 2 + span / 2
    unlet u_at
    unlet ref_at
    unlet dac_at
    unlet x1_at
    unlet tenth_at
    unlet cm_at
    meas tran u_at find u at=$&sampled > /dev/null
    meas tran ref_at find ref at=$&ending > /dev/null
    meas tran dac_at find dac at=$&middle > /dev/null
    meas tran x1_at find x1 at=$&ending > /dev/null
    meas tran tenth_at find x1 at=$&tenth > /dev/null
    meas tran cm_at find cm at=$&ending > /dev/null
    let d = 2 * (dac_at gt 0) - 1
    let move = x1_at - tenth_at
    echo "$&ending $&u_at $&ref_at $&d $&x1_at $&move $&cm_at" >> int1_{$name}.txt
    let k = k + 1
  end
end
.endc
.end
