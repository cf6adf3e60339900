* a history record: the whole amplifier in normal mode into 50 ohm, its enables from the kit's
* gates, whose inputs move with the codes file's edges
.include circuit/array_main.sp
.include circuit/array_peak.sp
.include circuit/combiner.sp
.include circuit/godohertyarray.sp
.include $ROOT/benches/lib/lo.inc
.param alo=0.45

* supplies
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd12}

* reference current with its source resistance
iiref vdd iref 100u
riref vdd iref 200k

* the sequencer's outputs in mission mode, each enable from the kit's gate with CODE on one input;
* the termination is off and no detector is selected
.subckt history_dut loip loin loqp loqn
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7 code4_8 code4_9
+ iref tout rfout vcc vdd vss
xgate1_0 w1_0 vss vss code1_0 vdd vss sg13g2_a21o_2
xgate1_1 w1_1 vss vss code1_1 vdd vss sg13g2_a21o_2
xgate1_2 w1_2 vss vss code1_2 vdd vss sg13g2_a21o_2
xgate1_3 w1_3 vss vss code1_3 vdd vss sg13g2_a21o_2
xgate1_4 w1_4 vss vss code1_4 vdd vss sg13g2_a21o_2
xgate1_5 w1_5 vss vss code1_5 vdd vss sg13g2_a21o_2
xgate1_6 w1_6 vss vss code1_6 vdd vss sg13g2_a21o_2
xgate1_7 w1_7 vss vss code1_7 vdd vss sg13g2_a21o_2
xgate1_8 w1_8 vss vss code1_8 vdd vss sg13g2_a21o_2
xgate1_9 w1_9 vss vss code1_9 vdd vss sg13g2_a21o_2
xgate2_0 w2_0 vss vss code2_0 vdd vss sg13g2_a21o_2
xgate2_1 w2_1 vss vss code2_1 vdd vss sg13g2_a21o_2
xgate2_2 w2_2 vss vss code2_2 vdd vss sg13g2_a21o_2
xgate2_3 w2_3 vss vss code2_3 vdd vss sg13g2_a21o_2
xgate2_4 w2_4 vss vss code2_4 vdd vss sg13g2_a21o_2
xgate2_5 w2_5 vss vss code2_5 vdd vss sg13g2_a21o_2
xgate2_6 w2_6 vss vss code2_6 vdd vss sg13g2_a21o_2
xgate2_7 w2_7 vss vss code2_7 vdd vss sg13g2_a21o_2
xgate2_8 w2_8 vss vss code2_8 vdd vss sg13g2_a21o_2
xgate2_9 w2_9 vss vss code2_9 vdd vss sg13g2_a21o_2
xgate3_0 w3_0 vss vss code3_0 vdd vss sg13g2_a21o_2
xgate3_1 w3_1 vss vss code3_1 vdd vss sg13g2_a21o_2
xgate3_2 w3_2 vss vss code3_2 vdd vss sg13g2_a21o_2
xgate3_3 w3_3 vss vss code3_3 vdd vss sg13g2_a21o_2
xgate3_4 w3_4 vss vss code3_4 vdd vss sg13g2_a21o_2
xgate3_5 w3_5 vss vss code3_5 vdd vss sg13g2_a21o_2
xgate3_6 w3_6 vss vss code3_6 vdd vss sg13g2_a21o_2
xgate3_7 w3_7 vss vss code3_7 vdd vss sg13g2_a21o_2
xgate3_8 w3_8 vss vss code3_8 vdd vss sg13g2_a21o_2
xgate3_9 w3_9 vss vss code3_9 vdd vss sg13g2_a21o_2
xgate4_0 w4_0 vss vss code4_0 vdd vss sg13g2_a21o_2
xgate4_1 w4_1 vss vss code4_1 vdd vss sg13g2_a21o_2
xgate4_2 w4_2 vss vss code4_2 vdd vss sg13g2_a21o_2
xgate4_3 w4_3 vss vss code4_3 vdd vss sg13g2_a21o_2
xgate4_4 w4_4 vss vss code4_4 vdd vss sg13g2_a21o_2
xgate4_5 w4_5 vss vss code4_5 vdd vss sg13g2_a21o_2
xgate4_6 w4_6 vss vss code4_6 vdd vss sg13g2_a21o_2
xgate4_7 w4_7 vss vss code4_7 vdd vss sg13g2_a21o_2
xgate4_8 w4_8 vss vss code4_8 vdd vss sg13g2_a21o_2
xgate4_9 w4_9 vss vss code4_9 vdd vss sg13g2_a21o_2
vterm term vss 0
vsel sel vss 0
xcore loip loin loqp loqn
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9
+ w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w2_8 w2_9
+ w3_0 w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 w3_8 w3_9
+ w4_0 w4_1 w4_2 w4_3 w4_4 w4_5 w4_6 w4_7 w4_8 w4_9
+ sel sel sel sel term iref tout rfout vcc vdd vss godohertyarray_core
.ends history_dut

xcodes
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7 code4_8 code4_9
+ state 0 bench_codes

xdut loip loin loqp loqn
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7 code4_8 code4_9
+ iref tout rfout vcc vdd 0 history_dut

* loads: 50 ohm at RFOUT, the tester's 20 pF at TOUT
rload rfout 0 50
ctout tout 0 20p

.control
.include $ROOT/benches/lib/save.inc
* trapezoidal at reltol 1e-3 as in pa, at a 0.5 ps bound
option method=trap reltol=1e-3
tran 0.5p $&run_stop 0 0.5p
.include $ROOT/benches/lib/vce.inc

* vce_peak_v holds the start from the operating point with the lo switched on at once, which
* settles within 0.25 ns, so the figures start at 1 ns. the marker moves with the code edges, so a
* state holds the step into it
let settled = vecmax(vce_any * (time gt 1e-9))
echo "vce_steps_v = $&settled"
foreach state 0 1 2 3 4 5 6
  let inside = (abs(v(state) - $state) lt 0.5) * (time gt 1e-9)
  let peak = vecmax(vce_any * inside)
  echo "vce_state{$state}_v = $&peak"
end
.endc
