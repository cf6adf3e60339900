* array_peak: a peaking way, array_main scaled in tail width and emitters

.subckt array_peak cp cn bp bn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 vtail vss
+ scale=1 nxb2=1 nxu=2 cnscale=1 selft=0 dummy=0.9
* binary cells, weights 1, 2, 4
xb0 cp cn bp bn g0 gb0 vtail vss dpa_cell nx=1 wtail={64u*scale} cnscale={cnscale} selft={selft} dummy={dummy}
xb1 cp cn bp bn g1 gb1 vtail vss dpa_cell nx=1 wtail={128u*scale} cnscale={cnscale} selft={selft} dummy={dummy}
xb2 cp cn bp bn g2 gb2 vtail vss dpa_cell nx={nxb2} wtail={256u*scale} cnscale={cnscale} selft={selft} dummy={dummy}

* unary cells, weight 8; nxu keeps 1.6 to 2.0 mA per emitter
xu0 cp cn bp bn g3 gb3 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft} dummy={dummy}
xu1 cp cn bp bn g4 gb4 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft} dummy={dummy}
xu2 cp cn bp bn g5 gb5 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft} dummy={dummy}
xu3 cp cn bp bn g6 gb6 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft} dummy={dummy}
xu4 cp cn bp bn g7 gb7 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft} dummy={dummy}
xu5 cp cn bp bn g8 gb8 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft} dummy={dummy}
xu6 cp cn bp bn g9 gb9 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft} dummy={dummy}

* estimated wire loads, scaled with the array's length
cwcp cp vss {20f*scale}
cwcn cn vss {20f*scale}
cwbp bp vss {15f*scale}
cwbn bn vss {15f*scale}
.ends array_peak
