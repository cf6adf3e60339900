* lo_buffer: emitter followers from the LO pins into one way's base tank

.subckt lo_buffer inp inn outp outn vdd vss params: nx=1 scale=1
* input termination, 100 ohm per side to VDD; two buffers share each LO pair, so a pin sees 50 ohm
xrtp vdd inp vss rppd w=4u l=1.25u
xrtn vdd inn vss rppd w=4u l=1.25u

* followers, scale times 1.5 mA on nx emitters (fT 300 GHz region at 1.3 to 2 mA an emitter)
* a follower is class A: it sinks no more than its standing current, and the RF base current of a
* switching array is about 2 tau_F I f0, so each way's follower is scaled with its array's tail
xqp vdd inp fp vss npn13G2 Nx={nx} selft=0
xqn vdd inn fn vss npn13G2 Nx={nx} selft=0

* pull-downs; the follower output sits near 0.2 V at ss_cold, too low for a current source
xrdp fp vss vss rppd w={2u*scale} l=1.5u
xrdn fn vss vss rppd w={2u*scale} l=1.5u

* coupling into the tank, 10 ohm at 29.5 GHz
xccp fp outp cap_cmim w=18u l=18u
xccn fn outn cap_cmim w=18u l=18u
.ends lo_buffer
