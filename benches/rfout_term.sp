rfout termination at full-code swing through the combiner, off with its dc blocks at their self-biased level and on with rfout open at its pad
.include $ROOT/circuit/combiner.sp

* drive and state
* off, drive scales the ways' ideal currents by 1.27, which gives 14.97 dBm into 50 ohm with the
* termination off at ff_cold (pout_off_dbm), 0.56 dB above the largest full-code output measured on
* the whole amplifier (14.41 dBm, pa bench, ff_cold). on, the ways carry their designed full-code
* currents
.param drive = 1.27
.param rload = 50
.param on = 0
.param attach = 1m
.param cnone = 1a
.param cnonearm = 1a
.param cpad = 1a
.param tail1 = {26m*drive} tail2 = {48m*drive} tail3 = {29m*drive} tail4 = {14.5m*drive}
.param f0 = 29.5g
.param fundamental = {2/3.14159265}

* supplies
vground vss 0 0
vcc vcc vss {vdd}
vvdd vdd vss {vdd12}

* ways at full code, each leading the one before by 90 degrees
iw1p w1p vss sin({tail1/2} {fundamental*tail1} {f0} 0 0 0)
iw1n w1n vss sin({tail1/2} {fundamental*tail1} {f0} 0 0 180)
iw2p w2p vss sin({tail2/2} {fundamental*tail2} {f0} 0 0 90)
iw2n w2n vss sin({tail2/2} {fundamental*tail2} {f0} 0 0 270)
iw3p w3p vss sin({tail3/2} {fundamental*tail3} {f0} 0 0 180)
iw3n w3n vss sin({tail3/2} {fundamental*tail3} {f0} 0 0 0)
iw4p w4p vss sin({tail4/2} {fundamental*tail4} {f0} 0 0 270)
iw4n w4n vss sin({tail4/2} {fundamental*tail4} {f0} 0 0 90)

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
* attach = 1T takes the termination off rfout and the first arm, for the output power with none.
* cnone and cnonearm then stand for the off termination's capacitances, which the combiner absorbs,
* so that the two powers differ by the termination's loss alone. on, rfout is open at its pad
rload rfout vss {rload}
cnone rfout vss {cnone}
cnonearm arm1 vss {cnonearm}
cpad rfout vss {cpad}
rattach rfout sense {attach}
vsense sense terminal 0
rattacharm arm1 armterminal {attach}
venable enablesource vss {on*vdd12}
renable enablesource enable 50
xterm terminal armterminal enable vdd vss rfout_term

* two more terminations, off, for the small-signal capacitance at rfout and at the arm
vprobe probe vss dc 0 ac 1
xprobe probe vss vss vdd vss rfout_term
vprobearm probearm vss dc 0 ac 1
xprobearm vss probearm vss vdd vss rfout_term

* off, the bias resistors hold the stack at VDD and the blocks charge to it; the rf then pumps
* them only where a junction conducts, which the deck checks from the block current. the operating
* point sets the wells and deep n-wells from their own resistors
.ic v(xterm.d1)={(1-on)*vdd12} v(xterm.n2)={(1-on)*vdd12} v(xterm.n3)={(1-on)*vdd12} v(xterm.bottom)={(1-on)*vdd12}

.control
save v(rfout) v(terminal) i(vsense) i(vprobe) i(vprobearm)
save v(xterm.d1) v(xterm.n2) v(xterm.n3) v(xterm.bottom) v(xterm.g1) v(xterm.g2) v(xterm.g3)
save v(xterm.w1) v(xterm.w2) v(xterm.w3) v(xterm.nw1) v(xterm.nw2) v(xterm.nw3)
save v(xterm.armtrim) v(xterm.clampgate) v(vss) v(arm1)
let period = 1/29.5e9
let stop = 1.5e-9
let begin = stop - 20*period

* off capacitance at the fundamental
ac lin 1 29.5g 29.5g
let capacitance = imag(-i(vprobe))/(2*pi*29.5e9)
let term_off_ff = capacitance*1e15
let term_off_us = real(-i(vprobe))*1e6
let armcapacitance = imag(-i(vprobearm))/(2*pi*29.5e9)
let term_arm_off_ff = armcapacitance*1e15
echo "term_off_ff = $&term_off_ff"
echo "term_off_us = $&term_off_us"
echo "term_arm_off_ff = $&term_arm_off_ff"
set coff = $&capacitance
set carmoff = $&armcapacitance

* none
alterparam attach = 1e12
alterparam cnone = $coff
alterparam cnonearm = $carmoff
reset
tran 0.25p 1.5n 0 0.25p
let loadpower = v(rfout)^2/50
meas tran pnone avg loadpower from=$&begin to=$&stop
let pout_none_dbm = 10*log10(pnone/1e-3)
meas tran rfhigh max v(rfout) from=$&begin to=$&stop
meas tran rflow min v(rfout) from=$&begin to=$&stop
let rfout_peak_v = (rfhigh - rflow)/2
echo "pout_none_dbm = $&pout_none_dbm"
* plots do not carry vectors across runs, so the figure is kept as a variable
set none = $&pout_none_dbm
echo "rfout_peak_v = $&rfout_peak_v"

