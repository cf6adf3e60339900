* peak vce of any cell over the whole run, code steps included; the deck saves the nodes first
let tail1_b0 = v(xdut.xcore.xa1.tail_b0)
let tail1_b1 = v(xdut.xcore.xa1.tail_b1)
let tail1_b2 = v(xdut.xcore.xa1.tail_b2)
let tail1_u0 = v(xdut.xcore.xa1.tail_u0)
let tail1_u1 = v(xdut.xcore.xa1.tail_u1)
let tail1_u2 = v(xdut.xcore.xa1.tail_u2)
let tail1_u3 = v(xdut.xcore.xa1.tail_u3)
let tail1_u4 = v(xdut.xcore.xa1.tail_u4)
let tail1_u5 = v(xdut.xcore.xa1.tail_u5)
let tail1_u6 = v(xdut.xcore.xa1.tail_u6)
foreach way 2 3 4
  foreach cell b0 b1 b2 u0 u1 u2 u3 u4 u5 u6
    let tail{$way}_{$cell} = v(xdut.xcore.xa{$way}.x{$cell}.tail)
  end
end

* vce_any is the largest vce of any cell at each time point; the larger of a and b is
* (a + b + |a - b|) / 2
let vce_any = v(xdut.xcore.c1p) - tail1_b0
foreach way 1 2 3 4
  foreach cell b0 b1 b2 u0 u1 u2 u3 u4 u5 u6
    foreach side p n
      let vce = v(xdut.xcore.c{$way}{$side}) - tail{$way}_{$cell}
      let vce_any = (vce_any + vce + abs(vce_any - vce))/2
    end
  end
end
let vce_peak_v = vecmax(vce_any)
echo "vce_peak_v = $&vce_peak_v"
