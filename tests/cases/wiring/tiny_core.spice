* small core for the wiring tests: a follower pair, its emitter resistor, sink and load capacitor
.subckt core vcc gnd out vbn selfheat=1
xf vcc gnd out vbn follower selfheat={selfheat}
.ends core

.subckt follower vcc gnd out vbn selfheat=1
xq1 vcc vbn mid gnd npn13G2 Nx=1 selft={selfheat}
xq2 vcc vbn mid gnd npn13G2 Nx=1 selft={selfheat}
xre mid out gnd rppd w=1u l=1u
xm1 out vbn gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2
xc1 out gnd cap_cmim w=5u l=5u
.ends follower
