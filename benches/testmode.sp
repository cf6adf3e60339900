godohertyarray testmode bench: the sequencer's test rows on the whole amplifier, rfout open at its pad, detectors read at their outputs
.include $ROOT/benches/lib/fixture.inc
.include $ROOT/benches/lib/lo.inc
.include $ROOT/benches/codes/testmode.sp
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=100p

* code_skew is seq_flow's routed row skew (26.0 ps, slow corner), in one order up to the middle of step 6
* (way 2 at code 8) and in the other after it, at a stimulus grid point midway between lo edges
.param alo=0.45 code_skew=26p skew_flip=8.05508n cpad=30f

* test mode
* TEST rises after TRSTN and before the first TCLK edge at 0.4 ns. the third edge turns the rfout
* termination on and the eighth loads step 1
vtest test_source 0 pwl(0 0 0.2924n 0 0.3432n {vdd12})
rtest test_source test 50

* tclk from the generated stimulus. the rtl has no timing, so the clock is not uniform: steps
* that a figure is read in are long, and the others pass in 0.3 ns
xclock tclk 0 test_clock

* loads: rfout open at its pad, because the tester has no rf probe there, and the tester's 20 pF at TOUT
cpad rfout 0 {cpad}
ctout tout 0 20p

.control
.include $ROOT/benches/lib/save.inc
save v(tout) v(xdut.xcore.det1) v(xdut.xcore.det2) v(xdut.xcore.det3) v(xdut.xcore.det4)
save v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.term)
save v(xdut.w1_3) v(xdut.w2_3) v(xdut.w3_3) v(xdut.w4_3)

* the run ends with step 14, so way 4's unary and full rows are never loaded. every full level is
* read in step 4
* trapezoidal at reltol 1e-3, as in pa
option method=trap reltol=1e-3
tran 1p $&test_stop 0 1p
.include $ROOT/benches/lib/vce.inc

let icc = -i(vvcc)
let tout = v(tout)
let det1 = v(xdut.xcore.det1)
let det2 = v(xdut.xcore.det2)
let det3 = v(xdut.xcore.det3)
let det4 = v(xdut.xcore.det4)
let sel1 = v(xdut.sel1)
let sel2 = v(xdut.sel2)
let sel3 = v(xdut.sel3)
let sel4 = v(xdut.sel4)
let unary1 = v(xdut.w1_3)
let unary2 = v(xdut.w2_3)
let unary3 = v(xdut.w3_3)
let unary4 = v(xdut.w4_3)
let term = v(xdut.term)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat state vdd icc tout det1 det2 det3 det4 sel1 sel2 sel3 sel4 unary1 unary2 unary3 unary4 term
.endc
.end
