godohertyarray way_isolation bench: way 1 at full code while ways 2 to 4 step from zero to full and back
.include $ROOT/benches/lib/lo.inc
.include circuit/array_main.sp
.include circuit/array_peak.sp
.param alo=0.45 period={1/f0} step_on=2.5n step_off=4.5n slew=50p

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd12}
iiref vdd iref 100u
riref vdd iref 200k
xbias iref vtail1 vtail2 vtail3 vtail4 b1p b1n vbase vbase b3p b3n vbase vbase
+ vbase vdet ibamp vdd 0 bias_mirror

* test buffer bias as the mirror's load
xnamp ibamp ibamp 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* lo as at the top level for ways 1 and 3, which share the in-phase pins
xlo1 loip loin b1p b1n vdd 0 lo_buffer nx=1 scale=1.7
xbt1 b1p b1n vbase base_tank l=330p
xlo3 loin loip b3p b3n vdd 0 lo_buffer nx=1 scale=1.9
xbt3 b3p b3n vbase base_tank l=410p

* way 1 held at full code

xd1_0 vdd g1_0 h1_0 vdd 0 code_driver scale=1.25 way=1
xk1_0 g1_0 vtail1 vdd 0 tail_cancel scale=1.25
xd1_1 vdd g1_1 h1_1 vdd 0 code_driver scale=2.25 way=1
xk1_1 g1_1 vtail1 vdd 0 tail_cancel scale=2.25
xd1_2 vdd g1_2 h1_2 vdd 0 code_driver scale=4.25 way=1
xk1_2 g1_2 vtail1 vdd 0 tail_cancel scale=4.25
xd1_3 vdd g1_3 h1_3 vdd 0 code_driver scale=8.25 way=1
xk1_3 g1_3 vtail1 vdd 0 tail_cancel scale=8.25
xd1_4 vdd g1_4 h1_4 vdd 0 code_driver scale=8.25 way=1
xk1_4 g1_4 vtail1 vdd 0 tail_cancel scale=8.25
xd1_5 vdd g1_5 h1_5 vdd 0 code_driver scale=8.25 way=1
xk1_5 g1_5 vtail1 vdd 0 tail_cancel scale=8.25
xd1_6 vdd g1_6 h1_6 vdd 0 code_driver scale=8.25 way=1
xk1_6 g1_6 vtail1 vdd 0 tail_cancel scale=8.25
xd1_7 vdd g1_7 h1_7 vdd 0 code_driver scale=8.25 way=1
xk1_7 g1_7 vtail1 vdd 0 tail_cancel scale=8.25
xd1_8 vdd g1_8 h1_8 vdd 0 code_driver scale=8.25 way=1
xk1_8 g1_8 vtail1 vdd 0 tail_cancel scale=8.25
xd1_9 vdd g1_9 h1_9 vdd 0 code_driver scale=8.25 way=1
xk1_9 g1_9 vtail1 vdd 0 tail_cancel scale=8.25
xa1 cp cn b1p b1n g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 g1_8 g1_9
+ h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 h1_6 h1_7 h1_8 h1_9 vtail1 0 array_main

* way 1's primary as in code_step, the centre tap probed for the collector current
xt1 cp cn tap sp 0 transformer lp=280p ls=370p k=0.521
xct1 cp cn cap_cmim w=1.58u l=1.58u
vtap vcc tap 0
rprimary cp cn 67
rsecondary sp 0 1meg

* ways 2 to 4 step together at the sequencer's output slew, collectors on VCC; ways 2 and 4
* have their bases at VBASE, way 3 on its own bus
vcode code 0 pwl(0 0 {step_on} 0 {step_on+slew} {vdd12} {step_off} {vdd12} {step_off+slew} 0)

