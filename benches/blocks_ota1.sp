blocks_ota1: first-integrator ota in its network with the cs2 sampling load, stepped by +-0.75 FS and held in phase 2
* the script puts fast, period, fsingle, fwhite and clocks in front of this text for each mode
.param held1=1 gap=8n early=3n edge=2n
.param half={period / 2}
.param rhold=1 lhold=1e12 drive=-0.2625
.param guess_cmc1=0.8
.param offset_s1p=0 offset_s1n=0 offset_c1=-0.8
.param start_s1p={vcm} start_s1n={vcm} start_x1p={vcm} start_x1n={vcm} start_c1=0.8
.csparam period={period}
.csparam fsingle={fsingle}
.csparam fwhite={fwhite}
.csparam clocks={clocks}

.include $ROOT/spice/int1.sp

* supply, references and common mode
vdd vdd 0 {vdd}
vvcm vcm_bench 0 {vcm}
rvcm vcm_bench vcm 100
vrefp refp_bench 0 {vcm + 0.75}
rrefp refp_bench refp 100
vrefn refn_bench 0 {vcm - 0.75}
rrefn refn_bench refn 100

* input of +0.75 FS in even clocks and -0.75 FS in odd ones, so that with d alternating every
* phase 2 steps the output by 0.525 V, the largest step in the loop; the input moves slowly early
* in phase 2, since a fast edge couples through the open input switches into the settling output
vinp inp_bench 0 pulse({vcm + 0.5625} {vcm - 0.5625} {half + period / 16} {period / 8} {period / 8} {period * 7 / 8} {2 * period})
vinn inn_bench 0 pulse({vcm - 0.5625} {vcm + 0.5625} {half + period / 16} {period / 8} {period / 8} {period * 7 / 8} {2 * period})
rinp inp_bench inp 1k
rinn inn_bench inn 1k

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

* first integrator; a test source in series with the ota's non-inverting input carries the ac
* stimulus and refers .noise to the ota input
xnet1 vdd 0 inp inn x1p x1n vcm refp refn s1p s1n cmc1 cmref1
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int1_network
vtest s1n test dc 0 ac 0
xota1 vdd 0 test s1p x1p x1n cmc1 cmref1 iota1 ota

* next-stage load: cs2 with its switches, sampling x1 in phase 1 and emptied in phase 2
xlinp x1p lbotp p1 p1b vdd 0 tgate
xlinn x1n lbotn p1 p1b vdd 0 tgate
xlcmp vcm lbotp p2 p2b vdd 0 tgate
xlcmn vcm lbotn p2 p2b vdd 0 tgate
xltcp ltopp vcm p1e p1eb vdd 0 tgate
xltcn ltopn vcm p1e p1eb vdd 0 tgate
xltsp ltopp vcm p2e p2eb vdd 0 tgate
xltsn ltopn vcm p2e p2eb vdd 0 tgate
xlcsp1 ltopp lbotp cap_cmim w=5.72u l=5.72u
xlcsp2 ltopp lbotp cap_cmim w=5.72u l=5.72u
xlcsp3 ltopp lbotp cap_cmim w=5.72u l=5.72u
xlcsp4 ltopp lbotp cap_cmim w=5.72u l=5.72u
xlcsp5 ltopp lbotp cap_cmim w=5.72u l=5.72u
xlcsn1 ltopn lbotn cap_cmim w=5.72u l=5.72u
xlcsn2 ltopn lbotn cap_cmim w=5.72u l=5.72u
xlcsn3 ltopn lbotn cap_cmim w=5.72u l=5.72u
xlcsn4 ltopn lbotn cap_cmim w=5.72u l=5.72u
xlcsn5 ltopn lbotn cap_cmim w=5.72u l=5.72u

* one 250 fF unit, to read cap_cmim at the corner
xunit unit 0 cap_cmim w=12.86u l=12.86u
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
bhs1p hs1p 0 v = v(vcm) + (v(x1p) - v(x1n) - v(drive)) / 2
bhs1n hs1n 0 v = v(vcm) - (v(x1p) - v(x1n) - v(drive)) / 2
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
set wr_singlescale
set wr_vecnames
let per = period

* held state at the first output, its cmc hold set from the cmfb reference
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

* settling transient with the holds open, ending late in the last phase 2
alterparam rhold = 1e15
alterparam lhold = 1e-9
reset
let tend = clocks * per - 15e-9
let tstep = per / 1000
let tmax = per / 100
set tend = "$&tend"
save v(x1p) v(x1n) v(s1p) v(s1n) v(cmc1) v(vcm) v(p2) v(p2e)
tran $&tstep $tend 0 $&tmax
let tlast = vecmax(time)
echo "measured tran_end $&tlast"
let x1 = v(x1p) - v(x1n)
wrdata ota1_tran.txt x1 v(p2) v(p2e)

* settled values at the end, and the common-mode drift over the last two clocks
let last = length(time) - 1
let tpast = time[last] - 2 * per
foreach node x1p x1n s1p s1n cmc1 vcm
  let now_$node = v($node)[last]
  unlet past_$node
  meas tran past_$node find v($node) at=$&tpast > /dev/null
end
let out_cm = (now_x1p + now_x1n) / 2
let sum_cm = (now_s1p + now_s1n) / 2
let drift = (now_x1p + now_x1n - past_x1p - past_x1n) / 2
echo "measured settled_out_cm $&out_cm"
echo "measured settled_sum_cm $&sum_cm"
echo "measured drift_out_cm $&drift"
set target_out = "$&out_cm"
set target_sum = "$&sum_cm"

* phase-2 hold at the settled common modes with the output at zero
let offset = sum_cm - now_vcm
alterparam offset_s1p = $&offset
alterparam offset_s1n = $&offset
let offset = now_cmc1 - now_vcm - 0.25 * tanh((out_cm - now_vcm) / 0.25)
alterparam offset_c1 = $&offset
alterparam guess_cmc1 = $&now_cmc1
alterparam drive = 0
alterparam rhold = 1
alterparam lhold = 1e12
alterparam held1 = 0
reset

* the cmfb's switch charge leaves the settled cmc a few mV off its dc equilibrium, which the
* ota's common-mode gain turns into volts at its output, so the cmc hold is moved once
op
let offset = v(cmc1) - v(vcm) - 0.25 * tanh(($target_out - v(vcm)) / 0.25)
alter @vhc1[dc] = $&offset
op
let error_out = abs((v(x1p) + v(x1n)) / 2 - $target_out)
let error_sum = abs((v(s1p) + v(s1n)) / 2 - $target_sum)
echo "measured held_out_cm_offset $&error_out"
echo "measured held_sum_cm_offset $&error_sum"
echo "measured kelvin $&v(kelvin)"

* dc transfer: the drive sets the output differential
dc vdrive -1 1 0.1
let x1 = v(x1p) - v(x1n)
let vin = v(test) - v(s1p)
wrdata ota1_sweep.txt x1 vin

* feedback factor, gain-bandwidth product and the unit capacitor
alter @vtest[acmag] = 1
alter @vunit[acmag] = 1
ac dec 1 1k 100k
let closed = abs(v(x1p) - v(x1n))
let amp = abs((v(x1p) - v(x1n)) / (v(test) - v(s1p)))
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
noise v(x1p, x1n) vtest dec 4 1 $&fwhite
setplot previous
wrdata ota1_noise.txt inoise_spectrum
.endc
.end
