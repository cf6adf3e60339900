bias_mirror with a tail unit, its npn pair and the arrays' base current

* supplies and reference
vvdd vdd 0 dc {vdd12}
vvcc vcc 0 dc {vdd}
vvdd_load vdd_load 0 dc {vdd12}
iiref vdd iref dc 100u
rirefpar vdd iref 200k

xbias iref vtail1 vtail2 vtail3 vtail4 lifted lifted vbase vbase vbase vbase vbase vbase
+ vbase vdet ibamp vdd 0 bias_mirror

* the smallest cell's pair over its tail switch and unit, the bases and way 1's replica lifted by
* the LO's mean
vlift lifted vbase dc 50m
xq1 vcc lifted emitter 0 npn13G2 Nx=1 selft=0
xq2 vcc lifted emitter 0 npn13G2 Nx=1 selft=0
xsunit emitter vdd mid 0 sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xmunit mid vtail1 tailsrc 0 sg13_lv_nmos w=64u l=0.13u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
vtailsense tailsrc 0 dc 0

* array base current, 45 uA stepping to 200 uA
ibase vbase 0 pwl(0 45u 30n 45u 30.1n 200u)

* detectors, mux and buffer as the mirror's loads, on their own supply
xdetector1 vcc vcc det1 vdet vdd_load 0 detector
xdetector2 vcc vcc det2 vdet vdd_load 0 detector
xdetector3 vcc vcc det3 vdet vdd_load 0 detector
xdetector4 vcc vcc det4 vdet vdd_load 0 detector
xmux det1 det2 det3 det4 vdd_load 0 0 0 muxout vdd_load 0 test_mux
xbuffer muxout tout ibamp vdd_load 0 test_buffer
ctester tout 0 20p

.control
tran 20p 70n
meas tran vtail_v avg v(vtail1) from=25n to=29n
meas tran vbase_v avg v(vbase) from=25n to=29n
meas tran vbase_full avg v(vbase) from=65n to=69n
meas tran emitter_v avg v(emitter) from=25n to=29n
meas tran tail_unit avg i(vtailsense) from=25n to=29n
meas tran vbase_min min v(vbase) from=30n to=69n
meas tran ivdd avg i(vvdd) from=25n to=29n
meas tran ivdd_full avg i(vvdd) from=65n to=69n
meas tran iload avg i(vvdd_load) from=25n to=29n
meas tran tout_level avg v(tout) from=25n to=29n
let tail_unit_ua = tail_unit*1e6
let vtail_volts = vtail_v
let vbase_volts = vbase_v
let emitter_volts = emitter_v
let vbase_shift_mv = (vbase_full - vbase_v)*1e3
let vbase_dip_mv = (vbase_v - vbase_min)*1e3
let mirror_ma = -ivdd*1e3
let mirror_full_ma = -ivdd_full*1e3
echo "vtail_v = $&vtail_volts"
echo "vbase_v = $&vbase_volts"
echo "emitter_v = $&emitter_volts"
echo "tail_unit_ua = $&tail_unit_ua"
echo "vbase_shift_mv = $&vbase_shift_mv"
echo "vbase_dip_mv = $&vbase_dip_mv"
echo "mirror_vdd_ma = $&mirror_ma"
echo "mirror_vdd_full_ma = $&mirror_full_ma"
let load_ma = -iload*1e3
meas tran supply avg v(vdd) from=25n to=29n
let power_mw = -(ivdd + iload)*supply*1e3
let tout_volts = tout_level
echo "load_vdd_ma = $&load_ma"
echo "power_vdd_mw = $&power_mw"
echo "tout_v = $&tout_volts"
.endc
.end
