* code line driver, VSS to VTAIL swing for one tail switch gate
* scale 1 drives one 64 um tail gate. Add 0.25 to the load's scale for its code line, which keeps
* the small drivers in step with the large ones.

.subckt code_driver in out vtail vdd vss params: scale=1

* fingers near 4 um to 5 um, junctions as the kit computes them for an even finger count
.param w_p1={24u*scale} ng_p1={2*max(1, floor(w_p1/10u+0.5))}
.param w_n1={24u*scale} ng_n1={2*max(1, floor(w_n1/8u+0.5))}
.param w_p2={150u*scale} ng_p2={2*max(1, floor(w_p2/10u+0.5))}
.param w_n2={5u*scale} ng_n2={2*max(1, floor(w_n2/8u+0.5))}

* input inverter on VDD
* pmos at Vgs -1.2 V, L 0.13u: 120 uA/um
xmp1 gate in vdd vdd sg13_lv_pmos w={w_p1} l=0.13u ng={ng_p1}
+ ad={w_p1*0.19u} pd={w_p1+0.38u*ng_p1}
+ as={w_p1/ng_p1*(0.68u+(ng_p1-2)*0.19u)} ps={2*(w_p1/ng_p1*(1+ng_p1/2)+0.68u+(ng_p1-2)*0.19u)}
* nmos at Vgs 1.2 V, L 0.13u: 277 uA/um
xmn1 gate in vss vss sg13_lv_nmos w={w_n1} l=0.13u ng={ng_n1}
+ ad={w_n1*0.19u} pd={w_n1+0.38u*ng_n1}
+ as={w_n1/ng_n1*(0.68u+(ng_n1-2)*0.19u)} ps={2*(w_n1/ng_n1*(1+ng_n1/2)+0.68u+(ng_n1-2)*0.19u)}

* output inverter on VTAIL
* the pmos sits in its own n-well at VTAIL and sees only Vgs -0.55 V (gm/ID 11.7 at L 0.13u: 6.2 uA/um
* at Vds -0.3 V), so it is 30 times the nmos to pull the tail gate up in about 90 ps
xmp2 out gate vtail vtail sg13_lv_pmos w={w_p2} l=0.13u ng={ng_p2}
+ ad={w_p2*0.19u} pd={w_p2+0.38u*ng_p2}
+ as={w_p2/ng_p2*(0.68u+(ng_p2-2)*0.19u)} ps={2*(w_p2/ng_p2*(1+ng_p2/2)+0.68u+(ng_p2-2)*0.19u)}
* nmos at Vgs 1.2 V, L 0.13u: 277 uA/um, kept small for a 55 ps fall
xmn2 out gate vss vss sg13_lv_nmos w={w_n2} l=0.13u ng={ng_n2}
+ ad={w_n2*0.19u} pd={w_n2+0.38u*ng_n2}
+ as={w_n2/ng_n2*(0.68u+(ng_n2-2)*0.19u)} ps={2*(w_n2/ng_n2*(1+ng_n2/2)+0.68u+(ng_n2-2)*0.19u)}

.ends code_driver
