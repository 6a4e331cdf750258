* CML 2:1 multiplexer, Miller output or tester clock
.subckt mux vcc vddl gnd a_p a_n b_p b_n test_en out_p out_n tb_p tb_n vbn vbm col_p col_n selfheat=1

* data pair a, Miller output
xpair_a_p col_n a_p emit_a gnd npn13G2 Nx=1 selft={selfheat} $ one finger, the least load on the Miller outputs
xpair_a_n col_p a_n emit_a gnd npn13G2 Nx=1 selft={selfheat} $ same as xpair_a_p
xsink_a emit_a gate_a gnd gnd sg13_hv_nmos w=130u l=0.5u ng=26
+ ad=32.5p as=35p pd=13u ps=24u $ 13 units, sets the swing with the loads

* tester clock preamplifier
* A static divider can count twice on a slow clock crossing, and one pair
* cannot turn the tester's 150 ps edges into 50 ps. The preamplifier gives
* pair b an edge about four times steeper than the tester's.
xpre_p pre_n b_p emit_pre gnd npn13G2 Nx=1 selft={selfheat} $ 0.45 mA tail
xpre_n pre_p b_n emit_pre gnd npn13G2 Nx=1 selft={selfheat} $ same as xpre_p
xsink_pre emit_pre gate_b gnd gnd sg13_hv_nmos w=40u l=0.5u ng=8
+ ad=10p as=12.5p pd=4u ps=15u $ 4 units, on in test mode only
xpre_load_p vcc pre_p gnd rppd w=0.8u l=1.85u $ 684 ohm, 0.3 V swing at 27 C
xpre_load_n vcc pre_n gnd rppd w=0.8u l=1.85u $ same as xpre_load_p

* data pair b, tester clock
xpair_b_p col_n pre_p emit_b gnd npn13G2 Nx=2 selft={selfheat} $ matches pair a on the shared loads
xpair_b_n col_p pre_n emit_b gnd npn13G2 Nx=2 selft={selfheat} $ same as xpair_b_p
xsink_b emit_b gate_b gnd gnd sg13_hv_nmos w=130u l=0.5u ng=26
+ ad=32.5p as=35p pd=13u ps=24u $ same as xsink_a, so both modes give one swing

* idle emitters
* The sinks of the idle side are off, and its emitters would float at a level
* set by leakage. At fast_hot with mismatch that stopped ngspice's operating
* point on pair b. 100 kOhm to VCC holds each emitter at or above its bases,
* so the idle devices are reverse biased. The active side loses under 1 %.
xkeep_a vcc emit_a gnd rhigh w=0.5u l=34u $ 100 kOhm, 9 uA of a 1.3 mA tail
xkeep_b vcc emit_b gnd rhigh w=0.5u l=34u $ same as xkeep_a
xkeep_pre vcc emit_pre gnd rhigh w=0.5u l=34u $ 10 uA of a 0.45 mA tail

* shared loads
* Their nodes are ports: the duty corrector (dcc) draws its trim current from them.
xload_p vcc col_p gnd rppd w=2.6u l=1.85u $ 210 ohm, 0.3 V swing at 27 C
xload_n vcc col_n gnd rppd w=2.6u l=1.85u $ same as xload_p

* output followers
xfollow_p vcc col_p out_p gnd npn13G2 Nx=1 selft={selfheat} $ 0.7 mA into the first divider clock
xfollow_n vcc col_n out_n gnd npn13G2 Nx=1 selft={selfheat} $ same as xfollow_p
xsink_out_p out_p vbn gnd gnd sg13_hv_nmos w=60u l=0.5u ng=12
+ ad=15p as=17.5p pd=6u ps=17u $ 6 units, slews the 12 GHz clock load
xsink_out_n out_n vbn gnd gnd sg13_hv_nmos w=60u l=0.5u ng=12
+ ad=15p as=17.5p pd=6u ps=17u $ same as xsink_out_p

* tester clock copy for the converter
xcopy_p vcc b_p tb_p gnd npn13G2 Nx=1 selft={selfheat} $ smallest device, 200 MHz only
xcopy_n vcc b_n tb_n gnd npn13G2 Nx=1 selft={selfheat} $ same as xcopy_p
xsink_tb_p tb_p gate_b gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2
+ ad=2.5p as=5p pd=1u ps=12u $ one unit, enough for one converter input at 200 MHz
xsink_tb_n tb_n gate_b gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2
+ ad=2.5p as=5p pd=1u ps=12u $ same as xsink_tb_p

* select
* The sinks are switched at their gates because test_en is a VDDL signal. Every
* switch terminal stays between ground and VDDL, which keeps the thin-oxide
* devices inside their 1.32 V rating. Note that the tester copies' outputs
* float in normal mode, so a deck needs a node shunt (rshunt).
xinv_p test_n test_en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum length, static control
xinv_n test_n test_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum length, static control

xpass_a_n gate_a test_n vbm gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u $ only charges the sink gate
xpass_a_p gate_a test_en vbm vddl sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u $ carries VBM, where the NMOS is weak
xoff_a gate_a test_en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the idle sink off

xpass_b_n gate_b test_en vbm gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as xpass_a_n
xpass_b_p gate_b test_n vbm vddl sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as xpass_a_p
xoff_b gate_b test_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as xoff_a

* wire estimates
cwire_col_p col_p gnd 4f $ wire estimate
cwire_col_n col_n gnd 4f $ wire estimate
cwire_emit_a emit_a gnd 2f $ wire estimate
cwire_emit_b emit_b gnd 2f $ wire estimate
cwire_emit_pre emit_pre gnd 1f $ wire estimate
cwire_pre_p pre_p gnd 3f $ wire estimate
cwire_pre_n pre_n gnd 3f $ wire estimate
cwire_gate_a gate_a gnd 5f $ wire estimate
cwire_gate_b gate_b gnd 8f $ wire estimate
cwire_test_n test_n gnd 3f $ wire estimate

.ends mux
