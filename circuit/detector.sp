.subckt detector inp inn out vdet vdd vss

* offset replica, the same pair without rf
* W/L 8, from L 0.5u at W/L 8: gm/ID 7.7, 4.9 uA/um
xpsource rep vdet vdd vdd sg13_lv_pmos w=16u l=2u m=2 ad=5.44p as=5.44p pd=32.7u ps=32.7u
* 20.7 uA an emitter, npn table at 27 C: Vbe 0.75 V
xqrep1 rep rep erep vss npn13G2 Nx=1 selft=0
xqrep2 rep rep erep vss npn13G2 Nx=1 selft=0
xrerep erep vss vss rppd w=1u l=5u
xcrep rep vss cap_cmim w=12u l=12u

* squaring pair
* 2 fF couplers load the primary with about 1.5 fF a side
xccouple1 inp base1 cap_cmim w=1.2u l=1.2u
xccouple2 inn base2 cap_cmim w=1.2u l=1.2u
xrbase1 rep base1 vss rppd w=0.5u l=40u
xrbase2 rep base2 vss rppd w=0.5u l=40u
xqsquare1 raw base1 esquare vss npn13G2 Nx=1 selft=0
xqsquare2 raw base2 esquare vss npn13G2 Nx=1 selft=0
xresquare esquare vss vss rppd w=1u l=5u
xcesquare esquare vss cap_cmim w=10u l=10u

* load and filter
xrload vdd raw vss rppd w=1u l=15.5u
xcraw raw vss cap_cmim w=4.5u l=4.5u
xrfilter raw out vss rppd w=1u l=5u
xcfilter out vss cap_cmim w=5.8u l=5.8u

.ends detector
