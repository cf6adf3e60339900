godohertyarray pa bench: zero, three back-off codes and full code, then back to zero
.include $ROOT/benches/lib/fixture.inc
.include $ROOT/benches/lib/lo.inc
.include $ROOT/benches/codes/pa.sp
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=100p

* code_skew is the budget for bit-to-bit skew of the routed sequencer; 0.3 ns lets way 1 run
* alone long enough to reach 2.1 V of Vce
.param alo=0.35 code_skew=50p

* normal mode
vtest test 0 0
vtclk tclk 0 0

* loads: 50 ohm at RFOUT, the tester's 1 pF at TOUT
rload rfout 0 50
ctout tout 0 1p

.control
.include $ROOT/benches/lib/save.inc
save v(xdut.xcore.b1p) v(xdut.xcore.b1n)
tran 0.5p 5.87n 0 0.5p
.include $ROOT/benches/lib/vce.inc

let rf = v(rfout)
let pcc = -v(vcc)*i(vvcc)
let pdd = -v(vdd)*i(vvdd)
let vbase = v(xdut.xcore.vbase)
let base1 = v(xdut.xcore.b1p) - v(xdut.xcore.b1n)
set wr_singlescale
set wr_vecnames
wrdata pa.dat state rf pcc pdd vbase base1
.endc
.end
