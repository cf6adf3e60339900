.subckt rfout_term rfout arm enable vdd vss params: wsw=56u
.param fingers={2*max(1, floor(wsw/8u+0.5))}

* control, enable high turns the termination on
* enableb also feeds the four bias resistors, 0.5 mA at the turn-on edge, and the wells' divider
xpinv enableb enable vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=16.72u
xninv enableb enable vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=7.52u ps=13.04u
xpclamp clampgate enableb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.72u
xnclamp clampgate enableb vss vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.19p as=0.34p pd=1.38u ps=2.68u

* stack gate driver
* off, the stack sits at VDD and its gates a pmos threshold lower. a gate at VSS would put 2 V
* across the top device's gate and drain at full swing.
xpgate gate enableb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=16.72u
xngate gate enableb offlevel vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=5.52u ps=9.36u
xpoff offlevel offlevel vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xroff offlevel vss vss rppd w=0.5u l=200u

* dc blocks at both ends
* the clamp empties the blocks through the stack when it turns on, so the termination is on
* within a nanosecond instead of the 20 ns of the bias resistors
xblock rfout d1 cap_cmim w=36u l=36u
xground bottom vss cap_cmim w=36u l=36u
xclamp bottom clampgate vss vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.36p pd=26.28u ps=33.04u

* switch stack
* three thin-oxide devices share the 3.5 V of swing that rfout reaches at full power, and their
* gates follow the channel through 2 kohm, 30 times their reactance. the stack is the termination
* resistance: 46 ohm at ss_hot, 36 ohm at tt at the designed way currents (rfout_term bench)
xm1 d1 g1 n2 w1 sg13_lv_nmos w={wsw} l=0.13u ng={fingers}
+ ad={wsw*0.19u} pd={wsw+0.38u*fingers} as={wsw/fingers*(0.68u+(fingers-2)*0.19u)} ps={2*(wsw/fingers*(1+fingers/2)+0.68u+(fingers-2)*0.19u)}
xm2 n2 g2 n3 w2 sg13_lv_nmos w={wsw} l=0.13u ng={fingers}
+ ad={wsw*0.19u} pd={wsw+0.38u*fingers} as={wsw/fingers*(0.68u+(fingers-2)*0.19u)} ps={2*(wsw/fingers*(1+fingers/2)+0.68u+(fingers-2)*0.19u)}
xm3 n3 g3 bottom w3 sg13_lv_nmos w={wsw} l=0.13u ng={fingers}
+ ad={wsw*0.19u} pd={wsw+0.38u*fingers} as={wsw/fingers*(0.68u+(fingers-2)*0.19u)} ps={2*(wsw/fingers*(1+fingers/2)+0.68u+(fingers-2)*0.19u)}
xrg1 gate g1 vss rppd w=0.5u l=4u
xrg2 gate g2 vss rppd w=0.5u l=4u
xrg3 gate g3 vss rppd w=0.5u l=4u

* isolated wells
* each device sits in an isolbox of its own, so its bulk can follow its channel. the 12 um by 9 um
* box holds the 14 fingers and a well tap inside its 1.05 um n-well ring
xiso1 w1 nw1 vss isolbox l=12u w=9u
xiso2 w2 nw2 vss isolbox l=12u w=9u
xiso3 w3 nw3 vss isolbox l=12u w=9u

* well coupling
* the well's own capacitance through its isolbox holds it back at rf, so two mims tie it to its
* device's drain and source. the drain side is the larger, because the well otherwise lags the
* midpoint and the drain junction forward-biases at the trough on with rfout open (0.57 V without
* the mims, 0.24 V with them, rfout_term bench). the bottom device's source is ac ground, so its
* pair is closer to equal
xcd1 d1 w1 cap_cmim w=9u l=9u
xcs1 n2 w1 cap_cmim w=4u l=4u
xcd2 n2 w2 cap_cmim w=8u l=8u
xcs2 n3 w2 cap_cmim w=4u l=4u
xcd3 n3 w3 cap_cmim w=7u l=7u
xcs3 bottom w3 cap_cmim w=5u l=5u

* well and n-well bias
* off, the wells sit at half of VDD, 0.6 V below the stack, because an off device's drain-source
* swing would otherwise forward-bias its junctions at every trough. on, they sit at VSS with the
* stack. 20 kohm to each well and n-well leaves them free at rf, and the n-wells stay at VDD
xrw1 wellbias w1 vss rppd w=0.5u l=40u
xrw2 wellbias w2 vss rppd w=0.5u l=40u
xrw3 wellbias w3 vss rppd w=0.5u l=40u
xrtop enableb wellbias vss rppd w=0.5u l=90u
xrbottom wellbias vss vss rppd w=0.5u l=90u
xrn1 vdd nw1 vss rppd w=0.5u l=40u
xrn2 vdd nw2 vss rppd w=0.5u l=40u
xrn3 vdd nw3 vss rppd w=0.5u l=40u

* first-arm trim
* on, the stack's own capacitance (61 fF against 34 fF off, tt) and the pad's sit at rfout, where
* the combiner is tuned for the off termination, and ways 1 and 2 swing higher. capacitance at the
* first shunt arm acts against that at rfout, so a mim is switched onto the arm with the stack,
* 32 fF more than off at tt. off, the lower mim holds the switch's drain to 0.3 of the arm's swing
* around half of VDD, and the series pair is part of the arm with xc1
xcarm arm armtrim cap_cmim w=9.6u l=9.6u
xcarmfloor armtrim vss cap_cmim w=13.2u l=13.2u
xmarm armtrim clampgate vss vss sg13_lv_nmos w=96u l=0.13u ng=24 ad=18.24p as=19.44p pd=105.12u ps=113.72u
xrarm wellbias armtrim vss rppd w=0.5u l=40u

* stack bias, VDD off and VSS on
xrc1 enableb d1 vss rppd w=0.5u l=20u
xrc2 enableb n2 vss rppd w=0.5u l=20u
xrc3 enableb n3 vss rppd w=0.5u l=20u
xrc4 enableb bottom vss rppd w=0.5u l=20u
.ends rfout_term
