ota2: second-integrator ota in its network with the comparator load, both phases and modes
.param probe_stage=2
.csparam probe_stage={probe_stage} vdd_value={vdd}
.include $ROOT/benches/ota_fixture.sp
.include $ROOT/benches/ota_loop.sp
.end
