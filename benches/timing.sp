timing: 32 clocks of the whole modulator in each mode, cpu time and time points per clock
.param tstart=5u period=488.28125n fastbias=1
.include $ROOT/benches/dsm_fixture.sp

xclksrc clk_src 0 clocktrain td={tstart + 0.25 * period} per={period} amp={vdd}
vmode mode_src 0 {fastbias * vdd}
vinp inp_src 0 pwl(0 0 {tstart} {vcm + 0.75 * 0.25})
vinn inn_src 0 pwl(0 0 {tstart} {vcm - 0.75 * 0.25})
.save v(clkd) v(dout)

.control
set num_threads=1
foreach mode 1 0
  if $mode = 1
    let per = 488.28125e-9
    set name = fast
    let limit = per / 40
  else
    let per = 4e-6
    set name = slow
    let limit = per / 40
  end
  alterparam period = $&per
  alterparam fastbias = $mode
  reset
  let tstop = 5e-6 + 32 * per
  let tstep = per / 400
  let tmax = limit
  tran $&tstep $&tstop 0 $&tmax uic
  rusage trantime > cpu_{$name}.txt
  let points = length(time) / 32
  echo points_per_clock_$name = $&points
end
.endc
.end
