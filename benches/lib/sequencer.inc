.subckt sequencer_cosim
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 code1_8 code1_9
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 code2_8 code2_9
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 code3_8 code3_9
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 code4_7 code4_8 code4_9
+ test tclk trstn
+ enable1_0 enable1_1 enable1_2 enable1_3 enable1_4 enable1_5 enable1_6 enable1_7 enable1_8 enable1_9
+ enable2_0 enable2_1 enable2_2 enable2_3 enable2_4 enable2_5 enable2_6 enable2_7 enable2_8 enable2_9
+ enable3_0 enable3_1 enable3_2 enable3_3 enable3_4 enable3_5 enable3_6 enable3_7 enable3_8 enable3_9
+ enable4_0 enable4_1 enable4_2 enable4_3 enable4_4 enable4_5 enable4_6 enable4_7 enable4_8 enable4_9
+ sel1 sel2 sel3 sel4 term vdd vss
+ params: code_skew=0 skew_flip=1

* vdd is not used inside, because the bridges take their levels from vdd12

* input bridges
* one threshold and no band between, because an unknown state reaching Icarus on TCLK counts as a clock edge
ainputs
+ [ %vd(trstn vss) %vd(tclk vss) %vd(test vss) %vd(code4_9 vss) %vd(code4_8 vss) %vd(code4_7 vss)
+ %vd(code4_6 vss) %vd(code4_5 vss) %vd(code4_4 vss) %vd(code4_3 vss) %vd(code4_2 vss)
+ %vd(code4_1 vss) %vd(code4_0 vss) %vd(code3_9 vss) %vd(code3_8 vss) %vd(code3_7 vss)
+ %vd(code3_6 vss) %vd(code3_5 vss) %vd(code3_4 vss) %vd(code3_3 vss) %vd(code3_2 vss)
+ %vd(code3_1 vss) %vd(code3_0 vss) %vd(code2_9 vss) %vd(code2_8 vss) %vd(code2_7 vss)
+ %vd(code2_6 vss) %vd(code2_5 vss) %vd(code2_4 vss) %vd(code2_3 vss) %vd(code2_2 vss)
+ %vd(code2_1 vss) %vd(code2_0 vss) %vd(code1_9 vss) %vd(code1_8 vss) %vd(code1_7 vss)
+ %vd(code1_6 vss) %vd(code1_5 vss) %vd(code1_4 vss) %vd(code1_3 vss) %vd(code1_2 vss)
+ %vd(code1_1 vss) %vd(code1_0 vss) ]
+ [ d_trstn d_tclk d_test d_code4_9 d_code4_8 d_code4_7 d_code4_6 d_code4_5 d_code4_4 d_code4_3
+ d_code4_2 d_code4_1 d_code4_0 d_code3_9 d_code3_8 d_code3_7 d_code3_6 d_code3_5 d_code3_4
+ d_code3_3 d_code3_2 d_code3_1 d_code3_0 d_code2_9 d_code2_8 d_code2_7 d_code2_6 d_code2_5
+ d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0 d_code1_9 d_code1_8 d_code1_7 d_code1_6
+ d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0 ]
+ input_bridge
.model input_bridge adc_bridge in_low={vdd12/2} in_high={vdd12/2} rise_delay=1p fall_delay=1p

* rtl, seq_model is defined by the deck
asequencer
+ [ d_trstn d_tclk d_test d_code4_9 d_code4_8 d_code4_7 d_code4_6 d_code4_5 d_code4_4 d_code4_3
+ d_code4_2 d_code4_1 d_code4_0 d_code3_9 d_code3_8 d_code3_7 d_code3_6 d_code3_5 d_code3_4
+ d_code3_3 d_code3_2 d_code3_1 d_code3_0 d_code2_9 d_code2_8 d_code2_7 d_code2_6 d_code2_5
+ d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0 d_code1_9 d_code1_8 d_code1_7 d_code1_6
+ d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0 ]
+ [ d_term d_sel4 d_sel3 d_sel2 d_sel1 d_raw4_9 d_raw4_8 d_raw4_7 d_raw4_6 d_raw4_5 d_raw4_4 d_raw4_3
+ d_raw4_2 d_raw4_1 d_raw4_0 d_raw3_9 d_raw3_8 d_raw3_7 d_raw3_6 d_raw3_5 d_raw3_4 d_raw3_3
+ d_raw3_2 d_raw3_1 d_raw3_0 d_raw2_9 d_raw2_8 d_raw2_7 d_raw2_6 d_raw2_5 d_raw2_4 d_raw2_3
+ d_raw2_2 d_raw2_1 d_raw2_0 d_raw1_9 d_raw1_8 d_raw1_7 d_raw1_6 d_raw1_5 d_raw1_4 d_raw1_3
+ d_raw1_2 d_raw1_1 d_raw1_0 ]
+ seq_model

