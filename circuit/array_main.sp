* array_main: way 1, three binary and seven unary cells, 63 units of 414 uA
* each cell is dpa_cell written out, so that its inner nets carry the same names in the schematic
* and in the extraction (tail_u0, mid_u0); its dummy switch is 0.9 of the tail switch, as in dpa_cell

.subckt array_main cp cn bp bn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 vtail vss

* binary cells, weights 1, 2, 4; one emitter each (1.7 mA at weight 4, near the peak-fT current)
* cell b0
xq1_b0 cp bp tail_b0 vss npn13G2 Nx=1 selft=0
xq2_b0 cn bn tail_b0 vss npn13G2 Nx=1 selft=0
xs_b0 tail_b0 g0 mid_b0 vss sg13_lv_nmos w=32u l=0.13u ng=4
+ ad=6.08p pd=33.52u as=8.48p ps=50.12u
xd_b0 tail_b0 gb0 tail_b0 vss sg13_lv_nmos w=28.8u l=0.13u ng=4
+ ad=5.472p pd=30.32u as=7.632p ps=45.32u
xm_b0 mid_b0 vtail vss vss sg13_lv_nmos w=64u l=0.13u ng=8
+ ad=12.16p pd=67.04u as=14.56p ps=83.64u
xcn1_b0 bp cn cap_cmim w=1.14u l=1.14u
xcn2_b0 bn cp cap_cmim w=1.14u l=1.14u
* cell b1
xq1_b1 cp bp tail_b1 vss npn13G2 Nx=1 selft=0
xq2_b1 cn bn tail_b1 vss npn13G2 Nx=1 selft=0
xs_b1 tail_b1 g1 mid_b1 vss sg13_lv_nmos w=64u l=0.13u ng=8
+ ad=12.16p pd=67.04u as=14.56p ps=83.64u
xd_b1 tail_b1 gb1 tail_b1 vss sg13_lv_nmos w=57.6u l=0.13u ng=8
+ ad=10.944p pd=60.64u as=13.104p ps=75.64u
xm_b1 mid_b1 vtail vss vss sg13_lv_nmos w=128u l=0.13u ng=16
+ ad=24.32p pd=134.08u as=26.72p ps=150.68u
xcn1_b1 bp cn cap_cmim w=1.14u l=1.14u
xcn2_b1 bn cp cap_cmim w=1.14u l=1.14u
* cell b2
xq1_b2 cp bp tail_b2 vss npn13G2 Nx=1 selft=0
xq2_b2 cn bn tail_b2 vss npn13G2 Nx=1 selft=0
xs_b2 tail_b2 g2 mid_b2 vss sg13_lv_nmos w=128u l=0.13u ng=16
+ ad=24.32p pd=134.08u as=26.72p ps=150.68u
xd_b2 tail_b2 gb2 tail_b2 vss sg13_lv_nmos w=115.2u l=0.13u ng=14
+ ad=21.888p pd=120.52u as=24.3566p ps=137.577u
xm_b2 mid_b2 vtail vss vss sg13_lv_nmos w=256u l=0.13u ng=32
+ ad=48.64p pd=268.16u as=51.04p ps=284.76u
xcn1_b2 bp cn cap_cmim w=1.14u l=1.14u
xcn2_b2 bn cp cap_cmim w=1.14u l=1.14u

