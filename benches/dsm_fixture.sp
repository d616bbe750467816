* bench sources around dsm, shared by the whole-modulator decks
* the deck drives clk_src, mode_src, inp_src and inn_src
* the charge-set nodes have no operating point, so every run powers up from zero (tran uic)

* klu in place of sparse solves these decks with the same time points and iterations in less cpu
* (timing record); the held-network decks keep sparse, where klu found a false operating point
.option klu

.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp
.include $ROOT/spice/dsm.sp
.include $ROOT/benches/clocktrain.sp

* supplies at full value from the start, with the comparator's sr latch set to d = 0
* runs that ramped the supply stopped now and then near vdd = 0.55 to 0.8 v, where the latches resolve
* from a balanced state in weak inversion; the start-up bench keeps the ramp
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
.ic v(xdut.d)=0 v(xdut.db)={vdd}

* references and common mode through 100 ohm, following the supply
bvcm vcm_src 0 v = v(vdd) * {vcm / vdd}
rvcm vcm_src vcm 100
brefp refp_src 0 v = v(vdd) * {(vcm + 0.75) / vdd}
rrefp refp_src refp 100
brefn refn_src 0 v = v(vdd) * {(vcm - 0.75) / vdd}
rrefn refn_src refn 100

* bias current: 1 uA drawn from the chip's diode by a smooth sink with about 0.1 V of compliance,
* with 1 Gohm of leakage
bibias ibias 0 i = 1u * tanh(v(ibias) / 0.05)
rbias ibias 0 1g

* clock and mode pad drivers
rclk clk_src clk 1k
rmode mode_src mode 1k

* input through 1 kohm per side
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdd 0 vddd inp inn vcm refp refn ibias clk mode dout clkd dsm

* decimator input and clock pins with their wire
xldout dout 0 cparasitic c=15f
xlclkd clkd 0 cparasitic c=15f
