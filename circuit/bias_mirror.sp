.subckt bias_mirror iref vtail vbase vdet ibamp vdd vss

* reference mirrors, 20.7 uA a finger
* gm/ID 11 at L 0.5u: 5 uA/um
xmref iref iref vss vss sg13_lv_nmos w=16u l=2u m=5 ad=5.44p as=5.44p pd=32.7u ps=32.7u
xmcopy vdet iref vss vss sg13_lv_nmos w=16u l=2u m=5 ad=5.44p as=5.44p pd=32.7u ps=32.7u
* gm/ID 7.7 at L 0.5u: 5 uA/um
xpref vdet vdet vdd vdd sg13_lv_pmos w=16u l=2u m=5 ad=5.44p as=5.44p pd=32.7u ps=32.7u
xcvdet vdet vdd cap_cmim w=20u l=20u

* tail gate level
* IREF arrives as about 103.5 uA (its 200 kohm leak included), so 23 fingers give the 476 uA of one tail unit
xpvtail vtail vdet vdd vdd sg13_lv_pmos w=16u l=2u m=23 ad=5.44p as=5.44p pd=32.7u ps=32.7u
* replica pair of one cell at the cells' emitter density, base at vbase
xqtail vtail vbase etail vss npn13G2 Nx=2 selft=0
* one tail unit, gm/ID 17 at L 0.13u: 7.4 uA/um
xmtail etail vtail vss vss sg13_lv_nmos w=64u l=0.13u ad=21.8p as=21.8p pd=128.7u ps=128.7u
xcvtail vtail vss cap_cmim w=58u l=58u

* op-amp bias current
xpamp ibamp vdet vdd vdd sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u

* emitter level reference
xptarget target vdet vdd vdd sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xrtarget target vss vss rppd w=1u l=26u
xctarget target vss cap_cmim w=20u l=20u

* base level replica, five tail units under ten emitters
xqbase vbase vbase ebase vss npn13G2 Nx=10 selft=0
xmbase1 ebase vtail vss vss sg13_lv_nmos w=64u l=0.13u ad=21.8p as=21.8p pd=128.7u ps=128.7u
xmbase2 ebase vtail vss vss sg13_lv_nmos w=64u l=0.13u ad=21.8p as=21.8p pd=128.7u ps=128.7u
xmbase3 ebase vtail vss vss sg13_lv_nmos w=64u l=0.13u ad=21.8p as=21.8p pd=128.7u ps=128.7u
xmbase4 ebase vtail vss vss sg13_lv_nmos w=64u l=0.13u ad=21.8p as=21.8p pd=128.7u ps=128.7u
xmbase5 ebase vtail vss vss sg13_lv_nmos w=64u l=0.13u ad=21.8p as=21.8p pd=128.7u ps=128.7u

* error amplifier
xptail otail vdet vdd vdd sg13_lv_pmos w=16u l=2u m=2 ad=5.44p as=5.44p pd=32.7u ps=32.7u
* gm/ID 20 at L 0.5u: 1.5 uA/um
xpin1 oleft ebase otail vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xpin2 gate target otail vdd sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xnload1 oleft oleft vss vss sg13_lv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xnload2 gate oleft vss vss sg13_lv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u

* pass device in triode, under 0.1 V at ss_cold
xppass vbase gate vdd vdd sg13_lv_pmos w=400u l=0.13u ad=136p as=136p pd=800.7u ps=800.7u
xcvbase vbase vss cap_cmim w=82u l=82u

.ends bias_mirror
