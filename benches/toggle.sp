toggle: modulator at +0.25 FS, fast-scan 32 clocks, slow-scan 320, fast-scan 320
.param tstart=5u tfast=488.28125n tslow=4u
.param t1={tstart + 0.25 * tfast + 32 * tfast}
.param t2={t1 + 320 * tslow}
.param tstop={t2 + 323 * tfast}
.param u=0.25
.csparam p_vddd={vddd} p_tstop={tstop} p_tslow={t1} p_tfast={t2} p_u={u}

.include $ROOT/benches/dsm_fixture.sp

* the clock slows at the first rising edge after mode falls, and speeds up before mode rises
* three counted pulse trains in series make one clock with no kink in its source
xfast1 clk_a 0 clocktrain td={tstart + 0.25 * tfast} per={tfast} np=32 amp={vdd}
xslow clk_b clk_a clocktrain td={t1} per={tslow} np=320 amp={vdd}
xfast2 clk_src clk_b clocktrain td={t2} per={tfast} amp={vdd}

* mode edges in the middle of phase 2, 2 ns long with a corner every 0.25 ns, as the clock's (clocktrain.sp),
* since the bias block's mode inverters snap as the clock generator's input does
.param tm1={t1 - 0.25 * tfast} tm2={t2 + 0.75 * tfast}
vmode mode_src 0 pwl(0 {vdd} {tm1} {vdd} {tm1 + 0.25n} {0.875 * vdd} {tm1 + 0.5n} {0.75 * vdd} {tm1 + 0.75n} {0.625 * vdd} {tm1 + 1n} {0.5 * vdd} {tm1 + 1.25n} {0.375 * vdd} {tm1 + 1.5n} {0.25 * vdd} {tm1 + 1.75n} {0.125 * vdd} {tm1 + 2n} 0
+ {tm2} 0 {tm2 + 0.25n} {0.125 * vdd} {tm2 + 0.5n} {0.25 * vdd} {tm2 + 0.75n} {0.375 * vdd} {tm2 + 1n} {0.5 * vdd} {tm2 + 1.25n} {0.625 * vdd} {tm2 + 1.5n} {0.75 * vdd} {tm2 + 1.75n} {0.875 * vdd} {tm2 + 2n} {vdd})
vinp inp_src 0 pwl(0 0 {tstart} {vcm + 0.75 * u})
vinn inn_src 0 pwl(0 0 {tstart} {vcm - 0.75 * u})

.save v(clkd) v(dout) v(mode)
.tran {tfast / 400} {tstop} 0 {tfast / 20} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt v(clkd) v(dout) v(mode)
echo vddd = $&p_vddd > params.txt
echo tstop = $&p_tstop >> params.txt
echo t_slow = $&p_tslow >> params.txt
echo t_fast = $&p_tfast >> params.txt
echo u_in = $&p_u >> params.txt
.endc
.end
