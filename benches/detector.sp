detector on a 29.5 GHz primary at 0, 0.4 and 0.8 V differential peak, rf on at 0.5 ns and off at 3.5 ns

vvdd vdd 0 dc {vdd12}
vvcc vcc 0 dc {vdd}
iiref vdd iref dc 100u
rirefpar vdd iref 200k
xbias iref vtail1 vtail2 vtail3 vtail4 vbase vbase vbase vbase vbase vbase vbase vbase
+ vbase vdet ibamp vdd 0 bias_mirror
xbuffer outzero tout ibamp vdd 0 test_buffer

* primaries, 5 ohm sources
* the stop source starts 88.5 periods later, so it cancels the rf from a zero crossing on
.param fre=29.5g on=0.5n off=3.5n
vzerop szp 0 dc {vdd}
vzeron szn 0 dc {vdd}
vhalfp shp 0 sin({vdd} 0.2 {fre} {on})
vhalfn shn 0 sin({vdd} -0.2 {fre} {on})
vfullp sfp fullstopp sin({vdd} 0.4 {fre} {on})
vfulln sfn fullstopn sin({vdd} -0.4 {fre} {on})
vstopp fullstopp 0 sin(0 0.4 {fre} {off})
vstopn fullstopn 0 sin(0 -0.4 {fre} {off})
rzp szp pzp 5
rzn szn pzn 5
rhp shp php 5
rhn shn phn 5
rfp sfp pfp 5
rfn sfn pfn 5

xdzero pzp pzn outzero vdet vdd 0 detector
xdhalf php phn outhalf vdet vdd 0 detector
xdfull pfp pfn outfull vdet vdd 0 detector

* estimated mux and buffer input load, plain capacitors
cmuxzero outzero 0 30f
cmuxhalf outhalf 0 30f
cmuxfull outfull 0 30f

.control
save v(outzero) v(outhalf) v(outfull)
let period = 1/29.5e9
tran 1.05932p 6.5n 0 1.05932p
linearize v(outzero) v(outhalf) v(outfull)

* readings
meas tran zero avg v(outzero) from=5.2n to=6.2n
meas tran half avg v(outhalf) from=3.1n to=3.4n
meas tran full avg v(outfull) from=3.1n to=3.4n
meas tran before avg v(outfull) from=0.2n to=0.5n
meas tran after avg v(outfull) from=6.2n to=6.5n
let det_zero_mv = zero*1e3
let det_half_mv = half*1e3
let det_full_mv = full*1e3
* the reading falls with swing, so the delta is the zero reading less the full one
let det_delta_mv = (zero - full)*1e3
echo "det_zero_mv = $&det_zero_mv"
echo "det_half_mv = $&det_half_mv"
echo "det_full_mv = $&det_full_mv"
echo "det_delta_mv = $&det_delta_mv"

* settling of the one-period mean within 2 % of the step, on a grid of 32 points a period
let points = 32
let total = length(time)
let mean = vector(total - points)
let moment = vector(total - points)
let index = 0
let running = 0
while index lt points
  let running = running + v(outfull)[index]
  let index = index + 1
end
let index = 0
while index lt total - points
  let mean[index] = running/points
  let moment[index] = time[index + points]
  let running = running - v(outfull)[index] + v(outfull)[index + points]
  let index = index + 1
end
let band = 0.02*abs(before - full)
let outside_rise = (abs(mean - full) gt band)*(moment gt 0.5n)*(moment lt 3.5n)
let outside_fall = (abs(mean - after) gt band)*(moment gt 3.5n)
let settle_rise_ns = (vecmax(moment*outside_rise) - 0.5n)*1e9
let settle_fall_ns = (vecmax(moment*outside_fall) - 3.5n)*1e9
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
let settle_ns = settle_rise_ns gt settle_fall_ns ? settle_rise_ns : settle_fall_ns
echo "settle_ns = $&settle_ns"
let recovery_mv = (after - before)*1e3
echo "det_recovery_mv = $&recovery_mv"
.endc
.end
