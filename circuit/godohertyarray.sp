* godohertyarray_core: the analog amplifier, driven by the sequencer's cell enables and detector select

.subckt godohertyarray_core loip loin loqp loqn
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9
+ w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w2_8 w2_9
+ w3_0 w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 w3_8 w3_9
+ w4_0 w4_1 w4_2 w4_3 w4_4 w4_5 w4_6 w4_7 w4_8 w4_9
+ sel1 sel2 sel3 sel4 term iref tout rfout vcc vdd vss
+ selft=0 cnscale=1 lbase1=330p lbase2=270p lbase3=410p lbase4=710p

* bias
xbias iref vtail1 vtail2 vtail3 vtail4 b1p b1n b2p b2n b3p b3n b4p b4n
+ vbase vdet ibamp vdd vss bias_mirror

* lo distribution; ways 3 and 4 take the pins crossed, so the ways sit at 0, 90, 180 and 270 deg
* followers scaled with each way's tail current
xlo1 loip loin b1p b1n vdd vss lo_buffer nx=1 scale=1.7
xlo2 loqp loqn b2p b2n vdd vss lo_buffer nx=2 scale=3
xlo3 loin loip b3p b3n vdd vss lo_buffer nx=1 scale=1.9
xlo4 loqn loqp b4p b4n vdd vss lo_buffer nx=1 scale=1

* base tanks, centre taps at VBASE; each resonates its base bus (140, 215, 143 and 82 fF a side
* from an ac run of the arrays, between zero and full code). way 1's drawn base buses add about
* 19 fF differential, so its tank is 330 pH
xbt1 b1p b1n vbase base_tank l={lbase1}
xbt2 b2p b2n vbase base_tank l={lbase2}
xbt3 b3p b3n vbase base_tank l={lbase3}
xbt4 b4p b4n vbase base_tank l={lbase4}

* cell arrays
xa1 c1p c1n b1p b1n g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 g1_8 g1_9
+ h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 h1_6 h1_7 h1_8 h1_9 vtail1 vss array_main
xa2 c2p c2n b2p b2n g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2_7 g2_8 g2_9
+ h2_0 h2_1 h2_2 h2_3 h2_4 h2_5 h2_6 h2_7 h2_8 h2_9 vtail2 vss array_peak scale=1.84 nxb2=2 nxu=3 cnscale={cnscale} selft={selft}
xa3 c3p c3n b3p b3n g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 g3_8 g3_9
+ h3_0 h3_1 h3_2 h3_3 h3_4 h3_5 h3_6 h3_7 h3_8 h3_9 vtail3 vss array_peak scale=1.11 nxb2=1 nxu=2 cnscale={cnscale} selft={selft}
xa4 c4p c4n b4p b4n g4_0 g4_1 g4_2 g4_3 g4_4 g4_5 g4_6 g4_7 g4_8 g4_9
+ h4_0 h4_1 h4_2 h4_3 h4_4 h4_5 h4_6 h4_7 h4_8 h4_9 vtail4 vss array_peak scale=0.56 nxb2=1 nxu=1 cnscale={cnscale} selft={selft}

