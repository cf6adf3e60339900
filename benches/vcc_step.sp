godohertyarray vcc_step bench: each way raised in turn to code 8 and held, VCC current step of each
.include $ROOT/benches/lib/fixture.inc
.include $ROOT/benches/lib/lo.inc
.include $ROOT/benches/codes/vcc_step.sp
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=100p

.param alo=0.45 code_skew=20p skew_flip=1

* normal mode into 50 ohm
vtest test 0 0
.include $ROOT/benches/codes/mission_clock.sp
xclock tclk 0 mission_clock
rload rfout 0 50
ctout tout 0 1p

.control
save v(state) i(vvcc)
* trapezoidal at reltol 1e-3, as in pa
option method=trap reltol=1e-3
tran 1p $&run_stop 0 1p
let icc = -i(vvcc)
set wr_singlescale
set wr_vecnames
wrdata vcc_step.dat state icc
.endc
.end
