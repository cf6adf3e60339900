* dpa_cell: one switched differential pair of a way's array

.subckt dpa_cell cp cn bp bn gate gateb vtail vss nx=2 wtail=128u cnscale=1 selft=0 dummy=0.9
* switching pair, 1.6 to 2.0 mA per emitter at full tail (peak fT 319 GHz at 2.0 mA, 27 C)
xq1 cp bp tail vss npn13G2 Nx={nx} selft={selft}
xq2 cn bn tail vss npn13G2 Nx={nx} selft={selft}

* tail switch, gate between VSS and VDD; deep triode, a few mV at full tail current
* it sits above the current source, so the source's gate sees only its drain move, through C_gd
.param wsw={wtail/2}
.param ngs={2*max(1, floor(wsw/16u+0.5))}
xs tail gate mid vss sg13_lv_nmos w={wsw} l=0.13u ng={ngs}
+ ad={wsw*0.19u} pd={wsw+0.38u*ngs}
+ as={wsw/ngs*(0.68u+(ngs-2)*0.19u)} ps={2*(wsw/ngs*(1+ngs/2)+0.68u+(ngs-2)*0.19u)}

* dummy switch, drain and source on the emitter node, gate on the switch gate's complement
* it takes back at the emitters the channel charge that the switch gives out as it turns off.
* 0.9 of the switch, from a code_step sweep of 0.3 to 1.2 at tt and ff_cold
.param wdum={wsw*dummy}
.param ngd={2*max(1, floor(wdum/16u+0.5))}
xd tail gateb tail vss sg13_lv_nmos w={wdum} l=0.13u ng={ngd}
+ ad={wdum*0.19u} pd={wdum+0.38u*ngd}
+ as={wdum/ngd*(0.68u+(ngd-2)*0.19u)} ps={2*(wdum/ngd*(1+ngd/2)+0.68u+(ngd-2)*0.19u)}

* tail current source, gate held at VTAIL, about 8 um fingers as in the bias replica
* 6.5 uA/um at Vgs 0.47 V and Vds 0.15 V (gm/ID 13 at L 0.13u)
* the gate never switches, because a code step that charged every tail gate from VTAIL
* drew about 14 pC and starved the tails for tens of ns
.param ng={2*max(1, floor(wtail/16u+0.5))}
xm mid vtail vss vss sg13_lv_nmos w={wtail} l=0.13u ng={ng}
+ ad={wtail*0.19u} pd={wtail+0.38u*ng}
+ as={wtail/ng*(0.68u+(ng-2)*0.19u)} ps={2*(wtail/ng*(1+ng/2)+0.68u+(ng-2)*0.19u)}

* neutralisation, base to the opposite collector
* off-state C_bc about 2.1 fF per emitter, matched by a MIM of 1.14 um per emitter, the minimum width
xcn1 bp cn cap_cmim w={cnscale*1.14u*sqrt(nx)} l={cnscale*1.14u*sqrt(nx)}
xcn2 bn cp cap_cmim w={cnscale*1.14u*sqrt(nx)} l={cnscale*1.14u*sqrt(nx)}
.ends dpa_cell
