* the same extraction with its lines and capacitor nodes in another order, as on another run
.subckt cell VDD VSS IN OUT
C0 OUT VDD 0.7f
X0 OUT IN VDD VDD sg13_hv_pmos ad=0.6p pd=4u as=0.6p ps=4u w=2u l=0.4u
C1 mid IN 0.2f
X1 mid IN OUT VSS sg13_hv_nmos ad=0.2p pd=1u as=0.1p ps=4u w=1u l=0.45u
C2 VSS OUT 1.5f $ **FLOATING
X2 OUT IN mid VSS sg13_hv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.45u
.ends
