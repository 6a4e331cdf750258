* c2mos: level-B CML to 1.2 V CMOS
.subckt c2mos vcc vddl gnd in_p in_n out vbn selfheat=1

* input pair
xq_p col_p in_p tail gnd npn13G2 Nx=1 selft={selfheat}    $ 0.4 mA typical, 0.6 mA at fast_hot, well under 2 mA a finger
xq_n col_n in_n tail gnd npn13G2 Nx=1 selft={selfheat}    $ same as xq_p
xtail tail vbn gnd gnd sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u    $ 4 I_u, the least tail that still swings sense rail to rail at 2 GHz and slow_cold

* collector bleeds
* Each load keeps a small current when its HBT is off. Without it the off
* collector floats up to VCC less a subthreshold Vsg, and the off HBT reached
* 1.51 V in the schematic run of c2mos_block at fast_hot, 3.63 V and -40 C.
xbleed_p col_p vbn gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ 0.1 I_u, enough to hold Vsg above 0.65 V
xbleed_n col_n vbn gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ same as xbleed_p

* diode loads and their copies
* The loads are wide so that Vsg stays near 1 V. A narrower diode would pull
* the collector of the conducting HBT well below its base and saturate it hot.
xload_p col_p col_p vcc vcc sg13_hv_pmos w=20u l=0.4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u    $ Vsg about 1 V at 0.4 mA
xload_n col_n col_n vcc vcc sg13_hv_pmos w=20u l=0.4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u    $ same as xload_p
xcopy_p fold_p col_p vcc vcc sg13_hv_pmos w=20u l=0.4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u    $ 1:1 copy of the load
xcopy_n fold_n col_n vcc vcc sg13_hv_pmos w=20u l=0.4u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u    $ same as xcopy_p

* fold into the low-voltage domain
* The copies drain into diode-connected sg13_lv NMOS, which hold fold_p and
* fold_n below 0.9 V, so no thin-oxide device sees VCC.
xfold_p fold_p fold_p gnd gnd sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u    $ clamps fold_p below 0.9 V at full tail
xfold_n fold_n fold_n gnd gnd sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u    $ same as xfold_p

* current comparator
* sense is pulled down by half the in_p current and up by half the in_n current.
* xsource is 15 percent wider than its diode because the turn branch runs at a
* lower drain voltage and loses that much current to channel-length modulation,
* worst at slow_cold, which would otherwise skew the 2 GHz duty cycle.
xsink sense fold_p gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u    $ half of xfold_p, keeps VDDL current in budget
xturn turn fold_n gnd gnd sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u    $ matches xsink
xturn_p turn turn vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u    $ keeps turn above 0.45 V at slow_cold
xsource sense turn vddl vddl sg13_lv_pmos w=4.6u l=0.13u ng=2 ad=0.874p as=1.564p pd=5.36u ps=10.56u    $ 1.15 x xturn_p, see above

* output inverters
xinv1_n amp sense gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ small, its Miller capacitance dominates sense
xinv1_p amp sense vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ trip point near VDDL/2
xinv2_n mid amp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ fan-out 2
xinv2_p mid amp vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    $ fan-out 2
xinv3_n out mid gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u    $ four flip-flop clock pins and 20 fF in about 40 ps
xinv3_p out mid vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u    $ twice xinv3_n for equal edges

* wire estimates
cw_col_p col_p gnd 3f
cw_col_n col_n gnd 3f
cw_tail tail gnd 2f
cw_fold_p fold_p gnd 3f
cw_fold_n fold_n gnd 3f
cw_turn turn gnd 2f
cw_sense sense gnd 1.5f
cw_amp amp gnd 2f
cw_mid mid gnd 2f
.ends c2mos
