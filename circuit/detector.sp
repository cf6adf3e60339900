.subckt detector inp inn out vdet vdd vss params: couple=1.2u

* offset replica, the same pair without rf
* W/L 8, from L 0.5u at W/L 8: gm/ID 7.7, 4.9 uA/um
xpsource rep vdet vdd vdd sg13_lv_pmos w=16u l=2u m=6 ad=5.44p as=5.44p pd=32.7u ps=32.7u
* 62 uA an emitter, npn table at 27 C: Vbe 0.77 V at 49 uA, 0.78 V at 69 uA
xqrep1 rep rep erep vss npn13G2 Nx=1 selft=0
xqrep2 rep rep erep vss npn13G2 Nx=1 selft=0
xrerep erep vss vss rppd w=3u l=5u
xcrep rep vss cap_cmim w=4u l=4u

* squaring pair
* 2 fF couplers load the primary with about 1.5 fF a side
xccouple1 inp base1 cap_cmim w={couple} l={couple}
xccouple2 inn base2 cap_cmim w={couple} l={couple}
xrbase1 rep base1 vss rppd w=0.5u l=10u
xrbase2 rep base2 vss rppd w=0.5u l=10u
xqsquare1 raw base1 esquare vss npn13G2 Nx=1 selft=0
xqsquare2 raw base2 esquare vss npn13G2 Nx=1 selft=0
xresquare esquare vss vss rppd w=3u l=5u
xcesquare esquare vss cap_cmim w=5u l=5u

* load and filter
* the collectors' own capacitance sets the raw pole, so the load is 1.4 kohm at three times the
* current, which keeps the drop of a 4 kohm load and settles within 1 ns
xrload vdd raw vss rppd w=1u l=5.2u
xcraw raw vss cap_cmim w=2.5u l=2.5u
xrfilter raw out vss rppd w=1u l=5u
xcfilter out vss cap_cmim w=4u l=4u

.ends detector
