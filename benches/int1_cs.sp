int1 input capacitance: cs1 with its bottom-plate parasitics, seen from each input in phase 1
* the amplifier is left unbiased (iref on vdd), since only the capacitor network is measured

xdut vdd 0 inp inn outp outn vcm refp refn vdd p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int1

vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vrefp refp 0 {vcm + 0.75}
vrefn refn 0 {vcm - 0.75}
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm} ac 1
routp outp vcm 1g
routn outn vcm 1g

* phase 1 held, dac switches open
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2e p2e 0 0
vp2eb p2eb 0 {vdd}
vselp selp 0 0
vselpb selpb 0 {vdd}
vseln seln 0 0
vselnb selnb 0 {vdd}

.control
set num_threads=1
ac lin 1 1meg 1meg
let cp = -imag(i(vinp)) / (2 * pi * 1e6) * 1e15
let cn = -imag(i(vinn)) / (2 * pi * 1e6) * 1e15
let match = 200 * abs(cp - cn) / (cp + cn)
echo cin_p_ff = $&cp
echo cin_n_ff = $&cn
echo cin_match_pct = $&match
.endc
.end
