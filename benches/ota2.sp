ota2: second-integrator ota in its network with the comparator input as its load, held in each phase of each mode
.param fast=1 held1=1 period=488.28125n gap=8n early=3n edge=2n
.param half={period / 2}
.param rhold=1 lhold=1e12
.param guess_cmc2=0.8
.param offset_s2p=0 offset_s2n=0 offset_c2=-0.8
.param start_s2p={vcm} start_s2n={vcm} start_x2p={vcm} start_x2n={vcm} start_c2=0.8

.include $ROOT/spice/int2.sp

* supply, references and inputs
vdd vdd 0 {vdd}
vvcm vcm_bench 0 {vcm}
rvcm vcm_bench vcm 100
vrefp refp_bench 0 {vcm + 0.75}
rrefp refp_bench refp 100
vrefn refn_bench 0 {vcm - 0.75}
rrefn refn_bench refn 100
rx1p vcm_bench x1p 1k
rx1n vcm_bench x1n 1k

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

* second integrator, its ota behind the loop probe; the first integrator's output is a bench source
xnet2 vdd 0 x1p x1n x2p x2n vcm refp refn s2p s2n cmc2 cmref2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int2_network
xota2 vdd 0 s2n s2p o2p o2n cmc2 cmref2 iota2 ota

* loop probe: series voltage and shunt current injection at the output ports
vprp x2p o2p dc 0 ac 0
vprn x2n o2n dc 0 ac 0
iprp 0 o2p dc 0 ac 0
iprn 0 o2n dc 0 ac 0

* comparator input stage (tail, pair and precharge devices of the comparator cell), strobed by phase 1
* its latch is left out, since with equal inputs it has no decided operating point
xmtail tail p1 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xminp sidep x2p tail 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=1
xminn siden x2n tail 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=1
xmprep sidep p1 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
xmpren siden p1 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1

* dc holds on the charge-set nodes
* each summing node follows its output differential and the cmc its output common mode, so the
* held operating point keeps the integrator's dc feedback; the series sources carry the settled
* differences, and the 1e12 h inductors resonate with the summing nodes below 0.2 hz
* the cmc hold saturates 0.25 v from vcm: a hold that follows a railed output drives cmc below
* ground, where the cmfb's off nmos switches conduct and a false, latched operating point appears
* the settling transient opens every hold (rhold), since ngspice stalls on a 1e12 h inductor there
bhs2p hs2p 0 v = v(vcm) + (v(x2p) - v(x2n)) / 2
bhs2n hs2n 0 v = v(vcm) - (v(x2p) - v(x2n)) / 2
bhc2 hc2 0 v = v(vcm) + 0.25 * tanh(((v(x2p) + v(x2n)) / 2 - v(vcm)) / 0.25)
vhs2p js2p hs2p dc {offset_s2p}
vhs2n js2n hs2n dc {offset_s2n}
vhc2 jc2 hc2 dc {offset_c2}
rhs2p js2p ks2p {rhold}
rhs2n js2n ks2n {rhold}
rhc2 jc2 kc2 {rhold}
lhs2p ks2p s2p {lhold}
lhs2n ks2n s2n {lhold}
lhc2 kc2 cmc2 {lhold}

* charges at the start of the settling transient, from the held state
.ic v(s2p)={start_s2p} v(s2n)={start_s2n} v(x2p)={start_x2p} v(x2n)={start_x2n} v(cmc2)={start_c2}

* the held operating point starts its search from the settled cmc, since a nodeset on the
* outputs or summing nodes pulls the high-gain network into a railed solution
.nodeset v(cmc2)={guess_cmc2}

* wire loads of the modulator's top level
xwvcm vcm 0 cparasitic c=80f
xwrefp refp 0 cparasitic c=80f
xwrefn refn 0 cparasitic c=80f
xwx1p x1p 0 cparasitic c=10f
xwx1n x1n 0 cparasitic c=10f
xwx2p x2p 0 cparasitic c=5f
xwx2n x2n 0 cparasitic c=5f

.control
set num_threads=1
set clocks = 32

