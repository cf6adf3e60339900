bias_mirror against a full-code step of the four arrays

* supplies and reference
vvdd vdd 0 dc {vdd12}
vvcc vcc 0 dc {vdd}
iiref vdd iref dc 100u
rirefpar vdd iref 200k

xbias iref vtail1 vtail2 vtail3 vtail4 lifted lifted vbase vbase vbase vbase vbase vbase
+ vbase vdet ibamp vdd 0 bias_mirror

* test buffer bias input
xnamp ibamp ibamp 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* arrays on each way's VTAIL: C_gs of its share of 18 mm of tail, C_gd to drains that rise to the
* emitter level
cgs1 vtail1 0 4p
cgd1 vtail1 drains 1.33p
cgs2 vtail2 0 7.35p
cgd2 vtail2 drains 2.45p
cgs3 vtail3 0 4.43p
cgd3 vtail3 drains 1.48p
cgs4 vtail4 0 2.23p
cgd4 vtail4 drains 0.74p
vdrains drains 0 pwl(0 0 2n 0 2.05n 0.2 6n 0.2 6.05n 0)

* arrays on vbase: full-code base current and the base bus
ibase vbase 0 pwl(0 0 2n 0 2.05n 600u 6n 600u 6.05n 0)
cbus vbase 0 300f

* static base current, swept in the dc analysis only
ibasedc vbase 0 dc 0

* one cell's tail unit under its npn pair, the base and way 1's replica lifted by the LO's mean
vlift lifted vbase dc 50m
xq vcc lifted emitter 0 npn13G2 Nx=2 selft=0
xs emitter vdd mid 0 sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xm mid vtail1 tailsource 0 sg13_lv_nmos w=64u l=0.13u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
vtailsense tailsource 0 dc 0

.control
dc ibasedc 0 600u 600u
let vbase_dc_shift_mv = (v(vbase)[1] - v(vbase)[0])*1e3
echo "vbase_dc_shift_mv = $&vbase_dc_shift_mv"

tran 5p 12n
meas tran vtail_zero find v(vtail1) at=1.9n
meas tran vbase_zero find v(vbase) at=1.9n
meas tran emitter_zero find v(emitter) at=1.9n
meas tran tail_zero find i(vtailsense) at=1.9n
meas tran ivdd avg i(vvdd) from=1n to=1.9n
let vbase_dev = v(vbase) - vbase_zero
let vtail_dev = v(vtail1) - vtail_zero

* worst deviation from 1 ns after each step up to the next step
meas tran vbase_on_max max vbase_dev from=3n to=6n
meas tran vbase_on_min min vbase_dev from=3n to=6n
meas tran vbase_off_max max vbase_dev from=7n to=12n
meas tran vbase_off_min min vbase_dev from=7n to=12n
meas tran vtail_on_max max vtail_dev from=3n to=6n
meas tran vtail_on_min min vtail_dev from=3n to=6n
meas tran vtail_off_max max vtail_dev from=7n to=12n
meas tran vtail_off_min min vtail_dev from=7n to=12n
let vbase_step = max(abs(vbase_on_max), abs(vbase_on_min))
let vbase_step = max(vbase_step, max(abs(vbase_off_max), abs(vbase_off_min)))
let vtail_step = max(abs(vtail_on_max), abs(vtail_on_min))
let vtail_step = max(vtail_step, max(abs(vtail_off_max), abs(vtail_off_min)))

* first peaks and the overshoot that follows them
meas tran vbase_up_peak min vbase_dev from=2n to=6n
meas tran vbase_up_over max vbase_dev from=2n to=6n
meas tran vbase_down_peak max vbase_dev from=6n to=12n
meas tran vbase_down_over min vbase_dev from=6n to=12n
meas tran vtail_up_peak max vtail_dev from=2n to=6n
meas tran vtail_up_over min vtail_dev from=2n to=6n
meas tran vtail_down_peak min vtail_dev from=6n to=12n
meas tran vtail_down_over max vtail_dev from=6n to=12n
let vbase_peak_mv = 1e3*max(-vbase_up_peak, vbase_down_peak)
let vtail_peak_pct = 100*max(vtail_up_peak, -vtail_down_peak)/vtail_zero
let vbase_overshoot_pct = 100*max(max(vbase_up_over, 0)/(-vbase_up_peak), max(-vbase_down_over, 0)/vbase_down_peak)
let vtail_overshoot_pct = 100*max(max(-vtail_up_over, 0)/vtail_up_peak, max(vtail_down_over, 0)/(-vtail_down_peak))

let vtail_v = vtail_zero
let vbase_v = vbase_zero
let emitter_v = emitter_zero
let tail_unit_ua = tail_zero*1e6
let vbase_step_mv = vbase_step*1e3
let vtail_step_pct = 100*vtail_step/vtail_zero
let vdd_ma = -ivdd*1e3
let power_mw = vdd_ma*v(vdd)[0]
echo "vtail_v = $&vtail_v"
echo "vbase_v = $&vbase_v"
echo "emitter_v = $&emitter_v"
echo "tail_unit_ua = $&tail_unit_ua"
echo "vbase_step_mv = $&vbase_step_mv"
echo "vtail_step_pct = $&vtail_step_pct"
echo "vbase_peak_mv = $&vbase_peak_mv"
echo "vtail_peak_pct = $&vtail_peak_pct"
echo "vbase_overshoot_pct = $&vbase_overshoot_pct"
echo "vtail_overshoot_pct = $&vtail_overshoot_pct"
echo "vdd_ma = $&vdd_ma"
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata bias_step.dat v(vbase) v(vtail1)
.endc
.end
