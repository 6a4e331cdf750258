* small core for the wiring tests, as Magic extracts it: the sink's drain and source and the
* resistor's ends are swapped
.subckt core vcc gnd out vbn selfheat=1
X0 gnd vbn out gnd sg13_hv_nmos w=1e-05 ng=2 ad=2e-12 as=2e-12 pd=1.2e-05 ps=1.2e-05 l=0.5u pre_layout=0
X1 out xf_mid gnd rppd l=1u w=1u b=0
X2 vcc vbn xf_mid gnd npn13g2 nx=1 selft={selfheat}
X3 vcc vbn net_12_34 gnd npn13g2 nx=1 selft={selfheat}
X4 out gnd cap_cmim l=5u w=5u
Cw0 out gnd 2e-15
Cw1 out xf_mid 1e-15
Cw2 xf_mid gnd 3f
.ends
