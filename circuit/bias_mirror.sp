.subckt bias_mirror iref vtail vbase vdet ibamp vdd vss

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

* tail replica
* 16.4 um fingers make up the 2% that the cascoded drain loses against the diode
xpvtail tailref vdet vdd vdd sg13_lv_pmos w=16.4u l=2u m=20 ad=5.58p as=5.58p pd=33.48u ps=33.48u
* gm/ID 13 at L 0.13u: 4.5 uA/um
xpvtailcas tailsense pcascode tailref vdd sg13_lv_pmos w=80u l=0.13u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
* one emitter at 414 uA, nearest the cells' density: a unary cell with the LO running sits at
* 1.65 mA an emitter, and a sparser replica left its tail 10 % short in the cell_tail bench
* (npn table at 27 C: Vbe 0.84 V at 414 uA)
xqtail tailsense vbase etail vss npn13G2 Nx=1 selft=0
xstail etail vdd stail vss sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
* gm/ID 14 at L 0.13u: 6.5 uA/um, as in the cells
xmtail stail vtail vss vss sg13_lv_nmos w=64u l=0.13u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
xrtaillead tailsense taillead vss rppd w=2u l=4u
xctaillead taillead vdd cap_cmim w=80u l=80u

* tail shunt, class A against a 3 mA pull-up
* gm/ID 13 at L 0.13u: 4.5 uA/um
xptaildrive tailmirror tailsense vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4 ad=5.7p as=7.95p pd=31.52u ps=47.12u
* 150 uA an emitter, npn table at 27 C: fT 125 GHz
xqtailmirror tailmirror tailmirror vss vss npn13G2 Nx=1 selft=0
xqtailshunt1 vtail tailmirror vss vss npn13G2 Nx=10 selft=0
xqtailshunt2 vtail tailmirror vss vss npn13G2 Nx=10 selft=0
xptailpull vtail vdet vdd vdd sg13_lv_pmos w=16u l=2u m=145 ad=5.44p as=5.44p pd=32.7u ps=32.7u
xcvtail vtail vss cap_cmim w=115u l=115u

* base sense
* L 0.5u at W/L 8: gm/ID 7.7, 4.9 uA/um
xpbaseref baseref vdet vdd vdd sg13_lv_pmos w=4u l=0.5u m=40 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* gm/ID 10.6 at L 0.13u: 8.1 uA/um
xpbasecas basesense pcascode baseref vdd sg13_lv_pmos w=80u l=0.13u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
* the sense npn sits 0.2 V below VBASE, so its emitter on VSS stands for the cells' emitter at
* the target; the cap carries VBASE steps to its base at full size
xrshift vbase baseshift vss rppd w=1u l=36u
xcshift vbase baseshift cap_cmim w=40u l=40u
xnshift shiftsource iref vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnshiftcas baseshift ncascode shiftsource vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 176 uA an emitter, npn table at 27 C: fT 140 GHz
xqbasesense basesense baseshift vss vss npn13G2 Nx=4 selft=0
xrbaselead basesense baselead vss rppd w=2u l=3u
xcbaselead baselead vdd cap_cmim w=40u l=40u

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
xcvbase vbase vss cap_cmim w=141u l=141u

.ends bias_mirror
