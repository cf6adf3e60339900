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
+ params: code_skew=0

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

* code skew
* way 1 switches on first and off last. XSPICE refuses a zero delay, so the base delay is 1 ps.
askew1_0 d_raw1_0 d_enable1_0 skew_main
askew1_1 d_raw1_1 d_enable1_1 skew_main
askew1_2 d_raw1_2 d_enable1_2 skew_main
askew1_3 d_raw1_3 d_enable1_3 skew_main
askew1_4 d_raw1_4 d_enable1_4 skew_main
askew1_5 d_raw1_5 d_enable1_5 skew_main
askew1_6 d_raw1_6 d_enable1_6 skew_main
askew1_7 d_raw1_7 d_enable1_7 skew_main
askew1_8 d_raw1_8 d_enable1_8 skew_main
askew1_9 d_raw1_9 d_enable1_9 skew_main
askew2_0 d_raw2_0 d_enable2_0 skew_peak
askew2_1 d_raw2_1 d_enable2_1 skew_peak
askew2_2 d_raw2_2 d_enable2_2 skew_peak
askew2_3 d_raw2_3 d_enable2_3 skew_peak
askew2_4 d_raw2_4 d_enable2_4 skew_peak
askew2_5 d_raw2_5 d_enable2_5 skew_peak
askew2_6 d_raw2_6 d_enable2_6 skew_peak
askew2_7 d_raw2_7 d_enable2_7 skew_peak
askew2_8 d_raw2_8 d_enable2_8 skew_peak
askew2_9 d_raw2_9 d_enable2_9 skew_peak
askew3_0 d_raw3_0 d_enable3_0 skew_peak
askew3_1 d_raw3_1 d_enable3_1 skew_peak
askew3_2 d_raw3_2 d_enable3_2 skew_peak
askew3_3 d_raw3_3 d_enable3_3 skew_peak
askew3_4 d_raw3_4 d_enable3_4 skew_peak
askew3_5 d_raw3_5 d_enable3_5 skew_peak
askew3_6 d_raw3_6 d_enable3_6 skew_peak
askew3_7 d_raw3_7 d_enable3_7 skew_peak
askew3_8 d_raw3_8 d_enable3_8 skew_peak
askew3_9 d_raw3_9 d_enable3_9 skew_peak
askew4_0 d_raw4_0 d_enable4_0 skew_peak
askew4_1 d_raw4_1 d_enable4_1 skew_peak
askew4_2 d_raw4_2 d_enable4_2 skew_peak
askew4_3 d_raw4_3 d_enable4_3 skew_peak
askew4_4 d_raw4_4 d_enable4_4 skew_peak
askew4_5 d_raw4_5 d_enable4_5 skew_peak
askew4_6 d_raw4_6 d_enable4_6 skew_peak
askew4_7 d_raw4_7 d_enable4_7 skew_peak
askew4_8 d_raw4_8 d_enable4_8 skew_peak
askew4_9 d_raw4_9 d_enable4_9 skew_peak
.model skew_main d_buffer rise_delay=1p fall_delay={1p+code_skew}
.model skew_peak d_buffer rise_delay={1p+code_skew} fall_delay=1p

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
