* bias_mirror: references, one VTAIL loop per way and the VBASE loop

.subckt bias_mirror iref vtail1 vtail2 vtail3 vtail4 b1p b1n b2p b2n b3p b3n b4p b4n
+ vbase vdet ibamp vdd vss
xref iref ncascode pcascode vdet ibamp vdd vss bias_reference

* one tail loop per way, so that a code step in one way leaves the other ways' tails alone
* shunt emitters and pull-up fingers split the single loop's 20 and 145 by each way's tail width
* (22 %, 41 %, 25 % and 12 % of 18.2 mm), at 150 uA an emitter. each decoupling cap is 2.5 times
* its share of the single loop's 115 um, because a way's own turn-on kick then reached 6.9 % of its
* current at ff_cold in the code_step bench (2.8 % with these)
xtail1 b1p b1n vtail1 vtail1 vdet pcascode vdd vss bias_tail nshunt=4 npull=29 side=82u
xtail2 b2p b2n vtail2 vtail2 vdet pcascode vdd vss bias_tail nshunt=8 npull=58 side=117u
xtail3 b3p b3n vtail3 vtail3 vdet pcascode vdd vss bias_tail nshunt=5 npull=36 side=93u
xtail4 b4p b4n vtail4 vtail4 vdet pcascode vdd vss bias_tail nshunt=3 npull=22 side=72u

xbase vbase vbase iref ncascode pcascode vdet vdd vss bias_base
.ends bias_mirror

.subckt bias_reference iref ncascode pcascode vdet ibamp vdd vss

* reference mirrors, 20.7 uA a finger
* the cascodes hold both mirror drains near 0.3 V, so the copy no longer follows VDD through vdet
* W/L 2, from L 0.5u at W/L 2: gm/ID 7.2, 19.5 uA/um
xmref refsource iref vss vss sg13_lv_nmos w=4u l=2u m=5 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcopy copysource iref vss vss sg13_lv_nmos w=4u l=2u m=5 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* W/L 4, from L 0.5u at W/L 2: gm/ID 9.5, 10.5 uA/um
xmrefcas iref ncascode refsource vss sg13_lv_nmos w=8u l=2u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmcopycas vdet ncascode copysource vss sg13_lv_nmos w=8u l=2u m=5 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* W/L 0.5, sized for a Vgs near 0.7 V (L 0.5u at W/L 2: 45.8 uA/um at 0.7 V)
xncascode ncascode ncascode vss vss sg13_lv_nmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrncascode vdd ncascode vss rppd w=1u l=90u
* W/L 8, from L 0.5u at W/L 8: gm/ID 7.7, 4.9 uA/um
xpref vdet vdet vdd vdd sg13_lv_pmos w=16u l=2u m=5 ad=5.44p as=5.44p pd=32.7u ps=32.7u
xcvdet vdet vdd cap_cmim w=20u l=20u

* op-amp bias current
xpamp ibamp vdet vdd vdd sg13_lv_pmos w=16u l=2u ad=5.44p as=5.44p pd=32.7u ps=32.7u

* pmos cascode bias, about 0.9 V below VDD
* W/L 1.5, from L 0.5u at W/L 2: Vgs 0.9 V, 20.5 uA/um
xpcascode pcascode pcascode vdd vdd sg13_lv_pmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xrpcascode pcascode vss vss rppd w=1u l=58u
xcpcascode pcascode vdd cap_cmim w=20u l=20u
.ends bias_reference

* one way's VTAIL loop; vtail is the shunt's output, vsense the replica's gate, tied in bias_mirror
.subckt bias_tail bp bn vtail vsense vdet pcascode vdd vss params: nshunt=5 npull=36 side=93u

* tail replica, four 64 um units at 1.66 mA
* W/L 8.2 for the 2 % that the cascoded drain loses against the diode, and 82 fingers for the 2.5 %
* that L 1u carries below the L 2u reference at tt; L 2u fingers put too much gate on vdet
xpvtail tailref vdet vdd vdd sg13_lv_pmos w=8.2u l=1u m=82 ad=2.79p as=2.79p pd=17.08u ps=17.08u
* gm/ID 13 at L 0.13u: 4.5 uA/um
xpvtailcas tailsense pcascode tailref vdd sg13_lv_pmos w=320u l=0.13u ng=32 ad=60.8p as=63.2p pd=335.04u ps=351.64u
* a pair on the way's own base bus, so that the replica's emitter rides the LO as the cells' do and
* the loop sets VTAIL for the swing that the way really has
* one emitter a side at 1.66 mA, the density of the unary cells (1.65 mA an emitter) and of the
* weight-4 cell; a pair at 414 uA an emitter left the cell 10 % short (cell_tail bench), because its
* Vbe sits 36 mV lower and the tail source is steep in Vds
xqtailp tailsense bp etail vss npn13G2 Nx=1 selft=0
xqtailn tailsense bn etail vss npn13G2 Nx=1 selft=0
xstail etail vdd stail vss sg13_lv_nmos w=128u l=0.13u ng=16 ad=24.32p as=26.72p pd=134.08u ps=150.68u
* gm/ID 13 at L 0.13u: 6.5 uA/um, as in the cells
xmtail stail vsense vss vss sg13_lv_nmos w=256u l=0.13u ng=32 ad=48.64p as=51.04p pd=268.16u ps=284.76u
* the replica's fourfold gm and the larger VTAIL cap are met by a lead resistor 2.5 times as wide as
* the single loop's 2u by 4u, which keeps the crossover at 0.3 to 0.4 GHz with 68 to 70 deg
xrtaillead tailsense taillead vss rppd w=5u l=4u
xctaillead taillead vdd cap_cmim w=110u l=110u

