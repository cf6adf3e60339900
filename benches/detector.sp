detector on a 29.5 GHz primary at 0, 0.4 and 0.8 V differential peak

vvdd vdd 0 dc {vdd12}
vvcc vcc 0 dc {vdd}
iiref vdd iref dc 100u
rirefpar vdd iref 200k
xbias iref vtail vbase vdet ibamp vdd 0 bias_mirror
xbuffer outzero tout ibamp vdd 0 test_buffer

* primaries, 5 ohm sources, rf from 0.5 ns
.param fre=29.5g
vzerop szp 0 dc {vdd}
vzeron szn 0 dc {vdd}
vhalfp shp 0 sin({vdd} 0.2 {fre} 0.5n)
vhalfn shn 0 sin({vdd} -0.2 {fre} 0.5n)
vfullp sfp 0 sin({vdd} 0.4 {fre} 0.5n)
vfulln sfn 0 sin({vdd} -0.4 {fre} 0.5n)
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
save v(outzero) v(outhalf) v(outfull) v(vdet)
tran 1p 8n 0 1p
meas tran zero avg v(outzero) from=7n to=8n
meas tran half avg v(outhalf) from=7n to=8n
meas tran full avg v(outfull) from=7n to=8n
meas tran before avg v(outfull) from=0.3n to=0.5n
let det_zero_mv = zero*1e3
let det_half_mv = half*1e3
let det_full_mv = full*1e3
* the reading falls with swing, so the delta is the zero reading less the full one
let det_delta_mv = (zero - full)*1e3
let det_before_mv = before*1e3
let band = 0.02*(before - full)
let error = abs(v(outfull) - full)
meas tran settled when error=band cross=last
let det_settle_ns = (settled - 0.5n)*1e9
echo "det_zero_mv = $&det_zero_mv"
echo "det_half_mv = $&det_half_mv"
echo "det_full_mv = $&det_full_mv"
echo "det_delta_mv = $&det_delta_mv"
echo "det_settle_ns = $&det_settle_ns"
.endc
.end
