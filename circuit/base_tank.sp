.subckt base_tank p n ct params: l=230p q=12
* two coupled half-windings, l differential in all, series r of omega l / q
* the halves couple at 0.75, as in a centre-tapped spiral. at 0.3 the common-mode inductance
* resonated the arrays' common-mode capacitance near 29.5 GHz, and way 1 oscillated at full code
.param omega = {2*3.14159265*29.5e9}
.param halfcoupling = 0.75
.param half = {l/(2*(1+halfcoupling))}

la p a {half}
ra a ct {omega*l/q/2}
lb ct b {half}
rb b n {omega*l/q/2}
kab la lb {halfcoupling}
.ends base_tank
