.subckt rfout_term rfout test vss
* dc block
* rfout swings to about -1.3 V at full power, which would forward-bias the switch drain
* and turn the channel on from the drain side. the block lets the drain self-bias
* positive while the switch is off.
xblock rfout body cap_cmim w=26u l=26u

* termination body
* 260 ohm/sq: 16 um wide, 1.4 um long, about 27 ohm with its heads
xbody body drain vss rppd w=16u l=1.4u

* switch, ten 4 um fingers
* 277 uA/um at Vgs 1.2 V, Vds 0.3 V, L 0.13 u: 11 mA at 0.3 V, about 16 ohm on.
* 40 um is the least width that carries the 25 mA peak of the full-code test row.
xswitch drain test vss vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=11p as=16p pd=52u ps=72u
.ends rfout_term
