* code line driver: an input stage of one size, a lag stage that sets the way's turn-on and
* turn-off offsets, then a taper into one cell's tail switch gate (out) and its complement into the
* cell's dummy switch (outb)
* scale is the load in 32 um switch-gate units (one 64 um tail unit), plus 0.25 for the code line;
* dummy is the dummy switch's width against the tail switch's, as in dpa_cell

.subckt code_driver in out outb vdd vss params: scale=1 way=3 dummy=0.9

* lag resistor lengths, turn-on and turn-off. the ways turn on from the far end of the series
* chain: way 2 about one lo period after ways 3 and 4, way 1 about four, once the peaking
* primaries have built up. way 1 turns off about 40 ps after the others, within the peaking tanks'
* decay, because a way 1 that ran alone on either edge overstressed its cells. 38 ps a um at tt
.param lrise={way == 1 ? 4.2u : (way == 2 ? 1.6u : 0.5u)}
.param lfall={way == 1 ? 1.8u : 0.5u}

* fingers near 4 um, junctions as the kit computes them for an even finger count
.param w_p1={1u*scale} ng_p1={2*max(1, floor(w_p1/8u+0.5))}
.param w_n1={0.5u*scale} ng_n1={2*max(1, floor(w_n1/8u+0.5))}
.param w_p2={7u*scale} ng_p2={2*max(1, floor(w_p2/8u+0.5))}
.param w_n2={1.4u*scale} ng_n2={2*max(1, floor(w_n2/8u+0.5))}

* input stage
* the same in every driver, so the routed load of every enable is the same
xmpa early in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p pd=2.76u as=0.68p ps=5.36u
xmna early in vss vss sg13_lv_nmos w=1u l=0.13u ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u