* off into 50 ohm, then on with rfout open
alterparam attach = 1m
alterparam cnone = 1a
alterparam cnonearm = 1a
foreach state 0 1
  set name = off
  if $state eq 1
    set name = on
    alterparam rload = 1e12
    alterparam cpad = 30f
    alterparam on = 1
    alterparam drive = 1
  end
  reset
  tran 0.25p 1.5n 0 0.25p

  if $state eq 0
    let loadpower = v(rfout)^2/50
    meas tran poff avg loadpower from=$&begin to=$&stop
    let pout_off_dbm = 10*log10(poff/1e-3)
    let term_off_loss_db = $none - pout_off_dbm
    echo "pout_off_dbm = $&pout_off_dbm"
    echo "term_off_loss_db = $&term_off_loss_db"
    * a mean current into the block shows that it was not started at its self-biased level
    let blockcurrent = i(vsense)
    meas tran block avg blockcurrent from=$&begin to=$&stop
    let term_block_ua = block*1e6
    echo "term_block_ua = $&term_block_ua"
  end
  if $state eq 1
    let power = v(terminal)*i(vsense)
    let square = i(vsense)^2
    meas tran pterm avg power from=$&begin to=$&stop
    meas tran isquare avg square from=$&begin to=$&stop
    let term_on_ohm = pterm/isquare
    meas tran rfhigh max v(rfout) from=$&begin to=$&stop
    meas tran rflow min v(rfout) from=$&begin to=$&stop
    let rfout_test_peak_v = (rfhigh - rflow)/2
    echo "term_on_ohm = $&term_on_ohm"
    echo "rfout_test_peak_v = $&rfout_test_peak_v"
  end

  * largest device and junction voltages over the last 20 periods
  * each bulk is its device's own well. forward is the largest forward bias of any drain, source,
  * well or deep n-well junction, negative where every one stays reverse-biased
  let window = (time ge begin)
  let vds = 0
  let vgd = 0
  let vgs = 0
  let vgb = 0
  let vdb = 0
  let forward = -10
  let wellreverse = 0
  let subreverse = 0
  foreach device 1 2 3 4
    if $device eq 1
      let drain = v(xterm.d1)
      let source = v(xterm.n2)
    end
    if $device eq 2
      let drain = v(xterm.n2)
      let source = v(xterm.n3)
    end
    if $device eq 3
      let drain = v(xterm.n3)
      let source = v(xterm.bottom)
    end
    if $device lt 4
      let gate = v(xterm.g{$device})
      let well = v(xterm.w{$device})
      let nwell = v(xterm.nw{$device})
    end
    * the first-arm trim switch, whose bulk is the substrate
    if $device eq 4
      let drain = v(xterm.armtrim)
      let source = v(vss)
      let gate = v(xterm.clampgate)
      let well = v(vss)
    end
    let value = vecmax(abs(drain - source)*window)
    let vds = value gt vds ? value : vds
    let value = vecmax(abs(gate - drain)*window)
    let vgd = value gt vgd ? value : vgd
    let value = vecmax(abs(gate - source)*window)
    let vgs = value gt vgs ? value : vgs
    let value = vecmax(abs(gate - well)*window)
    let vgb = value gt vgb ? value : vgb
    let value = vecmax(abs(drain - well)*window)
    let vdb = value gt vdb ? value : vdb
    let value = vecmax(abs(source - well)*window)
    let vdb = value gt vdb ? value : vdb
    let value = vecmax((well - drain)*window - 10*(1 - window))
    let forward = value gt forward ? value : forward
    let value = vecmax((well - source)*window - 10*(1 - window))
    let forward = value gt forward ? value : forward
    if $device lt 4
      let value = vecmax((well - nwell)*window - 10*(1 - window))
      let forward = value gt forward ? value : forward
      let value = vecmax(-nwell*window - 10*(1 - window))
      let forward = value gt forward ? value : forward
      let value = vecmax((nwell - well)*window)
      let wellreverse = value gt wellreverse ? value : wellreverse
      let value = vecmax(nwell*window)
      let subreverse = value gt subreverse ? value : subreverse
    end
  end
  echo "term_vds_{$name}_v = $&vds"
  echo "term_vgd_{$name}_v = $&vgd"
  echo "term_vgs_{$name}_v = $&vgs"
  echo "term_vgb_{$name}_v = $&vgb"
  echo "term_vdb_{$name}_v = $&vdb"
  echo "term_forward_{$name}_v = $&forward"
  echo "term_iso_well_{$name}_v = $&wellreverse"
  echo "term_iso_sub_{$name}_v = $&subreverse"
  set vds{$name} = $&vds
  set vgd{$name} = $&vgd
  set vgs{$name} = $&vgs
  set vgb{$name} = $&vgb
  set vdb{$name} = $&vdb
  set forward{$name} = $&forward
  set wellreverse{$name} = $&wellreverse
  set subreverse{$name} = $&subreverse
end

* both states
let term_vds_max_v = $vdsoff gt $vdson ? $vdsoff : $vdson
let term_vgd_max_v = $vgdoff gt $vgdon ? $vgdoff : $vgdon
let term_vgs_max_v = $vgsoff gt $vgson ? $vgsoff : $vgson
let term_vgb_max_v = $vgboff gt $vgbon ? $vgboff : $vgbon
let term_vdb_max_v = $vdboff gt $vdbon ? $vdboff : $vdbon
let term_forward_max_v = $forwardoff gt $forwardon ? $forwardoff : $forwardon
let term_iso_well_max_v = $wellreverseoff gt $wellreverseon ? $wellreverseoff : $wellreverseon
let term_iso_sub_max_v = $subreverseoff gt $subreverseon ? $subreverseoff : $subreverseon
echo "term_vds_max_v = $&term_vds_max_v"
echo "term_vgd_max_v = $&term_vgd_max_v"
echo "term_vgs_max_v = $&term_vgs_max_v"
echo "term_vgb_max_v = $&term_vgb_max_v"
echo "term_vdb_max_v = $&term_vdb_max_v"
echo "term_forward_max_v = $&term_forward_max_v"
echo "term_iso_well_max_v = $&term_iso_well_max_v"
echo "term_iso_sub_max_v = $&term_iso_sub_max_v"
.endc
.end
