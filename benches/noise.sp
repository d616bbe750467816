noise: first integrator held in phase 2, input-referred in-band noise of the modulator from .noise and the sampled terms
.param fast=1 held1=1 period=488.28125n gap=8n early=3n edge=2n
.param half={period / 2}
.param rhold=1 lhold=1e12
.param guess_cmc1=0.8
.param offset_s1p=0 offset_s1n=0 offset_c1=-0.8 rknown=1
.param start_s1p={vcm} start_s1n={vcm} start_x1p={vcm} start_x1n={vcm} start_c1=0.8

.include $ROOT/spice/int1.sp

* supply, references and inputs
vdd vdd 0 {vdd}
vvcm vcm_bench 0 {vcm}
rvcm vcm_bench vcm 100
vrefp refp_bench 0 {vcm + 0.75}
rrefp refp_bench refp 100
vrefn refn_bench 0 {vcm - 0.75}
rrefn refn_bench refn 100
rinp vcm_bench inp 1k
rinn vcm_bench inn 1k

* bias current and mode
bibias ibias 0 i = 1u * tanh(v(ibias) / 0.05)
rbias ibias 0 1g
vmode mode_bench 0 {fast * vdd}
rmode mode_bench mode 1k
xbias vdd 0 ibias mode iota1 iota2 bias

* bench phases: the dc value is the held phase (held1 = 1 for phase 1), the pulse clocks the
* settling transient; d alternates from clock to clock, 0 in the first phase 2, and is 1 when held
vp1 p1_bench 0 dc {held1 * vdd} pulse({vdd} 0 {half - gap} {edge} {edge} {half + gap - edge} {period})
vp1b p1b_bench 0 dc {(1 - held1) * vdd} pulse(0 {vdd} {half - gap} {edge} {edge} {half + gap - edge} {period})
vp1e p1e_bench 0 dc {held1 * vdd} pulse({vdd} 0 {half - gap - early} {edge} {edge} {half + gap + early - edge} {period})
vp1eb p1eb_bench 0 dc {(1 - held1) * vdd} pulse(0 {vdd} {half - gap - early} {edge} {edge} {half + gap + early - edge} {period})
vp2 p2_bench 0 dc {(1 - held1) * vdd} pulse(0 {vdd} {half} {edge} {edge} {half - gap - edge} {period})
vp2b p2b_bench 0 dc {held1 * vdd} pulse({vdd} 0 {half} {edge} {edge} {half - gap - edge} {period})
vp2e p2e_bench 0 dc {(1 - held1) * vdd} pulse(0 {vdd} {half} {edge} {edge} {half - gap - early - edge} {period})
vp2eb p2eb_bench 0 dc {held1 * vdd} pulse({vdd} 0 {half} {edge} {edge} {half - gap - early - edge} {period})
vselp selp_bench 0 dc {(1 - held1) * vdd} pulse(0 {vdd} {half + period} {edge} {edge} {half - gap - edge} {2 * period})
vselpb selpb_bench 0 dc {held1 * vdd} pulse({vdd} 0 {half + period} {edge} {edge} {half - gap - edge} {2 * period})
vseln seln_bench 0 dc 0 pulse(0 {vdd} {half} {edge} {edge} {half - gap - edge} {2 * period})
vselnb selnb_bench 0 dc {vdd} pulse({vdd} 0 {half} {edge} {edge} {half - gap - edge} {2 * period})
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

* first integrator, its ota behind the loop probe
* a test source and a known resistor (1 ohm, 1 mohm for the referral check) sit in series with
* the non-inverting input, so that ngspice refers noise to the ota input
xnet1 vdd 0 inp inn x1p x1n vcm refp refn s1p s1n cmc1 cmref1
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int1_network
vtest s1n test dc 0 ac 0
rknown test known {rknown}
xota1 vdd 0 known s1p o1p o1n cmc1 cmref1 iota1 ota

* loop probe at the output ports, for the feedback factor and the gain-bandwidth product
vprp x1p o1p dc 0 ac 0
vprn x1n o1n dc 0 ac 0

* four units of cs1 alone, to read cs1 at the corner
xunit1 unit 0 cap_cmim w=12.86u l=12.86u
xunit2 unit 0 cap_cmim w=12.86u l=12.86u
xunit3 unit 0 cap_cmim w=12.86u l=12.86u
xunit4 unit 0 cap_cmim w=12.86u l=12.86u
vunit unit 0 dc 0 ac 0

* corner temperature
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1k

