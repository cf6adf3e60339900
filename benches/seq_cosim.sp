sequencer co-simulation in test mode with the code drivers

* build the simulation first:
* iverilog -g2012 -I logic -o build/logic/sequencer.vvp logic/sequencer_cosim.sv logic/sequencer.sv
* delay is an estimate of the routed logic's clock to output
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=100p
.include $ROOT/benches/lib/sequencer.inc

* the rtl has no timing, so TCLK runs at 2.67 GHz to make each 16-cycle step 6 ns long
.param period=375p test_end=104n code_fall=110n code_skew=0

* supplies
vvdd vdd 0 {vdd12}
vvss vss 0 0

* tester inputs through 50 ohm with 50 ps edges
vtclk tclk_source 0 pulse(0 {vdd12} 0 50p 50p {period/2-50p} {period})
rtclk tclk_source tclk 50
vtrstn trstn_source 0 pwl(0 0 2n 0 2.05n {vdd12})
rtrstn trstn_source trstn 50
vtest test_source 0 pwl(0 0 1n 0 1.05n {vdd12} {test_end} {vdd12} {test_end+50p} 0)
rtest test_source test 50
* CODE stays high through the test, so a row passes only if the mux ignores it
vcode code_source 0 pwl(0 0 0.5n 0 0.55n {vdd12} {code_fall} {vdd12} {code_fall+50p} 0)
rcode code_source code 50

xsequencer
+ code code code code code code code code code code code code code code code code code code code code
+ code code code code code code code code code code code code code code code code code code code code
+ test tclk trstn
+ enable1_0 enable1_1 enable1_2 enable1_3 enable1_4 enable1_5 enable1_6 enable1_7 enable1_8 enable1_9
+ enable2_0 enable2_1 enable2_2 enable2_3 enable2_4 enable2_5 enable2_6 enable2_7 enable2_8 enable2_9
+ enable3_0 enable3_1 enable3_2 enable3_3 enable3_4 enable3_5 enable3_6 enable3_7 enable3_8 enable3_9
+ enable4_0 enable4_1 enable4_2 enable4_3 enable4_4 enable4_5 enable4_6 enable4_7 enable4_8 enable4_9
+ sel1 sel2 sel3 sel4 term vdd vss sequencer_cosim code_skew={code_skew}

