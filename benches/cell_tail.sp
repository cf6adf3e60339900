godohertyarray cell_tail bench: one unary cell's tail current against lo amplitude
.param f0=29.5e9 period={1/f0} alo=0.1 heat=0

* bias from the real mirror, way 1's replica on the cell's base bus
vvdd vdd 0 {vdd12}
vvcc vcc 0 {vdd}
iiref vdd iref 100u
riref vdd iref 200k
xbias iref vtail vtail2 vtail3 vtail4 bp bn vbase vbase vbase vbase vbase vbase
+ vbase vdet ibamp vdd 0 bias_mirror

* lo on the bases around VBASE, through 10 ohm
blop lop 0 v = v(vbase) + alo*sin(2*3.14159265*f0*time)
blon lon 0 v = v(vbase) - alo*sin(2*3.14159265*f0*time)
rbp lop bp 10
rbn lon bn 10

* one unary cell of way 1 into its share of the way's full-code load, 331 ohm differential
vgate gate 0 {vdd12}
vsense sv 0 0
xcell cp cn bp bn gate 0 vtail sv dpa_cell nx=2 wtail=512u selft={heat}
rlp vcc cp 165
rln vcc cn 165

.control
save i(vsense) v(vbase) v(vtail)

* 100 mV to 190 mV a side covers the base swing of every way at every corner in the pa bench
* each run starts with the lo off, and the replica loop takes about 2 ns to follow its lift
let currents = vector(4)
let heated = vector(2)
let index = 0
foreach amplitude 0.10 0.13 0.16 0.19
  alterparam alo = $amplitude
  reset
  tran 0.5p 3n 0 0.5p
  meas tran itail avg i(vsense) from=2.322n to=3n
  meas tran vtail_level avg v(vtail) from=2.322n to=3n
  let currents[index] = 1e3*itail
  echo "amplitude $amplitude: vtail $&vtail_level V"
  let index = index + 1
end
let tail_100mv_ma = currents[0]
let tail_190mv_ma = currents[3]
echo "tail_100mv_ma = $&tail_100mv_ma"
echo "tail_190mv_ma = $&tail_190mv_ma"
let mean = mean(currents)
let tail_spread_pct = 100*(vecmax(currents) - vecmin(currents))/mean
echo "tail_ma = $&mean"
echo "tail_spread_pct = $&tail_spread_pct"

* self-heating in the middle of the range; its thermal time constant is about 5 ns, so the run is longer
alterparam alo = 0.145
reset
tran 0.5p 3n 0 0.5p
meas tran icold avg i(vsense) from=2.322n to=3n
let heated[0] = 1e3*icold
alterparam heat = 1
reset
tran 0.5p 6n 0 0.5p
meas tran iheat avg i(vsense) from=5.3220n to=6n
let heated[1] = 1e3*iheat
let tail_heat_ma = heated[1]
let heat_shift_pct = 100*(heated[1] - heated[0])/heated[0]
echo "tail_heat_ma = $&tail_heat_ma"
echo "heat_shift_pct = $&heat_shift_pct"
.endc
.end
