* dondualbias modulator: second-order, 1-bit, fully differential

.subckt dsm vdd vss vddd inp inn vcm refp refn ibias clk mode dout clkd

xclk vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xbias vdd vss ibias mode iota1 iota2 bias

xint1 vdd vss inp inn x1p x1n vcm refp refn iota1
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int1
xint2 vdd vss x1p x1n x2p x2n vcm refp refn iota2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int2

* strobed at the start of phase 1, held through phase 2
xcmp vdd vss x2p x2n p1 d db comparator
xsel vdd vss d db p2 selp selpb seln selnb dacsel
xout vdd vddd vss d clk dout clkd outbuf

* estimated wire loads: references, input and phase lines run across both integrators
xwvcm vcm vss cparasitic c=80f
xwrefp refp vss cparasitic c=80f
xwrefn refn vss cparasitic c=80f
xwinp inp vss cparasitic c=20f
xwinn inn vss cparasitic c=20f
xwclk clk vss cparasitic c=20f
xwmode mode vss cparasitic c=20f
xwibias ibias vss cparasitic c=10f
xwp1 p1 vss cparasitic c=40f
xwp1b p1b vss cparasitic c=40f
xwp1e p1e vss cparasitic c=30f
xwp1eb p1eb vss cparasitic c=30f
xwp2 p2 vss cparasitic c=40f
xwp2b p2b vss cparasitic c=40f
xwp2e p2e vss cparasitic c=30f
xwp2eb p2eb vss cparasitic c=30f
xwselp selp vss cparasitic c=25f
xwselpb selpb vss cparasitic c=25f
xwseln seln vss cparasitic c=25f
xwselnb selnb vss cparasitic c=25f
xwx1p x1p vss cparasitic c=10f
xwx1n x1n vss cparasitic c=10f
xwx2p x2p vss cparasitic c=5f
xwx2n x2n vss cparasitic c=5f
xwd d vss cparasitic c=5f
xwdb db vss cparasitic c=5f
xwiota1 iota1 vss cparasitic c=10f
xwiota2 iota2 vss cparasitic c=10f

.ends dsm
