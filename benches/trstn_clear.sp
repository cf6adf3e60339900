godohertyarray trstn_clear bench: TRSTN clears a full test row with TCLK stopped, the enables falling at the delay-chain clear's routed arrival times, rfout open at its pad
.include circuit/array_main.sp
.include circuit/array_peak.sp
.include circuit/combiner.sp
.include circuit/godohertyarray.sp
.include $ROOT/benches/lib/lo.inc

* stimulus corners sit midway between lo edges, on a grid of quarter lo periods offset by an eighth
.param alo=0.45 cpad=30f mode=1
.param quarter={0.25/f0} clear_at={141.5*quarter} ramp={5*quarter}

* routed arrival of each enable's fall after the earliest, from the fast corner of seq_flow's
* clear_max paths (10.5 ps at most), rounded to quarter lo periods (8.5 ps)
.param r1_0=1 r1_1=1 r1_2=1 r1_3=1 r1_4=1 r1_5=1 r1_6=1 r1_7=1 r1_8=1 r1_9=0
.param r2_0=1 r2_1=1 r2_2=1 r2_3=1 r2_4=1 r2_5=1 r2_6=1 r2_7=1 r2_8=1 r2_9=1
.param r3_0=0 r3_1=1 r3_2=1 r3_3=1 r3_4=1 r3_5=1 r3_6=1 r3_7=1 r3_8=1 r3_9=1
.param r4_0=1 r4_1=1 r4_2=1 r4_3=0 r4_4=0 r4_5=0 r4_6=0 r4_7=0 r4_8=0 r4_9=0
.param r_last=1

* cases, each from its own operating point with the full row on
*   mode 1  routed arrivals
*   mode 2  routed arrivals reversed, last first
*   mode 3  every bit of a way together, ways 3 and 4 ahead of ways 1 and 2 by 18 quarters (0.153 ns)
*   mode 4  the same by 106 quarters (0.898 ns)
.func fall_main(late) {clear_at + quarter*(mode == 1 ? late : mode == 2 ? r_last - late : mode == 3 ? 18 : 106)}
.func fall_peak(late) {clear_at + quarter*(mode == 1 ? late : mode == 2 ? r_last - late : 0)}

* supplies
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd12}

* reference current with its source resistance
iiref vdd iref 100u
riref vdd iref 200k

