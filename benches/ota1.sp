ota1: first-integrator ota in its network with the next stage, both phases and modes
.param probe_stage=1
.csparam probe_stage={probe_stage} vdd_value={vdd}
.include $ROOT/benches/ota_fixture.sp
.include $ROOT/benches/ota_loop.sp
.end
