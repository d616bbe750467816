* control lines shared by the ac and noise decks: settle the modulator from zero with the clock
* running, rest in the phase under test, then close the dc holds at the settled differences
* expects the variables mode and hold; runs the operating point and sets bad_op when its
* common modes lie more than 5 mV from the settled transient

if $mode = 1
  let per = 488.28125e-9
else
  let per = 4e-6
end
alterparam period = $&per
alterparam mode_fast = $mode
alterparam hold_high = $hold
alterparam rhold = 1e15
alterparam lhold = 1e-9
foreach name h1p h1n hc1 h2p h2n hc2
  alterparam $name = 0
end
reset

let tend = 5e-6 + 32 * per
let tstep = per / 400
let tmax = per / 40
tran $&tstep $&tend 0 $&tmax uic
let tread = tend - per / 8
meas tran set1p find v(s1p) at=$&tread
meas tran set1n find v(s1n) at=$&tread
meas tran setc1 find v(cmc1) at=$&tread
meas tran set2p find v(s2p) at=$&tread
meas tran set2n find v(s2n) at=$&tread
meas tran setc2 find v(cmc2) at=$&tread
meas tran setx1p find v(x1p) at=$&tread
meas tran setx1n find v(x1n) at=$&tread
meas tran setx2p find v(x2p) at=$&tread
meas tran setx2n find v(x2n) at=$&tread
let cm1_tran = (setx1p + setx1n) / 2
let cm2_tran = (setx2p + setx2n) / 2
echo "mode $mode hold $hold: settled outputs $&setx1p $&setx1n $&setx2p $&setx2n, cmc $&setc1 $&setc2"
set cm1t = "$&cm1_tran"
set cm2t = "$&cm2_tran"

* close the holds, with every settled voltage as a nodeset
let d1p = set1p - setx1p
let d1n = set1n - setx1n
let dc1 = setc1 - cm1_tran
let d2p = set2p - setx2p
let d2n = set2n - setx2n
let dc2 = setc2 - cm2_tran
alterparam h1p = $&d1p
alterparam h1n = $&d1n
alterparam hc1 = $&dc1
alterparam h2p = $&d2p
alterparam h2n = $&d2n
alterparam hc2 = $&dc2
alterparam rhold = 1
alterparam lhold = 1e12
foreach node x1p x1n x2p x2n s1p s1n s2p s2n cmc1 cmc2
  meas tran settled find v($node) at=$&tread
  alterparam ns_$node = $&settled
end
foreach ota xota1 xota2
  foreach node xp xn gp gn tail
    meas tran settled find v({$ota}.{$node}) at=$&tread
    alterparam ns_{$ota}_{$node} = $&settled
  end
end
reset

* operating point held at the settled charges
* a failed op leaves the transient plot current, with vectors longer than one point
op
let op_points = length(v(x1p))
let cm1_error = vecmax(abs((v(x1p) + v(x1n)) / 2 - $cm1t))
let cm2_error = vecmax(abs((v(x2p) + v(x2n)) / 2 - $cm2t))
if op_points > 1
  set bad_op = 1
end
echo "mode $mode hold $hold: op common-mode errors $&cm1_error $&cm2_error V"
if cm1_error > 5e-3
  set bad_op = 1
end
if cm2_error > 5e-3
  set bad_op = 1
end