* the sequencer's outputs as the clear leaves them: each enable from the kit's gate, whose row
* input falls with the register's reset; CODE is held off by the flag, and the termination stays on
.subckt clear_dut loip loin loqp loqn iref tout rfout vcc vdd vss
vrow1_0 row1_0 vss pwl(0 {vdd12} {fall_main(r1_0)} {vdd12} {fall_main(r1_0) + ramp} 0)
xgate1_0 w1_0 vss vss row1_0 vdd vss sg13g2_a21o_2
vrow1_1 row1_1 vss pwl(0 {vdd12} {fall_main(r1_1)} {vdd12} {fall_main(r1_1) + ramp} 0)
xgate1_1 w1_1 vss vss row1_1 vdd vss sg13g2_a21o_2
vrow1_2 row1_2 vss pwl(0 {vdd12} {fall_main(r1_2)} {vdd12} {fall_main(r1_2) + ramp} 0)
xgate1_2 w1_2 vss vss row1_2 vdd vss sg13g2_a21o_2
vrow1_3 row1_3 vss pwl(0 {vdd12} {fall_main(r1_3)} {vdd12} {fall_main(r1_3) + ramp} 0)
xgate1_3 w1_3 vss vss row1_3 vdd vss sg13g2_a21o_2
vrow1_4 row1_4 vss pwl(0 {vdd12} {fall_main(r1_4)} {vdd12} {fall_main(r1_4) + ramp} 0)
xgate1_4 w1_4 vss vss row1_4 vdd vss sg13g2_a21o_2
vrow1_5 row1_5 vss pwl(0 {vdd12} {fall_main(r1_5)} {vdd12} {fall_main(r1_5) + ramp} 0)
xgate1_5 w1_5 vss vss row1_5 vdd vss sg13g2_a21o_2
vrow1_6 row1_6 vss pwl(0 {vdd12} {fall_main(r1_6)} {vdd12} {fall_main(r1_6) + ramp} 0)
xgate1_6 w1_6 vss vss row1_6 vdd vss sg13g2_a21o_2
vrow1_7 row1_7 vss pwl(0 {vdd12} {fall_main(r1_7)} {vdd12} {fall_main(r1_7) + ramp} 0)
xgate1_7 w1_7 vss vss row1_7 vdd vss sg13g2_a21o_2
vrow1_8 row1_8 vss pwl(0 {vdd12} {fall_main(r1_8)} {vdd12} {fall_main(r1_8) + ramp} 0)
xgate1_8 w1_8 vss vss row1_8 vdd vss sg13g2_a21o_2
vrow1_9 row1_9 vss pwl(0 {vdd12} {fall_main(r1_9)} {vdd12} {fall_main(r1_9) + ramp} 0)
xgate1_9 w1_9 vss vss row1_9 vdd vss sg13g2_a21o_2
vrow2_0 row2_0 vss pwl(0 {vdd12} {fall_main(r2_0)} {vdd12} {fall_main(r2_0) + ramp} 0)
xgate2_0 w2_0 vss vss row2_0 vdd vss sg13g2_a21o_2
vrow2_1 row2_1 vss pwl(0 {vdd12} {fall_main(r2_1)} {vdd12} {fall_main(r2_1) + ramp} 0)
xgate2_1 w2_1 vss vss row2_1 vdd vss sg13g2_a21o_2
vrow2_2 row2_2 vss pwl(0 {vdd12} {fall_main(r2_2)} {vdd12} {fall_main(r2_2) + ramp} 0)
xgate2_2 w2_2 vss vss row2_2 vdd vss sg13g2_a21o_2
vrow2_3 row2_3 vss pwl(0 {vdd12} {fall_main(r2_3)} {vdd12} {fall_main(r2_3) + ramp} 0)
xgate2_3 w2_3 vss vss row2_3 vdd vss sg13g2_a21o_2
vrow2_4 row2_4 vss pwl(0 {vdd12} {fall_main(r2_4)} {vdd12} {fall_main(r2_4) + ramp} 0)
xgate2_4 w2_4 vss vss row2_4 vdd vss sg13g2_a21o_2
vrow2_5 row2_5 vss pwl(0 {vdd12} {fall_main(r2_5)} {vdd12} {fall_main(r2_5) + ramp} 0)
xgate2_5 w2_5 vss vss row2_5 vdd vss sg13g2_a21o_2
vrow2_6 row2_6 vss pwl(0 {vdd12} {fall_main(r2_6)} {vdd12} {fall_main(r2_6) + ramp} 0)
xgate2_6 w2_6 vss vss row2_6 vdd vss sg13g2_a21o_2
vrow2_7 row2_7 vss pwl(0 {vdd12} {fall_main(r2_7)} {vdd12} {fall_main(r2_7) + ramp} 0)
xgate2_7 w2_7 vss vss row2_7 vdd vss sg13g2_a21o_2
vrow2_8 row2_8 vss pwl(0 {vdd12} {fall_main(r2_8)} {vdd12} {fall_main(r2_8) + ramp} 0)
xgate2_8 w2_8 vss vss row2_8 vdd vss sg13g2_a21o_2
vrow2_9 row2_9 vss pwl(0 {vdd12} {fall_main(r2_9)} {vdd12} {fall_main(r2_9) + ramp} 0)
xgate2_9 w2_9 vss vss row2_9 vdd vss sg13g2_a21o_2
vrow3_0 row3_0 vss pwl(0 {vdd12} {fall_peak(r3_0)} {vdd12} {fall_peak(r3_0) + ramp} 0)
xgate3_0 w3_0 vss vss row3_0 vdd vss sg13g2_a21o_2
vrow3_1 row3_1 vss pwl(0 {vdd12} {fall_peak(r3_1)} {vdd12} {fall_peak(r3_1) + ramp} 0)
xgate3_1 w3_1 vss vss row3_1 vdd vss sg13g2_a21o_2
vrow3_2 row3_2 vss pwl(0 {vdd12} {fall_peak(r3_2)} {vdd12} {fall_peak(r3_2) + ramp} 0)
xgate3_2 w3_2 vss vss row3_2 vdd vss sg13g2_a21o_2
vrow3_3 row3_3 vss pwl(0 {vdd12} {fall_peak(r3_3)} {vdd12} {fall_peak(r3_3) + ramp} 0)
xgate3_3 w3_3 vss vss row3_3 vdd vss sg13g2_a21o_2
vrow3_4 row3_4 vss pwl(0 {vdd12} {fall_peak(r3_4)} {vdd12} {fall_peak(r3_4) + ramp} 0)
xgate3_4 w3_4 vss vss row3_4 vdd vss sg13g2_a21o_2
vrow3_5 row3_5 vss pwl(0 {vdd12} {fall_peak(r3_5)} {vdd12} {fall_peak(r3_5) + ramp} 0)
xgate3_5 w3_5 vss vss row3_5 vdd vss sg13g2_a21o_2
vrow3_6 row3_6 vss pwl(0 {vdd12} {fall_peak(r3_6)} {vdd12} {fall_peak(r3_6) + ramp} 0)
xgate3_6 w3_6 vss vss row3_6 vdd vss sg13g2_a21o_2
vrow3_7 row3_7 vss pwl(0 {vdd12} {fall_peak(r3_7)} {vdd12} {fall_peak(r3_7) + ramp} 0)
xgate3_7 w3_7 vss vss row3_7 vdd vss sg13g2_a21o_2
vrow3_8 row3_8 vss pwl(0 {vdd12} {fall_peak(r3_8)} {vdd12} {fall_peak(r3_8) + ramp} 0)
xgate3_8 w3_8 vss vss row3_8 vdd vss sg13g2_a21o_2
vrow3_9 row3_9 vss pwl(0 {vdd12} {fall_peak(r3_9)} {vdd12} {fall_peak(r3_9) + ramp} 0)
xgate3_9 w3_9 vss vss row3_9 vdd vss sg13g2_a21o_2
vrow4_0 row4_0 vss pwl(0 {vdd12} {fall_peak(r4_0)} {vdd12} {fall_peak(r4_0) + ramp} 0)
xgate4_0 w4_0 vss vss row4_0 vdd vss sg13g2_a21o_2
vrow4_1 row4_1 vss pwl(0 {vdd12} {fall_peak(r4_1)} {vdd12} {fall_peak(r4_1) + ramp} 0)
xgate4_1 w4_1 vss vss row4_1 vdd vss sg13g2_a21o_2
vrow4_2 row4_2 vss pwl(0 {vdd12} {fall_peak(r4_2)} {vdd12} {fall_peak(r4_2) + ramp} 0)
xgate4_2 w4_2 vss vss row4_2 vdd vss sg13g2_a21o_2
vrow4_3 row4_3 vss pwl(0 {vdd12} {fall_peak(r4_3)} {vdd12} {fall_peak(r4_3) + ramp} 0)
xgate4_3 w4_3 vss vss row4_3 vdd vss sg13g2_a21o_2
vrow4_4 row4_4 vss pwl(0 {vdd12} {fall_peak(r4_4)} {vdd12} {fall_peak(r4_4) + ramp} 0)
xgate4_4 w4_4 vss vss row4_4 vdd vss sg13g2_a21o_2
vrow4_5 row4_5 vss pwl(0 {vdd12} {fall_peak(r4_5)} {vdd12} {fall_peak(r4_5) + ramp} 0)
xgate4_5 w4_5 vss vss row4_5 vdd vss sg13g2_a21o_2
vrow4_6 row4_6 vss pwl(0 {vdd12} {fall_peak(r4_6)} {vdd12} {fall_peak(r4_6) + ramp} 0)
xgate4_6 w4_6 vss vss row4_6 vdd vss sg13g2_a21o_2
vrow4_7 row4_7 vss pwl(0 {vdd12} {fall_peak(r4_7)} {vdd12} {fall_peak(r4_7) + ramp} 0)
xgate4_7 w4_7 vss vss row4_7 vdd vss sg13g2_a21o_2
vrow4_8 row4_8 vss pwl(0 {vdd12} {fall_peak(r4_8)} {vdd12} {fall_peak(r4_8) + ramp} 0)
xgate4_8 w4_8 vss vss row4_8 vdd vss sg13g2_a21o_2
vrow4_9 row4_9 vss pwl(0 {vdd12} {fall_peak(r4_9)} {vdd12} {fall_peak(r4_9) + ramp} 0)
xgate4_9 w4_9 vss vss row4_9 vdd vss sg13g2_a21o_2
vterm term vss {vdd12}
vsel4 sel4 vss {vdd12}
vsel sel vss 0
xcore loip loin loqp loqn
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9
+ w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w2_8 w2_9
+ w3_0 w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 w3_8 w3_9
+ w4_0 w4_1 w4_2 w4_3 w4_4 w4_5 w4_6 w4_7 w4_8 w4_9
+ sel sel sel sel4 term iref tout rfout vcc vdd vss godohertyarray_core
.ends clear_dut

