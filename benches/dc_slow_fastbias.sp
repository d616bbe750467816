dc_slow_fastbias: modulator at 250 kHz held at fast-scan bias, +0.25 FS
.param period=4u tstart=5u upos=0.25
.csparam p_from={tstart + 16 * period} p_to={tstart + 32 * period}
.include $ROOT/benches/dsm_fixture.sp
xclksrc clk_src 0 clocktrain td={tstart + 0.25 * period} per={period} amp={vdd}
vmode mode_src 0 {vdd}
vinp inp_src 0 pwl(0 0 {tstart} {vcm + 0.75 * upos})
vinn inn_src 0 pwl(0 0 {tstart} {vcm - 0.75 * upos})
.save i(vdd) i(vddd)
.tran {period / 400} {tstart + 32 * period} 0 {period / 40} uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata fastbias.txt i(vdd) i(vddd)
* power from the last 16 of the 32 clocks
echo fastbias_from = $&p_from >> params.txt
echo fastbias_to = $&p_to >> params.txt
.endc
.end
