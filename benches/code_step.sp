godohertyarray code_step bench: way 1's array stepping from zero to full code and back
.include $ROOT/benches/lib/lo.inc
.include circuit/array_main.sp
.include circuit/array_peak.sp
.param alo=0.45 period={1/f0} step_on=0.5n step_off=2.5n slew=50p

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd12}
iiref vdd iref 100u
riref vdd iref 200k
xbias iref vtail1 vtail2 vtail3 vtail4 b1p b1n vbase vbase b3p b3n vbase vbase
+ vbase vdet ibamp vdd 0 bias_mirror

* test buffer bias as the mirror's load
xnamp ibamp ibamp 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* lo as at the top level; way 3's buffer shares the pins, so each pin sees 50 ohm
xlo1 loip loin b1p b1n vdd 0 lo_buffer
xbt1 b1p b1n vbase base_tank l=420p
xlo3 loin loip b3p b3n vdd 0 lo_buffer
xbt3 b3p b3n vbase base_tank l=410p
cbus3p b3p 0 143f
cbus3n b3n 0 143f

* enables at the sequencer's output slew, all ten bits together
vcode code 0 pwl(0 0 {step_on} 0 {step_on+slew} {vdd12} {step_off} {vdd12} {step_off+slew} 0)
xd0 code g0 gb0 vdd 0 code_driver scale=1.25
xk0 g0 vtail1 vdd 0 tail_cancel scale=1.25
xd1 code g1 gb1 vdd 0 code_driver scale=2.25
xk1 g1 vtail1 vdd 0 tail_cancel scale=2.25
xd2 code g2 gb2 vdd 0 code_driver scale=4.25
xk2 g2 vtail1 vdd 0 tail_cancel scale=4.25
xd3 code g3 gb3 vdd 0 code_driver scale=8.25
xk3 g3 vtail1 vdd 0 tail_cancel scale=8.25
xd4 code g4 gb4 vdd 0 code_driver scale=8.25
xk4 g4 vtail1 vdd 0 tail_cancel scale=8.25
xd5 code g5 gb5 vdd 0 code_driver scale=8.25
xk5 g5 vtail1 vdd 0 tail_cancel scale=8.25
xd6 code g6 gb6 vdd 0 code_driver scale=8.25
xk6 g6 vtail1 vdd 0 tail_cancel scale=8.25
xd7 code g7 gb7 vdd 0 code_driver scale=8.25
xk7 g7 vtail1 vdd 0 tail_cancel scale=8.25
xd8 code g8 gb8 vdd 0 code_driver scale=8.25
xk8 g8 vtail1 vdd 0 tail_cancel scale=8.25
xd9 code g9 gb9 vdd 0 code_driver scale=8.25
xk9 g9 vtail1 vdd 0 tail_cancel scale=8.25

* ways 2 to 4 as one array of their summed width on way 2's VTAIL, stepping with way 1, their
* bases at VBASE and collectors on VCC; they put the other ways' step on VBASE and the supplies
xr0 code r0 rb0 vdd 0 code_driver scale=4.26
xr1 code r1 rb1 vdd 0 code_driver scale=7.77
xr2 code r2 rb2 vdd 0 code_driver scale=14.79
xr3 code r3 rb3 vdd 0 code_driver scale=28.83
xr4 code r4 rb4 vdd 0 code_driver scale=28.83
xr5 code r5 rb5 vdd 0 code_driver scale=28.83
xr6 code r6 rb6 vdd 0 code_driver scale=28.83
xr7 code r7 rb7 vdd 0 code_driver scale=28.83
xr8 code r8 rb8 vdd 0 code_driver scale=28.83
xr9 code r9 rb9 vdd 0 code_driver scale=28.83
xkr0 r0 vtail2 vdd 0 tail_cancel scale=4.26
xkr1 r1 vtail2 vdd 0 tail_cancel scale=7.77
xkr2 r2 vtail2 vdd 0 tail_cancel scale=14.79
xkr3 r3 vtail2 vdd 0 tail_cancel scale=28.83
xkr4 r4 vtail2 vdd 0 tail_cancel scale=28.83
xkr5 r5 vtail2 vdd 0 tail_cancel scale=28.83
xkr6 r6 vtail2 vdd 0 tail_cancel scale=28.83
xkr7 r7 vtail2 vdd 0 tail_cancel scale=28.83
xkr8 r8 vtail2 vdd 0 tail_cancel scale=28.83
xkr9 r9 vtail2 vdd 0 tail_cancel scale=28.83
xrest vcc vcc vbase vbase r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 vtail2 0 array_peak
+ scale=3.51 nxb2=4 nxu=6

* way 1's array
xa1 cp cn b1p b1n g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 vtail1 0 array_main

* way 1's primary with its tuning, the centre tap probed for the collector current. with its
* secondary open the primary resonates at 29.5 GHz with the array; the differential resistor stands
* for the load that the combiner presents at full code (1.06 V of primary swing for 90 % of
* 2/pi of 27.6 mA in the pa bench at tt)
xt1 cp cn tap sp 0 transformer lp=280p ls=370p k=0.521
xct1 cp cn cap_cmim w=1.58u l=1.58u
vtap vcc tap 0
rprimary cp cn {rdiff}
rsecondary sp 0 1meg
.param rdiff=67

.control
save v(vtail1) i(vtap)
let period = 1/29.5e9
let step_on = 0.5e-9
let step_off = 2.5e-9
let dt = period/64
tran $&dt 3.4n 0 $&dt
linearize
let collector = i(vtap)

* one-period moving averages
let samples = length(time)
let width = 64
let charge = integ(collector)
let head = charge[width, samples-1]
let lagging = charge[0, samples-1-width]
let mean_collector = (head - lagging)/period
let start = time[0, samples-1-width]

meas tran steady avg collector from=1.9n to=2.45n
meas tran vtail_rest avg v(vtail1) from=0.3n to=0.48n
let kick = abs(v(vtail1) - vtail_rest)
meas tran kick_max max kick from=0.48n to=3.4n
let on_part = mean_collector*(start ge step_on - period)*(start lt step_off)
let off_part = mean_collector*(start ge step_off)
let overshoot_pct = 100*(vecmax(on_part)/steady - 1)
let turnoff_peak_pct = 100*vecmax(off_part)/steady
let vtail_kick_mv = 1e3*kick_max
let steady_ma = 1e3*steady
echo "steady_ma = $&steady_ma"
echo "overshoot_pct = $&overshoot_pct"
echo "turnoff_peak_pct = $&turnoff_peak_pct"
echo "vtail_kick_mv = $&vtail_kick_mv"
.endc
.end
