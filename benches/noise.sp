noise: first integrator held in phase 2, input-referred in-band noise, estimate from .noise plus kT/C
.param probe_stage=1
.csparam probe_stage={probe_stage} vdd_value={vdd}
.include $ROOT/benches/ota_fixture.sp

* one cs1 unit alone, to read cs1 at the corner
xcunit cunit 0 cap_cmim w=12.86u l=12.86u
vcunit cunit 0 dc 0 ac 0
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1k

.control
set num_threads=1
set bad_op = 0
set bad_referral = 0
let boltzmann = 1.380649e-23

foreach mode 1 0
  set hold = 0
  .include $ROOT/benches/settle.sp
  if $bad_op = 1
    break
  end
  set tk = "$&v(kelvin)"
  if $mode = 1
    let band = 4000
    let osr = 256
    let fwhite = 1e6
  else
    let band = 500
    let osr = 250
    let fwhite = 100e3
  end
  set band = "$&band"
  set osr = "$&osr"
  set fwhite = "$&fwhite"

  * closed-loop gain from the ota input, cs1 and the loop bandwidth
  alter @vtest[acmag] = 1
  alter @vcunit[acmag] = 1
  ac dec 20 1 1g
  let closed = abs(v(o1p) - v(o1n))
  let corner_level = closed[0] / sqrt(2)
  meas ac f_closed when closed=$&corner_level fall=1
  meas ac cunit_current find i(vcunit) at=1e3
  let cs1 = 4 * abs(imag(cunit_current)) / (2 * pi * 1e3)
  let beta = 1 / closed[0]
  set fcl = "$&f_closed"
  set cs1 = "$&cs1"
  set beta = "$&beta"
  alter @vtest[acmag] = 0
  alter @vcunit[acmag] = 0

  * ota noise referred to its input through the test source
  noise v(o1p,o1n) vtest dec 20 1 $band
  setplot noise2
  set ota_in = "$&inoise_total"
  noise v(o1p,o1n) vtest lin 1 $fwhite $fwhite
  setplot noise1
  set white = "$&inoise_spectrum[0]"

  * referral check: a known 1 Mohm at the ota input must add exactly 4kTR
  noise v(o1p,o1n) vtest lin 1 $band $band
  setplot noise1
  set base = "$&inoise_spectrum[0]"
  alter rknown = 1e6
  op
  noise v(o1p,o1n) vtest lin 1 $band $band
  setplot noise1
  let added = inoise_spectrum[0]^2 - $base^2
  let expected = 4 * boltzmann * $tk * 1e6
  let referral = added / expected
  echo "mode $mode: referral of a known 1 Mohm at the ota input $&referral (1 expected)"
  if abs(referral - 1) > 0.05
    set bad_referral = 1
  end
  alter rknown = 1

  * root sum of the three terms
  let ota_term = $ota_in^2
  let ktc_term = 4 * boltzmann * $tk / ($cs1 * $osr)
  let sampled_term = $white^2 * (pi / 2) * $fcl / $osr
  let total_uv = 1e6 * sqrt(ota_term + ktc_term + sampled_term)
  let ota_uv = 1e6 * sqrt(ota_term)
  let ktc_uv = 1e6 * sqrt(ktc_term)
  let sampled_uv = 1e6 * sqrt(sampled_term)
  echo "mode $mode: ota $&ota_uv uV, kT/C $&ktc_uv uV, sampled thermal $&sampled_uv uV, beta $beta, closed-loop bandwidth $fcl Hz, cs1 $cs1 F"
  set total_$mode = "$&total_uv"
  set ota_$mode = "$&ota_uv"
end

if $bad_op = 0
  if $bad_referral = 0
    echo "fast_uvrms = $total_1"
    echo "slow_uvrms = $total_0"
    echo "ota_fast_uvrms = $ota_1"
    echo "ota_slow_uvrms = $ota_0"
  else
    echo "referral check failed: no figures"
  end
else
  echo "operating point common mode more than 5 mV from the settled transient: no figures"
end
.endc
.end
