blocks_cmp: comparator strobed by phase 1, its input differential ramped up and back down
* the script puts fast, period, low, high and clocks in front of this text for each ramp
.param half={period / 2}
.param turn={clocks * period}
.csparam period={period}
.csparam turn={turn}

* supply and common mode
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* input differential from low to high over the clocks and back, about vcm, through 1 kohm a side
vinp inp_bench 0 pwl(0 {vcm + low / 2} {turn} {vcm + high / 2} {2 * turn} {vcm + low / 2})
vinn inn_bench 0 pwl(0 {vcm - low / 2} {turn} {vcm - high / 2} {2 * turn} {vcm - low / 2})
rinp inp_bench x2p 1k
rinn inn_bench x2n 1k

* phase 1 with 2 ns edges from the modulator benches' clock source, low at the start so that the
* comparator starts in its reset state
.include $ROOT/benches/clocktrain.sp
xp1 p1_bench 0 clocktrain td={half} per={period} amp={vdd}
rp1 p1_bench p1 1k

* the comparator loaded by the dac select and the output buffer, with phase 2 and the clock held low
* since no dac switches here; its sr latch starts at d = 0 as in the modulator benches
xcmp vdd 0 x2p x2n p1 d db comparator
vddd vddd 0 {vddd}
rp2 0 p2 1k
rclk 0 clk 1k
xsel vdd 0 d db p2 selp selpb seln selnb dacsel
xout vdd vddd 0 d clk dout clkd outbuf
xwd d 0 cparasitic c=5f
xwdb db 0 cparasitic c=5f
.ic v(d)=0 v(db)={vdd}

* wire loads of the modulator's top level
xwx2p x2p 0 cparasitic c=5f
xwx2n x2n 0 cparasitic c=5f
xwp1 p1 0 cparasitic c=40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tend = 2 * turn + period / 2
let tstep = period / 1000
let tmax = period / 20
save v(p1) v(d) v(inp_bench) v(inn_bench)
tran $&tstep $&tend 0 $&tmax
let tlast = vecmax(time)
echo "measured tran_end $&tlast"
let vd = v(inp_bench) - v(inn_bench)
wrdata cmp_ramp.txt v(p1) v(d) vd
.endc
.end
