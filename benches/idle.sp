godohertyarray idle bench: full code, an lo burst that stops with the pins 20 mV apart
.include $ROOT/benches/lib/fixture.inc
.include $ROOT/benches/lib/lo.inc
.include $ROOT/benches/codes/idle.sp
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=100p

* the burst ends on an i zero crossing at 2 ns; the 20 mV left between the pins starts the
* differential mode, which a symmetric netlist would otherwise never excite
.param alo=0.45 code_skew=0 skew_flip=1 lo_stop=2n lo_rest=0.02

* normal mode
vtest test 0 0
.include $ROOT/benches/codes/mission_clock.sp
xclock tclk 0 mission_clock

* loads: 50 ohm at RFOUT, the tester's 1 pF at TOUT
rload rfout 0 50
ctout tout 0 1p

.control
save v(rfout) v(state)
* trapezoidal at reltol 1e-3, which damps nothing numerically; it read 0.166 mV at ff_cold, where
* gear at reltol 1e-4 read 0.165 mV
option method=trap reltol=1e-3
tran 0.5p 4n 0 0.5p
meas tran rfmax max v(rfout) from=3n to=4n
meas tran rfmin min v(rfout) from=3n to=4n
meas tran rfburst pp v(rfout) from=1.5n to=2n
let rf_swing_mv = 1e3*(rfmax - rfmin)/2
let burst_swing_mv = 1e3*rfburst/2
echo "rf_swing_mv = $&rf_swing_mv"
echo "burst_swing_mv = $&burst_swing_mv"
.endc
.end
