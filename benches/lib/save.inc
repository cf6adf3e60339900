* the nodes that the figures need: rf output, supplies, state, bias and every cell's collector and emitter
save v(rfout) v(state) v(vcc) v(vdd) i(vvcc) i(vvdd) v(xdut.xcore.vbase)
foreach way 1 2 3 4
  save v(xdut.xcore.c{$way}p) v(xdut.xcore.c{$way}n)
  foreach cell b0 b1 b2 u0 u1 u2 u3 u4 u5 u6
    save v(xdut.xcore.xa{$way}.x{$cell}.tail)
  end
end
