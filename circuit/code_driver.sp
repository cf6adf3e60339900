* code line driver: two inverters on VDD into one cell's tail switch gate
* scale is the load in 32 um switch-gate units (one 64 um tail unit), plus 0.25 for the code line

.subckt code_driver in out vdd vss params: scale=1

* fingers near 4 um, junctions as the kit computes them for an even finger count
.param w_p1={1u*scale} ng_p1={2*max(1, floor(w_p1/8u+0.5))}
.param w_n1={0.5u*scale} ng_n1={2*max(1, floor(w_n1/8u+0.5))}
.param w_p2={7u*scale} ng_p2={2*max(1, floor(w_p2/8u+0.5))}
.param w_n2={1.4u*scale} ng_n2={2*max(1, floor(w_n2/8u+0.5))}

* input inverter
xmp1 gate in vdd vdd sg13_lv_pmos w={w_p1} l=0.13u ng={ng_p1}
+ ad={w_p1*0.19u} pd={w_p1+0.38u*ng_p1}
+ as={w_p1/ng_p1*(0.68u+(ng_p1-2)*0.19u)} ps={2*(w_p1/ng_p1*(1+ng_p1/2)+0.68u+(ng_p1-2)*0.19u)}
xmn1 gate in vss vss sg13_lv_nmos w={w_n1} l=0.13u ng={ng_n1}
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
