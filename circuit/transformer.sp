.subckt transformer p n ct sp sn params: lp=215p ls=325p k=0.41 q=12
* winding loss as series r of omega l / q at 29.5 GHz
* the primary is two half-windings around the centre tap, and their mutual coupling sets the
* common-mode inductance seen from ct. the coupling to the secondary is scaled so that the whole
* primary keeps lp and k.
* the halves couple at 0.9 (interwound turns), because at 0.75 the collectors carried a 2 f0
* common-mode swing of 0.16 V that cost way 1 about 1.5 dB at full code. at 0.3 the common mode
* resonated near 29.5 GHz with the arrays' common-mode capacitance.
.param omega = {2*3.14159265*29.5e9}
.param halfcoupling = 0.9
.param half = {lp/(2*(1+halfcoupling))}
.param khalf = {k*sqrt((1+halfcoupling)/2)}

* primary, dot at p
lpa p pa {half}
rpa pa ct {omega*lp/q/2}
lpb ct pb {half}
rpb pb n {omega*lp/q/2}

* secondary, dot at sp
ls sp s1 {ls}
rs s1 sn {omega*ls/q}

kab lpa lpb {halfcoupling}
kas lpa ls {khalf}
kbs lpb ls {khalf}
.ends transformer
