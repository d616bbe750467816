.subckt cell VDD VSS IN OUT
X0 OUT IN VSS VSS sg13_hv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1x l=0.45u
.ends
