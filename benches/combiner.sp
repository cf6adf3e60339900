combiner block bench with current-source ways
.include $ROOT/circuit/combiner.sp

* drive and test state
* way k conducts (m - start)/(1 - start) of its full-code tail current
.param m = 1
.param rload = 50
.param test = 0
.param attach = 1m
.param cpad = 1a
.param start2 = 0.30 start3 = 0.58 start4 = 0.73
.param tail1 = 26m tail2 = 48m tail3 = 29m tail4 = 14.5m
.param f0 = 29.5g
.param fundamental = {2/3.14159265}
.param share1 = {tail1*m}
.param share2 = {tail2*max(0, (m-start2)/(1-start2))}
.param share3 = {tail3*max(0, (m-start3)/(1-start3))}
.param share4 = {tail4*max(0, (m-start4)/(1-start4))}

* supplies
vground vss 0 0
vcc vcc vss {vdd}

* ways
* a fully switching pair puts a fundamental of (4/pi) I/2 on each collector, opposite in
* sign, over a mean of I/2. way k leads way k-1 by 90 degrees.
iw1p sense1p vss sin({share1/2} {fundamental*share1} {f0} 0 0 0)
iw1n sense1n vss sin({share1/2} {fundamental*share1} {f0} 0 0 180)
iw2p sense2p vss sin({share2/2} {fundamental*share2} {f0} 0 0 90)
iw2n sense2n vss sin({share2/2} {fundamental*share2} {f0} 0 0 270)
iw3p sense3p vss sin({share3/2} {fundamental*share3} {f0} 0 0 180)
iw3n sense3n vss sin({share3/2} {fundamental*share3} {f0} 0 0 0)
iw4p sense4p vss sin({share4/2} {fundamental*share4} {f0} 0 0 270)
iw4n sense4n vss sin({share4/2} {fundamental*share4} {f0} 0 0 90)

* drive current sense
vsense1p w1p sense1p 0
vsense1n w1n sense1n 0
vsense2p w2p sense2p 0
vsense2n w2n sense2n 0
vsense3p w3p sense3p 0
vsense3n w3n sense3n 0
vsense4p w4p sense4p 0
vsense4n w4n sense4n 0

* array collector load estimates, per side
cw1p w1p vss 90f
cw1n w1n vss 90f
cw2p w2p vss 130f
cw2n w2n vss 130f
cw3p w3p vss 90f
cw3n w3n vss 90f
cw4p w4p vss 50f
cw4n w4n vss 50f

xcombiner w1p w1n w2p w2n w3p w3n w4p w4n vcc rfout arm1 vss combiner

* load and termination
* attach = 1T takes the termination off rfout and the first arm to show its off-state loading. in
* test mode rfout is open at its pad
rload rfout vss {rload}
cpad rfout vss {cpad}
rattach rfout terminal {attach}
rattacharm arm1 armterminal {attach}
vtest testsource vss {test}
rtest testsource test 200
vvdd vdd vss {vdd12}
xterm terminal armterminal test vdd vss rfout_term

.control
save v(rfout) v(w1p) v(w1n) v(w2p) v(w2n) v(w3p) v(w3n) v(w4p) v(w4n) v(vcc) i(vcc)
+ i(vsense1p) i(vsense1n) i(vsense2p) i(vsense2n)
+ i(vsense3p) i(vsense3n) i(vsense4p) i(vsense4n)
* last ten periods of 1.5 ns
let period = 1/29.5e9
let stop = 1.5e-9
let begin = stop - 10*period

* doherty drive
foreach amplitude 1 0.75 0.5 0.375 0.3 0.25
  alterparam m = $amplitude
  reset
  tran 0.25p 1.5n 0 0.25p
  let label = floor($amplitude*1000 + 0.5)
  set tag = "m$&label"
  let loadpower = v(rfout)^2/50
  let current = -i(vcc)
  meas tran pout avg loadpower from=$&begin to=$&stop
  meas tran supply avg current from=$&begin to=$&stop
  meas tran vccdc avg v(vcc) from=$&begin to=$&stop
  let delivered = 0
  foreach way 1 2 3 4
    let vdiff = v(w{$way}p) - v(w{$way}n)
    let drive = (i(vsense{$way}p) - i(vsense{$way}n))/2
    let product = -vdiff*drive
    meas tran wayp avg product from=$&begin to=$&stop
    meas tran vhigh max vdiff from=$&begin to=$&stop
    meas tran vlow min vdiff from=$&begin to=$&stop
    let swing = (vhigh - vlow)/2
    let delivered = delivered + wayp
    echo "swing_v_way{$way}_$tag = $&swing"
  end
  let pdbm = 10*log10(pout/1e-3)
  let combiner = 100*pout/delivered
  let collector = 100*pout/(vccdc*supply)
  echo "pout_dbm_$tag = $&pdbm"
  echo "combiner_pct_$tag = $&combiner"
  echo "collector_pct_$tag = $&collector"
end

* test mode, full code, rfout open at its pad, termination on
alterparam m = 1
alterparam rload = 1e12
alterparam cpad = 30f
alterparam test = 1.2
reset
tran 0.25p 1.5n 0 0.25p
foreach way 1 2 3 4
  let vdiff = v(w{$way}p) - v(w{$way}n)
  meas tran vhigh max vdiff from=$&begin to=$&stop
  meas tran vlow min vdiff from=$&begin to=$&stop
  let swing = (vhigh - vlow)/2
  echo "swing_v_way{$way}_test = $&swing"
end
meas tran vhigh max v(rfout) from=$&begin to=$&stop
meas tran vlow min v(rfout) from=$&begin to=$&stop
let swing = (vhigh - vlow)/2
echo "rfout_v_test = $&swing"

* off-state loading, full code into 50 ohm with the termination detached
alterparam rload = 50
alterparam cpad = 1a
alterparam test = 0
alterparam attach = 1e12
reset
tran 0.25p 1.5n 0 0.25p
let loadpower = v(rfout)^2/50
meas tran pout avg loadpower from=$&begin to=$&stop
let pdbm = 10*log10(pout/1e-3)
echo "pout_dbm_detached = $&pdbm"
.endc
.end
