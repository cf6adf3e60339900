godohertyarray test exit bench: TEST falls with CODE at full at the end of a settled full test row, then TRSTN falls during another, rfout open at its pad
.include circuit/array_main.sp
.include circuit/array_peak.sp
.include circuit/combiner.sp
.include circuit/godohertyarray.sp
.include benches/lib/sequencer.inc
.include $ROOT/benches/lib/lo.inc
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=100p

.param alo=0.45 code_skew=26p cpad=30f

* supplies
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd12}

* reference current with its source resistance
iiref vdd iref 100u
riref vdd iref 200k

* stimulus corners sit an eighth of an lo period off the i edges, midway between lo edges, because
* a corner on an lo edge stops the run with a time step too small. times are in lo periods
.param period={1/29.5g}

* code_skew is seq_flow's routed row and reset skew (26.0 ps and 23.9 ps, slow corner), in one order through the first full row
* and the exit, and in the other from 176.625 periods (5.99 ns), during the second entry, for the
* second full row and the reset
.param skew_flip={176.625*period}

* tclk at the lo frequency in bursts, because the rtl has no timing. edge k rises through the
* threshold at (12.25 + k) periods: edge 2 turns the termination on, edge 7 loads step 1 and edge
* 55 the full row (2.28 ns). the clock then stops for 3 ns, so the full row settles before the exit
* clears it. edges 142 to 148 synchronise the falling TEST, clear the enables and end the exit.
* edges 160 to 216 enter test mode again and load the full row at 7.74 ns. the clock runs again
* from 8.85 ns, just after TRSTN falls, because TRSTN acts at the next edge while TCLK runs
vclockraw clockraw 0 pulse(0 1 {12.125*period} {period/4} {period/4} {period/4} {period})
vclockgate clockgate 0 pwl(0 1 {67.875*period} 1 {68.125*period} 0 {153.875*period} 0 {154.125*period} 1
+ {160.875*period} 1 {161.125*period} 0 {171.875*period} 0 {172.125*period} 1 {228.875*period} 1 {229.125*period} 0
+ {260.875*period} 0 {261.125*period} 1)
bclock clocksource 0 v = vdd12*v(clockraw)*v(clockgate)
rclock clocksource tclk 50

* test mode from 0.3 ns to 4.9 ns and again from 5.8 ns
vtest testsource 0 pwl(0 0 {8.625*period} 0 {10.125*period} {vdd12} {144.125*period} {vdd12} {145.625*period} 0
+ {169.125*period} 0 {170.625*period} {vdd12})
rtest testsource test 50

* CODE at full from 0.7 ns, after the termination is on, until 5.33 ns, after the exit has cleared
* the enables and before it ends
vcode codesource 0 pwl(0 0 {20.125*period} 0 {21.625*period} {vdd12} {157.125*period} {vdd12} {158.625*period} 0)
rcode codesource code 50

* reset released at 0.2 ns and asserted again at 8.8 ns, during the second full row
vtrstn trstnsource 0 pwl(0 0 {7.125*period} 0 {8.625*period} {vdd12} {259.125*period} {vdd12} {260.625*period} 0)
rtrstn trstnsource trstn 50

xdut loip loin loqp loqn
+ code code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code code
+ test tclk trstn iref tout rfout vcc vdd 0 godohertyarray code_skew={code_skew} skew_flip={skew_flip}

* loads: rfout open at its pad, the tester's 20 pF at TOUT
cpad rfout 0 {cpad}
ctout tout 0 20p

.control
.include $ROOT/benches/lib/save.inc
save v(xdut.term) v(xdut.w1_0) v(xdut.w1_9) v(xdut.w4_9) v(test) v(trstn) v(code) v(tclk)
* trapezoidal at reltol 1e-3, as in pa
option method=trap reltol=1e-3
tran 1p 9.8n 0 1p
.include $ROOT/benches/lib/vce.inc

* the same peak in the last nanosecond of the first full row, after TEST falls, and after TRSTN
* falls, from the tails that vce.inc collects
let held = 0
let after_test = 0
let after_reset = 0
foreach way 1 2 3 4
  foreach cell b0 b1 b2 u0 u1 u2 u3 u4 u5 u6
    foreach side p n
      let vce = v(xdut.xcore.c{$way}{$side}) - tail{$way}_{$cell}
      let value = vecmax(vce*(time gt 3.9n)*(time lt 4.9n))
      let held = value gt held ? value : held
      let value = vecmax(vce*(time gt 4.9n)*(time lt 5.8n))
      let after_test = value gt after_test ? value : after_test
      let value = vecmax(vce*(time gt 8.8n))
      let after_reset = value gt after_reset ? value : after_reset
    end
  end
end
echo "vce_held_v = $&held"
echo "vce_exit_v = $&after_test"
echo "vce_reset_v = $&after_reset"

* the sequence itself: termination on through both full rows, enables cleared by the exit and
* by the reset
let half = v(vdd)[0]/2
let term_full_row = vecmin(v(xdut.term) + 10*(1 - (time gt 0.8n)*(time lt 5.4n))) gt half
let enables_exit = vecmax(v(xdut.w1_9)*(time gt 5.55n)*(time lt 5.8n)) lt half
let enables_reset = vecmax(v(xdut.w1_9)*(time gt 9.1n)) lt half
let full_rows = (vecmax(v(xdut.w4_9)*(time gt 4.5n)*(time lt 4.9n)) gt half)*(vecmax(v(xdut.w4_9)*(time gt 8.4n)*(time lt 8.8n)) gt half)
let exit_sequence_ok = term_full_row*enables_exit*enables_reset*full_rows
echo "term_full_row = $&term_full_row"
echo "enables_exit = $&enables_exit"
echo "enables_reset = $&enables_reset"
echo "full_rows = $&full_rows"
echo "exit_sequence_ok = $&exit_sequence_ok"
.endc
.end
