godohertyarray bias_loops bench: VTAIL and VBASE loops, small reference steps and start-up

* supply ramps from zero at 10 ns over 20 ns
vvdd vdd 0 pwl(0 0 10n 0 30n {vdd12})
vvcc vcc 0 pwl(0 0 10n 0 30n {vdd})

* reference with its source resistance
iiref vdd iref dc 100u
rirefpar vdd iref 200k

xbias iref vtail vbase vdet ibamp vdd 0 bias_mirror

* test buffer bias and the four detectors as the mirror's loads
xnamp ibamp ibamp 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdetector1 vcc vcc det1 vdet vdd 0 detector
xdetector2 vcc vcc det2 vdet vdd 0 detector
xdetector3 vcc vcc det3 vdet vdd 0 detector
xdetector4 vcc vcc det4 vdet vdd 0 detector

* arrays on VTAIL: the gates of 18 mm of tail source, and the cancellation caps to their drivers
cgates vtail 0 18p
ccancel vtail 0 0.75p

* arrays on VBASE at full code: base current and the base buses
ibase vbase 0 600u
cbus vbase 0 300f

* charge kicks of 0.1 pC into VTAIL and 0.5 pC into VBASE, small against the code steps' kicks
ikicktail 0 vtail pwl(0 0 800n 0 800.05n 400u 800.2n 400u 800.25n 0)
ikickbase 0 vbase pwl(0 0 900n 0 900.05n 2m 900.2n 2m 900.25n 0)

.control
tran 20p 920n 0 20p

* start-up: last time outside 2 % of the settled value, from the end of the ramp
meas tran vtail_final avg v(vtail) from=700n to=799n
meas tran vbase_final avg v(vbase) from=700n to=799n
let vtail_out = abs(v(vtail) - vtail_final) gt 0.02*vtail_final
let vbase_out = abs(v(vbase) - vbase_final) gt 0.02*vbase_final
let window = time lt 799n
let vtail_last = vecmax(time*vtail_out*window)
let vbase_last = vecmax(time*vbase_out*window)
let startup_ns = 1e9*(max(vtail_last, vbase_last) - 30n)
let vtail_startup_ns = 1e9*(vtail_last - 30n)
let vbase_startup_ns = 1e9*(vbase_last - 30n)
echo "vtail_startup_ns = $&vtail_startup_ns"
echo "vbase_startup_ns = $&vbase_startup_ns"
echo "startup_ns = $&startup_ns"
echo "vtail_v = $&vtail_final"
echo "vbase_v = $&vbase_final"

* ringing after each kick: the swing below the resting level, in percent of the first peak
meas tran vtail_rest avg v(vtail) from=780n to=799n
meas tran vbase_rest avg v(vbase) from=880n to=899n
meas tran vtail_peak max v(vtail) from=800n to=820n
meas tran vbase_peak max v(vbase) from=900n to=920n
meas tran vtail_low min v(vtail) from=800n to=820n
meas tran vbase_low min v(vbase) from=900n to=920n
let vtail_kick_mv = 1e3*(vtail_peak - vtail_rest)
let vbase_kick_mv = 1e3*(vbase_peak - vbase_rest)
let vtail_loop_ring_pct = 100*(vtail_rest - vtail_low)/(vtail_peak - vtail_rest)
let vbase_loop_ring_pct = 100*(vbase_rest - vbase_low)/(vbase_peak - vbase_rest)
echo "vtail_kick_mv = $&vtail_kick_mv"
echo "vbase_kick_mv = $&vbase_kick_mv"
echo "vtail_loop_ring_pct = $&vtail_loop_ring_pct"
echo "vbase_loop_ring_pct = $&vbase_loop_ring_pct"
set wr_singlescale
set wr_vecnames
wrdata bias_loops.dat v(vtail) v(vbase) v(vdd)
.endc
.end
