* modulator built from its blocks with a loop probe at one ota's output ports
* a power-up transient settles it with the hold network open (1e15 ohm, 1 nH, since a large
* inductor in the transient stalls the solver); the operating point then closes the holds: each
* ota input is tied at dc to its output and cmc to the output common mode, through inductors and
* sources set to the settled differences, with the settled voltages as nodesets

.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp

.param period=488.28125n mode_fast=1 hold_high=1 nclk=24 rknown=1
.param tramp=5u rhold=1e15 lhold=1n
.param h1p=0 h1n=0 hc1=0 h2p=0 h2n=0 hc2=0

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 {tramp} {vddd})
bvcm vcm_src 0 v = v(vdd) * {vcm / vdd}
rvcm vcm_src vcm 100
brefp refp_src 0 v = v(vdd) * {(vcm + 0.75) / vdd}
rrefp refp_src refp 100
brefn refn_src 0 v = v(vdd) * {(vcm - 0.75) / vdd}
rrefn refn_src refn 100
rinp vcm_src inp 1k
rinn vcm_src inn 1k
bibias ibias 0 i = 1u * min(1, max(0, v(ibias) / 0.1))
rbias ibias 0 1g

* nclk clock pulses, then the clock rests high (phase 1) or low (phase 2)
vclk clk_src 0 pulse({hold_high * vdd} {(1 - hold_high) * vdd} {tramp + 0.75 * period} 2n 2n {0.5 * period - 2n} {period} {nclk})
rclk clk_src clk 1k
vmode mode_src 0 {mode_fast * vdd}
rmode mode_src mode 1k

xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xbias vdd 0 ibias mode iota1 iota2 bias
xnet1 vdd 0 inp inn x1p x1n vcm refp refn s1p s1n cmc1 cmref1
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int1_network
xnet2 vdd 0 x1p x1n x2p x2n vcm refp refn s2p s2n cmc2 cmref2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int2_network
xcmp vdd 0 x2p x2n p1 d db comparator
xsel vdd 0 d db p2 selp selpb seln selnb dacsel

* the probed ota drives its network through the probe
* a test source and a known resistor sit at ota1's non-inverting input for the noise referral
vtest s1n t1n dc 0 ac 0
rknown t1n a1n {rknown}
xota1 vdd 0 a1n s1p o1p o1n cmc1 cmref1 iota1 ota
xota2 vdd 0 s2n s2p o2p o2n cmc2 cmref2 iota2 ota
vpr1p x1p o1p dc 0 ac 0
vpr1n x1n o1n dc 0 ac 0 180
vpr2p x2p o2p dc 0 ac 0
vpr2n x2n o2n dc 0 ac 0 180
ipr1p 0 o1p dc 0 ac 0
ipr1n 0 o1n dc 0 ac 0 180
ipr2p 0 o2p dc 0 ac 0
ipr2n 0 o2n dc 0 ac 0 180

bcm1 cm1 0 v = (v(x1p) + v(x1n)) / 2
bcm2 cm2 0 v = (v(x2p) + v(x2n)) / 2
lh1p s1p hold1p {lhold}
vh1p hold1p rh1p {h1p}
rh1p rh1p x1p {rhold}
lh1n s1n hold1n {lhold}
vh1n hold1n rh1n {h1n}
rh1n rh1n x1n {rhold}
lhc1 cmc1 holdc1 {lhold}
vhc1 holdc1 rhc1 {hc1}
rhc1 rhc1 cm1 {rhold}
lh2p s2p hold2p {lhold}
vh2p hold2p rh2p {h2p}
rh2p rh2p x2p {rhold}
lh2n s2n hold2n {lhold}
vh2n hold2n rh2n {h2n}
rh2n rh2n x2n {rhold}
lhc2 cmc2 holdc2 {lhold}
vhc2 holdc2 rhc2 {hc2}
rhc2 rhc2 cm2 {rhold}

xwvcm vcm 0 cparasitic c=80f
xwrefp refp 0 cparasitic c=80f
xwrefn refn 0 cparasitic c=80f
xwinp inp 0 cparasitic c=20f
xwinn inn 0 cparasitic c=20f
xwclk clk 0 cparasitic c=20f
xwmode mode 0 cparasitic c=20f
xwibias ibias 0 cparasitic c=10f
xwx1p x1p 0 cparasitic c=10f
xwx1n x1n 0 cparasitic c=10f
xwx2p x2p 0 cparasitic c=5f
xwx2n x2n 0 cparasitic c=5f

* settled voltages as the operating point's starting guess
.param ns_x1p={vcm} ns_x1n={vcm} ns_x2p={vcm} ns_x2n={vcm} ns_s1p={vcm} ns_s1n={vcm} ns_s2p={vcm} ns_s2n={vcm} ns_cmc1={vcm} ns_cmc2={vcm} ns_xota1_xp={vcm} ns_xota1_xn={vcm} ns_xota1_gp={vcm} ns_xota1_gn={vcm} ns_xota1_tail={vcm} ns_xota2_xp={vcm} ns_xota2_xn={vcm} ns_xota2_gp={vcm} ns_xota2_gn={vcm} ns_xota2_tail={vcm}
.nodeset v(x1p)={ns_x1p} v(x1n)={ns_x1n} v(x2p)={ns_x2p} v(x2n)={ns_x2n} v(s1p)={ns_s1p} v(s1n)={ns_s1n} v(s2p)={ns_s2p} v(s2n)={ns_s2n} v(cmc1)={ns_cmc1} v(cmc2)={ns_cmc2} v(xota1.xp)={ns_xota1_xp} v(xota1.xn)={ns_xota1_xn} v(xota1.gp)={ns_xota1_gp} v(xota1.gn)={ns_xota1_gn} v(xota1.tail)={ns_xota1_tail} v(xota2.xp)={ns_xota2_xp} v(xota2.xn)={ns_xota2_xn} v(xota2.gp)={ns_xota2_gp} v(xota2.gn)={ns_xota2_gn} v(xota2.tail)={ns_xota2_tail}
