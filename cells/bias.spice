* bias: unit current (PTAT plus a Vbe share), VBN, the mux's switched reference VBM and the level references
.subckt bias vcc vddl gnd vbn vqb vlb vcm_in vcm_t vbm gref selfheat=1

* core
* Both HBT sides are diode-connected, so neither sees more than one Vbe. The NMOS
* pair copies base1 onto rtop. xrptat then carries the PTAT share,
* Vt ln(8 I/I8), and xrctat a Vbe share of about a quarter at 27 C. A pure
* PTAT current left the slow_cold Miller loop with a loop gain just above one,
* so the Vbe share gives 0.80 of the typical current at slow_cold instead of
* 0.69, and 1.24 instead of 1.44 at fast_hot.
* Every device whose mismatch reaches the unit current is built from separate
* matched units. The kit draws each npn13G2's area spread once per instance, so
* the HBT sides average by their count (4 and 32); the MOS copy pair averages by
* its total area (four units a side), and VBN by its four diodes.
xmp1 core_n pgate vcc vcc sg13_hv_pmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ long channel for matching; one unit current
xmp2 pgate pgate vcc vcc sg13_hv_pmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ same as xmp1
xmn1a core_n core_n base1 gnd sg13_hv_nmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ one of four units a side, 2 um long for matching
xmn1b core_n core_n base1 gnd sg13_hv_nmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ same as xmn1a
xmn1c core_n core_n base1 gnd sg13_hv_nmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ same as xmn1a
xmn1d core_n core_n base1 gnd sg13_hv_nmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ same as xmn1a
xmn2a pgate core_n rtop gnd sg13_hv_nmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ same as xmn1a
xmn2b pgate core_n rtop gnd sg13_hv_nmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ same as xmn1a
xmn2c pgate core_n rtop gnd sg13_hv_nmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ same as xmn1a
xmn2d pgate core_n rtop gnd sg13_hv_nmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ same as xmn1a
xq1a base1 base1 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ one of four units, a quarter of the unit current each
xq1b base1 base1 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq1a
xq1c base1 base1 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq1a
xq1d base1 base1 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq1a
xrptat rtop base8 gnd rppd w=1u l=7.5u                       $ about 2 kohm: with xrctat, a unit current of 137.5 uA at tt (startup bench)
xrctat rtop gnd gnd rppd w=0.5u l=90u $ about 46 kohm of rppd, a quarter of the branch at 27 C; its small TC keeps Vbe/R falling with temperature

* 32 units on the eightfold side
xq8_01 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ one of 32 units, eight times xq1's area in all
xq8_02 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_03 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_04 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_05 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_06 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_07 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_08 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_09 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_10 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_11 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_12 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_13 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_14 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_15 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_16 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_17 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_18 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_19 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_20 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_21 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_22 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_23 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_24 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_25 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_26 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_27 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_28 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_29 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_30 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_31 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01
xq8_32 base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq8_01

* VBN reference diodes
* Four diodes, each fed by its own PMOS copy of the unit current, so VBN averages four
* mismatches at the current density of one. Their sources and capacitors return on
* their own line (gref) to the ground sense pin of the core, beside the Miller tail, so
* VBN is referred to the ground that the core's sinks see.
xmpbna vbn pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=4 ad=6p as=6p pd=22.4u ps=22.4u    $ one unit current into each diode
xmpbnb vbn pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=4 ad=6p as=6p pd=22.4u ps=22.4u    $ same as xmpbna
xmpbnc vbn pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=4 ad=6p as=6p pd=22.4u ps=22.4u    $ same as xmpbna
xmpbnd vbn pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=4 ad=6p as=6p pd=22.4u ps=22.4u    $ same as xmpbna
xmnbna vbn vbn gref gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ one of four diodes, the tails' own length
xmnbnb vbn vbn gref gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ same as xmnbna
xmnbnc vbn vbn gref gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ same as xmnbna
xmnbnd vbn vbn gref gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ same as xmnbna
* About 10 pF, so that no step on VBN reaches the tails. The slow_cold Miller loop
* has the least margin on VBN of any block.
xcbn1 vbn gref cap_cmim w=41u l=41u    $ about 2.5 pF
xcbn2 vbn gref cap_cmim w=41u l=41u    $ about 2.5 pF
xcbn3 vbn gref cap_cmim w=41u l=41u    $ about 2.5 pF
xcbn4 vbn gref cap_cmim w=41u l=41u    $ about 2.5 pF

* VBM reference diode for the mux's switched sinks
* A mode switch charges a 130 um sink gate. From VBN that sagged VBN 9 mV for
* tens of ns, and the slow_cold Miller loop died after test mode. The switched
* sinks now take their own copy of the unit current.
xmpbm vbm pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=4 ad=6p as=6p pd=22.4u ps=22.4u $ as one xmpbn, one unit current
xmnbm vbm vbm gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u $ as one xmnbn, so VBM equals VBN
xcbm vbm gnd cap_cmim w=41u l=41u $ about 1.4 pF against about 0.2 pF of sink gate, so a switch sags only the mux tail

* level references
* vqb and, one diode lower, vlb share a string. vcm_t and vcm_in each have their
* own branch, because a termination must not pull the Miller's taps. With vcm_t
* on the string, a tester holding its common mode 50 mV off vcm_t moved vqb by
* 30 mV and stopped the slow_cold Miller loop after test mode.
xrq vcc vqb gnd rppd w=1u l=6.26u $ 1680 ohm, the old 1260 and 420 ohm pair in one piece, so vqb keeps its level
xrl vqb lb_top gnd rppd w=1u l=3.0u    $ about 0.84 kohm, 0.12 V at one unit current, so vlb sits that and a Vbe under vqb
xqlb lb_top lb_top vlb gnd npn13G2 Nx=1 selft={selfheat}    $ a Vbe down to vlb
xmslb vlb vbn gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u    $ one unit current
xrt vcc vcm_t gnd rppd w=1u l=4.63u $ 1260 ohm, vcm_t as before the split
xmst vcm_t vbn gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u $ one unit current, as xmslb
xri vcc vcm_in gnd rppd w=1u l=13.4u    $ about 3.5 kohm, so one unit current puts vcm_in near VCC - 0.45 V
xmsin vcm_in vbn gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u

* start-up
* With the core off, VBN is low and the weak pull-up turns xmstart on, which
* draws a few uA out of the PMOS gate. Once VBN rises, xmsense takes the
* sense node down and the branch is left with the pull-up current only.
xmpull sense gnd vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
xmsense sense vbn gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u
xmstart pgate sense gnd gnd sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u

* wire estimates
cwpg pgate gnd 5f
cwcn core_n gnd 4f
cwb1 base1 gnd 3f
cwrt rtop gnd 3f
cwb8 base8 gnd 6f
cwse sense gnd 2f
cwlt lb_top gnd 3f
.ends bias
