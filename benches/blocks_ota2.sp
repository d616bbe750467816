blocks_ota2: second-integrator ota in its network with the comparator as its load, stepped by 0.3 V and held in phase 2
* the script puts fast, period, fsingle, fwhite and clocks in front of this text for each mode
.param held1=1 gap=8n early=3n edge=2n
.param half={period / 2}
.param rhold=1 lhold=1e12 drive=-0.15
.param guess_cmc2=0.8
.param offset_s2p=0 offset_s2n=0 offset_c2=-0.8
.param start_s2p={vcm} start_s2n={vcm} start_x2p={vcm} start_x2n={vcm} start_c2=0.8
.csparam period={period}
.csparam fsingle={fsingle}
.csparam fwhite={fwhite}
.csparam clocks={clocks}


.include $ROOT/spice/int2.sp

* supply, references and common mode
vdd vdd 0 {vdd}
vvcm vcm_bench 0 {vcm}
rvcm vcm_bench vcm 100
vrefp refp_bench 0 {vcm + 0.75}
rrefp refp_bench refp 100
vrefn refn_bench 0 {vcm - 0.75}
rrefn refn_bench refn 100

* first-integrator output of +0.9 V in even clocks and -0.9 V in odd ones, so that with d
* alternating every phase 2 steps the output by 0.3 V, the largest step of the second integrator;
* it moves slowly early in phase 2, while the sampling switches are open
vx1p x1p_bench 0 pulse({vcm + 0.45} {vcm - 0.45} {half + period / 16} {period / 8} {period / 8} {period * 7 / 8} {2 * period})
vx1n x1n_bench 0 pulse({vcm - 0.45} {vcm + 0.45} {half + period / 16} {period / 8} {period / 8} {period * 7 / 8} {2 * period})
rx1p x1p_bench x1p 1k
rx1n x1n_bench x1n 1k

* bias current and mode
bibias ibias 0 i = 1u * tanh(v(ibias) / 0.05)
rbias ibias 0 1g
vmode mode_bench 0 {fast * vdd}
rmode mode_bench mode 1k
xbias vdd 0 ibias mode iota1 iota2 bias

* bench phases: the dc value is the held phase (held1 = 1 for phase 1), the pulse clocks the
* settling transient; d is 0 in even clocks and 1 in odd ones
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

* second integrator; a test source in series with the ota's non-inverting input carries the ac
* stimulus and refers .noise to the ota input
xnet2 vdd 0 x1p x1n x2p x2n vcm refp refn s2p s2n cmc2 cmref2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int2_network
vtest s2n test dc 0 ac 0
xota2 vdd 0 test s2p x2p x2n cmc2 cmref2 iota2 ota

* next-stage load: the comparator, strobed by phase 1, with the dac select and output buffer
* inputs on its outputs as estimated gate and wire capacitance
xcmp vdd 0 x2p x2n p1 d db comparator
xwd d 0 cparasitic c=12f
xwdb db 0 cparasitic c=9f

* one 50 fF unit, to read cap_cmim at the corner
xunit unit 0 cap_cmim w=5.72u l=5.72u
vunit unit 0 dc 0 ac 0

* corner temperature
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1k

* dc holds on the charge-set nodes
* the summing nodes follow the output differential less the drive, so that in a dc sweep the drive
* sets the output and the ota input differential is read off; the cmc hold follows the output
* common mode as the cmfb does at dc, saturating 0.25 V from vcm so that a railed output cannot
* pull cmc below ground; the settling transient opens every hold (rhold)
vdrive drive 0 dc {drive}
bhs2p hs2p 0 v = v(vcm) + (v(x2p) - v(x2n) - v(drive)) / 2
bhs2n hs2n 0 v = v(vcm) - (v(x2p) - v(x2n) - v(drive)) / 2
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
set wr_singlescale
set wr_vecnames
let per = period

* held state at the first output, its cmc hold set from the cmfb reference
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

