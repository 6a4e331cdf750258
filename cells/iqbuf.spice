* iqbuf: quadrature outputs at fin/4 from the first divide-by-2, switched by iq_en
.subckt iqbuf vcc vddl gnd iq_en master_p master_n clk2_p clk2_n i_p i_n q_p q_n vbn selfheat=1

* master followers
* clk2 is the slave's own follower output, so the master gets the same follower at the same
* current. Each latch then carries one follower base, and the Q pair sees I's level.
xfm_p vcc master_p im_p gnd npn13G2 Nx=1 selft={selfheat}    $ as the first stage's xfollow_p
xfm_n vcc master_n im_n gnd npn13G2 Nx=1 selft={selfheat}    $ same as xfm_p
xsfm_p im_p sink_gate gnd gnd sg13_hv_nmos w=80u l=0.5u ng=16
+ ad=20p as=22.5p pd=8u ps=19u    $ 8 units, as that follower's sink
xsfm_n im_n sink_gate gnd gnd sg13_hv_nmos w=80u l=0.5u ng=16
+ ad=20p as=22.5p pd=8u ps=19u    $ same as xsfm_p
* clk2 also clocks the second stage, so the slave's follower carries that stage's clock pairs
* beside the Q pair. These capacitors give the master's follower the same delay: without them
* Q lagged I by 94.7 degrees at tt, with 20 fF each by 90.9 and with 40 fF by 87.3.
xcim_p im_p gnd cap_cmim w=4u l=4u    $ about 25 fF
xcim_n im_n gnd cap_cmim w=4u l=4u    $ same as xcim_p

* I and Q pairs
* Two separate fingers a side average the kit's per-instance area spread, which sets the
* buffers' share of the phase error and of the imbalance.
xi_p i_n im_p tail_i gnd npn13G2 Nx=1 selft={selfheat}    $ 0.8 mA a finger when switched
xi_p2 i_n im_p tail_i gnd npn13G2 Nx=1 selft={selfheat}
xi_n i_p im_n tail_i gnd npn13G2 Nx=1 selft={selfheat}
xi_n2 i_p im_n tail_i gnd npn13G2 Nx=1 selft={selfheat}
xq_p q_n clk2_p tail_q gnd npn13G2 Nx=1 selft={selfheat}
xq_p2 q_n clk2_p tail_q gnd npn13G2 Nx=1 selft={selfheat}
xq_n q_p clk2_n tail_q gnd npn13G2 Nx=1 selft={selfheat}
xq_n2 q_p clk2_n tail_q gnd npn13G2 Nx=1 selft={selfheat}
xti tail_i sink_gate gnd gnd sg13_hv_nmos w=120u l=0.5u ng=24
+ ad=30p as=32.5p pd=12u ps=23u    $ 12 units, the most that the power budget leaves
xtq tail_q sink_gate gnd gnd sg13_hv_nmos w=120u l=0.5u ng=24
+ ad=30p as=32.5p pd=12u ps=23u    $ same as xti

* loads
* With the 100 ohm port across the outputs the swing is about 44 ohm times the tail, so
* 400 ohm is near the most there is. The conducting side drops about 0.36 V at tt, which
* keeps the pair out of saturation at fast_hot.
xrip vcc i_p gnd rppd w=6u l=8.8u    $ 400 ohm, wide for matching
xrin vcc i_n gnd rppd w=6u l=8.8u    $ same as xrip
xrqp vcc q_p gnd rppd w=6u l=8.8u    $ same as xrip
xrqn vcc q_n gnd rppd w=6u l=8.8u    $ same as xrip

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
xcbq vbq gnd cap_cmim w=30u l=30u    $ about 1.3 pF against about 0.6 pF of sink gate

* enable
xinv_p iq_n iq_en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv_n iq_n iq_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpass_r_n ref_gate iq_en vbn gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass_r_p ref_gate iq_n vbn vddl sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ carries VBN, where the NMOS is weak
xoff_r ref_gate iq_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass_s_n sink_gate iq_en vbq gnd sg13_lv_nmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpass_s_p sink_gate iq_n vbq vddl sg13_lv_pmos w=4u l=0.13u ng=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
xoff_s sink_gate iq_n gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire estimates
cw_im_p im_p gnd 4f
cw_im_n im_n gnd 4f
cw_tail_i tail_i gnd 2f
cw_tail_q tail_q gnd 2f
cw_ref_gate ref_gate gnd 2f
cw_sink_gate sink_gate gnd 10f
cw_mirror mirror gnd 3f
.ends iqbuf