* dc holds on the charge-set nodes
* each summing node follows its output differential and the cmc its output common mode, so the
* held operating point keeps the integrator's dc feedback; the series sources carry the settled
* differences, and the 1e12 h inductors resonate with the summing nodes below 0.2 hz
* the cmc hold saturates 0.25 v from vcm: a hold that follows a railed output drives cmc below
* ground, where the cmfb's off nmos switches conduct and a false, latched operating point appears
* the settling transient opens every hold (rhold), since ngspice stalls on a 1e12 h inductor there
bhs1p hs1p 0 v = v(vcm) + (v(x1p) - v(x1n)) / 2
bhs1n hs1n 0 v = v(vcm) - (v(x1p) - v(x1n)) / 2
bhc1 hc1 0 v = v(vcm) + 0.25 * tanh(((v(x1p) + v(x1n)) / 2 - v(vcm)) / 0.25)
vhs1p js1p hs1p dc {offset_s1p}
vhs1n js1n hs1n dc {offset_s1n}
vhc1 jc1 hc1 dc {offset_c1}
rhs1p js1p ks1p {rhold}
rhs1n js1n ks1n {rhold}
rhc1 jc1 kc1 {rhold}
lhs1p ks1p s1p {lhold}
lhs1n ks1n s1n {lhold}
lhc1 kc1 cmc1 {lhold}

* charges at the start of the settling transient, from the held state
.ic v(s1p)={start_s1p} v(s1n)={start_s1n} v(x1p)={start_x1p} v(x1n)={start_x1n} v(cmc1)={start_c1}

* the held operating point starts its search from the settled cmc, since a nodeset on the
* outputs or summing nodes pulls the high-gain network into a railed solution
.nodeset v(cmc1)={guess_cmc1}

* wire loads of the modulator's top level
xwvcm vcm 0 cparasitic c=80f
xwrefp refp 0 cparasitic c=80f
xwrefn refn 0 cparasitic c=80f
xwinp inp 0 cparasitic c=20f
xwinn inn 0 cparasitic c=20f
xwx1p x1p 0 cparasitic c=10f
xwx1n x1n 0 cparasitic c=10f

.control
set num_threads=1
set clocks = 32
let boltzmann = 1.380649e-23

