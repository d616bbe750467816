startup: whole modulator from a supply ramp, from both wrong common-mode charges and after a brown-out
.param period=488.28125n mode_fast=1
.param v0=0 ramp=10u bo_time=1 bo_level=1
.param cmc1_ic=0 cmc2_ic=0 out_ic=0
.csparam vcm_value={vcm} vdd_value={vdd}

.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp
.include $ROOT/spice/dsm.sp

* supply ramp, brown-out at bo_time
vdd vdd 0 pwl(0 {v0} {ramp} {vdd} {bo_time} {vdd} {bo_time + 1u} {bo_level} {bo_time + 2u} {bo_level} {bo_time + 3u} {vdd})
vddd vddd 0 pwl(0 {v0 * vddd / vdd} {ramp} {vddd})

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
bibias ibias 0 i = 1u * min(1, max(0, v(ibias) / 0.1))
rbias ibias 0 1g

vclk clk_src 0 pulse(0 {vdd} {ramp} 2n 2n {0.5 * period - 2n} {period})
rclk clk_src clk 1k
vmode mode_src 0 {mode_fast * vdd}
rmode mode_src mode 1k

xdut vdd 0 vddd inp inn vcm refp refn ibias clk mode dout clkd dsm
xldout dout 0 cparasitic c=15f
xlclkd clkd 0 cparasitic c=15f

* wrong charges on both common-mode loops, outputs offset the other way
.ic v(xdut.xint1.cmc)={cmc1_ic} v(xdut.xint2.cmc)={cmc2_ic}
.ic v(xdut.x1p)={out_ic} v(xdut.x1n)={out_ic} v(xdut.x2p)={out_ic} v(xdut.x2n)={out_ic}

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.cmc) v(xdut.xint2.cmc) v(vcm)

.control
set num_threads=1
set vcm0 = "$&vcm_value"
set vdd0 = "$&vdd_value"

foreach mode 1 0
  if $mode = 1
    let per = 488.28125e-9
  else
    let per = 4e-6
  end
  set per = "$&per"
  alterparam period = $per
  alterparam mode_fast = $mode
  set worst = 0

  * ramp from zero, 72 clocks, a brown-out to 1 V for 1 us, 72 clocks
  let bo = 10e-6 + 72.25 * per
  let tstop = bo + 3e-6 + 73 * per
  alterparam v0 = 0
  alterparam ramp = 10e-6
  alterparam bo_time = $&bo
  alterparam cmc1_ic = 0
  alterparam cmc2_ic = 0
  alterparam out_ic = 0
  reset
  let tmax = per / 40
  let tstep = per / 400
  tran $&tstep $&tstop 0 $&tmax uic
  let window = 10e-6
  .include $ROOT/benches/startup_window.sp
  let tsettled = 10e-6 + 72 * per
  meas tran cmc1_settled find v(xdut.xint1.cmc) at=$&tsettled
  meas tran cmc2_settled find v(xdut.xint2.cmc) at=$&tsettled
  set cmc1s = "$&cmc1_settled"
  set cmc2s = "$&cmc2_settled"
  let window = bo + 3e-6
  .include $ROOT/benches/startup_window.sp

  * full supply from the start, common-mode charge 0.5 V above then below
  foreach sign 1 -1
    let cmc1_start = $cmc1s + 0.5 * $sign
    let cmc2_start = $cmc2s + 0.5 * $sign
    let out_start = $vcm0 - 0.5 * $sign
    alterparam v0 = $vdd0
    alterparam cmc1_ic = $&cmc1_start
    alterparam cmc2_ic = $&cmc2_start
    alterparam out_ic = $&out_start
    alterparam ramp = 1e-9
    alterparam bo_time = 1
    reset
    let tstop = 73 * per
    tran $&tstep $&tstop 0 $&tmax
    let window = 0
    .include $ROOT/benches/startup_window.sp
  end
  set cm_err_$mode = "$worst"
end

echo "cm_err_fast_mv = $cm_err_1"
echo "cm_err_slow_mv = $cm_err_0"
.endc
.end
