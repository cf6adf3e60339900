godohertyarray bias_loop_ac bench: loop gain of each VTAIL loop and of the VBASE loop, opened at the sense input

* supplies and reference
vvdd vdd 0 dc {vdd12}
vvcc vcc 0 dc {vdd}
iiref vdd iref dc 100u
rirefpar vdd iref 200k

* references and a closed VBASE loop for the operating point
xref iref ncascode pcascode vdet ibamp vdd 0 bias_reference
xbase vbase vbase iref ncascode pcascode vdet vdd 0 bias_base
ibase vbase 0 600u
cbus vbase 0 300f

* loads as in bias_loops
xnamp ibamp ibamp 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdetector1 vcc vcc det1 vdet vdd 0 detector
xdetector2 vcc vcc det2 vdet vdd 0 detector
xdetector3 vcc vcc det3 vdet vdd 0 detector
xdetector4 vcc vcc det4 vdet vdd 0 detector

* each loop opened between its output and its sense input: the inductor closes it at dc, and the
* test signal reaches the sense input through the capacitor
vtest test 0 dc 0 ac 1

xtail1 vbase vbase vtail1 sense1 vdet pcascode vdd 0 bias_tail nshunt=4 npull=29 side=82u
cgates1 vtail1 0 4.17p
lopen1 vtail1 sense1 1meg
cinject1 test sense1 1

xtail2 vbase vbase vtail2 sense2 vdet pcascode vdd 0 bias_tail nshunt=8 npull=58 side=117u
cgates2 vtail2 0 7.66p
lopen2 vtail2 sense2 1meg
cinject2 test sense2 1

xtail3 vbase vbase vtail3 sense3 vdet pcascode vdd 0 bias_tail nshunt=5 npull=36 side=93u
cgates3 vtail3 0 4.61p
lopen3 vtail3 sense3 1meg
cinject3 test sense3 1

xtail4 vbase vbase vtail4 sense4 vdet pcascode vdd 0 bias_tail nshunt=3 npull=22 side=72u
cgates4 vtail4 0 2.32p
lopen4 vtail4 sense4 1meg
cinject4 test sense4 1

* the opened VBASE loop; its output no longer carries the sense network (2.4 pF in series with the
* shift node), a few percent of its load
xbaseopen vbaseopen senseopen iref ncascode pcascode vdet vdd 0 bias_base
ibaseopen vbaseopen 0 600u
cbusopen vbaseopen 0 300f
lopenbase vbaseopen senseopen 1meg
cinjectbase test senseopen 1

.control
ac dec 40 10 100g

* loop gain is -v(out)/v(test); the margin is read where its magnitude crosses one
let margins = vector(5)
let crossings = vector(5)
let index = 0
foreach node vtail1 vtail2 vtail3 vtail4 vbaseopen
  let gain = -v($node)
  let magnitude = mag(gain)
  let phase = 180/pi*cph(gain)
  meas ac crossing when magnitude=1 fall=1
  meas ac phase_at find phase at=crossing
  let low_phase = phase[0]
  let margin = 180 + phase_at - 360*floor(low_phase/360 + 0.5)
  let crossing_ghz = crossing/1e9
  let margins[index] = margin
  let crossings[index] = crossing_ghz
  let dc_gain_db = 20*log10(magnitude[0])
  echo "$node: dc gain $&dc_gain_db dB, crossing $&crossing_ghz GHz, margin $&margin deg"
  let index = index + 1
end
let vtail_loop_pm_deg = vecmin(margins[0,3])
let vbase_loop_pm_deg = margins[4]
let vtail_crossing_ghz = vecmax(crossings[0,3])
let vbase_crossing_ghz = crossings[4]
echo "vtail_loop_pm_deg = $&vtail_loop_pm_deg"
echo "vbase_loop_pm_deg = $&vbase_loop_pm_deg"
echo "vtail_crossing_ghz = $&vtail_crossing_ghz"
echo "vbase_crossing_ghz = $&vbase_crossing_ghz"
.endc
.end