* code drivers, scale in 64 um tail-gate units, plus 0.25 for the code line; h is the complement
* that drives each cell's dummy switch
xd1_0 w1_0 g1_0 h1_0 vdd vss code_driver scale=1.25 way=1
xd1_1 w1_1 g1_1 h1_1 vdd vss code_driver scale=2.25 way=1
xd1_2 w1_2 g1_2 h1_2 vdd vss code_driver scale=4.25 way=1
xd1_3 w1_3 g1_3 h1_3 vdd vss code_driver scale=8.25 way=1
xd1_4 w1_4 g1_4 h1_4 vdd vss code_driver scale=8.25 way=1
xd1_5 w1_5 g1_5 h1_5 vdd vss code_driver scale=8.25 way=1
xd1_6 w1_6 g1_6 h1_6 vdd vss code_driver scale=8.25 way=1
xd1_7 w1_7 g1_7 h1_7 vdd vss code_driver scale=8.25 way=1
xd1_8 w1_8 g1_8 h1_8 vdd vss code_driver scale=8.25 way=1
xd1_9 w1_9 g1_9 h1_9 vdd vss code_driver scale=8.25 way=1
xd2_0 w2_0 g2_0 h2_0 vdd vss code_driver scale=2.09 way=2
xd2_1 w2_1 g2_1 h2_1 vdd vss code_driver scale=3.93 way=2
xd2_2 w2_2 g2_2 h2_2 vdd vss code_driver scale=7.61 way=2
xd2_3 w2_3 g2_3 h2_3 vdd vss code_driver scale=14.97 way=2
xd2_4 w2_4 g2_4 h2_4 vdd vss code_driver scale=14.97 way=2
xd2_5 w2_5 g2_5 h2_5 vdd vss code_driver scale=14.97 way=2
xd2_6 w2_6 g2_6 h2_6 vdd vss code_driver scale=14.97 way=2
xd2_7 w2_7 g2_7 h2_7 vdd vss code_driver scale=14.97 way=2
xd2_8 w2_8 g2_8 h2_8 vdd vss code_driver scale=14.97 way=2
xd2_9 w2_9 g2_9 h2_9 vdd vss code_driver scale=14.97 way=2
xd3_0 w3_0 g3_0 h3_0 vdd vss code_driver scale=1.36 way=3
xd3_1 w3_1 g3_1 h3_1 vdd vss code_driver scale=2.47 way=3
xd3_2 w3_2 g3_2 h3_2 vdd vss code_driver scale=4.69 way=3
xd3_3 w3_3 g3_3 h3_3 vdd vss code_driver scale=9.13 way=3
xd3_4 w3_4 g3_4 h3_4 vdd vss code_driver scale=9.13 way=3
xd3_5 w3_5 g3_5 h3_5 vdd vss code_driver scale=9.13 way=3
xd3_6 w3_6 g3_6 h3_6 vdd vss code_driver scale=9.13 way=3
xd3_7 w3_7 g3_7 h3_7 vdd vss code_driver scale=9.13 way=3
xd3_8 w3_8 g3_8 h3_8 vdd vss code_driver scale=9.13 way=3
xd3_9 w3_9 g3_9 h3_9 vdd vss code_driver scale=9.13 way=3
xd4_0 w4_0 g4_0 h4_0 vdd vss code_driver scale=0.81 way=4
xd4_1 w4_1 g4_1 h4_1 vdd vss code_driver scale=1.37 way=4
xd4_2 w4_2 g4_2 h4_2 vdd vss code_driver scale=2.49 way=4
xd4_3 w4_3 g4_3 h4_3 vdd vss code_driver scale=4.73 way=4
xd4_4 w4_4 g4_4 h4_4 vdd vss code_driver scale=4.73 way=4
xd4_5 w4_5 g4_5 h4_5 vdd vss code_driver scale=4.73 way=4
xd4_6 w4_6 g4_6 h4_6 vdd vss code_driver scale=4.73 way=4
xd4_7 w4_7 g4_7 h4_7 vdd vss code_driver scale=4.73 way=4
xd4_8 w4_8 g4_8 h4_8 vdd vss code_driver scale=4.73 way=4
xd4_9 w4_9 g4_9 h4_9 vdd vss code_driver scale=4.73 way=4

* charge cancellation on each way's VTAIL, one stage per driver, sized as its driver
xk1_0 g1_0 vtail1 vdd vss tail_cancel scale=1.25
xk1_1 g1_1 vtail1 vdd vss tail_cancel scale=2.25
xk1_2 g1_2 vtail1 vdd vss tail_cancel scale=4.25
xk1_3 g1_3 vtail1 vdd vss tail_cancel scale=8.25
xk1_4 g1_4 vtail1 vdd vss tail_cancel scale=8.25
xk1_5 g1_5 vtail1 vdd vss tail_cancel scale=8.25
xk1_6 g1_6 vtail1 vdd vss tail_cancel scale=8.25
xk1_7 g1_7 vtail1 vdd vss tail_cancel scale=8.25
xk1_8 g1_8 vtail1 vdd vss tail_cancel scale=8.25
xk1_9 g1_9 vtail1 vdd vss tail_cancel scale=8.25
xk2_0 g2_0 vtail2 vdd vss tail_cancel scale=2.09
xk2_1 g2_1 vtail2 vdd vss tail_cancel scale=3.93
xk2_2 g2_2 vtail2 vdd vss tail_cancel scale=7.61
xk2_3 g2_3 vtail2 vdd vss tail_cancel scale=14.97
xk2_4 g2_4 vtail2 vdd vss tail_cancel scale=14.97
xk2_5 g2_5 vtail2 vdd vss tail_cancel scale=14.97
xk2_6 g2_6 vtail2 vdd vss tail_cancel scale=14.97
xk2_7 g2_7 vtail2 vdd vss tail_cancel scale=14.97
xk2_8 g2_8 vtail2 vdd vss tail_cancel scale=14.97
xk2_9 g2_9 vtail2 vdd vss tail_cancel scale=14.97
xk3_0 g3_0 vtail3 vdd vss tail_cancel scale=1.36
xk3_1 g3_1 vtail3 vdd vss tail_cancel scale=2.47
xk3_2 g3_2 vtail3 vdd vss tail_cancel scale=4.69
xk3_3 g3_3 vtail3 vdd vss tail_cancel scale=9.13
xk3_4 g3_4 vtail3 vdd vss tail_cancel scale=9.13
xk3_5 g3_5 vtail3 vdd vss tail_cancel scale=9.13
xk3_6 g3_6 vtail3 vdd vss tail_cancel scale=9.13
xk3_7 g3_7 vtail3 vdd vss tail_cancel scale=9.13
xk3_8 g3_8 vtail3 vdd vss tail_cancel scale=9.13
xk3_9 g3_9 vtail3 vdd vss tail_cancel scale=9.13
xk4_0 g4_0 vtail4 vdd vss tail_cancel scale=0.81
xk4_1 g4_1 vtail4 vdd vss tail_cancel scale=1.37
xk4_2 g4_2 vtail4 vdd vss tail_cancel scale=2.49
xk4_3 g4_3 vtail4 vdd vss tail_cancel scale=4.73
xk4_4 g4_4 vtail4 vdd vss tail_cancel scale=4.73
xk4_5 g4_5 vtail4 vdd vss tail_cancel scale=4.73
xk4_6 g4_6 vtail4 vdd vss tail_cancel scale=4.73
xk4_7 g4_7 vtail4 vdd vss tail_cancel scale=4.73
xk4_8 g4_8 vtail4 vdd vss tail_cancel scale=4.73
xk4_9 g4_9 vtail4 vdd vss tail_cancel scale=4.73

