* worst output common-mode error of both integrators at the end of each phase,
* from 64 to 66 clocks after the time in the vector window; raises the variable worst (mV)

let clock = 64
while clock < 66
  let t1 = window + (clock + 0.45) * per
  let t2 = window + (clock + 0.95) * per
  meas tran a1 find v(xdut.x1p) at=$&t1
  meas tran b1 find v(xdut.x1n) at=$&t1
  meas tran c1 find v(xdut.x2p) at=$&t1
  meas tran d1 find v(xdut.x2n) at=$&t1
  meas tran r1 find v(vcm) at=$&t1
  meas tran a2 find v(xdut.x1p) at=$&t2
  meas tran b2 find v(xdut.x1n) at=$&t2
  meas tran c2 find v(xdut.x2p) at=$&t2
  meas tran d2 find v(xdut.x2n) at=$&t2
  meas tran r2 find v(vcm) at=$&t2
  let e = vector(4)
  let e[0] = 1000 * abs((a1 + b1) / 2 - r1)
  let e[1] = 1000 * abs((c1 + d1) / 2 - r1)
  let e[2] = 1000 * abs((a2 + b2) / 2 - r2)
  let e[3] = 1000 * abs((c2 + d2) / 2 - r2)
  let emax = vecmax(e)
  if emax > $worst
    set worst = "$&emax"
  end
  let clock = clock + 1
end
