* code line driver: two inverters on VDD into one cell's tail switch gate
* scale is the load in 32 um switch-gate units (one 64 um tail unit), plus 0.25 for the code line

.subckt code_driver in out vdd vss params: scale=1

* fingers near 4 um, junctions as the kit computes them for an even finger count
.param w_p1={4u*scale} ng_p1={2*max(1, floor(w_p1/8u+0.5))}
.param w_n1={2u*scale} ng_n1={2*max(1, floor(w_n1/8u+0.5))}
.param w_p2={16u*scale} ng_p2={2*max(1, floor(w_p2/8u+0.5))}
.param w_n2={8u*scale} ng_n2={2*max(1, floor(w_n2/8u+0.5))}

* input inverter, a quarter of the output stage's gate
* pmos at Vgs -1.2 V, L 0.13u: 120 uA/um; nmos at Vgs 1.2 V: 277 uA/um
xmp1 gate in vdd vdd sg13_lv_pmos w={w_p1} l=0.13u ng={ng_p1}
+ ad={w_p1*0.19u} pd={w_p1+0.38u*ng_p1}
+ as={w_p1/ng_p1*(0.68u+(ng_p1-2)*0.19u)} ps={2*(w_p1/ng_p1*(1+ng_p1/2)+0.68u+(ng_p1-2)*0.19u)}
xmn1 gate in vss vss sg13_lv_nmos w={w_n1} l=0.13u ng={ng_n1}
+ ad={w_n1*0.19u} pd={w_n1+0.38u*ng_n1}
+ as={w_n1/ng_n1*(0.68u+(ng_n1-2)*0.19u)} ps={2*(w_n1/ng_n1*(1+ng_n1/2)+0.68u+(ng_n1-2)*0.19u)}

* output inverter, 2.2 mA of pull-down per unit for about 30 ps into 50 fF
xmp2 out gate vdd vdd sg13_lv_pmos w={w_p2} l=0.13u ng={ng_p2}
+ ad={w_p2*0.19u} pd={w_p2+0.38u*ng_p2}
+ as={w_p2/ng_p2*(0.68u+(ng_p2-2)*0.19u)} ps={2*(w_p2/ng_p2*(1+ng_p2/2)+0.68u+(ng_p2-2)*0.19u)}
xmn2 out gate vss vss sg13_lv_nmos w={w_n2} l=0.13u ng={ng_n2}
+ ad={w_n2*0.19u} pd={w_n2+0.38u*ng_n2}
+ as={w_n2/ng_n2*(0.68u+(ng_n2-2)*0.19u)} ps={2*(w_n2/ng_n2*(1+ng_n2/2)+0.68u+(ng_n2-2)*0.19u)}

.ends code_driver
