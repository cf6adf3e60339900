* peak vce of any cell over the whole run, code steps included; the deck saves the nodes first
let vce_peak_v = 0
foreach way 1 2 3 4
  foreach cell b0 b1 b2 u0 u1 u2 u3 u4 u5 u6
    foreach side p n
      let vce = vecmax(v(xdut.xcore.c{$way}{$side}) - v(xdut.xcore.xa{$way}.x{$cell}.tail))
      if vce > vce_peak_v
        let vce_peak_v = vce
      end
    end
  end
end
echo "vce_peak_v = $&vce_peak_v"
