dc_fast: modulator at 2.048 MHz, +0.25 FS then -0.5 FS
.param period=488.28125n
* the loop settles within a few clocks of an input step, so judged windows begin 8 clocks after it
* (32 after the clock starts) and 200 clocks per input still judge all 64 decimation phases
.param tstart=5u lead=24 hold=200 wait=8
.param tchange={tstart + (lead + hold) * period + 0.75 * period}
.param tstop={tstart + (lead + 2 * hold + 3) * period}
.param upos=0.25 uneg=-0.5
.csparam p_vdd={vdd} p_vddd={vddd} p_tstop={tstop} p_tpos={tstart + lead * period} p_tneg={tchange}
.csparam p_upos={upos} p_uneg={uneg} p_period={period} p_tstart={tstart} p_wait={wait}
.csparam p_tedge={tstart + 0.25 * period}

.include $ROOT/benches/dsm_fixture.sp

xclksrc clk_src 0 clocktrain td={tstart + 0.25 * period} per={period} amp={vdd}
vmode mode_src 0 {vdd}
vinp inp_src 0 pwl(0 0 {tstart} {vcm + 0.75 * upos} {tchange} {vcm + 0.75 * upos} {tchange + 2n} {vcm + 0.75 * uneg})
vinn inn_src 0 pwl(0 0 {tstart} {vcm - 0.75 * upos} {tchange} {vcm - 0.75 * upos} {tchange + 2n} {vcm - 0.75 * uneg})

.save v(clkd) v(dout) i(vdd) i(vddd)
.save v(clk) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.d)
.tran {period / 400} {tstop} 0 {period / 40} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt v(clkd) v(dout) i(vdd) i(vddd)

* integrator outputs for the model's replay of this run
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
wrdata states.txt v(clk) x1 x2 v(xdut.d)

echo vdd = $&p_vdd > params.txt
echo vddd = $&p_vddd >> params.txt
echo tstop = $&p_tstop >> params.txt
echo t_pos = $&p_tpos >> params.txt
echo t_neg = $&p_tneg >> params.txt
echo u_pos = $&p_upos >> params.txt
echo u_neg = $&p_uneg >> params.txt
echo wait = $&p_wait >> params.txt
echo power_from = $&p_tpos >> params.txt
echo power_to = $&p_tstop >> params.txt
echo period = $&p_period >> params.txt
echo t_edge = $&p_tedge >> params.txt
.endc
.end
