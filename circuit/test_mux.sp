.subckt test_mux in1 in2 in3 in4 sel1 sel2 sel3 sel4 out vdd vss

* select inverters
* pmos table at L 0.13u, Vgs 1.2 V: 120 uA/um
xpinv1 selb1 sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xninv1 selb1 sel1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpinv2 selb2 sel2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xninv2 selb2 sel2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpinv3 selb3 sel3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xninv3 selb3 sel3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpinv4 selb4 sel4 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xninv4 selb4 sel4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* transmission gates
* detector levels sit at 0.8 V to 1.1 V, so the pmos carries most of the conductance
* pmos table at L 0.13u, Vgs 0.8 V: 40 uA/um saturated, about 0.6 kohm in triode at w=8u
xpgate1 in1 selb1 out vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xngate1 in1 sel1 out vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpgate2 in2 selb2 out vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xngate2 in2 sel2 out vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpgate3 in3 selb3 out vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xngate3 in3 sel3 out vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpgate4 in4 selb4 out vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xngate4 in4 sel4 out vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends test_mux