* code skew in both orders
* before skew_flip ways 1 and 2 switch code_skew ahead of ways 3 and 4 on both edges, after it
* they switch behind, so one run meets the routed skew in each order. the order flips only in a
* steady state, where both paths agree, over a quarter lo period that starts and ends midway
* between lo edges. XSPICE refuses a zero delay, so the base delay is 1 ps.
vorder order vss pwl(0 0 {skew_flip} 0 {skew_flip+0.25/29.5g} 1)
aorder [ %vd(order vss) ] [ d_order ] order_bridge
.model order_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
aflip d_order d_keep flip_inverter
.model flip_inverter d_inverter rise_delay=1p fall_delay=1p
.model skew_early d_buffer rise_delay=1p fall_delay=1p
.model skew_late d_buffer rise_delay={1p+code_skew} fall_delay={1p+code_skew}
.model skew_and d_and rise_delay=1p fall_delay=1p
.model skew_or d_or rise_delay=1p fall_delay=1p
aone1_0 d_raw1_0 d_one1_0 skew_early
atwo1_0 d_raw1_0 d_two1_0 skew_late
akeep1_0 [ d_one1_0 d_keep ] d_kept1_0 skew_and
aflip1_0 [ d_two1_0 d_order ] d_flipped1_0 skew_and
apick1_0 [ d_kept1_0 d_flipped1_0 ] d_enable1_0 skew_or
aone1_1 d_raw1_1 d_one1_1 skew_early
atwo1_1 d_raw1_1 d_two1_1 skew_late
akeep1_1 [ d_one1_1 d_keep ] d_kept1_1 skew_and
aflip1_1 [ d_two1_1 d_order ] d_flipped1_1 skew_and
apick1_1 [ d_kept1_1 d_flipped1_1 ] d_enable1_1 skew_or
aone1_2 d_raw1_2 d_one1_2 skew_early
atwo1_2 d_raw1_2 d_two1_2 skew_late
akeep1_2 [ d_one1_2 d_keep ] d_kept1_2 skew_and
aflip1_2 [ d_two1_2 d_order ] d_flipped1_2 skew_and
apick1_2 [ d_kept1_2 d_flipped1_2 ] d_enable1_2 skew_or
aone1_3 d_raw1_3 d_one1_3 skew_early
atwo1_3 d_raw1_3 d_two1_3 skew_late
akeep1_3 [ d_one1_3 d_keep ] d_kept1_3 skew_and
aflip1_3 [ d_two1_3 d_order ] d_flipped1_3 skew_and
apick1_3 [ d_kept1_3 d_flipped1_3 ] d_enable1_3 skew_or
aone1_4 d_raw1_4 d_one1_4 skew_early
atwo1_4 d_raw1_4 d_two1_4 skew_late
akeep1_4 [ d_one1_4 d_keep ] d_kept1_4 skew_and
aflip1_4 [ d_two1_4 d_order ] d_flipped1_4 skew_and
apick1_4 [ d_kept1_4 d_flipped1_4 ] d_enable1_4 skew_or
aone1_5 d_raw1_5 d_one1_5 skew_early
atwo1_5 d_raw1_5 d_two1_5 skew_late
akeep1_5 [ d_one1_5 d_keep ] d_kept1_5 skew_and
aflip1_5 [ d_two1_5 d_order ] d_flipped1_5 skew_and
apick1_5 [ d_kept1_5 d_flipped1_5 ] d_enable1_5 skew_or
aone1_6 d_raw1_6 d_one1_6 skew_early
atwo1_6 d_raw1_6 d_two1_6 skew_late
akeep1_6 [ d_one1_6 d_keep ] d_kept1_6 skew_and
aflip1_6 [ d_two1_6 d_order ] d_flipped1_6 skew_and
apick1_6 [ d_kept1_6 d_flipped1_6 ] d_enable1_6 skew_or
aone1_7 d_raw1_7 d_one1_7 skew_early
atwo1_7 d_raw1_7 d_two1_7 skew_late
akeep1_7 [ d_one1_7 d_keep ] d_kept1_7 skew_and
aflip1_7 [ d_two1_7 d_order ] d_flipped1_7 skew_and
apick1_7 [ d_kept1_7 d_flipped1_7 ] d_enable1_7 skew_or
aone1_8 d_raw1_8 d_one1_8 skew_early
atwo1_8 d_raw1_8 d_two1_8 skew_late
akeep1_8 [ d_one1_8 d_keep ] d_kept1_8 skew_and
aflip1_8 [ d_two1_8 d_order ] d_flipped1_8 skew_and
apick1_8 [ d_kept1_8 d_flipped1_8 ] d_enable1_8 skew_or
aone1_9 d_raw1_9 d_one1_9 skew_early
atwo1_9 d_raw1_9 d_two1_9 skew_late
akeep1_9 [ d_one1_9 d_keep ] d_kept1_9 skew_and
aflip1_9 [ d_two1_9 d_order ] d_flipped1_9 skew_and
apick1_9 [ d_kept1_9 d_flipped1_9 ] d_enable1_9 skew_or
aone2_0 d_raw2_0 d_one2_0 skew_early
atwo2_0 d_raw2_0 d_two2_0 skew_late
akeep2_0 [ d_one2_0 d_keep ] d_kept2_0 skew_and
aflip2_0 [ d_two2_0 d_order ] d_flipped2_0 skew_and
apick2_0 [ d_kept2_0 d_flipped2_0 ] d_enable2_0 skew_or
aone2_1 d_raw2_1 d_one2_1 skew_early
atwo2_1 d_raw2_1 d_two2_1 skew_late
akeep2_1 [ d_one2_1 d_keep ] d_kept2_1 skew_and
aflip2_1 [ d_two2_1 d_order ] d_flipped2_1 skew_and
apick2_1 [ d_kept2_1 d_flipped2_1 ] d_enable2_1 skew_or
aone2_2 d_raw2_2 d_one2_2 skew_early
atwo2_2 d_raw2_2 d_two2_2 skew_late
akeep2_2 [ d_one2_2 d_keep ] d_kept2_2 skew_and
aflip2_2 [ d_two2_2 d_order ] d_flipped2_2 skew_and
apick2_2 [ d_kept2_2 d_flipped2_2 ] d_enable2_2 skew_or
aone2_3 d_raw2_3 d_one2_3 skew_early
atwo2_3 d_raw2_3 d_two2_3 skew_late
akeep2_3 [ d_one2_3 d_keep ] d_kept2_3 skew_and
aflip2_3 [ d_two2_3 d_order ] d_flipped2_3 skew_and
apick2_3 [ d_kept2_3 d_flipped2_3 ] d_enable2_3 skew_or
aone2_4 d_raw2_4 d_one2_4 skew_early
atwo2_4 d_raw2_4 d_two2_4 skew_late
akeep2_4 [ d_one2_4 d_keep ] d_kept2_4 skew_and
aflip2_4 [ d_two2_4 d_order ] d_flipped2_4 skew_and
apick2_4 [ d_kept2_4 d_flipped2_4 ] d_enable2_4 skew_or
aone2_5 d_raw2_5 d_one2_5 skew_early
atwo2_5 d_raw2_5 d_two2_5 skew_late
akeep2_5 [ d_one2_5 d_keep ] d_kept2_5 skew_and
aflip2_5 [ d_two2_5 d_order ] d_flipped2_5 skew_and
apick2_5 [ d_kept2_5 d_flipped2_5 ] d_enable2_5 skew_or
aone2_6 d_raw2_6 d_one2_6 skew_early
atwo2_6 d_raw2_6 d_two2_6 skew_late
akeep2_6 [ d_one2_6 d_keep ] d_kept2_6 skew_and
aflip2_6 [ d_two2_6 d_order ] d_flipped2_6 skew_and
apick2_6 [ d_kept2_6 d_flipped2_6 ] d_enable2_6 skew_or
aone2_7 d_raw2_7 d_one2_7 skew_early
atwo2_7 d_raw2_7 d_two2_7 skew_late
akeep2_7 [ d_one2_7 d_keep ] d_kept2_7 skew_and
aflip2_7 [ d_two2_7 d_order ] d_flipped2_7 skew_and
apick2_7 [ d_kept2_7 d_flipped2_7 ] d_enable2_7 skew_or
aone2_8 d_raw2_8 d_one2_8 skew_early
atwo2_8 d_raw2_8 d_two2_8 skew_late
akeep2_8 [ d_one2_8 d_keep ] d_kept2_8 skew_and
aflip2_8 [ d_two2_8 d_order ] d_flipped2_8 skew_and
apick2_8 [ d_kept2_8 d_flipped2_8 ] d_enable2_8 skew_or
aone2_9 d_raw2_9 d_one2_9 skew_early
atwo2_9 d_raw2_9 d_two2_9 skew_late
akeep2_9 [ d_one2_9 d_keep ] d_kept2_9 skew_and
aflip2_9 [ d_two2_9 d_order ] d_flipped2_9 skew_and
apick2_9 [ d_kept2_9 d_flipped2_9 ] d_enable2_9 skew_or
aone3_0 d_raw3_0 d_one3_0 skew_late
atwo3_0 d_raw3_0 d_two3_0 skew_early
akeep3_0 [ d_one3_0 d_keep ] d_kept3_0 skew_and
aflip3_0 [ d_two3_0 d_order ] d_flipped3_0 skew_and
apick3_0 [ d_kept3_0 d_flipped3_0 ] d_enable3_0 skew_or
aone3_1 d_raw3_1 d_one3_1 skew_late
atwo3_1 d_raw3_1 d_two3_1 skew_early
akeep3_1 [ d_one3_1 d_keep ] d_kept3_1 skew_and
aflip3_1 [ d_two3_1 d_order ] d_flipped3_1 skew_and
apick3_1 [ d_kept3_1 d_flipped3_1 ] d_enable3_1 skew_or
aone3_2 d_raw3_2 d_one3_2 skew_late
atwo3_2 d_raw3_2 d_two3_2 skew_early
akeep3_2 [ d_one3_2 d_keep ] d_kept3_2 skew_and
aflip3_2 [ d_two3_2 d_order ] d_flipped3_2 skew_and
apick3_2 [ d_kept3_2 d_flipped3_2 ] d_enable3_2 skew_or
aone3_3 d_raw3_3 d_one3_3 skew_late
atwo3_3 d_raw3_3 d_two3_3 skew_early
akeep3_3 [ d_one3_3 d_keep ] d_kept3_3 skew_and
aflip3_3 [ d_two3_3 d_order ] d_flipped3_3 skew_and
apick3_3 [ d_kept3_3 d_flipped3_3 ] d_enable3_3 skew_or
aone3_4 d_raw3_4 d_one3_4 skew_late
atwo3_4 d_raw3_4 d_two3_4 skew_early
akeep3_4 [ d_one3_4 d_keep ] d_kept3_4 skew_and
aflip3_4 [ d_two3_4 d_order ] d_flipped3_4 skew_and
apick3_4 [ d_kept3_4 d_flipped3_4 ] d_enable3_4 skew_or
aone3_5 d_raw3_5 d_one3_5 skew_late
atwo3_5 d_raw3_5 d_two3_5 skew_early
akeep3_5 [ d_one3_5 d_keep ] d_kept3_5 skew_and
aflip3_5 [ d_two3_5 d_order ] d_flipped3_5 skew_and
apick3_5 [ d_kept3_5 d_flipped3_5 ] d_enable3_5 skew_or
aone3_6 d_raw3_6 d_one3_6 skew_late
atwo3_6 d_raw3_6 d_two3_6 skew_early
akeep3_6 [ d_one3_6 d_keep ] d_kept3_6 skew_and
aflip3_6 [ d_two3_6 d_order ] d_flipped3_6 skew_and
apick3_6 [ d_kept3_6 d_flipped3_6 ] d_enable3_6 skew_or
aone3_7 d_raw3_7 d_one3_7 skew_late
atwo3_7 d_raw3_7 d_two3_7 skew_early
akeep3_7 [ d_one3_7 d_keep ] d_kept3_7 skew_and
aflip3_7 [ d_two3_7 d_order ] d_flipped3_7 skew_and
apick3_7 [ d_kept3_7 d_flipped3_7 ] d_enable3_7 skew_or
aone3_8 d_raw3_8 d_one3_8 skew_late
atwo3_8 d_raw3_8 d_two3_8 skew_early
akeep3_8 [ d_one3_8 d_keep ] d_kept3_8 skew_and
aflip3_8 [ d_two3_8 d_order ] d_flipped3_8 skew_and
apick3_8 [ d_kept3_8 d_flipped3_8 ] d_enable3_8 skew_or
aone3_9 d_raw3_9 d_one3_9 skew_late
atwo3_9 d_raw3_9 d_two3_9 skew_early
akeep3_9 [ d_one3_9 d_keep ] d_kept3_9 skew_and
aflip3_9 [ d_two3_9 d_order ] d_flipped3_9 skew_and
apick3_9 [ d_kept3_9 d_flipped3_9 ] d_enable3_9 skew_or
aone4_0 d_raw4_0 d_one4_0 skew_late
atwo4_0 d_raw4_0 d_two4_0 skew_early
akeep4_0 [ d_one4_0 d_keep ] d_kept4_0 skew_and
aflip4_0 [ d_two4_0 d_order ] d_flipped4_0 skew_and
apick4_0 [ d_kept4_0 d_flipped4_0 ] d_enable4_0 skew_or
aone4_1 d_raw4_1 d_one4_1 skew_late
atwo4_1 d_raw4_1 d_two4_1 skew_early
akeep4_1 [ d_one4_1 d_keep ] d_kept4_1 skew_and
aflip4_1 [ d_two4_1 d_order ] d_flipped4_1 skew_and
apick4_1 [ d_kept4_1 d_flipped4_1 ] d_enable4_1 skew_or
aone4_2 d_raw4_2 d_one4_2 skew_late
atwo4_2 d_raw4_2 d_two4_2 skew_early
akeep4_2 [ d_one4_2 d_keep ] d_kept4_2 skew_and
aflip4_2 [ d_two4_2 d_order ] d_flipped4_2 skew_and
apick4_2 [ d_kept4_2 d_flipped4_2 ] d_enable4_2 skew_or
aone4_3 d_raw4_3 d_one4_3 skew_late
atwo4_3 d_raw4_3 d_two4_3 skew_early
akeep4_3 [ d_one4_3 d_keep ] d_kept4_3 skew_and
aflip4_3 [ d_two4_3 d_order ] d_flipped4_3 skew_and
apick4_3 [ d_kept4_3 d_flipped4_3 ] d_enable4_3 skew_or
aone4_4 d_raw4_4 d_one4_4 skew_late
atwo4_4 d_raw4_4 d_two4_4 skew_early
akeep4_4 [ d_one4_4 d_keep ] d_kept4_4 skew_and
aflip4_4 [ d_two4_4 d_order ] d_flipped4_4 skew_and
apick4_4 [ d_kept4_4 d_flipped4_4 ] d_enable4_4 skew_or
aone4_5 d_raw4_5 d_one4_5 skew_late
atwo4_5 d_raw4_5 d_two4_5 skew_early
akeep4_5 [ d_one4_5 d_keep ] d_kept4_5 skew_and
aflip4_5 [ d_two4_5 d_order ] d_flipped4_5 skew_and
apick4_5 [ d_kept4_5 d_flipped4_5 ] d_enable4_5 skew_or
aone4_6 d_raw4_6 d_one4_6 skew_late
atwo4_6 d_raw4_6 d_two4_6 skew_early
akeep4_6 [ d_one4_6 d_keep ] d_kept4_6 skew_and
aflip4_6 [ d_two4_6 d_order ] d_flipped4_6 skew_and
apick4_6 [ d_kept4_6 d_flipped4_6 ] d_enable4_6 skew_or
aone4_7 d_raw4_7 d_one4_7 skew_late
atwo4_7 d_raw4_7 d_two4_7 skew_early
akeep4_7 [ d_one4_7 d_keep ] d_kept4_7 skew_and
aflip4_7 [ d_two4_7 d_order ] d_flipped4_7 skew_and
apick4_7 [ d_kept4_7 d_flipped4_7 ] d_enable4_7 skew_or
aone4_8 d_raw4_8 d_one4_8 skew_late
atwo4_8 d_raw4_8 d_two4_8 skew_early
akeep4_8 [ d_one4_8 d_keep ] d_kept4_8 skew_and
aflip4_8 [ d_two4_8 d_order ] d_flipped4_8 skew_and
apick4_8 [ d_kept4_8 d_flipped4_8 ] d_enable4_8 skew_or
aone4_9 d_raw4_9 d_one4_9 skew_late
atwo4_9 d_raw4_9 d_two4_9 skew_early
akeep4_9 [ d_one4_9 d_keep ] d_kept4_9 skew_and
aflip4_9 [ d_two4_9 d_order ] d_flipped4_9 skew_and
apick4_9 [ d_kept4_9 d_flipped4_9 ] d_enable4_9 skew_or

