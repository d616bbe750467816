* loop-gain control block shared by the ota1 and ota2 decks
* loop gain from voltage and current injection at one point (middlebrook's double injection):
* t = (tv ti - 1) / (tv + ti + 2)

.control
set num_threads=1
let stage = probe_stage
set st = "$&stage"
let worst_gain_1 = 1e9
let worst_gain_0 = 1e9
let worst_pm_1 = 1e9
let worst_pm_0 = 1e9
let worst_cmpm_1 = 1e9
let worst_cmpm_0 = 1e9
let worst_gbw_1 = 1e18
let worst_gbw_0 = 1e18
set bad_op = 0
set keep = const

foreach mode 1 0
  foreach hold 1 0
    .include $ROOT/benches/settle.sp
    if $bad_op = 1
      break
    end

    * differential loop
    alter @vpr{$st}p[acmag] = 1
    alter @vpr{$st}n[acmag] = 1
    alter @ipr{$st}p[acmag] = 0
    alter @ipr{$st}n[acmag] = 0
    alter @vpr{$st}n[acphase] = 180
    alter @ipr{$st}n[acphase] = 180
    ac dec 20 1 1g
    set vrun = $curplot
    alter @vpr{$st}p[acmag] = 0
    alter @vpr{$st}n[acmag] = 0
    alter @ipr{$st}p[acmag] = 1
    alter @ipr{$st}n[acmag] = 1
    ac dec 20 1 1g
    let tv = -({$vrun}.v(o{$st}p) - {$vrun}.v(o{$st}n)) / ({$vrun}.v(x{$st}p) - {$vrun}.v(x{$st}n))
    let ix = (i(vpr{$st}n) - i(vpr{$st}p)) / 2
    let ti = (1 - ix) / ix
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_mag = abs(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac f_loop when loop_mag=1 fall=1
    meas ac phase_loop find loop_phase when loop_mag=1 fall=1
    let amp = ({$vrun}.v(o{$st}p) - {$vrun}.v(o{$st}n)) / ({$vrun}.v(s{$st}n) - {$vrun}.v(s{$st}p))
    let amp_mag = abs(amp)
    meas ac gbw when amp_mag=1 fall=1
    let gain_db = 20 * log10(amp_mag[0])
    let pm = 180 + phase_loop

    * common-mode loop
    alter @ipr{$st}p[acmag] = 0
    alter @ipr{$st}n[acmag] = 0
    alter @vpr{$st}p[acmag] = 1
    alter @vpr{$st}n[acmag] = 1
    alter @vpr{$st}n[acphase] = 0
    alter @ipr{$st}n[acphase] = 0
    ac dec 20 1 1g
    set vrun = $curplot
    alter @vpr{$st}p[acmag] = 0
    alter @vpr{$st}n[acmag] = 0
    alter @ipr{$st}p[acmag] = 1
    alter @ipr{$st}n[acmag] = 1
    ac dec 20 1 1g
    let tv = -({$vrun}.v(o{$st}p) + {$vrun}.v(o{$st}n)) / ({$vrun}.v(x{$st}p) + {$vrun}.v(x{$st}n))
    let ix = -(i(vpr{$st}p) + i(vpr{$st}n)) / 2
    let ti = (1 - ix) / ix
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_mag = abs(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac f_cm when loop_mag=1 fall=1
    meas ac phase_cm find loop_phase when loop_mag=1 fall=1
    let cmpm = 180 + phase_cm
    alter @ipr{$st}p[acmag] = 0
    alter @ipr{$st}n[acmag] = 0
    alter @vpr{$st}n[acphase] = 180
    alter @ipr{$st}n[acphase] = 180

    echo "mode $mode hold $hold: gain $&gain_db dB, gbw $&gbw Hz, loop $&f_loop Hz at $&pm deg, cm loop $&f_cm Hz at $&cmpm deg"
    set g = "$&gain_db"
    set p = "$&pm"
    set c = "$&cmpm"
    set b = "$&gbw"
    setplot const
    if $g < worst_gain_$mode
      let worst_gain_$mode = $g
    end
    if $p < worst_pm_$mode
      let worst_pm_$mode = $p
    end
    if $c < worst_cmpm_$mode
      let worst_cmpm_$mode = $c
    end
    if $b < worst_gbw_$mode
      let worst_gbw_$mode = $b
    end
  end
  if $bad_op = 1
    break
  end
end

setplot const
if $bad_op = 0
  echo "gain_fast_db = $&worst_gain_1"
  echo "gain_slow_db = $&worst_gain_0"
  echo "pm_fast_deg = $&worst_pm_1"
  echo "pm_slow_deg = $&worst_pm_0"
  echo "cmpm_fast_deg = $&worst_cmpm_1"
  echo "cmpm_slow_deg = $&worst_cmpm_0"
  let gbw_fast_mhz = worst_gbw_1 / 1e6
  let gbw_slow_mhz = worst_gbw_0 / 1e6
  echo "gbw_fast_mhz = $&gbw_fast_mhz"
  echo "gbw_slow_mhz = $&gbw_slow_mhz"
else
  echo "operating point common mode more than 5 mV from the settled transient: no figures"
end
.endc
