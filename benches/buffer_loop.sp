test_buffer loop gain into the test pin load
.param cload=20p

vvdd vdd 0 dc {vdd12}
iiref vdd iref dc 100u
rirefpar vdd iref 200k
xbias iref vtail1 vtail2 vtail3 vtail4 vbase vbase vbase vbase vbase vbase vbase vbase
+ vbase vdet ibamp vdd 0 bias_mirror

* input from its real source: way 1's detector on a primary at VCC (no rf), through the mux
vvcc vcc 0 dc {vdd}
rprimaryp vcc primaryp 1
rprimaryn vcc primaryn 1
xdet primaryp primaryn det1 vdet vdd 0 detector
vsel1 sel1 0 dc {vdd12}
vsel0 sel0 0 dc 0
xmux det1 det1 det1 det1 sel1 sel0 sel0 sel0 inp vdd 0 test_mux

* loop opened for ac only
xamp inp inn out ibamp vdd 0 test_buffer_amp
lbreak out inn 1
cinject inn inject 1
vinject inject 0 dc 0 ac 1
cload out 0 {cload}

.control
ac dec 40 1k 10g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase when loop_db=0 fall=1
meas ac dc_gain find loop_db at=1k
let phase_margin_deg = 180 + phase_unity
let unity_gain_mhz = unity/1e6
let dc_gain_db = dc_gain
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
