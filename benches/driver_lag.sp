godohertyarray driver_lag bench: each way's turn-on and turn-off lag behind way 3, through the code drivers
.param tstep=0.3n tback=2.3n edge=40p

vvdd vdd 0 {vdd12}

* one enable for every driver, at the routed logic's output slew
venable enable 0 pwl(0 0 {tstep} 0 {tstep+edge} {vdd12} {tback} {vdd12} {tback+edge} 0)

* tail switch gate of one cell and its code line (about 10 fF for 200 um)
.subckt tail_gate gate vss params: width=32u
.param fingers={2*max(1, floor(width/16u+0.5))}
xswitch vss gate vss vss sg13_lv_nmos w={width} l=0.13u ng={fingers}
+ ad={width*0.19u} as={width*0.19u} pd={width+0.38u*fingers} ps={width+0.38u*fingers}
cline gate vss 10f
.ends tail_gate

* first unary cell of each way and way 1's smallest binary cell, scales as at the top level, each
* with its dummy switch on the complement
xd1 enable g1 g1b vdd 0 code_driver scale=8.25 way=1
xl1 g1 0 tail_gate width=256u
xl1b g1b 0 tail_gate width=230.4u
xd2 enable g2 g2b vdd 0 code_driver scale=14.97 way=2
xl2 g2 0 tail_gate width=471.04u
xl2b g2b 0 tail_gate width=423.936u
xd3 enable g3 g3b vdd 0 code_driver scale=9.13 way=3
xl3 g3 0 tail_gate width=284.16u
xl3b g3b 0 tail_gate width=255.744u
xd4 enable g4 g4b vdd 0 code_driver scale=4.73 way=4
xl4 g4 0 tail_gate width=143.36u
xl4b g4b 0 tail_gate width=129.024u
xdbin enable gbin gbinb vdd 0 code_driver scale=1.25 way=1
xlbin gbin 0 tail_gate width=32u
xlbinb gbinb 0 tail_gate width=28.8u

.control
save v(g1) v(g2) v(g3) v(g4) v(gbin) v(vdd) v(enable) i(vvdd)
tran 0.5p 4n 0 0.5p
let half = vecmax(v(vdd))/2
meas tran onenable when v(enable)=$&half rise=1
meas tran offenable when v(enable)=$&half fall=1
foreach gate 1 2 3 4 bin
  meas tran on{$gate} when v(g{$gate})=$&half rise=1
  meas tran off{$gate} when v(g{$gate})=$&half fall=1
end
let delay_on_ps = 1e12*(on3 - onenable)
let delay_off_ps = 1e12*(off3 - offenable)
echo "delay_on_ps = $&delay_on_ps"
echo "delay_off_ps = $&delay_off_ps"
let lag_on_way1_ps = 1e12*(on1 - on3)
let lag_off_way1_ps = 1e12*(off1 - off3)
echo "lag_on_way1_ps = $&lag_on_way1_ps"
echo "lag_off_way1_ps = $&lag_off_way1_ps"
let lag_on_way2_ps = 1e12*(on2 - on3)
let lag_off_way2_ps = 1e12*(off2 - off3)
echo "lag_on_way2_ps = $&lag_on_way2_ps"
echo "lag_off_way2_ps = $&lag_off_way2_ps"
let lag_on_way4_ps = 1e12*(on4 - on3)
let lag_off_way4_ps = 1e12*(off4 - off3)
echo "lag_on_way4_ps = $&lag_on_way4_ps"
echo "lag_off_way4_ps = $&lag_off_way4_ps"
let binary_on_ps = 1e12*(onbin - on1)
let binary_off_ps = 1e12*(offbin - off1)
echo "binary_on_ps = $&binary_on_ps"
echo "binary_off_ps = $&binary_off_ps"

* supply current of the five drivers held high and held low
meas tran held_high avg i(vvdd) from=2.0n to=2.2n
meas tran held_low avg i(vvdd) from=3.7n to=3.9n
let held_high_ua = -1e6*held_high
let held_low_ua = -1e6*held_low
echo "held_high_ua = $&held_high_ua"
echo "held_low_ua = $&held_low_ua"
.endc
.end
