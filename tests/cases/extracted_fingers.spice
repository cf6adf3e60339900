* two fingers of one switch drawn in opposite orientations, a source finger, an npn and wiring
.subckt cell cp bp g vtail vss
X0 tail g mid vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X1 mid g tail vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X2 mid vtail vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=0.13u pre_layout=0
Xq1 cp bp tail vss npn13g2 nx=2
X3 bp cp cap_cmim l=1.145u w=1.145u
Cw0 cp vss 2e-14
.ends cell
