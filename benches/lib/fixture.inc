* the amplifier with its supplies, reference, logic inputs and code stimulus; paths resolve through
* the start-up file's sourcepath, which holds the project root. the deck includes
* the lo, its codes file (subcircuit bench_codes), the test and tclk sources and its loads
.include circuit/array_main.sp
.include circuit/array_peak.sp
.include circuit/combiner.sp
.include circuit/godohertyarray.sp
.include benches/lib/sequencer.inc

* supplies
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd12}

* reference current with its source resistance
iiref vdd iref 100u
riref vdd iref 200k

* reset released after 0.2 ns, its corners midway between lo edges
vtrstn trstn 0 pwl(0 0 0.2076n 0 0.2585n {vdd12})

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
+ test tclk trstn iref tout rfout vcc vdd 0 godohertyarray code_skew={code_skew} skew_flip={skew_flip}