foreach mode 1 0
  if $mode = 1
    set name = fast
    set per = 488.28125e-9
    set fsingle = 100e3
  else
    set name = slow
    set per = 4e-6
    set fsingle = 10e3
  end
  alterparam fast = $mode
  alterparam period = $per
  set mode_ok = 1
  set gain_worst = 1e9
  set pm_worst = 1e9
  set cmpm_worst = 1e9

  * held state to start from, its cmc holds set from the cmfb reference
  * the output differential starts at -0.06 v, so that the integrator steps symmetrically about
  * zero as d alternates
  alterparam held1 = 1
  alterparam rhold = 1
  alterparam lhold = 1e12
  alterparam offset_s2p = 0.03
  alterparam offset_s2n = -0.03
  alterparam offset_c2 = -0.8
  reset
  op
  let offset = v(cmref2) - v(vcm)
  alterparam offset_c2 = $&offset
  reset
  op
  foreach node s2p s2n x2p x2n
    let start = v($node)
    alterparam start_$node = $&start
  end
  let start = v(cmc2)
  alterparam start_c2 = $&start

  * settling transient with the holds open, ending late in the phase 1 that follows a d = 1 phase 2
  alterparam rhold = 1e15
  alterparam lhold = 1e-9
  reset
  let tend = $clocks * $per + $per / 2 - 15e-9
  let tstep = $per / 400
  let tmax = $per / 40
  set tend = "$&tend"
  save v(x2p) v(x2n) v(s2p) v(s2n) v(cmc2) v(vcm)
  tran $&tstep $tend 0 $&tmax
  set settle_plot = $curplot
  let tlast = vecmax(time)
  if tlast < $tend - $per / 100
    set mode_ok = 0
    echo "$name: the settling transient stopped at $&tlast s"
  end

  foreach phase 1 2
    * settled values late in the phase, and the output common-mode drift over the last two clocks
    setplot $settle_plot
    if $phase = 1
      let tread = $tend
    else
      let tread = $clocks * $per - 15e-9
    end
    let tpast = tread - 2 * $per
    foreach node x2p x2n s2p s2n cmc2 vcm
      meas tran now_$node find v($node) at=$&tread
      meas tran past_$node find v($node) at=$&tpast
    end
    let out_cm2 = (now_x2p + now_x2n) / 2
    let sum_cm2 = (now_s2p + now_s2n) / 2
    let drift2 = (now_x2p + now_x2n - past_x2p - past_x2n) / 2
    let out_diff2 = now_x2p - now_x2n
    echo "$name phase $phase settled: output cm $&out_cm2 V, summing cm $&sum_cm2 V, output differential $&out_diff2 V, output cm drift over two clocks $&drift2 V"
    set target_out2 = "$&out_cm2"
    set target_sum2 = "$&sum_cm2"
    set settled_cmc2 = "$&now_cmc2"

    * holds at the settled differences, switch gates at the held phase's levels
    let offset = now_s2p - now_vcm - (now_x2p - now_x2n) / 2
    alterparam offset_s2p = $&offset
    let offset = now_s2n - now_vcm + (now_x2p - now_x2n) / 2
    alterparam offset_s2n = $&offset
    let offset = now_cmc2 - now_vcm - 0.25 * tanh((out_cm2 - now_vcm) / 0.25)
    alterparam offset_c2 = $&offset
    alterparam guess_cmc2 = $&now_cmc2
    alterparam rhold = 1
    alterparam lhold = 1e12
    alterparam held1 = {2 - $phase}
    reset

    * held operating point against the settled common modes
    * the cmfb's switch charge leaves the settled cmc a few mv off its dc equilibrium, which the
    * ota's common-mode gain turns into volts at its output, so each cmc hold is moved once to
    * put its output common mode back on the settled value
    * at weak inversion the held state needs more newton iterations than the default 100
    option itl1=3000
    op
    let offset = v(cmc2) - v(vcm) - 0.25 * tanh(($target_out2 - v(vcm)) / 0.25)
    let ripple2 = v(cmc2) - $settled_cmc2
    set ripple2 = "$&ripple2"
    alter @vhc2[dc] = $&offset
    op
    let error_out2 = vecmax(abs((v(x2p) + v(x2n)) / 2 - $target_out2))
    let error_sum2 = vecmax(abs((v(s2p) + v(s2n)) / 2 - $target_sum2))
    let cm_error = max(error_out2, error_sum2)
    let op_diff2 = v(x2p) - v(x2n)
    echo "$name phase $phase held: output differential $&op_diff2 V, cm errors $&error_out2 $&error_sum2 V, cmc off its settled value by $ripple2 V"
    if cm_error > 5e-3
      set mode_ok = 0
    end

    * loop measurements only at a held state that passed
    if $mode_ok = 1

      * differential loop, voltage then current injection
      alter @vprp[acmag] = 1
      alter @vprn[acmag] = 1
      alter @vprn[acphase] = 180
      ac dec 20 1 1g
      set vplot = $curplot
      let tv = -(v(o2p) - v(o2n)) / (v(x2p) - v(x2n))
      let amp = abs((v(o2p) - v(o2n)) / (v(s2n) - v(s2p)))
      let gain_db = 20 * log10(amp[0])
      * gbw from the gain in the single-pole region: near unity gain the ratio at the ports
      * also carries the probe's injection through the output impedance
      meas ac amp_single find amp at=$fsingle
      let gbw = amp_single * $fsingle
      set gain = "$&gain_db"
      set gbw = "$&gbw"
      alter @vprp[acmag] = 0
      alter @vprn[acmag] = 0
      alter @iprp[acmag] = 1
      alter @iprn[acmag] = 1
      alter @iprn[acphase] = 180
      ac dec 20 1 1g
      let inet = (i(vprn) - i(vprp)) / 2
      let ti = (1 - inet) / inet
      let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
      let loop_mag = abs(loop)
      * the continuous phase starts on either side of 180 degrees at 1 Hz in the held state, so the
      * phase at the crossing is the wrapped phase a decade below it plus the continuous change
      let loop_phase = 180 / pi * cph(loop)
      let loop_wrapped = 180 / pi * ph(loop)
      meas ac f_loop when loop_mag=1 fall=1
      let f_ref = f_loop / 10
      meas ac wrapped_ref find loop_wrapped at=$&f_ref
      meas ac phase_ref find loop_phase at=$&f_ref
      meas ac phase_loop find loop_phase at=f_loop
      let pm = 180 + wrapped_ref + phase_loop - phase_ref
      set pm = "$&pm"
      set f_loop = "$&f_loop"

      * common-mode loop, voltage then current injection
      alter @iprp[acmag] = 0
      alter @iprn[acmag] = 0
      alter @iprn[acphase] = 0
      alter @vprp[acmag] = 1
      alter @vprn[acmag] = 1
      alter @vprn[acphase] = 0
      ac dec 20 1 1g
      set vplot = $curplot
      let tv = -(v(o2p) + v(o2n)) / (v(x2p) + v(x2n))
      alter @vprp[acmag] = 0
      alter @vprn[acmag] = 0
      alter @iprp[acmag] = 1
      alter @iprn[acmag] = 1
      ac dec 20 1 1g
      let inet = -(i(vprp) + i(vprn)) / 2
      let ti = (1 - inet) / inet
      let loop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
      let loop_mag = abs(loop)
      let loop_phase = 180 / pi * cph(loop)
      let loop_wrapped = 180 / pi * ph(loop)
      meas ac f_cm when loop_mag=1 fall=1
      let f_ref = f_cm / 10
      meas ac wrapped_ref find loop_wrapped at=$&f_ref
      meas ac phase_ref find loop_phase at=$&f_ref
      meas ac phase_cm find loop_phase at=f_cm
      let cmpm = 180 + wrapped_ref + phase_cm - phase_ref
      set cmpm = "$&cmpm"
      set f_cm = "$&f_cm"

      echo "$name phase $phase: gain $gain dB, gbw $gbw Hz, loop crossing $f_loop Hz with $pm deg margin, cm loop crossing $f_cm Hz with $cmpm deg margin"
      if $gain < $gain_worst
        set gain_worst = $gain
      end
      if $pm < $pm_worst
        set pm_worst = $pm
      end
      if $cmpm < $cmpm_worst
        set cmpm_worst = $cmpm
      end
    end
  end

  * figures only from held states at the settled common modes
  if $mode_ok = 1
    echo "gain_{$name}_db = $gain_worst"
    echo "pm_{$name}_deg = $pm_worst"
    echo "cmpm_{$name}_deg = $cmpm_worst"
  else
    echo "$name: the held operating point is not the settled state, no figures"
  end
end
.endc
.end
