* the nodes that the figures need: rf output, supplies, state, bias and every cell's collector and emitter
* way 1 is drawn, and its flat netlist names its cells' nets tail_u0 and mid_u0 in the schematic
* and in the extraction alike
save v(rfout) v(state) v(vcc) v(vdd) i(vvcc) i(vvdd) v(xdut.xcore.vbase)
save v(xdut.xcore.xa1.tail_b0) v(xdut.xcore.xa1.tail_b1) v(xdut.xcore.xa1.tail_b2)
save v(xdut.xcore.xa1.tail_u0) v(xdut.xcore.xa1.tail_u1) v(xdut.xcore.xa1.tail_u2)
save v(xdut.xcore.xa1.tail_u3) v(xdut.xcore.xa1.tail_u4) v(xdut.xcore.xa1.tail_u5)
save v(xdut.xcore.xa1.tail_u6)
foreach way 1 2 3 4
  save v(xdut.xcore.c{$way}p) v(xdut.xcore.c{$way}n)
end
foreach way 2 3 4
  foreach cell b0 b1 b2 u0 u1 u2 u3 u4 u5 u6
    save v(xdut.xcore.xa{$way}.x{$cell}.tail)
  end
end
