* one extraction as magic wrote it on one run
.subckt cell VDD VSS IN OUT
X0 OUT IN mid VSS sg13_hv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.45u
X1 mid IN OUT VSS sg13_hv_nmos ad=0.2p pd=1u as=0.1p ps=4u w=1u l=0.45u
X2 OUT IN VDD VDD sg13_hv_pmos ad=0.6p pd=4u as=0.6p ps=4u w=2u l=0.4u
C0 OUT VSS 1.5f
C1 IN mid 0.2f
C2 VDD OUT 0.7f
.ends
