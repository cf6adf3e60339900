.subckt test_buffer_amp inp inn out ibamp vdd vss

* bias, 20.7 uA in
* gm/ID 13 at L 0.5u: 5 uA/um
xnbias ibamp ibamp vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xntail tail ibamp vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input pair, the detector levels sit at 0.8 V to 1.1 V
* gm/ID 22 at L 0.5u: 0.83 uA/um
xnin1 first inp tail vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xnin2 mirror inn tail vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.7u ps=20.7u
* low Vsg keeps the first stage output high enough for a 1.1 V input
* gm/ID 19 at L 0.2u: 0.86 uA/um
xpload1 mirror mirror vdd vdd sg13_lv_pmos w=10u l=0.2u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xpload2 first mirror vdd vdd sg13_lv_pmos w=10u l=0.2u ad=3.4p as=3.4p pd=20.7u ps=20.7u

* output stage, 248 uA at the load's density
* 10 um fingers, because one wide pmos finger carries a fraction of the current in these models
xpout out first vdd vdd sg13_lv_pmos w=10u l=0.2u m=24 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xnout out ibamp vss vss sg13_lv_nmos w=4u l=0.5u m=12 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* miller compensation with nulling resistor
xrzero first comp vss rppd w=2u l=4u
xccomp comp out cap_cmim w=40u l=40u

.ends test_buffer_amp

.subckt test_buffer inp out ibamp vdd vss
xamp inp out out ibamp vdd vss test_buffer_amp
.ends test_buffer
