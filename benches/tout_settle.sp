test_mux and test_buffer settling into the test pin, select 1 to 2

vvdd vdd 0 dc {vdd12}
iiref vdd iref dc 100u
rirefpar vdd iref 200k
xbias iref vtail1 vtail2 vtail3 vtail4 vbase vbase vbase vbase vbase vbase vbase vbase
+ vbase vdet ibamp vdd 0 bias_mirror

* detector-like levels behind the detectors' output resistance and filter cap
vlevel1 level1 0 dc 0.95
vlevel2 level2 0 dc 0.85
vlevel3 level3 0 dc 0.90
vlevel4 level4 0 dc 0.80
xrdet1 level1 in1 0 rppd w=1u l=20.5u
xrdet2 level2 in2 0 rppd w=1u l=20.5u
xrdet3 level3 in3 0 rppd w=1u l=20.5u
xrdet4 level4 in4 0 rppd w=1u l=20.5u
xcdet1 in1 0 cap_cmim w=5.8u l=5.8u
xcdet2 in2 0 cap_cmim w=5.8u l=5.8u
xcdet3 in3 0 cap_cmim w=5.8u l=5.8u
xcdet4 in4 0 cap_cmim w=5.8u l=5.8u

* select lines from two-inverter logic drivers, 100 ps source edges
vselect1 drive1 0 pwl(0 {vdd12} 20n {vdd12} 20.1n 0)
vselect2 drive2 0 pwl(0 0 20n 0 20.1n {vdd12})
xpdrv1 mid1 drive1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xndrv1 mid1 drive1 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpbuf1 sel1 mid1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnbuf1 sel1 mid1 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdrv2 mid2 drive2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xndrv2 mid2 drive2 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpbuf2 sel2 mid2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnbuf2 sel2 mid2 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

xmux in1 in2 in3 in4 sel1 sel2 0 0 muxout vdd 0 test_mux
xbuffer muxout tout ibamp vdd 0 test_buffer
ctester tout 0 20p

.control
save v(tout) v(muxout) v(sel1) v(sel2) v(level2)
tran 50p 300n 0 50p
meas tran before avg v(tout) from=18n to=20n
meas tran final avg v(tout) from=290n to=300n
meas tran at_step_end find v(tout) at=100n
let error = abs(v(tout) - final)
meas tran settled when error=1m cross=last
let settle_error_mv = abs(at_step_end - final)*1e3
let settle_time_ns = (settled - 20n)*1e9
let offset_mv = (final - 0.85)*1e3
let step_mv = (before - final)*1e3
echo "settle_error_mv = $&settle_error_mv"
echo "settle_time_ns = $&settle_time_ns"
echo "buffer_offset_mv = $&offset_mv"
echo "tout_step_mv = $&step_mv"
.endc
.end
