* dpa_cell: one switched differential pair of a way's array

.subckt dpa_cell cp cn bp bn gate vss nx=2 wtail=128u cnscale=1 selft=0
* switching pair, about 1.9 mA per emitter at full tail (peak fT 319 GHz at 2.0 mA, 27 C)
xq1 cp bp tail vss npn13G2 Nx={nx} selft={selft}
xq2 cn bn tail vss npn13G2 Nx={nx} selft={selft}

* tail switch, gate between VSS and VTAIL
* 7.4 uA/um at Vgs 0.56 V, gm/ID 13 at L 0.13u; Vds near 0.12 V at the emitter node
xm tail gate vss vss sg13_lv_nmos w={wtail} l=0.13u ng={max(1, floor(wtail/4u))}
+ ad={0.17u*wtail} as={0.17u*wtail} pd={wtail} ps={wtail}

* neutralisation, base to the opposite collector
* off-state C_bc about 2.1 fF per emitter, matched by a MIM of 1.14 um per emitter, the minimum width
xcn1 bp cn cap_cmim w={cnscale*1.14u*sqrt(nx)} l={cnscale*1.14u*sqrt(nx)}
xcn2 bn cp cap_cmim w={cnscale*1.14u*sqrt(nx)} l={cnscale*1.14u*sqrt(nx)}
.ends dpa_cell