xd2_0 code g2_0 h2_0 vdd 0 code_driver scale=2.09 way=2
xk2_0 g2_0 vtail2 vdd 0 tail_cancel scale=2.09
xd2_1 code g2_1 h2_1 vdd 0 code_driver scale=3.93 way=2
xk2_1 g2_1 vtail2 vdd 0 tail_cancel scale=3.93
xd2_2 code g2_2 h2_2 vdd 0 code_driver scale=7.61 way=2
xk2_2 g2_2 vtail2 vdd 0 tail_cancel scale=7.61
xd2_3 code g2_3 h2_3 vdd 0 code_driver scale=14.97 way=2
xk2_3 g2_3 vtail2 vdd 0 tail_cancel scale=14.97
xd2_4 code g2_4 h2_4 vdd 0 code_driver scale=14.97 way=2
xk2_4 g2_4 vtail2 vdd 0 tail_cancel scale=14.97
xd2_5 code g2_5 h2_5 vdd 0 code_driver scale=14.97 way=2
xk2_5 g2_5 vtail2 vdd 0 tail_cancel scale=14.97
xd2_6 code g2_6 h2_6 vdd 0 code_driver scale=14.97 way=2
xk2_6 g2_6 vtail2 vdd 0 tail_cancel scale=14.97
xd2_7 code g2_7 h2_7 vdd 0 code_driver scale=14.97 way=2
xk2_7 g2_7 vtail2 vdd 0 tail_cancel scale=14.97
xd2_8 code g2_8 h2_8 vdd 0 code_driver scale=14.97 way=2
xk2_8 g2_8 vtail2 vdd 0 tail_cancel scale=14.97
xd2_9 code g2_9 h2_9 vdd 0 code_driver scale=14.97 way=2
xk2_9 g2_9 vtail2 vdd 0 tail_cancel scale=14.97
xa2 vcc vcc vbase vbase g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2_7 g2_8 g2_9
+ h2_0 h2_1 h2_2 h2_3 h2_4 h2_5 h2_6 h2_7 h2_8 h2_9 vtail2 0 array_peak scale=1.84 nxb2=2 nxu=3

xd3_0 code g3_0 h3_0 vdd 0 code_driver scale=1.36 way=3
xk3_0 g3_0 vtail3 vdd 0 tail_cancel scale=1.36
xd3_1 code g3_1 h3_1 vdd 0 code_driver scale=2.47 way=3
xk3_1 g3_1 vtail3 vdd 0 tail_cancel scale=2.47
xd3_2 code g3_2 h3_2 vdd 0 code_driver scale=4.69 way=3
xk3_2 g3_2 vtail3 vdd 0 tail_cancel scale=4.69
xd3_3 code g3_3 h3_3 vdd 0 code_driver scale=9.13 way=3
xk3_3 g3_3 vtail3 vdd 0 tail_cancel scale=9.13
xd3_4 code g3_4 h3_4 vdd 0 code_driver scale=9.13 way=3
xk3_4 g3_4 vtail3 vdd 0 tail_cancel scale=9.13
xd3_5 code g3_5 h3_5 vdd 0 code_driver scale=9.13 way=3
xk3_5 g3_5 vtail3 vdd 0 tail_cancel scale=9.13
xd3_6 code g3_6 h3_6 vdd 0 code_driver scale=9.13 way=3
xk3_6 g3_6 vtail3 vdd 0 tail_cancel scale=9.13
xd3_7 code g3_7 h3_7 vdd 0 code_driver scale=9.13 way=3
xk3_7 g3_7 vtail3 vdd 0 tail_cancel scale=9.13
xd3_8 code g3_8 h3_8 vdd 0 code_driver scale=9.13 way=3
xk3_8 g3_8 vtail3 vdd 0 tail_cancel scale=9.13
xd3_9 code g3_9 h3_9 vdd 0 code_driver scale=9.13 way=3
xk3_9 g3_9 vtail3 vdd 0 tail_cancel scale=9.13
xa3 vcc vcc b3p b3n g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 g3_8 g3_9
+ h3_0 h3_1 h3_2 h3_3 h3_4 h3_5 h3_6 h3_7 h3_8 h3_9 vtail3 0 array_peak scale=1.11 nxb2=1 nxu=2