* tail shunt, class A against the pull-up
* gm/ID 13 at L 0.13u: 4.5 uA/um
xptaildrive tailmirror tailsense vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4 ad=5.7p as=7.95p pd=31.52u ps=47.12u
* 150 uA an emitter, npn table at 27 C: fT 125 GHz
xqtailmirror tailmirror tailmirror vss vss npn13G2 Nx=1 selft=0
xqtailshunt vtail tailmirror vss vss npn13G2 Nx={nshunt} selft=0
* pull-up at W/L 8 and L 0.5u, as the base sense reference: its current needs no precision, and
* 16u by 2u fingers put so much gate on vdet that the loops took over 300 ns to start
xptailpull vtail vdet vdd vdd sg13_lv_pmos w=4u l=0.5u m={npull} ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcvtail vtail vss cap_cmim w={side} l={side}
.ends bias_tail

* the VBASE loop; vbase is the shunt and pass output, vsense the sense input, tied in bias_mirror
.subckt bias_base vbase vsense iref ncascode pcascode vdet vdd vss

* base sense
* L 0.5u at W/L 8: gm/ID 7.7, 4.9 uA/um
xpbaseref baseref vdet vdd vdd sg13_lv_pmos w=4u l=0.5u m=40 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* gm/ID 10.6 at L 0.13u: 8.1 uA/um
xpbasecas basesense pcascode baseref vdd sg13_lv_pmos w=80u l=0.13u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
* the sense npn sits 0.2 V below VBASE, so its emitter on VSS stands for the cells' emitter at
* the target; the cap carries VBASE steps to its base at full size
xrshift vsense baseshift vss rppd w=1u l=36u
xcshift vsense baseshift cap_cmim w=40u l=40u
xnshift shiftsource iref vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnshiftcas baseshift ncascode shiftsource vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 176 uA an emitter, npn table at 27 C: fT 140 GHz
xqbasesense basesense baseshift vss vss npn13G2 Nx=4 selft=0
* lead zero near 70 MHz against a crossover of 0.3 to 0.6 GHz (62 to 74 deg); with 2.4 pF here and
* 141 um of VBASE cap it crossed at 1.25 GHz and rang 22 % to 44 % after a kick. a 210 ohm lead
* damped it as well, but with under half of this gain VBASE then sat 6 mV low for nanoseconds after
* a code step at ss_hot
xrbaselead basesense baselead vss rppd w=2u l=4u
xcbaselead baselead vdd cap_cmim w=52u l=52u

* base shunt
* gm/ID 13 at L 0.13u: 4.5 uA/um
xpbasedrive basemirror basesense vdd vdd sg13_lv_pmos w=44u l=0.13u ng=4 ad=8.36p as=11.66p pd=45.52u ps=68.12u
* 190 uA an emitter, npn table at 27 C: fT 145 GHz
xqbasemirror basemirror basemirror vss vss npn13G2 Nx=1 selft=0
xqbaseshunt vbase basemirror vss vss npn13G2 Nx=10 selft=0

* pass device
* it is trimmed slowly so that the shunt keeps 1.3 to 1.9 mA in reserve for the base current
xppasscopy passgate basesense vdd vdd sg13_lv_pmos w=4.4u l=0.13u ad=1.5p as=1.5p pd=9.48u ps=9.48u
xnpassref passgate iref vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcpassgate passgate vdd cap_cmim w=40u l=40u
* gm/ID 9.5 at L 0.13u: 10.5 uA/um; in triode under 60 mV at ss_cold
* 10 um fingers, because one wide pmos finger carries a fraction of the current in these models
xppass vbase passgate vdd vdd sg13_lv_pmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u
* 86 pF, so that the 560 ohm lead keeps its gain at a crossover under 0.6 GHz
xcvbase vbase vss cap_cmim w=240u l=240u
.ends bias_base
