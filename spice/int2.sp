* second integrator: cs2/ci2 = 250 fF / 1.25 pF per side, separate dac capacitor cd2 = 100 fF

.subckt int2_network vdd vss inp inn outp outn vcm refp refn sump sumn cmc cmref
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb

* cs2 bottom plates: first-integrator output in phase 1, vcm in phase 2
xsinp inp botp p1 p1b vdd vss tgate
xsinn inn botn p1 p1b vdd vss tgate
xscmp vcm botp p2 p2b vdd vss tgate
xscmn vcm botn p2 p2b vdd vss tgate

* cs2 top plates, opened first by the early phases
xstcp topp vcm p1e p1eb vdd vss tgate
xstcn topn vcm p1e p1eb vdd vss tgate
xstsp topp sump p2e p2eb vdd vss tgate
xstsn topn sumn p2e p2eb vdd vss tgate

* cd2 bottom plates: vcm in phase 1, reference by the decision in phase 2
xsdcp vcm dacp p1 p1b vdd vss tgate
xsdcn vcm dacn p1 p1b vdd vss tgate
xsrpp refp dacp selp selpb vdd vss tgate
xsrnp refn dacp seln selnb vdd vss tgate
xsrnn refn dacn selp selpb vdd vss tgate
xsrpn refp dacn seln selnb vdd vss tgate

* cs2, five 50 fF units per side
xcsp1 topp botp cap_cmim w=5.72u l=5.72u
xcsp2 topp botp cap_cmim w=5.72u l=5.72u
xcsp3 topp botp cap_cmim w=5.72u l=5.72u
xcsp4 topp botp cap_cmim w=5.72u l=5.72u
xcsp5 topp botp cap_cmim w=5.72u l=5.72u
xcsn1 topn botn cap_cmim w=5.72u l=5.72u
xcsn2 topn botn cap_cmim w=5.72u l=5.72u
xcsn3 topn botn cap_cmim w=5.72u l=5.72u
xcsn4 topn botn cap_cmim w=5.72u l=5.72u
xcsn5 topn botn cap_cmim w=5.72u l=5.72u

* cd2, two 50 fF units per side, top plates on the switched cs2 top plates so cd2 empties in phase 1
xcdp1 topp dacp cap_cmim w=5.72u l=5.72u
xcdp2 topp dacp cap_cmim w=5.72u l=5.72u
xcdn1 topn dacn cap_cmim w=5.72u l=5.72u
xcdn2 topn dacn cap_cmim w=5.72u l=5.72u

* ci2, twenty-five 50 fF units per side
xcip1 sump outp cap_cmim w=5.72u l=5.72u
xcip2 sump outp cap_cmim w=5.72u l=5.72u
xcip3 sump outp cap_cmim w=5.72u l=5.72u
xcip4 sump outp cap_cmim w=5.72u l=5.72u
xcip5 sump outp cap_cmim w=5.72u l=5.72u
xcip6 sump outp cap_cmim w=5.72u l=5.72u
xcip7 sump outp cap_cmim w=5.72u l=5.72u
xcip8 sump outp cap_cmim w=5.72u l=5.72u
xcip9 sump outp cap_cmim w=5.72u l=5.72u
xcip10 sump outp cap_cmim w=5.72u l=5.72u
xcip11 sump outp cap_cmim w=5.72u l=5.72u
xcip12 sump outp cap_cmim w=5.72u l=5.72u
xcip13 sump outp cap_cmim w=5.72u l=5.72u
xcip14 sump outp cap_cmim w=5.72u l=5.72u
xcip15 sump outp cap_cmim w=5.72u l=5.72u
xcip16 sump outp cap_cmim w=5.72u l=5.72u
xcip17 sump outp cap_cmim w=5.72u l=5.72u
xcip18 sump outp cap_cmim w=5.72u l=5.72u
xcip19 sump outp cap_cmim w=5.72u l=5.72u
xcip20 sump outp cap_cmim w=5.72u l=5.72u
xcip21 sump outp cap_cmim w=5.72u l=5.72u
xcip22 sump outp cap_cmim w=5.72u l=5.72u
xcip23 sump outp cap_cmim w=5.72u l=5.72u
xcip24 sump outp cap_cmim w=5.72u l=5.72u
xcip25 sump outp cap_cmim w=5.72u l=5.72u
xcin1 sumn outn cap_cmim w=5.72u l=5.72u
xcin2 sumn outn cap_cmim w=5.72u l=5.72u
xcin3 sumn outn cap_cmim w=5.72u l=5.72u
xcin4 sumn outn cap_cmim w=5.72u l=5.72u
xcin5 sumn outn cap_cmim w=5.72u l=5.72u
xcin6 sumn outn cap_cmim w=5.72u l=5.72u
xcin7 sumn outn cap_cmim w=5.72u l=5.72u
xcin8 sumn outn cap_cmim w=5.72u l=5.72u
xcin9 sumn outn cap_cmim w=5.72u l=5.72u
xcin10 sumn outn cap_cmim w=5.72u l=5.72u
xcin11 sumn outn cap_cmim w=5.72u l=5.72u
xcin12 sumn outn cap_cmim w=5.72u l=5.72u
xcin13 sumn outn cap_cmim w=5.72u l=5.72u
xcin14 sumn outn cap_cmim w=5.72u l=5.72u
xcin15 sumn outn cap_cmim w=5.72u l=5.72u
xcin16 sumn outn cap_cmim w=5.72u l=5.72u
xcin17 sumn outn cap_cmim w=5.72u l=5.72u
xcin18 sumn outn cap_cmim w=5.72u l=5.72u
xcin19 sumn outn cap_cmim w=5.72u l=5.72u
xcin20 sumn outn cap_cmim w=5.72u l=5.72u
xcin21 sumn outn cap_cmim w=5.72u l=5.72u
xcin22 sumn outn cap_cmim w=5.72u l=5.72u
xcin23 sumn outn cap_cmim w=5.72u l=5.72u
xcin24 sumn outn cap_cmim w=5.72u l=5.72u
xcin25 sumn outn cap_cmim w=5.72u l=5.72u

* common-mode loop
xcmfb vdd vss outp outn cmc cmref vcm p1 p1b p2 p2b cmfb

* estimated wire loads
xwbotp botp vss cparasitic c=4f
xwbotn botn vss cparasitic c=4f
xwtopp topp vss cparasitic c=3f
xwtopn topn vss cparasitic c=3f
xwdacp dacp vss cparasitic c=3f
xwdacn dacn vss cparasitic c=3f
xwsump sump vss cparasitic c=5f
xwsumn sumn vss cparasitic c=5f
xwoutp outp vss cparasitic c=8f
xwoutn outn vss cparasitic c=8f
xwcmc cmc vss cparasitic c=3f
xwcmref cmref vss cparasitic c=3f

.ends int2_network

* the amplifier is kept outside the network, so a loop probe can sit at its output ports
* the p-side summing node drives the inverting input, so each side integrates non-inverted
.subckt int2 vdd vss inp inn outp outn vcm refp refn iref
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb
xnetwork vdd vss inp inn outp outn vcm refp refn sump sumn cmc cmref
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int2_network
xota vdd vss sumn sump outp outn cmc cmref iref ota
.ends int2
