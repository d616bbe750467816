* first integrator: bottom-plate sampled, delaying, cs1/ci1 = 1 pF / 5 pF per side

.subckt int1_network vdd vss inp inn outp outn vcm refp refn sump sumn cmc cmref
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb

* input and reference switches on the bottom plates
xsinp inp botp p1 p1b vdd vss tgate
xsinn inn botn p1 p1b vdd vss tgate
xsrpp refp botp selp selpb vdd vss tgate
xsrnp refn botp seln selnb vdd vss tgate
xsrnn refn botn selp selpb vdd vss tgate
xsrpn refp botn seln selnb vdd vss tgate

* top-plate switches, opened first by the early phases
xstcp topp vcm p1e p1eb vdd vss tgate
xstcn topn vcm p1e p1eb vdd vss tgate
xstsp topp sump p2e p2eb vdd vss tgate
xstsn topn sumn p2e p2eb vdd vss tgate

* cs1, four 250 fF units per side
xcsp1 topp botp cap_cmim w=12.86u l=12.86u
xcsp2 topp botp cap_cmim w=12.86u l=12.86u
xcsp3 topp botp cap_cmim w=12.86u l=12.86u
xcsp4 topp botp cap_cmim w=12.86u l=12.86u
xcsn1 topn botn cap_cmim w=12.86u l=12.86u
xcsn2 topn botn cap_cmim w=12.86u l=12.86u
xcsn3 topn botn cap_cmim w=12.86u l=12.86u
xcsn4 topn botn cap_cmim w=12.86u l=12.86u

* ci1, twenty 250 fF units per side, top plates on the summing nodes
xcip1 sump outp cap_cmim w=12.86u l=12.86u
xcip2 sump outp cap_cmim w=12.86u l=12.86u
xcip3 sump outp cap_cmim w=12.86u l=12.86u
xcip4 sump outp cap_cmim w=12.86u l=12.86u
xcip5 sump outp cap_cmim w=12.86u l=12.86u
xcip6 sump outp cap_cmim w=12.86u l=12.86u
xcip7 sump outp cap_cmim w=12.86u l=12.86u
xcip8 sump outp cap_cmim w=12.86u l=12.86u
xcip9 sump outp cap_cmim w=12.86u l=12.86u
xcip10 sump outp cap_cmim w=12.86u l=12.86u
xcip11 sump outp cap_cmim w=12.86u l=12.86u
xcip12 sump outp cap_cmim w=12.86u l=12.86u
xcip13 sump outp cap_cmim w=12.86u l=12.86u
xcip14 sump outp cap_cmim w=12.86u l=12.86u
xcip15 sump outp cap_cmim w=12.86u l=12.86u
xcip16 sump outp cap_cmim w=12.86u l=12.86u
xcip17 sump outp cap_cmim w=12.86u l=12.86u
xcip18 sump outp cap_cmim w=12.86u l=12.86u
xcip19 sump outp cap_cmim w=12.86u l=12.86u
xcip20 sump outp cap_cmim w=12.86u l=12.86u
xcin1 sumn outn cap_cmim w=12.86u l=12.86u
xcin2 sumn outn cap_cmim w=12.86u l=12.86u
xcin3 sumn outn cap_cmim w=12.86u l=12.86u
xcin4 sumn outn cap_cmim w=12.86u l=12.86u
xcin5 sumn outn cap_cmim w=12.86u l=12.86u
xcin6 sumn outn cap_cmim w=12.86u l=12.86u
xcin7 sumn outn cap_cmim w=12.86u l=12.86u
xcin8 sumn outn cap_cmim w=12.86u l=12.86u
xcin9 sumn outn cap_cmim w=12.86u l=12.86u
xcin10 sumn outn cap_cmim w=12.86u l=12.86u
xcin11 sumn outn cap_cmim w=12.86u l=12.86u
xcin12 sumn outn cap_cmim w=12.86u l=12.86u
xcin13 sumn outn cap_cmim w=12.86u l=12.86u
xcin14 sumn outn cap_cmim w=12.86u l=12.86u
xcin15 sumn outn cap_cmim w=12.86u l=12.86u
xcin16 sumn outn cap_cmim w=12.86u l=12.86u
xcin17 sumn outn cap_cmim w=12.86u l=12.86u
xcin18 sumn outn cap_cmim w=12.86u l=12.86u
xcin19 sumn outn cap_cmim w=12.86u l=12.86u
xcin20 sumn outn cap_cmim w=12.86u l=12.86u

* common-mode loop
xcmfb vdd vss outp outn cmc cmref vcm p1 p1b p2 p2b cmfb

* estimated wire loads
xwbotp botp vss cparasitic c=8f
xwbotn botn vss cparasitic c=8f
xwtopp topp vss cparasitic c=4f
xwtopn topn vss cparasitic c=4f
xwsump sump vss cparasitic c=6f
xwsumn sumn vss cparasitic c=6f
xwoutp outp vss cparasitic c=15f
xwoutn outn vss cparasitic c=15f
xwcmc cmc vss cparasitic c=3f
xwcmref cmref vss cparasitic c=3f

.ends int1_network

* the amplifier is kept outside the network, so a loop probe can sit at its output ports
* the p-side summing node drives the inverting input, so each side integrates non-inverted
.subckt int1 vdd vss inp inn outp outn vcm refp refn iref
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb
xnetwork vdd vss inp inn outp outn vcm refp refn sump sumn cmc cmref
+ p1 p1b p1e p1eb p2 p2b p2e p2eb selp selpb seln selnb int1_network
xota vdd vss sumn sump outp outn cmc cmref iref ota
.ends int1