* output bridges with the routed logic's output slew
aoutputs
+ [ d_enable1_0 d_enable1_1 d_enable1_2 d_enable1_3 d_enable1_4 d_enable1_5 d_enable1_6 d_enable1_7
+ d_enable1_8 d_enable1_9 d_enable2_0 d_enable2_1 d_enable2_2 d_enable2_3 d_enable2_4 d_enable2_5
+ d_enable2_6 d_enable2_7 d_enable2_8 d_enable2_9 d_enable3_0 d_enable3_1 d_enable3_2 d_enable3_3
+ d_enable3_4 d_enable3_5 d_enable3_6 d_enable3_7 d_enable3_8 d_enable3_9 d_enable4_0 d_enable4_1
+ d_enable4_2 d_enable4_3 d_enable4_4 d_enable4_5 d_enable4_6 d_enable4_7 d_enable4_8 d_enable4_9
+ d_sel1 d_sel2 d_sel3 d_sel4 d_term ]
+ [ %vd(enable1_0 vss) %vd(enable1_1 vss) %vd(enable1_2 vss) %vd(enable1_3 vss) %vd(enable1_4 vss)
+ %vd(enable1_5 vss) %vd(enable1_6 vss) %vd(enable1_7 vss) %vd(enable1_8 vss) %vd(enable1_9 vss)
+ %vd(enable2_0 vss) %vd(enable2_1 vss) %vd(enable2_2 vss) %vd(enable2_3 vss) %vd(enable2_4 vss)
+ %vd(enable2_5 vss) %vd(enable2_6 vss) %vd(enable2_7 vss) %vd(enable2_8 vss) %vd(enable2_9 vss)
+ %vd(enable3_0 vss) %vd(enable3_1 vss) %vd(enable3_2 vss) %vd(enable3_3 vss) %vd(enable3_4 vss)
+ %vd(enable3_5 vss) %vd(enable3_6 vss) %vd(enable3_7 vss) %vd(enable3_8 vss) %vd(enable3_9 vss)
+ %vd(enable4_0 vss) %vd(enable4_1 vss) %vd(enable4_2 vss) %vd(enable4_3 vss) %vd(enable4_4 vss)
+ %vd(enable4_5 vss) %vd(enable4_6 vss) %vd(enable4_7 vss) %vd(enable4_8 vss) %vd(enable4_9 vss)
+ %vd(sel1 vss) %vd(sel2 vss) %vd(sel3 vss) %vd(sel4 vss) %vd(term vss) ]
+ output_bridge
* 40 ps ramps, off the 50 ps skew: with both at 50 ps a peaking way's ramp ended where way 1's
* began, the bridges posted the two breakpoints a few fs apart, and ngspice stopped on the restart
* step between them with a time step too small
.model output_bridge dac_bridge out_low=0 out_high={vdd12} t_rise=40p t_fall=40p

.ends sequencer_cosim
