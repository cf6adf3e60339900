godohertyarray cell_tail bench: one unary cell's tail current against lo amplitude
.param f0=29.5e9 period={1/f0} alo=0.1 heat=0

* bias from the real mirror
vvdd vdd 0 {vdd12}
vvcc vcc 0 {vdd}
iiref vdd iref 100u
riref vdd iref 200k
xbias iref vtail vbase vdet ibamp vdd 0 bias_mirror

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
save i(vsense) v(vbase)
let currents = vector(3)
let index = 0
foreach amplitude 0.07 0.10 0.13
  alterparam alo = $amplitude
  reset
  tran 0.5p 1.2n 0 0.5p
  meas tran itail avg i(vsense) from=0.5220n to=1.2n
  let currents[index] = 1e3*itail
  let index = index + 1
end
let tail_70mv_ma = currents[0]
let tail_130mv_ma = currents[2]
echo "tail_70mv_ma = $&tail_70mv_ma"
echo "tail_130mv_ma = $&tail_130mv_ma"
let mean = mean(currents)
let tail_spread_pct = 100*(vecmax(currents) - vecmin(currents))/mean
echo "tail_ma = $&mean"
echo "tail_spread_pct = $&tail_spread_pct"

* the strongest drive the amplifier's base tanks reach (ff_cold), printed and not judged
alterparam alo = 0.17
reset
tran 0.5p 1.2n 0 0.5p
meas tran istrong avg i(vsense) from=0.5220n to=1.2n
let tail_170mv_ma = 1e3*istrong
let strong_rise_pct = 100*(tail_170mv_ma - currents[0])/currents[0]
echo "tail_170mv_ma = $&tail_170mv_ma"
echo "strong_rise_pct = $&strong_rise_pct"

* self-heating at the middle amplitude; its thermal time constant is about 5 ns, so the run is longer
alterparam alo = 0.10
alterparam heat = 1
reset
tran 0.5p 6n 0 0.5p
meas tran iheat avg i(vsense) from=5.3220n to=6n
let tail_heat_ma = 1e3*iheat
let heat_shift_pct = 100*(tail_heat_ma - currents[1])/currents[1]
echo "tail_heat_ma = $&tail_heat_ma"
echo "heat_shift_pct = $&heat_shift_pct"
.endc
.end