* lag stage
* an rc of rppd and mim, because a starved mos stage moved 2.4 times between ff_cold and ss_hot.
* the node carries 40 fF in every driver (the mim tops up the taper's gate, about 1.8 fF a scale
* unit, and the complement's 1.5 fF), and the split drains let the rising and falling lags differ
xmpd lagrise early vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p pd=8.76u as=2.72p ps=21.36u
xmnd lagfall early vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=11.36u
* 260 ohm a square at 0.5 um
xrrise lagrise lag vss rppd w=0.5u l={lrise}
xrfall lagfall lag vss rppd w=0.5u l={lfall}
.param side_lag={sqrt(max(2f, 38.5f-1.8f*scale)/1.5f)*1u}
xclag lag vss cap_cmim w={side_lag} l={side_lag}

* taper
xmp1 gate lag vdd vdd sg13_lv_pmos w={w_p1} l=0.13u ng={ng_p1}
+ ad={w_p1*0.19u} pd={w_p1+0.38u*ng_p1}
+ as={w_p1/ng_p1*(0.68u+(ng_p1-2)*0.19u)} ps={2*(w_p1/ng_p1*(1+ng_p1/2)+0.68u+(ng_p1-2)*0.19u)}
xmn1 gate lag vss vss sg13_lv_nmos w={w_n1} l=0.13u ng={ng_n1}
+ ad={w_n1*0.19u} pd={w_n1+0.38u*ng_n1}
+ as={w_n1/ng_n1*(0.68u+(ng_n1-2)*0.19u)} ps={2*(w_n1/ng_n1*(1+ng_n1/2)+0.68u+(ng_n1-2)*0.19u)}

* slewing output stage
* long devices in saturation ramp every way's gates at one rate, in about 0.25 ns at tt and
* 0.3 ns at ss_hot. the falling edge is the slower, because the switch's channel charge leaves
* through the emitters and raises the collector current while the gate falls. edges twice as
* slow left the tails short of their current at the end of a 1 ns state at ss_hot.
* L 0.5u at Vgs 1.2 V: pmos 36 uA/um, nmos 145 uA/um
xmp2 out gate vdd vdd sg13_lv_pmos w={w_p2} l=0.5u ng={ng_p2}
+ ad={w_p2*0.19u} pd={w_p2+0.38u*ng_p2}
+ as={w_p2/ng_p2*(0.68u+(ng_p2-2)*0.19u)} ps={2*(w_p2/ng_p2*(1+ng_p2/2)+0.68u+(ng_p2-2)*0.19u)}
xmn2 out gate vss vss sg13_lv_nmos w={w_n2} l=0.5u ng={ng_n2}
+ ad={w_n2*0.19u} pd={w_n2+0.38u*ng_n2}
+ as={w_n2/ng_n2*(0.68u+(ng_n2-2)*0.19u)} ps={2*(w_n2/ng_n2*(1+ng_n2/2)+0.68u+(ng_n2-2)*0.19u)}

* complement, from the lag node through two small stages into a slewing stage scaled by the
* dummy's width, so its rising edge has the switch gate's slope and trails it by one stage. taken
* from the switch gate's own taper it trailed by a whole slewing stage, about 0.2 ns. its falling
* edge, as the cell turns on, is made ten times slower, because the dummy's channel charge
* released at once raised the turn-on current as much as it cut the turn-off peak
.param w_p3={max(0.3u, 1u*scale*dummy)} w_n3={max(0.3u, 0.5u*scale*dummy)}
.param w_p4={7u*scale*dummy} ng_p4={2*max(1, floor(w_p4/8u+0.5))}
.param w_n4={max(0.3u, 0.14u*scale*dummy)} ng_n4={2*max(1, floor(w_n4/8u+0.5))}
xmpc lagb lag vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnc lagb lag vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp3 mirror lagb vdd vdd sg13_lv_pmos w={w_p3} l=0.13u ad={w_p3*0.34u} as={w_p3*0.34u} pd={2*w_p3+0.68u} ps={2*w_p3+0.68u}
xmn3 mirror lagb vss vss sg13_lv_nmos w={w_n3} l=0.13u ad={w_n3*0.34u} as={w_n3*0.34u} pd={2*w_n3+0.68u} ps={2*w_n3+0.68u}
xmp4 outb mirror vdd vdd sg13_lv_pmos w={w_p4} l=0.5u ng={ng_p4}
+ ad={w_p4*0.19u} pd={w_p4+0.38u*ng_p4}
+ as={w_p4/ng_p4*(0.68u+(ng_p4-2)*0.19u)} ps={2*(w_p4/ng_p4*(1+ng_p4/2)+0.68u+(ng_p4-2)*0.19u)}
xmn4 outb mirror vss vss sg13_lv_nmos w={w_n4} l=1u ng={ng_n4}
+ ad={w_n4*0.19u} pd={w_n4+0.38u*ng_n4}
+ as={w_n4/ng_n4*(0.68u+(ng_n4-2)*0.19u)} ps={2*(w_n4/ng_n4*(1+ng_n4/2)+0.68u+(ng_n4-2)*0.19u)}
.ends code_driver

* VTAIL charge cancellation for one driver, scale as the driver's
* when the tail switches close, the sources' drains rise about 0.15 V and lift VTAIL through C_gd.
* an inverter on the switch gate line pushes the opposite charge into VTAIL through a MIM of
* 2.6 fF per tail unit, a value from the code_step bench at tt. the inverter's threshold sits near
* 0.5 V, where the drains move.
.subckt tail_cancel gate vtail vdd vss params: scale=1
.param units={scale-0.25}
.param w_p={max(0.3u, 0.75u*units)} w_n={max(0.3u, 0.75u*units)}
.param side={sqrt(2.6f*units/1.5f)*1u}
xmp comp gate vdd vdd sg13_lv_pmos w={w_p} l=0.5u ad={w_p*0.34u} as={w_p*0.34u} pd={2*w_p+0.68u} ps={2*w_p+0.68u}
xmn comp gate vss vss sg13_lv_nmos w={w_n} l=0.5u ad={w_n*0.34u} as={w_n*0.34u} pd={2*w_n+0.68u} ps={2*w_n+0.68u}
xc comp vtail cap_cmim w={side} l={side}
.ends tail_cancel