* settling transient with the holds open, ending late in the last phase 2
alterparam rhold = 1e15
alterparam lhold = 1e-9
reset
let tend = clocks * per - 15e-9
let tstep = per / 1000
let tmax = per / 100
set tend = "$&tend"
save v(x2p) v(x2n) v(s2p) v(s2n) v(cmc2) v(vcm) v(p2) v(p2e)
tran $&tstep $tend 0 $&tmax
let tlast = vecmax(time)
echo "measured tran_end $&tlast"
let x2 = v(x2p) - v(x2n)
wrdata ota2_tran.txt x2 v(p2) v(p2e)

* settled values at the end, and the common-mode drift over the last two clocks
let last = length(time) - 1
let tpast = time[last] - 2 * per
foreach node x2p x2n s2p s2n cmc2 vcm
  let now_$node = v($node)[last]
  unlet past_$node
  meas tran past_$node find v($node) at=$&tpast > /dev/null
end
let out_cm = (now_x2p + now_x2n) / 2
let sum_cm = (now_s2p + now_s2n) / 2
let drift = (now_x2p + now_x2n - past_x2p - past_x2n) / 2
echo "measured settled_out_cm $&out_cm"
echo "measured settled_sum_cm $&sum_cm"
echo "measured drift_out_cm $&drift"
set target_out = "$&out_cm"
set target_sum = "$&sum_cm"

* phase-2 hold at the settled common modes with the output at zero
let offset = sum_cm - now_vcm
alterparam offset_s2p = $&offset
alterparam offset_s2n = $&offset
let offset = now_cmc2 - now_vcm - 0.25 * tanh((out_cm - now_vcm) / 0.25)
alterparam offset_c2 = $&offset
alterparam guess_cmc2 = $&now_cmc2
alterparam drive = 0
alterparam rhold = 1
alterparam lhold = 1e12
alterparam held1 = 0
reset

* the cmfb's switch charge leaves the settled cmc a few mV off its dc equilibrium, which the
* ota's common-mode gain turns into volts at its output, so the cmc hold is moved once
op
let offset = v(cmc2) - v(vcm) - 0.25 * tanh(($target_out - v(vcm)) / 0.25)
alter @vhc2[dc] = $&offset
op
let error_out = abs((v(x2p) + v(x2n)) / 2 - $target_out)
let error_sum = abs((v(s2p) + v(s2n)) / 2 - $target_sum)
echo "measured held_out_cm_offset $&error_out"
echo "measured held_sum_cm_offset $&error_sum"
echo "measured kelvin $&v(kelvin)"

* dc transfer: the drive sets the output differential
dc vdrive -1 1 0.1
let x2 = v(x2p) - v(x2n)
let vin = v(test) - v(s2p)
wrdata ota2_sweep.txt x2 vin

* feedback factor, gain-bandwidth product and the unit capacitor
alter @vtest[acmag] = 1
alter @vunit[acmag] = 1
ac dec 1 1k 100k
let closed = abs(v(x2p) - v(x2n))
let amp = abs((v(x2p) - v(x2n)) / (v(test) - v(s2p)))
let unit_current = abs(i(vunit))
unlet closed_1k
unlet amp_single
unlet unit_1k
meas ac closed_1k find closed at=1e3 > /dev/null
meas ac amp_single find amp at=$&fsingle > /dev/null
meas ac unit_1k find unit_current at=1e3 > /dev/null
let beta = 1 / closed_1k
let gbw = amp_single * fsingle
let unit_cap = unit_1k / (2 * pi * 1e3)
echo "measured beta $&beta"
echo "measured gbw $&gbw"
echo "measured unit_cap $&unit_cap"
alter @vtest[acmag] = 0
alter @vunit[acmag] = 0

* input-referred noise density of the ota in its phase-2 network
noise v(x2p, x2n) vtest dec 4 1 $&fwhite
setplot previous
wrdata ota2_noise.txt inoise_spectrum
.endc
.end
