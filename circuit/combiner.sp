.subckt combiner w1p w1n w2p w2n w3p w3n w4p w4n vcc rfout arm1 vss
* every winding is dotted alike, at wkp and at the secondary end toward rfout. with the
* collector current at wkp of each way leading the way before it by 90 degrees (way 1 at 0,
* way 2 at 90, way 3 at 180, way 4 at 270) the ways add in phase at rfout and way 1's load
* falls as the peaking ways start. a reversed winding makes its way absorb power.

* series secondaries, way 1 at rfout
* the 270 pH arms of the quarter-wave sections are the leakage ls(1-k^2), one arm in
* xt1 and xt4, two in xt2 and xt3. n = sqrt(lp/ls)/k is 1.67, 0.79, 0.62, 0.76.
* xt1's lp is 252 pH, down from 445 pH, because the drawn array carries about 40 fF more
* differential capacitance on its collectors than the wire estimate and its collector buses add
* 28 pH in difference mode ahead of the primary; ls and k moved with it to keep n and the 270 pH arm
xt1 w1p w1n vcc rfout arm1 transformer lp=252p ls=360p k=0.501
xt2 w2p w2n vcc arm1 b transformer lp=125p ls=735p k=0.52
xt3 w3p w3n vcc b c transformer lp=160p ls=960p k=0.66
xt4 w4p w4n vcc c vss transformer lp=275p ls=745p k=0.80

* shunt arms
* the first arm is 115.5 fF at tt, a little above the 108 fF arm to absorb the off rfout_term at
* rfout: xc1 and the termination's off trim pair (97.9 fF, term_arm_off_ff). xc2 and xc3 are
* lowered to balance the swings of ways 3 and 4 against the winding loss. capacitance at rfout
* acts against that at the first arm, so the two do not trade one for one
xc1 arm1 vss cap_cmim w=3.36u l=3.36u
xc2 b vss cap_cmim w=7.3u l=7.3u
xc3 c vss cap_cmim w=6.27u l=6.27u

* primary tuning
* each resonates lp at 29.5 GHz with half the array's own side capacitance, from an ac run of
* the arrays between zero and full code (107, 163, 110 and 64 fF per side): 12, 151, 127 and 74 fF.
* moved from there to centre each primary's phase over the corners (pa bench): way 1 4 fF and
* way 3 110 fF, which stood 17 and 11 degrees capacitive at tt, and way 4 90 fF, which stood
* 18 degrees inductive
xct1 w1p w1n cap_cmim w=1.58u l=1.58u
xct2 w2p w2n cap_cmim w=10.0u l=10.0u
xct3 w3p w3n cap_cmim w=8.5u l=8.5u
xct4 w4p w4n cap_cmim w=7.69u l=7.69u
.ends combiner
