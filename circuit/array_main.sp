* array_main: way 1, three binary and seven unary cells, 63 units of 414 uA

.subckt array_main cp cn bp bn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 vtail vss cnscale=1 selft=0
* binary cells, weights 1, 2, 4; one emitter each (1.7 mA at weight 4, near the peak-fT current)
xb0 cp cn bp bn g0 vtail vss dpa_cell nx=1 wtail=64u cnscale={cnscale} selft={selft}
xb1 cp cn bp bn g1 vtail vss dpa_cell nx=1 wtail=128u cnscale={cnscale} selft={selft}
xb2 cp cn bp bn g2 vtail vss dpa_cell nx=1 wtail=256u cnscale={cnscale} selft={selft}

* unary cells, weight 8, 3.3 mA on two emitters
xu0 cp cn bp bn g3 vtail vss dpa_cell nx=2 wtail=512u cnscale={cnscale} selft={selft}
xu1 cp cn bp bn g4 vtail vss dpa_cell nx=2 wtail=512u cnscale={cnscale} selft={selft}
xu2 cp cn bp bn g5 vtail vss dpa_cell nx=2 wtail=512u cnscale={cnscale} selft={selft}
xu3 cp cn bp bn g6 vtail vss dpa_cell nx=2 wtail=512u cnscale={cnscale} selft={selft}
xu4 cp cn bp bn g7 vtail vss dpa_cell nx=2 wtail=512u cnscale={cnscale} selft={selft}
xu5 cp cn bp bn g8 vtail vss dpa_cell nx=2 wtail=512u cnscale={cnscale} selft={selft}
xu6 cp cn bp bn g9 vtail vss dpa_cell nx=2 wtail=512u cnscale={cnscale} selft={selft}

* estimated wire loads: collector buses on TopMetal1 (60 um), base buses on Metal3 (60 um)
cwcp cp vss 20f
cwcn cn vss 20f
cwbp bp vss 15f
cwbn bn vss 15f
.ends array_main