* way 1's collector buses from the cells to their feed at the bus centre, an estimate from the
* strips' geometry (flat-strip self and mutual inductance, 2.2 um TopMetal1 6.6 um apart): each cell
* sees its share of the half-bus ladder, 35.7 pH and 21.6 pH mutual weighted by tail width
* (tools/bus_ladder.py), lumped here because an extraction may hold no inductor. only the
* difference mode is carried, 35.7 less 21.6 pH a side, because the common mode returns through
* VSS under the array, which the strip estimate leaves out. the pair is coupled at -0.995, so the
* common mode sees 0.04 pH. the common mode is not estimated, and the design needs it small: coupled
* in free space (57 pH a side) the buses took way 1 to 52 % of its fundamental current at tt, and
* left uncoupled (14.1 pH a side) they resonated with the collectors near 2 f0, which oscillated
* at 57.6 GHz in the idle bench at ff_cold and raised way 1's Vce to 1.67 V
lbus1p c1p f1p 7.07p
lbus1n c1n f1n 7.07p
kbus1 lbus1p lbus1n -0.995

* collector ammeters, 0 V, for the benches' per-way currents
vcol1p f1p k1p 0
vcol1n f1n k1n 0
vcol2p c2p k2p 0
vcol2n c2n k2n 0
vcol3p c3p k3p 0
vcol3n c3n k3n 0
vcol4p c4p k4p 0
vcol4n c4n k4n 0

* series Doherty combiner and the test-mode termination, on with the sequencer's TERM
xcomb k1p k1n k2p k2n k3p k3n k4p k4n vcc rfout arm1 vss combiner
xterm rfout arm1 term vdd vss rfout_term

* detectors and test path
xdet1 f1p f1n det1 vdet vdd vss detector
* way 2 swings least in test mode, at ss_hot, so its couplers are larger: at 1.2 um it read 47 mV
* of full-code change there, against the 50 mV that a tester needs
xdet2 c2p c2n det2 vdet vdd vss detector couple=1.5u
xdet3 c3p c3n det3 vdet vdd vss detector
xdet4 c4p c4n det4 vdet vdd vss detector
xmux det1 det2 det3 det4 sel1 sel2 sel3 sel4 tmux vdd vss test_mux
xbuf tmux tout ibamp vdd vss test_buffer
.ends godohertyarray_core

* godohertyarray: the sequencer's co-simulation and the analog core

.subckt godohertyarray loip loin loqp loqn
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7 code4_8 code4_9
+ test tclk trstn iref tout rfout vcc vdd vss
+ selft=0 cnscale=1 code_skew=0 skew_flip=1
xseq
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7 code4_8 code4_9
+ test tclk trstn
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9
+ w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w2_8 w2_9
+ w3_0 w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 w3_8 w3_9
+ w4_0 w4_1 w4_2 w4_3 w4_4 w4_5 w4_6 w4_7 w4_8 w4_9
+ sel1 sel2 sel3 sel4 term vdd vss sequencer_cosim code_skew={code_skew} skew_flip={skew_flip}

xcore loip loin loqp loqn
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9
+ w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w2_8 w2_9
+ w3_0 w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 w3_8 w3_9
+ w4_0 w4_1 w4_2 w4_3 w4_4 w4_5 w4_6 w4_7 w4_8 w4_9
+ sel1 sel2 sel3 sel4 term iref tout rfout vcc vdd vss godohertyarray_core selft={selft} cnscale={cnscale}
.ends godohertyarray
