inversion coefficient sweep of unit sg13_hv devices
* unit devices w = 10 um, l = 1 um, drain at vdd/2, bulk tied to source

vdd vdd 0 {vdd}
vdn dn 0 {vdd/2}
vdp dp 0 {vdd/2}
vgn gn 0 0
egp gp 0 vdd gn 1
xmn dn gn 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
xmp dp gp vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1

* corner temperature carried into the data file
btemp temp 0 v=temper
rtemp temp 0 1meg
.csparam vgs_max={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vgn 0 $&vgs_max 5m
let vgs = v(gn)
let id_n = -i(vdn)
let id_p = i(vdp)
let temp_c = v(temp)
let w_um = 0*vgs + 10
let l_um = 0*vgs + 1
wrdata ic_sweep.dat vgs id_n id_p temp_c w_um l_um
let points = length(vgs)
echo "ic_points = $&points"
.endc
.end