xd4_0 code g4_0 h4_0 vdd 0 code_driver scale=0.81 way=4
xk4_0 g4_0 vtail4 vdd 0 tail_cancel scale=0.81
xd4_1 code g4_1 h4_1 vdd 0 code_driver scale=1.37 way=4
xk4_1 g4_1 vtail4 vdd 0 tail_cancel scale=1.37
xd4_2 code g4_2 h4_2 vdd 0 code_driver scale=2.49 way=4
xk4_2 g4_2 vtail4 vdd 0 tail_cancel scale=2.49
xd4_3 code g4_3 h4_3 vdd 0 code_driver scale=4.73 way=4
xk4_3 g4_3 vtail4 vdd 0 tail_cancel scale=4.73
xd4_4 code g4_4 h4_4 vdd 0 code_driver scale=4.73 way=4
xk4_4 g4_4 vtail4 vdd 0 tail_cancel scale=4.73
xd4_5 code g4_5 h4_5 vdd 0 code_driver scale=4.73 way=4
xk4_5 g4_5 vtail4 vdd 0 tail_cancel scale=4.73
xd4_6 code g4_6 h4_6 vdd 0 code_driver scale=4.73 way=4
xk4_6 g4_6 vtail4 vdd 0 tail_cancel scale=4.73
xd4_7 code g4_7 h4_7 vdd 0 code_driver scale=4.73 way=4
xk4_7 g4_7 vtail4 vdd 0 tail_cancel scale=4.73
xd4_8 code g4_8 h4_8 vdd 0 code_driver scale=4.73 way=4
xk4_8 g4_8 vtail4 vdd 0 tail_cancel scale=4.73
xd4_9 code g4_9 h4_9 vdd 0 code_driver scale=4.73 way=4
xk4_9 g4_9 vtail4 vdd 0 tail_cancel scale=4.73
xa4 vcc vcc vbase vbase g4_0 g4_1 g4_2 g4_3 g4_4 g4_5 g4_6 g4_7 g4_8 g4_9
+ h4_0 h4_1 h4_2 h4_3 h4_4 h4_5 h4_6 h4_7 h4_8 h4_9 vtail4 0 array_peak scale=0.56 nxb2=1 nxu=1

.control
save v(vtail1) v(vtail2) v(vbase) i(vtap)
let period = 1/29.5e9
let step_on = 2.5e-9
let step_off = 4.5e-9
let dt = period/64
* trapezoidal at reltol 1e-3 read 1.42 % at ff_cold; gear at reltol 1e-4 read 1.47 % there on the
* design before, with way 1's buses uncoupled
option method=trap reltol=1e-3
tran $&dt 6.5n 0 $&dt
linearize
let collector = i(vtap)

* one-period moving average of way 1's collector current
let samples = length(time)
let width = 64
let charge = integ(collector)
let head = charge[width, samples-1]
let lagging = charge[0, samples-1-width]
let mean_collector = (head - lagging)/period
let start = time[0, samples-1-width]

* way 1 has settled from the lo's start by 2 ns
meas tran steady avg collector from=1.9n to=2.45n
meas tran settled avg collector from=5.9n to=6.45n
meas tran vtail_rest avg v(vtail1) from=1.9n to=2.45n
meas tran vbase_rest avg v(vbase) from=1.9n to=2.45n
let stepping = (start ge step_on - period)
let error = abs(mean_collector/steady - 1)*stepping
let way1_error_pct = 100*vecmax(error)
let way1_drift_pct = 100*(settled/steady - 1)
let vtail1_dev = abs(v(vtail1) - vtail_rest)
let vbase_dev = abs(v(vbase) - vbase_rest)
meas tran vtail1_max max vtail1_dev from=2.5n to=6.5n
meas tran vbase_max max vbase_dev from=2.5n to=6.5n
let vtail1_kick_mv = 1e3*vtail1_max
let vbase_kick_mv = 1e3*vbase_max
let steady_ma = 1e3*steady
echo "steady_ma = $&steady_ma"
echo "way1_error_pct = $&way1_error_pct"
echo "way1_drift_pct = $&way1_drift_pct"
echo "vtail1_kick_mv = $&vtail1_kick_mv"
echo "vbase_kick_mv = $&vbase_kick_mv"
set wr_singlescale
set wr_vecnames
wrdata way_isolation.dat v(vtail1) v(vtail2) v(vbase) i(vtap)
.endc
.end