* tail switch gate of one cell (half its current source's width) and its code line
* the 10 fF is an estimate of 200 um of code line at 5 fF per 100 um
.subckt tail_gate gate vss params: width=32u
.param fingers={2*max(1, floor(width/16u+0.5))}
xswitch vss gate vss vss sg13_lv_nmos w={width} l=0.13u ng={fingers}
+ ad={width*0.19u} as={width*0.19u} pd={width+0.38u*fingers} ps={width+0.38u*fingers}
cline gate vss 10f
.ends tail_gate

* drivers of the binary cells and the first unary cell of each way, each with its dummy switch
* on the complement
* way scales 1.0, 1.84, 1.11, 0.56, and a driver's scale is its weight times its way's scale plus 0.25
xdriver1_1 enable1_0 tail1_1 tail1_1b vdd vss code_driver scale=1.25 way=1
xload1_1 tail1_1 vss tail_gate width=32u
xload1_1b tail1_1b vss tail_gate width=28.8u
xdriver1_2 enable1_1 tail1_2 tail1_2b vdd vss code_driver scale=2.25 way=1
xload1_2 tail1_2 vss tail_gate width=64u
xload1_2b tail1_2b vss tail_gate width=57.6u
xdriver1_4 enable1_2 tail1_4 tail1_4b vdd vss code_driver scale=4.25 way=1
xload1_4 tail1_4 vss tail_gate width=128u
xload1_4b tail1_4b vss tail_gate width=115.2u
xdriver1_8 enable1_3 tail1_8 tail1_8b vdd vss code_driver scale=8.25 way=1
xload1_8 tail1_8 vss tail_gate width=256u
xload1_8b tail1_8b vss tail_gate width=230.4u

xdriver2_1 enable2_0 tail2_1 tail2_1b vdd vss code_driver scale=2.09 way=2
xload2_1 tail2_1 vss tail_gate width=58.88u
xload2_1b tail2_1b vss tail_gate width=52.992u
xdriver2_2 enable2_1 tail2_2 tail2_2b vdd vss code_driver scale=3.93 way=2
xload2_2 tail2_2 vss tail_gate width=117.8u
xload2_2b tail2_2b vss tail_gate width=106.02u
xdriver2_4 enable2_2 tail2_4 tail2_4b vdd vss code_driver scale=7.61 way=2
xload2_4 tail2_4 vss tail_gate width=235.5u
xload2_4b tail2_4b vss tail_gate width=211.95u
xdriver2_8 enable2_3 tail2_8 tail2_8b vdd vss code_driver scale=14.97 way=2
xload2_8 tail2_8 vss tail_gate width=471u
xload2_8b tail2_8b vss tail_gate width=423.9u

xdriver3_1 enable3_0 tail3_1 tail3_1b vdd vss code_driver scale=1.36 way=3
xload3_1 tail3_1 vss tail_gate width=35.52u
xload3_1b tail3_1b vss tail_gate width=31.968u
xdriver3_2 enable3_1 tail3_2 tail3_2b vdd vss code_driver scale=2.47 way=3
xload3_2 tail3_2 vss tail_gate width=71.04u
xload3_2b tail3_2b vss tail_gate width=63.936u
xdriver3_4 enable3_2 tail3_4 tail3_4b vdd vss code_driver scale=4.69 way=3
xload3_4 tail3_4 vss tail_gate width=142.1u
xload3_4b tail3_4b vss tail_gate width=127.89u
xdriver3_8 enable3_3 tail3_8 tail3_8b vdd vss code_driver scale=9.13 way=3
xload3_8 tail3_8 vss tail_gate width=284.2u
xload3_8b tail3_8b vss tail_gate width=255.78u

xdriver4_1 enable4_0 tail4_1 tail4_1b vdd vss code_driver scale=0.81 way=4
xload4_1 tail4_1 vss tail_gate width=17.92u
xload4_1b tail4_1b vss tail_gate width=16.128u
xdriver4_2 enable4_1 tail4_2 tail4_2b vdd vss code_driver scale=1.37 way=4
xload4_2 tail4_2 vss tail_gate width=35.84u
xload4_2b tail4_2b vss tail_gate width=32.256u
xdriver4_4 enable4_2 tail4_4 tail4_4b vdd vss code_driver scale=2.49 way=4
xload4_4 tail4_4 vss tail_gate width=71.68u
xload4_4b tail4_4b vss tail_gate width=64.512u
xdriver4_8 enable4_3 tail4_8 tail4_8b vdd vss code_driver scale=4.73 way=4
xload4_8 tail4_8 vss tail_gate width=143.4u
xload4_8b tail4_8b vss tail_gate width=129.06u

.control
save vdd test code tclk sel1 sel2 sel3 sel4 term
save enable1_0 enable1_1 enable1_2 enable1_3 enable1_4 enable1_5 enable1_6 enable1_7 enable1_8 enable1_9
save enable2_0 enable2_1 enable2_2 enable2_3 enable2_4 enable2_5 enable2_6 enable2_7 enable2_8 enable2_9
save enable3_0 enable3_1 enable3_2 enable3_3 enable3_4 enable3_5 enable3_6 enable3_7 enable3_8 enable3_9
save enable4_0 enable4_1 enable4_2 enable4_3 enable4_4 enable4_5 enable4_6 enable4_7 enable4_8 enable4_9
save tail1_1 tail1_2 tail1_4 tail1_8 tail2_1 tail2_2 tail2_4 tail2_8
save tail3_1 tail3_2 tail3_4 tail3_8 tail4_1 tail4_2 tail4_4 tail4_8
tran 1p 114n 0 20p

* levels and times taken from the run
let half = v(vdd)[0]/2
let vt = v(vdd)[0]
let index = vector(length(time))
let clock_high = v(tclk) gt half
let first_clock = vecmin(time + (1 - clock_high*(time gt 10n)))
let next_clock = vecmin(time + (1 - clock_high*(time gt first_clock + 1p)))
let low_phase = vecmin(time + (1 - (v(tclk) lt half)*(time gt first_clock)))
let period = 2*(low_phase - first_clock)
let hold = 16*period
let test_fall = vecmin(time + (1 - (v(test) lt half)*(time gt 10n)))
let code_fall = vecmin(time + (1 - (v(code) lt half)*(time gt 10n)))

* test rows from tools/code_table.py at the default starts, codes of ways 1 to 4
compose weight values 1 2 4 8 8 8 8 8 8 8
compose expected values
+ 0 0 0 0
+ 8 0 0 0
+ 56 53 49 35
+ 63 63 63 63
+ 21 0 0 0
+ 21 8 0 0
+ 58 56 54 44
+ 63 63 63 63
+ 32 16 0 0
+ 32 16 8 0
+ 60 58 56 49
+ 63 63 63 63
+ 47 39 32 0
+ 47 39 32 8
+ 61 60 60 56
+ 63 63 63 63

* step starts and rows
* sel rises with a way's start row, bit 3 with its step row, bit 9 with its unary row
* and bit 0 with its full row, each as the first rise after the previous step's start
let step = 0
let from = 0
let first = 0
let steps_ok = 0
foreach node sel1 enable1_3 enable1_9 enable1_0 sel2 enable2_3 enable2_9 enable2_0
+ sel3 enable3_3 enable3_9 enable3_0 sel4 enable4_3 enable4_9 enable4_0
  let above = (v($node) gt half)*(time gt from)
  let start = vecmin(time + (1 - above))
  if step eq 0
    let first = start
  end
  let number = step + 1
  let start_ns = start*1e9
  echo "step_start_ns_$&number = $&start_ns"

  let middle = first + (step + 0.5)*hold
  let window = (time gt middle - period)*(time lt middle + period)
  let good = abs(start - first - step*hold) lt period/2
  let way = 0
  foreach prefix enable1_ enable2_ enable3_ enable4_
    let code = 0
    let previous = 1
    foreach bit 0 1 2 3 4 5 6 7 8 9
      let level = vecmax((v($prefix$bit) gt half)*window)
      let code = code + level*weight[$bit]
      if $bit ge 3
        if level gt previous
          let good = 0
        end
        let previous = level
      end
    end
    if code ne expected[4*step + way]
      let good = 0
    end
    let way = way + 1
  end
  let selected = 0
  foreach select sel1 sel2 sel3 sel4
    let level = vecmax((v($select) gt half)*window)
    if level ne (floor(step/4) eq selected)
      let good = 0
    end
    let selected = selected + 1
  end
  let steps_ok = steps_ok + good
  let from = start + period
  let step = step + 1
end
echo "seq_steps_ok = $&steps_ok"

* every line low from the end of the last row until TEST falls
let window = (time gt first + 16*hold + period)*(time lt test_fall - period)
let idle_high = 0
foreach prefix enable1_ enable2_ enable3_ enable4_
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let idle_high = idle_high + vecmax((v($prefix$bit) gt half)*window)
  end
end
foreach select sel1 sel2 sel3 sel4
  let idle_high = idle_high + vecmax((v($select) gt half)*window)
end
let idle_ok = (idle_high eq 0)*(vecmax(window) gt 0)
echo "seq_idle_ok = $&idle_ok"

* entry and exit
* the termination must be on a cycle before the first row, and stay on with every line low from
* TEST falling until it turns off; only then may CODE pass
* CODE is high from 0.55 ns, and no enable may follow it before the first row
let code_rise = vecmin(time + (1 - (v(code) gt half)*(time gt 0.1n)))
let term_rise = vecmin(time + (1 - (v(term) gt half)*(time gt 1n)))
let term_fall = vecmin(time + (1 - (v(term) lt half)*(time gt test_fall)))
let window = (time gt code_rise + period)*(time lt first + hold - period/2)
let entry_high = 0
foreach prefix enable1_ enable2_ enable3_ enable4_
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let entry_high = entry_high + vecmax((v($prefix$bit) gt half)*window)
  end
end
let entry_ok = ((first - term_rise) gt period)*(entry_high eq 0)
let window = (time gt test_fall)*(time lt term_fall)
let exit_high = 0
foreach prefix enable1_ enable2_ enable3_ enable4_
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let exit_high = exit_high + vecmax((v($prefix$bit) gt half)*window)
  end
end
let code_pass = vecmin(time + (1 - (v(enable1_0) gt half)*(time gt test_fall)))
let exit_ok = (exit_high eq 0)*((term_fall - test_fall) gt 3*period)*(code_pass ge term_fall)*(term_fall lt code_fall)
let term_hold_ns = (term_fall - test_fall)*1e9
let code_pass_ns = (code_pass - test_fall)*1e9
echo "seq_entry_ok = $&entry_ok"
echo "entry_high = $&entry_high"
echo "seq_exit_ok = $&exit_ok"
echo "term_hold_ns = $&term_hold_ns"
echo "code_pass_ns = $&code_pass_ns"

* driver edges
* when TEST falls, CODE passes and every code line rises, and all fall with CODE
let edge_min = 1
let edge_max = 0
let delay_max = 0
let skew = 0
* up is 1 for the rise after TEST falls and 0 for the fall with CODE
foreach up 1 0
  if $up eq 1
    let from = test_fall
  else
    let from = code_fall
  end
  let wave = v(enable1_0)
  if $up eq 1
    let hit = (wave gt half)*(time gt from)
  else
    let hit = (wave lt half)*(time gt from)
  end
  let k = vecmin(index + 1e9*(1 - hit))
  let input_cross = time[k-1] + (half - wave[k-1])*(time[k] - time[k-1])/(wave[k] - wave[k-1])
  let earliest = 1
  let latest = 0
  foreach node tail1_1 tail1_2 tail1_4 tail1_8 tail2_1 tail2_2 tail2_4 tail2_8
  + tail3_1 tail3_2 tail3_4 tail3_8 tail4_1 tail4_2 tail4_4 tail4_8
    let wave = v($node)
    let cross = vector(3)
    let point = 0
    foreach fraction 0.1 0.5 0.9
      let level = $fraction*vt
      if $up eq 1
        let hit = (wave gt level)*(time gt from)
      else
        let hit = (wave lt level)*(time gt from)
      end
      let k = vecmin(index + 1e9*(1 - hit))
      let cross[point] = time[k-1] + (level - wave[k-1])*(time[k] - time[k-1])/(wave[k] - wave[k-1])
      let point = point + 1
    end
    let edge = abs(cross[2] - cross[0])
    let edge_min = edge lt edge_min ? edge : edge_min
    let edge_max = edge gt edge_max ? edge : edge_max
    let delay = cross[1] - input_cross
    let delay_max = delay gt delay_max ? delay : delay_max
    let earliest = cross[1] lt earliest ? cross[1] : earliest
    let latest = cross[1] gt latest ? cross[1] : latest
  end
  let spread = latest - earliest
  let skew = spread gt skew ? spread : skew
end
let edge_ps_min = edge_min*1e12
let edge_ps_max = edge_max*1e12
let driver_skew_ps = skew*1e12
let driver_delay_ps_max = delay_max*1e12
echo "edge_ps_min = $&edge_ps_min"
echo "edge_ps_max = $&edge_ps_max"
echo "driver_skew_ps = $&driver_skew_ps"
echo "driver_delay_ps_max = $&driver_delay_ps_max"
.endc
