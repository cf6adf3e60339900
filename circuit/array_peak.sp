* array_peak: a peaking way, array_main scaled in tail width and emitters

.subckt array_peak cp cn bp bn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 vtail vss scale=1 nxb2=1 nxu=2 cnscale=1 selft=0
* binary cells, weights 1, 2, 4
xb0 cp cn bp bn g0 vtail vss dpa_cell nx=1 wtail={64u*scale} cnscale={cnscale} selft={selft}
xb1 cp cn bp bn g1 vtail vss dpa_cell nx=1 wtail={128u*scale} cnscale={cnscale} selft={selft}
xb2 cp cn bp bn g2 vtail vss dpa_cell nx={nxb2} wtail={256u*scale} cnscale={cnscale} selft={selft}

* unary cells, weight 8; nxu keeps 1.6 to 2.0 mA per emitter
xu0 cp cn bp bn g3 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft}
xu1 cp cn bp bn g4 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft}
xu2 cp cn bp bn g5 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft}
xu3 cp cn bp bn g6 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft}
xu4 cp cn bp bn g7 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft}
xu5 cp cn bp bn g8 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft}
xu6 cp cn bp bn g9 vtail vss dpa_cell nx={nxu} wtail={512u*scale} cnscale={cnscale} selft={selft}

* estimated wire loads, scaled with the array's length
cwcp cp vss {20f*scale}
cwcn cn vss {20f*scale}
cwbp bp vss {15f*scale}
cwbn bn vss {15f*scale}
.ends array_peak
