godohertyarray lo_zero bench: code held at zero, LO leakage at RFOUT and the phase of each way's base tank
.include $ROOT/benches/lib/fixture.inc
.include $ROOT/benches/lib/lo.inc
.include $ROOT/benches/codes/lo_zero.sp
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=100p

.param alo=0.45 code_skew=0 skew_flip=1

* normal mode
vtest test 0 0
.include $ROOT/benches/codes/mission_clock.sp
xclock tclk 0 mission_clock

* loads: 50 ohm at RFOUT, the tester's 1 pF at TOUT
rload rfout 0 50
ctout tout 0 1p

.control
save v(rfout)
foreach way 1 2 3 4
  save v(xdut.xcore.b{$way}p) v(xdut.xcore.b{$way}n) v(xdut.xcore.c{$way}p) v(xdut.xcore.c{$way}n)
end
tran 1p $&run_stop 0 1p

let rf = v(rfout)
foreach way 1 2 3 4
  let base{$way} = v(xdut.xcore.b{$way}p) - v(xdut.xcore.b{$way}n)
  let primary{$way} = v(xdut.xcore.c{$way}p) - v(xdut.xcore.c{$way}n)
end
set wr_singlescale
set wr_vecnames
wrdata lo_zero.dat rf base1 base2 base3 base4 primary1 primary2 primary3 primary4
.endc
.end
