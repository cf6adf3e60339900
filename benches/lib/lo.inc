* lo from 50 ohm sources of alo volts a side. at 0.45 V the squares' fundamental is 0.50 V a side,
* 1.0 dBm of available power differential
* tanh-shaped squares with 8 ps 10-90 edges, which have no corners for the time step to stop at.
* q leads i by a quarter period, as the combiner's dots need. after lo_stop the burst dies within
* about 10 ps and the pins rest lo_rest apart
.param f0=29.5e9 edge=8p lo_stop=1 lo_rest=0
.param sharp={2*atanh(0.8)/(2*3.14159265*f0*edge)}
.func lo_on(t) {0.5*(1-tanh((t-lo_stop)/edge))}
.func lo_i(t) {alo*lo_on(t)*tanh(sharp*sin(2*3.14159265*f0*t))/tanh(sharp) + 0.5*lo_rest*(1-lo_on(t))}
.func lo_q(t) {alo*lo_on(t)*tanh(sharp*cos(2*3.14159265*f0*t))/tanh(sharp)}
blip sip 0 v = vdd12 + lo_i(time)
blin sin 0 v = vdd12 - lo_i(time)
blqp sqp 0 v = vdd12 + lo_q(time)
blqn sqn 0 v = vdd12 - lo_q(time)
rlip sip loip 50
rlin sin loin 50
rlqp sqp loqp 50
rlqn sqn loqn 50
