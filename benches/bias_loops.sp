godohertyarray bias_loops bench: the four VTAIL loops and the VBASE loop, small kicks and start-up

* supply ramps from zero at 10 ns over 20 ns
vvdd vdd 0 pwl(0 0 10n 0 30n {vdd12})
vvcc vcc 0 pwl(0 0 10n 0 30n {vdd})

* reference with its source resistance
iiref vdd iref dc 100u
rirefpar vdd iref 200k

xbias iref vtail1 vtail2 vtail3 vtail4 vbase vbase vbase vbase vbase vbase vbase vbase
+ vbase vdet ibamp vdd 0 bias_mirror

* test buffer bias and the four detectors as the mirror's loads
xnamp ibamp ibamp 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdetector1 vcc vcc det1 vdet vdd 0 detector
xdetector2 vcc vcc det2 vdet vdd 0 detector
xdetector3 vcc vcc det3 vdet vdd 0 detector
xdetector4 vcc vcc det4 vdet vdd 0 detector

* each way's gates on its VTAIL (22 %, 41 %, 25 % and 12 % of 18 mm of tail source), with the
* cancellation caps to their drivers
cgates1 vtail1 0 4p
ccancel1 vtail1 0 0.17p
cgates2 vtail2 0 7.35p
ccancel2 vtail2 0 0.31p
cgates3 vtail3 0 4.43p
ccancel3 vtail3 0 0.18p
cgates4 vtail4 0 2.23p
ccancel4 vtail4 0 0.09p

* arrays on VBASE at full code: base current and the base buses
ibase vbase 0 600u
cbus vbase 0 300f

* kicks: 0.1 pC shared by the ways as their gate load, one way after another, then 0.5 pC into VBASE
ikick1 0 vtail1 pwl(0 0 800n 0 800.05n 88.8u 800.2n 88.8u 800.25n 0)
ikick2 0 vtail2 pwl(0 0 820n 0 820.05n 163.2u 820.2n 163.2u 820.25n 0)
ikick3 0 vtail3 pwl(0 0 840n 0 840.05n 98.4u 840.2n 98.4u 840.25n 0)
ikick4 0 vtail4 pwl(0 0 860n 0 860.05n 49.6u 860.2n 49.6u 860.25n 0)
ikickbase 0 vbase pwl(0 0 900n 0 900.05n 2m 900.2n 2m 900.25n 0)

.control
tran 20p 920n 0 20p

* start-up: last time outside 2 % of the settled value, from the end of the ramp
let last = vector(5)
let index = 0
foreach node vtail1 vtail2 vtail3 vtail4 vbase
  meas tran final avg v($node) from=700n to=799n
  let outside = abs(v($node) - final) gt 0.02*final
  let window = time lt 799n
  let last[index] = vecmax(time*outside*window)
  echo "$node settles at $&final V"
  let index = index + 1
end
let vtail_startup_ns = 1e9*(vecmax(last[0,3]) - 30n)
let vbase_startup_ns = 1e9*(last[4] - 30n)
let startup_ns = 1e9*(vecmax(last) - 30n)
echo "vtail_startup_ns = $&vtail_startup_ns"
echo "vbase_startup_ns = $&vbase_startup_ns"
echo "startup_ns = $&startup_ns"

* ringing after each kick: the swing below the resting level, in percent of the first peak
let ring = vector(4)
let index = 0
foreach way 1 2 3 4
  let kick_at = 800n + 20n*($way - 1)
  meas tran rest avg v(vtail$way) from=780n to=799n
  meas tran peak max v(vtail$way) from=$&kick_at to=$&kick_at+20n
  meas tran low min v(vtail$way) from=$&kick_at to=$&kick_at+20n
  let ring_pct = 100*(rest - low)/(peak - rest)
  let ring[index] = ring_pct
  let kick_mv = 1e3*(peak - rest)
  echo "vtail$way: kick $&kick_mv mV, ring $&ring_pct %"
  let index = index + 1
end
let vtail_loop_ring_pct = vecmax(ring)
meas tran vbase_rest avg v(vbase) from=880n to=899n
meas tran vbase_peak max v(vbase) from=900n to=920n
meas tran vbase_low min v(vbase) from=900n to=920n
let vbase_kick_mv = 1e3*(vbase_peak - vbase_rest)
let vbase_loop_ring_pct = 100*(vbase_rest - vbase_low)/(vbase_peak - vbase_rest)
echo "vbase_kick_mv = $&vbase_kick_mv"
echo "vtail_loop_ring_pct = $&vtail_loop_ring_pct"
echo "vbase_loop_ring_pct = $&vbase_loop_ring_pct"
set wr_singlescale
set wr_vecnames
wrdata bias_loops.dat v(vtail1) v(vtail2) v(vtail3) v(vtail4) v(vbase) v(vdet) v(vdd)
.endc
.end
