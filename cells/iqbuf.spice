* iqbuf: quadrature outputs at fin/4 from the first divide-by-2, switched by iq_en
.subckt iqbuf vcc vddl gnd iq_en master_p master_n slave_p slave_n i_p i_n q_p q_n vbn selfheat=1

* I and Q pairs
* Each pair takes its latch's outputs directly. Behind a follower, an idle pair's emitter
* floated two Vbe below VCC while its collector sat at VCC, 1.71 V of Vce at slow_cold
* devices, 3.63 V and -40 C. Two separate fingers a side average the kit's per-instance area
* spread, which sets the buffers' share of the phase error and of the imbalance.
xi_p i_n master_p tail_i gnd npn13G2 Nx=1 selft={selfheat}    $ 1 mA a finger when switched
xi_p2 i_n master_p tail_i gnd npn13G2 Nx=1 selft={selfheat}    $ same as xi_p
xi_n i_p master_n tail_i gnd npn13G2 Nx=1 selft={selfheat}    $ same as xi_p
xi_n2 i_p master_n tail_i gnd npn13G2 Nx=1 selft={selfheat}    $ same as xi_p
xq_p q_n slave_p tail_q gnd npn13G2 Nx=1 selft={selfheat}    $ same as xi_p
xq_p2 q_n slave_p tail_q gnd npn13G2 Nx=1 selft={selfheat}    $ same as xi_p
xq_n q_p slave_n tail_q gnd npn13G2 Nx=1 selft={selfheat}    $ same as xi_p
xq_n2 q_p slave_n tail_q gnd npn13G2 Nx=1 selft={selfheat}    $ same as xi_p
* The tails' mismatch set most of the imbalance (0.50 dB at slow_cold with 15 units at the
* unit's length), so each sink is 1 um long and 300 um wide, four times that area, for about
* a tenth less current.
xti tail_i sink_gate gnd gnd sg13_hv_nmos w=300u l=1u ng=60
+ ad=75p as=77.5p pd=30u ps=41u    $ about 1.8 mA at tt, 11.2 mW with the other buffer and the reference
xtq tail_q sink_gate gnd gnd sg13_hv_nmos w=300u l=1u ng=60
+ ad=75p as=77.5p pd=30u ps=41u    $ same as xti

* master trim
* The slave also drives the first stage's output followers, so the master gets a capacitor
* that stands in for their bases and the two latches switch alike.
xcm_p master_p gnd cap_cmim w=2u l=2u    $ about 6 fF
xcm_n master_n gnd cap_cmim w=2u l=2u    $ same as xcm_p

* loads
* With the 100 ohm port across the outputs the swing is about 40 ohm times the tail. The
* conducting side drops about 0.22 V at tt while its base sits at the latch's high level, so
* it stays within 0.3 V of saturation at fast_hot, as the latches' own pairs do.
xrip vcc i_p gnd rppd w=6u l=4.4u    $ 200 ohm, wide for matching
xrin vcc i_n gnd rppd w=6u l=4.4u    $ same as xrip
xrqp vcc q_p gnd rppd w=6u l=4.4u    $ same as xrip
xrqn vcc q_n gnd rppd w=6u l=4.4u    $ same as xrip

* local reference
* The sinks' gates switch with iq_en, and charging them from VBN would sag every tail in the
* chain. They switch on their own copy of the unit current instead, re-mirrored from one
* sink on VBN, whose gate is small enough to switch from VBN.
xref_sink mirror ref_gate gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2
+ ad=3p as=3p pd=11.2u ps=11.2u    $ one unit
xref_diode mirror mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4
+ ad=6p as=6p pd=22.4u ps=22.4u    $ as the bias cell's copies
xref_copy vbq mirror vcc vcc sg13_hv_pmos w=20u l=2u ng=4
+ ad=6p as=6p pd=22.4u ps=22.4u    $ same as xref_diode
xbq vbq vbq gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2
+ ad=3p as=3p pd=11.2u ps=11.2u    $ as the bias cell's VBN diode, so vbq equals VBN
xcbq vbq gnd cap_cmim w=30u l=30u    $ about 1.35 pF; a switch-on charges the sinks' gates from it, so it sags vbq and not VBN

* enable
xinv_p iq_n iq_en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ minimum length, static control
xinv_n iq_n iq_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ minimum length, static control
xpass_r_n ref_gate iq_en vbn gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ only charges a 10 um gate
xpass_r_p ref_gate iq_n vbn vddl sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ carries VBN, where the NMOS is weak
xoff_r ref_gate iq_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ holds the reference off
xpass_s_n sink_gate iq_en vbq gnd sg13_lv_nmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u    $ with xpass_s_p, charges the sinks' gates to vbq
xpass_s_p sink_gate iq_n vbq vddl sg13_lv_pmos w=4u l=0.13u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ twice xpass_s_n, which is weak at vbq
xoff_s sink_gate iq_n gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u    $ holds both tails off

* wire estimates
cw_tail_i tail_i gnd 2f
cw_tail_q tail_q gnd 2f
cw_ref_gate ref_gate gnd 2f
cw_sink_gate sink_gate gnd 10f
cw_mirror mirror gnd 3f
.ends iqbuf
