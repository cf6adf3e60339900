* a code step record of make steps: the whole amplifier in normal mode into 50 ohm, with the
* routed code skew in one order for the first half of the states and the other after, its codes
* file giving the states, run_half and run_stop
.include $ROOT/benches/lib/fixture.inc
.include $ROOT/benches/lib/lo.inc
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=100p

.param alo=0.45 code_skew=20p skew_flip={run_half}

vtest test 0 0
.include $ROOT/benches/codes/mission_clock.sp
xclock tclk 0 mission_clock
rload rfout 0 50
ctout tout 0 1p

.control
.include $ROOT/benches/lib/save.inc
* trapezoidal at reltol 1e-3, as in pa
option method=trap reltol=1e-3
tran 1p $&run_stop 0 1p
.include $ROOT/benches/lib/vce.inc
set wr_singlescale
set wr_vecnames
wrdata steps.dat state vce_any
.endc
