startup: whole modulator from a supply ramp, from both wrong common-mode charges and after a brown-out
.param period=488.28125n mode_fast=1 tramp=10u
.param kick_high=1 kick_low=1 bo_time=1 guard_start=0

.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp
.include $ROOT/spice/dsm.sp
.include $ROOT/benches/clocktrain.sp

* klu, as in the other whole-modulator decks (dsm_fixture.sp)
.option klu

* supply ramp, brown-out to 1 V for 1 us at bo_time
vdd vdd 0 pwl(0 0 {tramp} {vdd} {bo_time} {vdd} {bo_time + 1u} 1 {bo_time + 2u} 1 {bo_time + 3u} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})

* board references follow the supply
bvcm vcm_src 0 v = v(vdd) * {vcm / vdd}
rvcm vcm_src vcm 100
brefp refp_src 0 v = v(vdd) * {(vcm + 0.75) / vdd}
rrefp refp_src refp 100
brefn refn_src 0 v = v(vdd) * {(vcm - 0.75) / vdd}
rrefn refn_src refn 100
rinp vcm_src inp 1k
rinn vcm_src inn 1k

* bias sink with about 0.1 V of compliance, as the transistor that draws it
bibias ibias 0 i = 1u * tanh(v(ibias) / 0.05)
rbias ibias 0 1g

* breakpoints every 12.2 ns through the ramp and the brown-out of the slow-scan pass, which hold its
* steps there to the fast-scan limit, since with 25 ns steps the ss_cold ramp stopped at vdd = 0.90 v,
* where the comparator's output latch leaves its balance (design failures, start-up ramp through the
* output latch); the fast-scan pass moves them past its end with guard_start
vguardramp guardramp 0 pulse(0 1 {guard_start} 12.2n 12.2n 1p 24.4n {ceil((tramp + 0.5u) / 24.4n)})
rguardramp guardramp 0 1meg
vguardbo guardbo 0 pulse(0 1 {bo_time + guard_start} 12.2n 12.2n 1p 24.4n {ceil(3.5u / 24.4n)})
rguardbo guardbo 0 1meg

xclksrc clk_src 0 clocktrain td={tramp} per={period} amp={vdd}
rclk clk_src clk 1k
vmode mode_src 0 {mode_fast * vdd}
rmode mode_src mode 1k

xdut vdd 0 vddd inp inn vcm refp refn ibias clk mode dout clkd dsm
xldout dout 0 cparasitic c=15f
xlclkd clkd 0 cparasitic c=15f

* bench kicks: for 200 ns a 100 ohm conductance forces each cmc 0.5 V above (then below) its settled value, which
* sits at the cmfb reference cmref, and the integrator outputs 0.5 V the other way
vkh kh 0 pulse(0 1 {kick_high} 1n 1n 200n 1)
vkl kl 0 pulse(0 1 {kick_low} 1n 1n 200n 1)
bc1h c1h 0 v = v(xdut.xint1.cmref) + 0.5
bc2h c2h 0 v = v(xdut.xint2.cmref) + 0.5
bc1l c1l 0 v = v(xdut.xint1.cmref) - 0.5
bc2l c2l 0 v = v(xdut.xint2.cmref) - 0.5
boh oh 0 v = v(vcm) - 0.5
bol ol 0 v = v(vcm) + 0.5
bkc1h xdut.xint1.cmc c1h i = v(kh) * (v(xdut.xint1.cmc) - v(c1h)) / 100
bkc2h xdut.xint2.cmc c2h i = v(kh) * (v(xdut.xint2.cmc) - v(c2h)) / 100
bko1ph xdut.x1p oh i = v(kh) * (v(xdut.x1p) - v(oh)) / 100
bko1nh xdut.x1n oh i = v(kh) * (v(xdut.x1n) - v(oh)) / 100
bko2ph xdut.x2p oh i = v(kh) * (v(xdut.x2p) - v(oh)) / 100
bko2nh xdut.x2n oh i = v(kh) * (v(xdut.x2n) - v(oh)) / 100
bkc1l xdut.xint1.cmc c1l i = v(kl) * (v(xdut.xint1.cmc) - v(c1l)) / 100
bkc2l xdut.xint2.cmc c2l i = v(kl) * (v(xdut.xint2.cmc) - v(c2l)) / 100
bko1pl xdut.x1p ol i = v(kl) * (v(xdut.x1p) - v(ol)) / 100
bko1nl xdut.x1n ol i = v(kl) * (v(xdut.x1n) - v(ol)) / 100
bko2pl xdut.x2p ol i = v(kl) * (v(xdut.x2p) - v(ol)) / 100
bko2nl xdut.x2n ol i = v(kl) * (v(xdut.x2n) - v(ol)) / 100

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm)

.control
set num_threads=1

* per mode: ramp, 66 clocks, cmc kicked high, 66, kicked low, 66, brown-out, 66
foreach mode 1 0
  if $mode = 1
    let per = 488.28125e-9
    let guard = 1
  else
    let per = 4e-6
    let guard = 0
  end
  let limit = per / 40
  let kh = 10e-6 + 66.1 * per
  let kl = kh + 66 * per
  let bo = kl + 66 * per
  let recovered = bo + 3e-6
  let tstop = recovered + 66.5 * per
  alterparam period = $&per
  alterparam mode_fast = $mode
  alterparam kick_high = $&kh
  alterparam kick_low = $&kl
  alterparam bo_time = $&bo
  alterparam guard_start = $&guard
  reset
  let tmax = limit
  let tstep = per / 400
  tran $&tstep $&tstop 0 $&tmax uic
  set worst = 0
  set ok_$mode = 1
  let reached = time[length(time) - 1]
  if reached < tstop - per
    set ok_$mode = 0
  end
  let window = 10e-6
  .include $ROOT/benches/startup_window.sp
  let window = kh - 0.1 * per
  .include $ROOT/benches/startup_window.sp
  let window = kl - 0.1 * per
  .include $ROOT/benches/startup_window.sp
  let window = recovered
  .include $ROOT/benches/startup_window.sp
  set cm_err_$mode = "$worst"
end

* a transient that stopped short prints no figure
if $ok_1 = 1
  echo "cm_err_fast_mv = $cm_err_1"
end
if $ok_0 = 1
  echo "cm_err_slow_mv = $cm_err_0"
end
.endc
.end
