.subckt rfout_term rfout enable vdd vss params: wsw=56u
.param fingers={2*max(1, floor(wsw/8u+0.5))}

* control, enable high turns the termination on
* enableb also feeds the four bias resistors, 0.5 mA at the turn-on edge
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
* resistance: 59 ohm at ss_hot, 39 ohm at tt at the designed way currents (rfout_term bench)
xm1 d1 g1 n2 vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers}
+ ad={wsw*0.19u} pd={wsw+0.38u*fingers} as={wsw/fingers*(0.68u+(fingers-2)*0.19u)} ps={2*(wsw/fingers*(1+fingers/2)+0.68u+(fingers-2)*0.19u)}
xm2 n2 g2 n3 vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers}
+ ad={wsw*0.19u} pd={wsw+0.38u*fingers} as={wsw/fingers*(0.68u+(fingers-2)*0.19u)} ps={2*(wsw/fingers*(1+fingers/2)+0.68u+(fingers-2)*0.19u)}
xm3 n3 g3 bottom vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers}
+ ad={wsw*0.19u} pd={wsw+0.38u*fingers} as={wsw/fingers*(0.68u+(fingers-2)*0.19u)} ps={2*(wsw/fingers*(1+fingers/2)+0.68u+(fingers-2)*0.19u)}
xrg1 gate g1 vss rppd w=0.5u l=4u
xrg2 gate g2 vss rppd w=0.5u l=4u
xrg3 gate g3 vss rppd w=0.5u l=4u

* stack bias, VDD off and VSS on
xrc1 enableb d1 vss rppd w=0.5u l=20u
xrc2 enableb n2 vss rppd w=0.5u l=20u
xrc3 enableb n3 vss rppd w=0.5u l=20u
xrc4 enableb bottom vss rppd w=0.5u l=20u
.ends rfout_term
