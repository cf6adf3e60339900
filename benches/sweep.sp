godohertyarray sweep bench: the Doherty code table at 17 amplitudes
.include $ROOT/benches/lib/fixture.inc
.include $ROOT/benches/lib/lo.inc
.include $ROOT/benches/codes/sweep.sp
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=100p

* code_skew is the routed skew between the ways' enables, in one order throughout
.param alo=0.45 code_skew=20p skew_flip=1

* normal mode
vtest test 0 0
.include $ROOT/benches/codes/mission_clock.sp
xclock tclk 0 mission_clock

* loads: 50 ohm at RFOUT, the tester's 1 pF at TOUT
rload rfout 0 50
ctout tout 0 1p

.control
save v(rfout) v(state) v(vcc) v(vdd) i(vvcc) i(vvdd)
* trapezoidal at reltol 1e-3, as in pa
option method=trap reltol=1e-3
tran 1p $&run_stop 0 1p

let rf = v(rfout)
let pcc = -v(vcc)*i(vvcc)
let pdd = -v(vdd)*i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat state rf pcc pdd
.endc
.end