foreach mode 1 0
  if $mode = 1
    set name = fast
    set per = 488.28125e-9
    set band = 4000
    set osr = 256
    set fsingle = 100e3
    set fwhite = 1e6
  else
    set name = slow
    set per = 4e-6
    set band = 500
    set osr = 250
    set fsingle = 10e3
    set fwhite = 100e3
  end
  alterparam fast = $mode
  alterparam period = $per
  set mode_ok = 1

  * held state to start from, its cmc hold set from the cmfb reference
  * the output differential starts at -0.15 v, so that the integrator steps symmetrically about
  * zero as d alternates
  alterparam held1 = 1
  alterparam rhold = 1
  alterparam lhold = 1e12
  alterparam offset_s1p = 0.075
  alterparam offset_s1n = -0.075
  alterparam offset_c1 = -0.8
  reset
  op
  let offset = v(cmref1) - v(vcm)
  alterparam offset_c1 = $&offset
  reset
  op
  foreach node s1p s1n x1p x1n
    let start = v($node)
    alterparam start_$node = $&start
  end
  let start = v(cmc1)
  alterparam start_c1 = $&start

  * settling transient with the holds open, ending late in a phase 2 with d = 1
  alterparam rhold = 1e15
  alterparam lhold = 1e-9
  reset
  let tend = $clocks * $per - 15e-9
  let tstep = $per / 400
  let tmax = $per / 40
  set tend = "$&tend"
  save v(x1p) v(x1n) v(s1p) v(s1n) v(cmc1) v(vcm)
  tran $&tstep $tend 0 $&tmax
  let tlast = vecmax(time)
  if tlast < $tend - $per / 100
    set mode_ok = 0
    echo "$name: the settling transient stopped at $&tlast s"
  end
  let tpast = $tend - 2 * $per
  foreach node x1p x1n s1p s1n cmc1 vcm
    meas tran now_$node find v($node) at=$tend
    meas tran past_$node find v($node) at=$&tpast
  end
  let out_cm1 = (now_x1p + now_x1n) / 2
  let sum_cm1 = (now_s1p + now_s1n) / 2
  let drift1 = (now_x1p + now_x1n - past_x1p - past_x1n) / 2
  let out_diff1 = now_x1p - now_x1n
  echo "$name settled: output cm $&out_cm1 V, summing cm $&sum_cm1 V, output differential $&out_diff1 V, output cm drift over two clocks $&drift1 V"
  set target_out1 = "$&out_cm1"
  set target_sum1 = "$&sum_cm1"
  set settled_cmc1 = "$&now_cmc1"

  * holds at the settled differences, switch gates at phase 2's levels
  let offset = now_s1p - now_vcm - (now_x1p - now_x1n) / 2
  alterparam offset_s1p = $&offset
  let offset = now_s1n - now_vcm + (now_x1p - now_x1n) / 2
  alterparam offset_s1n = $&offset
  let offset = now_cmc1 - now_vcm - 0.25 * tanh((out_cm1 - now_vcm) / 0.25)
  alterparam offset_c1 = $&offset
  alterparam guess_cmc1 = $&now_cmc1
  alterparam rhold = 1
  alterparam lhold = 1e12
  alterparam held1 = 0
  reset

  * held operating point against the settled common modes
  * the cmfb's switch charge leaves the settled cmc a few mv off its dc equilibrium, which the
  * ota's common-mode gain turns into volts at its output, so the cmc hold is moved once to put
  * the output common mode back on the settled value
  * at weak inversion the held state needs more newton iterations than the default 100
  option itl1=3000
  op
  let offset = v(cmc1) - v(vcm) - 0.25 * tanh(($target_out1 - v(vcm)) / 0.25)
  let ripple1 = v(cmc1) - $settled_cmc1
  set ripple1 = "$&ripple1"
  alter @vhc1[dc] = $&offset
  op
  let error_out1 = vecmax(abs((v(x1p) + v(x1n)) / 2 - $target_out1))
  let error_sum1 = vecmax(abs((v(s1p) + v(s1n)) / 2 - $target_sum1))
  let cm_error = max(error_out1, error_sum1)
  let op_diff1 = v(x1p) - v(x1n)
  set tk = "$&v(kelvin)"
  echo "$name held: output differential $&op_diff1 V, cm errors $&error_out1 $&error_sum1 V, cmc off its settled value by $ripple1 V"
  if cm_error > 5e-3
    set mode_ok = 0
  end

  * noise only at a held state that passed
  if $mode_ok = 1
    * closed-loop gain from the test source, gain-bandwidth product and cs1
    alter @vtest[acmag] = 1
    alter @vunit[acmag] = 1
    ac dec 20 1 1g
    let closed = abs(v(x1p) - v(x1n))
    let amp = abs((v(o1p) - v(o1n)) / (v(known) - v(s1p)))
    let unit_current = abs(i(vunit))
    meas ac closed_1k find closed at=1e3
    meas ac closed_1 find closed at=1
    meas ac amp_single find amp at=$fsingle
    meas ac unit_1k find unit_current at=1e3
    let beta = 1 / closed_1k
    let gbw = amp_single * $fsingle
    let cs1 = unit_1k / (2 * pi * 1e3)
    set beta = "$&beta"
    set closed_1 = "$&closed_1"
    set gbw = "$&gbw"
    set cs1 = "$&cs1"
    alter @vtest[acmag] = 0
    alter @vunit[acmag] = 0

    * ota noise referred to its input through the closed-loop gain from the test source
    * below about 30 hz that gain rises above 1 / beta, since the off switches' conductance at the
    * summing nodes takes over from the capacitors, so the output noise is not scaled by one beta
    noise v(x1p, x1n) vtest dec 20 1 $band
    set ota_in = "$&inoise_total"
    let output_beta = onoise_total * $beta
    set output_beta = "$&output_beta"

    * white input density
    noise v(x1p, x1n) vtest lin 1 $fwhite $fwhite
    let density = inoise_spectrum
    set white = "$&density"

    * referral check: a known 1 mohm in series with the ota input must add 4kTR
    noise v(x1p, x1n) vtest lin 1 1e3 1e3
    let density = inoise_spectrum
    set base = "$&density"
    alter rknown = 1e6
    noise v(x1p, x1n) vtest lin 1 1e3 1e3
    let density = inoise_spectrum
    set with = "$&density"
    alter rknown = 1
    let referral = ($with^2 - $base^2) / (4 * boltzmann * $tk * 1e6)
    echo "$name: a known 1 mohm at the ota input is referred to $&referral of its 4kTR"
    if abs(referral - 1) > 0.05
      set mode_ok = 0
    end

    * root sum of the three terms
    let ota_term = $ota_in^2
    let ktc_term = 4 * boltzmann * $tk / ($cs1 * $osr)
    let sampled_term = $white^2 * (pi / 2) * $beta * $gbw / $osr
    let total_uv = 1e6 * sqrt(ota_term + ktc_term + sampled_term)
    let ota_uv = 1e6 * $ota_in
    let ktc_uv = 1e6 * sqrt(ktc_term)
    let sampled_uv = 1e6 * sqrt(sampled_term)
    let output_beta_uv = 1e6 * $output_beta
    echo "$name: ota $&ota_uv uV, kT/C $&ktc_uv uV, sampled thermal $&sampled_uv uV; beta $beta (closed-loop gain $closed_1 at 1 Hz), gbw $gbw Hz, white density $white V/rtHz, cs1 $cs1 F at $tk K; output noise times beta $&output_beta_uv uV"
  end

  if $mode_ok = 1
    echo "{$name}_uvrms = $&total_uv"
    echo "ota_{$name}_uvrms = $&ota_uv"
  else
    echo "$name: the held operating point is not the settled state or the referral check failed, no figures"
  end
end
.endc
.end