* unary cells, weight 8, 3.3 mA on two emitters
* their MIMs are 0.6 fF under dpa_cell's: the drawn bus crossings and risers add about 2.1 fF of
* base-to-opposite-collector coupling a side beyond the same-side coupling, and lo_zero still read
* way 1 over-neutralised by about as much again at tt
* cell u0
xq1_u0 cp bp tail_u0 vss npn13G2 Nx=2 selft=0
xq2_u0 cn bn tail_u0 vss npn13G2 Nx=2 selft=0
xs_u0 tail_u0 g3 mid_u0 vss sg13_lv_nmos w=256u l=0.13u ng=32
+ ad=48.64p pd=268.16u as=51.04p ps=284.76u
xd_u0 tail_u0 gb3 tail_u0 vss sg13_lv_nmos w=230.4u l=0.13u ng=28
+ ad=43.776p pd=241.04u as=46.2446p ps=258.097u
xm_u0 mid_u0 vtail vss vss sg13_lv_nmos w=512u l=0.13u ng=64
+ ad=97.28p pd=536.32u as=99.68p ps=552.92u
xcn1_u0 bp cn cap_cmim w=1.485u l=1.485u
xcn2_u0 bn cp cap_cmim w=1.485u l=1.485u
* cell u1
xq1_u1 cp bp tail_u1 vss npn13G2 Nx=2 selft=0
xq2_u1 cn bn tail_u1 vss npn13G2 Nx=2 selft=0
xs_u1 tail_u1 g4 mid_u1 vss sg13_lv_nmos w=256u l=0.13u ng=32
+ ad=48.64p pd=268.16u as=51.04p ps=284.76u
xd_u1 tail_u1 gb4 tail_u1 vss sg13_lv_nmos w=230.4u l=0.13u ng=28
+ ad=43.776p pd=241.04u as=46.2446p ps=258.097u
xm_u1 mid_u1 vtail vss vss sg13_lv_nmos w=512u l=0.13u ng=64
+ ad=97.28p pd=536.32u as=99.68p ps=552.92u
xcn1_u1 bp cn cap_cmim w=1.485u l=1.485u
xcn2_u1 bn cp cap_cmim w=1.485u l=1.485u
* cell u2
xq1_u2 cp bp tail_u2 vss npn13G2 Nx=2 selft=0
xq2_u2 cn bn tail_u2 vss npn13G2 Nx=2 selft=0
xs_u2 tail_u2 g5 mid_u2 vss sg13_lv_nmos w=256u l=0.13u ng=32
+ ad=48.64p pd=268.16u as=51.04p ps=284.76u
xd_u2 tail_u2 gb5 tail_u2 vss sg13_lv_nmos w=230.4u l=0.13u ng=28
+ ad=43.776p pd=241.04u as=46.2446p ps=258.097u
xm_u2 mid_u2 vtail vss vss sg13_lv_nmos w=512u l=0.13u ng=64
+ ad=97.28p pd=536.32u as=99.68p ps=552.92u
xcn1_u2 bp cn cap_cmim w=1.485u l=1.485u
xcn2_u2 bn cp cap_cmim w=1.485u l=1.485u
* cell u3
xq1_u3 cp bp tail_u3 vss npn13G2 Nx=2 selft=0
xq2_u3 cn bn tail_u3 vss npn13G2 Nx=2 selft=0
xs_u3 tail_u3 g6 mid_u3 vss sg13_lv_nmos w=256u l=0.13u ng=32
+ ad=48.64p pd=268.16u as=51.04p ps=284.76u
xd_u3 tail_u3 gb6 tail_u3 vss sg13_lv_nmos w=230.4u l=0.13u ng=28
+ ad=43.776p pd=241.04u as=46.2446p ps=258.097u
xm_u3 mid_u3 vtail vss vss sg13_lv_nmos w=512u l=0.13u ng=64
+ ad=97.28p pd=536.32u as=99.68p ps=552.92u
xcn1_u3 bp cn cap_cmim w=1.485u l=1.485u
xcn2_u3 bn cp cap_cmim w=1.485u l=1.485u
* cell u4
xq1_u4 cp bp tail_u4 vss npn13G2 Nx=2 selft=0
xq2_u4 cn bn tail_u4 vss npn13G2 Nx=2 selft=0
xs_u4 tail_u4 g7 mid_u4 vss sg13_lv_nmos w=256u l=0.13u ng=32
+ ad=48.64p pd=268.16u as=51.04p ps=284.76u
xd_u4 tail_u4 gb7 tail_u4 vss sg13_lv_nmos w=230.4u l=0.13u ng=28
+ ad=43.776p pd=241.04u as=46.2446p ps=258.097u
xm_u4 mid_u4 vtail vss vss sg13_lv_nmos w=512u l=0.13u ng=64
+ ad=97.28p pd=536.32u as=99.68p ps=552.92u
xcn1_u4 bp cn cap_cmim w=1.485u l=1.485u
xcn2_u4 bn cp cap_cmim w=1.485u l=1.485u
* cell u5
xq1_u5 cp bp tail_u5 vss npn13G2 Nx=2 selft=0
xq2_u5 cn bn tail_u5 vss npn13G2 Nx=2 selft=0
xs_u5 tail_u5 g8 mid_u5 vss sg13_lv_nmos w=256u l=0.13u ng=32
+ ad=48.64p pd=268.16u as=51.04p ps=284.76u
xd_u5 tail_u5 gb8 tail_u5 vss sg13_lv_nmos w=230.4u l=0.13u ng=28
+ ad=43.776p pd=241.04u as=46.2446p ps=258.097u
xm_u5 mid_u5 vtail vss vss sg13_lv_nmos w=512u l=0.13u ng=64
+ ad=97.28p pd=536.32u as=99.68p ps=552.92u
xcn1_u5 bp cn cap_cmim w=1.485u l=1.485u
xcn2_u5 bn cp cap_cmim w=1.485u l=1.485u
* cell u6
xq1_u6 cp bp tail_u6 vss npn13G2 Nx=2 selft=0
xq2_u6 cn bn tail_u6 vss npn13G2 Nx=2 selft=0
xs_u6 tail_u6 g9 mid_u6 vss sg13_lv_nmos w=256u l=0.13u ng=32
+ ad=48.64p pd=268.16u as=51.04p ps=284.76u
xd_u6 tail_u6 gb9 tail_u6 vss sg13_lv_nmos w=230.4u l=0.13u ng=28
+ ad=43.776p pd=241.04u as=46.2446p ps=258.097u
xm_u6 mid_u6 vtail vss vss sg13_lv_nmos w=512u l=0.13u ng=64
+ ad=97.28p pd=536.32u as=99.68p ps=552.92u
xcn1_u6 bp cn cap_cmim w=1.485u l=1.485u
xcn2_u6 bn cp cap_cmim w=1.485u l=1.485u
.ends array_main
