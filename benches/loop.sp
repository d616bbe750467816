loop: integrator increments of the whole modulator at +0.25 FS in each mode
.param tstart=5u period=488.28125n fastbias=1
.param vref=1.5 u=0.25
.csparam p_tstart={tstart} p_vdd={vdd} p_vref={vref}
.include $ROOT/benches/dsm_fixture.sp

xclksrc clk_src 0 clocktrain td={tstart + 0.25 * period} per={period} amp={vdd}
vmode mode_src 0 {fastbias * vdd}
vinp inp_src 0 pwl(0 0 {tstart} {vcm + 0.5 * vref * u})
vinn inn_src 0 pwl(0 0 {tstart} {vcm - 0.5 * vref * u})
.save v(clk) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.d)

.control
set num_threads=1
set lead = 8
set clocks = 24
echo vref = $&p_vref > params.txt
echo clocks = $clocks >> params.txt

foreach mode 1 0
  if $mode = 1
    set per = 488.28125e-9
    set name = fast
    set steps = 40
  else
    set per = 4e-6
    set name = slow
    set steps = 160
  end
  alterparam period = $per
  alterparam fastbias = $mode
  reset
  let tstop = p_tstart + ($lead + $clocks + 0.25) * $per
  let tstep = $per / 400
  let tmax = $per / $steps
  tran $&tstep $&tstop 0 $&tmax uic

  * the second tran replaces this plot, so both files are written here
  let x1 = v(xdut.x1p) - v(xdut.x1n)
  let x2 = v(xdut.x2p) - v(xdut.x2n)
  let u = v(inp) - v(inn)
  set wr_singlescale
  set wr_vecnames
  set numdgt=9
  wrdata wave_{$name}.txt v(clk) x1 x2 u v(xdut.d)

  * samples 2 ns before every clock edge from the end of the lead, rising edges ending phase 2
  * and falling edges ending phase 1. The comparator strobes x2 at the start of phase 1 and
  * the latch holds D to the next phase 1, so the row that ends phase 1 of a cycle carries
  * that cycle's v and the x1 that Cs2 holds, and the rows ending phase 2 on either side
  * give the cycle's increments. int1 takes u - v and int2 0.2 x1 - 0.08 v in that phase 2.
  let reached = time[length(time) - 1]
  let half = p_vdd / 2
  echo "time clk x1 x2 u v" > loop_{$name}.txt
  let k = 0
  while k le 2 * $clocks
    let t = p_tstart + ($lead + 0.25 + k / 2) * $per - 2e-9
    if t gt reached
      break
    end
    meas tran clk_at find v(clk) at=$&t > /dev/null
    meas tran x1_at find x1 at=$&t > /dev/null
    meas tran x2_at find x2 at=$&t > /dev/null
    meas tran u_at find u at=$&t > /dev/null
    meas tran d_at find v(xdut.d) at=$&t > /dev/null
    let high = clk_at gt half
    let v_at = 2 * (d_at gt half) - 1
    echo "$&t $&high $&x1_at $&x2_at $&u_at $&v_at" >> loop_{$name}.txt
    let k = k + 1
  end
end
.endc
.end
