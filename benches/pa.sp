godohertyarray pa bench: zero, three back-off codes and full code, back to zero, then full and zero again with the skew reversed
.include $ROOT/benches/lib/fixture.inc
.include $ROOT/benches/lib/lo.inc
.include $ROOT/benches/codes/pa.sp
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=100p

* code_skew is seq_flow's routed code skew (17.5 ps, slow corner, applied as 20 ps), in one order up to state 5 and
* in the other from the middle of the zero state 5, for the full and zero states 6 and 7
.param alo=0.45 code_skew=20p skew_flip={state5_mid}

* normal mode
vtest test 0 0
.include $ROOT/benches/codes/mission_clock.sp
xclock tclk 0 mission_clock

* loads: 50 ohm at RFOUT, the tester's 1 pF at TOUT
rload rfout 0 50
ctout tout 0 1p

.control
.include $ROOT/benches/lib/save.inc
save v(xdut.xcore.xa1.mid_u0)
foreach way 1 2 3 4
  save v(xdut.xcore.b{$way}p) v(xdut.xcore.b{$way}n)
  save i(v.xdut.xcore.vcol{$way}p) i(v.xdut.xcore.vcol{$way}n)
end
foreach way 2 3 4
  save v(xdut.xcore.xa{$way}.xu0.mid)
end
* trapezoidal integration at reltol 1e-3 takes half the time of gear at 1e-4 and reads within
* 0.02 dB and 4 mV of it at all four corners, and gear at a 1 ps bound reads within 0.02 dB and
* 4 mV of gear at 0.5 ps. gear at reltol 1e-3 damped the output by 0.16 dB, and trap at a 0.5 ps
* bound stopped at tt with a time step too small in way 1's VTAIL replica
option method=trap reltol=1e-3
tran 1p $&run_stop 0 1p
.include $ROOT/benches/lib/vce.inc

let rf = v(rfout)
let pcc = -v(vcc)*i(vvcc)
let pdd = -v(vdd)*i(vvdd)
let vbase = v(xdut.xcore.vbase)

* per way: base and primary swings, collector currents, trough forward bias, vce of a unary cell
* and its tail source's drain; the larger of two sides is (a + b + |a - b|) / 2
let mid1 = v(xdut.xcore.xa1.mid_u0)
foreach way 2 3 4
  let mid{$way} = v(xdut.xcore.xa{$way}.xu0.mid)
end
foreach way 1 2 3 4
  let base{$way} = v(xdut.xcore.b{$way}p) - v(xdut.xcore.b{$way}n)
  let primary{$way} = v(xdut.xcore.c{$way}p) - v(xdut.xcore.c{$way}n)
  let icp{$way} = -i(v.xdut.xcore.vcol{$way}p)
  let icn{$way} = -i(v.xdut.xcore.vcol{$way}n)
  let fbp = v(xdut.xcore.b{$way}p) - v(xdut.xcore.c{$way}p)
  let fbn = v(xdut.xcore.b{$way}n) - v(xdut.xcore.c{$way}n)
  let trough{$way} = (fbp + fbn + abs(fbp - fbn))/2
  let vcep = v(xdut.xcore.c{$way}p) - tail{$way}_u0
  let vcen = v(xdut.xcore.c{$way}n) - tail{$way}_u0
  let vce{$way} = (vcep + vcen + abs(vcep - vcen))/2
end
set wr_singlescale
set wr_vecnames
wrdata pa.dat state rf pcc pdd vbase base1 base2 base3 base4 primary1 primary2 primary3 primary4 icp1 icn1 icp2 icn2 icp3 icn3 icp4 icn4 trough1 trough2 trough3 trough4 vce1 vce2 vce3 vce4 mid1 mid2 mid3 mid4 vce_any
.endc
.end