xdut loip loin loqp loqn iref tout rfout vcc vdd 0 clear_dut

* loads: rfout open at its pad, the tester's 20 pF at TOUT
cpad rfout 0 {cpad}
ctout tout 0 20p
vstate state 0 0

.control
.include $ROOT/benches/lib/save.inc
save v(xdut.w1_9) v(xdut.w2_9) v(xdut.w3_9) v(xdut.w4_9)
* trapezoidal at reltol 1e-3, as in pa
option method=trap reltol=1e-3
let clear_at = 141.5/(4*29.5e9)

* the full row settles within 3 mV by 1.1 ns, and the peak after a clear comes within 0.45 ns of
* the last fall, so each case is held 1.2 ns and runs 0.7 ns past its last fall
* vce.inc's whole-run peak, vce_peak_v, holds the start from the operating point with the lo
* switched on at once, so no row reads it
alterparam mode = 1
reset
tran 1p 2n 0 1p
.include $ROOT/benches/lib/vce.inc
let held = vecmax(vce_any*(time gt clear_at - 0.3e-9)*(time lt clear_at))
let cleared = vecmax(vce_any*(time gt clear_at))
echo "vce_held_routed_v = $&held"
echo "vce_clear_routed_v = $&cleared"

alterparam mode = 2
reset
tran 1p 2n 0 1p
.include $ROOT/benches/lib/vce.inc
let held = vecmax(vce_any*(time gt clear_at - 0.3e-9)*(time lt clear_at))
let cleared = vecmax(vce_any*(time gt clear_at))
echo "vce_held_reversed_v = $&held"
echo "vce_clear_reversed_v = $&cleared"

alterparam mode = 3
reset
tran 1p 2.1n 0 1p
.include $ROOT/benches/lib/vce.inc
let held = vecmax(vce_any*(time gt clear_at - 0.3e-9)*(time lt clear_at))
let cleared = vecmax(vce_any*(time gt clear_at))
echo "vce_held_lead150_v = $&held"
echo "vce_clear_lead150_v = $&cleared"

alterparam mode = 4
reset
tran 1p 2.8n 0 1p
.include $ROOT/benches/lib/vce.inc
let held = vecmax(vce_any*(time gt clear_at - 0.3e-9)*(time lt clear_at))
let cleared = vecmax(vce_any*(time gt clear_at))
echo "vce_held_lead900_v = $&held"
echo "vce_clear_lead900_v = $&cleared"

.endc
.end
