* c2mos_block: CML to CMOS converter at 25 MHz and 2 GHz

.param vdd=3.3 vddl=1.2

.include ../cells/bias.spice
.include ../cells/c2mos.spice

* supplies, with sense sources per converter
vvcc vcc 0 {vdd}
vsense_cc_slow vcc vcc_slow 0
vsense_cc_fast vcc vcc_fast 0
vvddl vddl 0 {vddl}
vsense_dd_slow vddl vddl_slow 0
vsense_dd_fast vddl vddl_fast 0
vvddl_load vddl_load 0 {vddl}

xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias

* level-B sources
* The common mode sits one Vbe below level A and the swing is PTAT, as the
* last div2 stage gives it. The 25 MHz wave has 30 ps edges and 20 ns flat parts.
vstep step 0 pulse(-1 1 5n 30p 30p 19.97n 40n)
bslow_p source_slow_p 0 v={vdd}-0.15-(0.87-0.78m*(temper-27))+0.15*(temper+273.15)/300.15*v(step)
bslow_n source_slow_n 0 v={vdd}-0.15-(0.87-0.78m*(temper-27))-0.15*(temper+273.15)/300.15*v(step)
bfast_p source_fast_p 0 v={vdd}-0.15-(0.87-0.78m*(temper-27))+0.15*(temper+273.15)/300.15*sin(6.283185307*2g*time)
bfast_n source_fast_n 0 v={vdd}-0.15-(0.87-0.78m*(temper-27))-0.15*(temper+273.15)/300.15*sin(6.283185307*2g*time)
rslow_p source_slow_p in_slow_p 50
rslow_n source_slow_n in_slow_n 50
rfast_p source_fast_p in_fast_p 50
rfast_n source_fast_n in_fast_n 50

* converters under test
xslow vcc_slow vddl_slow 0 in_slow_p in_slow_n out_slow vbn c2mos
xfast vcc_fast vddl_fast 0 in_fast_p in_fast_n out_fast vbn c2mos

* loads: four flip-flop clock pins and 20 fF of wire each
* Every flip-flop toggles through its own Q_N, so its clock pin sees the
* internal activity it has in the chip.
xff_slow1 q_slow1 qn_slow1 out_slow qn_slow1 vddl_load vddl_load 0 sg13g2_dfrbp_1
xff_slow2 q_slow2 qn_slow2 out_slow qn_slow2 vddl_load vddl_load 0 sg13g2_dfrbp_1
xff_slow3 q_slow3 qn_slow3 out_slow qn_slow3 vddl_load vddl_load 0 sg13g2_dfrbp_1
xff_slow4 q_slow4 qn_slow4 out_slow qn_slow4 vddl_load vddl_load 0 sg13g2_dfrbp_1
cwire_slow out_slow 0 20f
xff_fast1 q_fast1 qn_fast1 out_fast qn_fast1 vddl_load vddl_load 0 sg13g2_dfrbp_1
xff_fast2 q_fast2 qn_fast2 out_fast qn_fast2 vddl_load vddl_load 0 sg13g2_dfrbp_1
xff_fast3 q_fast3 qn_fast3 out_fast qn_fast3 vddl_load vddl_load 0 sg13g2_dfrbp_1
xff_fast4 q_fast4 qn_fast4 out_fast qn_fast4 vddl_load vddl_load 0 sg13g2_dfrbp_1
cwire_fast out_fast 0 20f

* collector-emitter probes
bprobe_slow_p probe_slow_p 0 v=v(xslow.col_p)-v(xslow.tail)
bprobe_slow_n probe_slow_n 0 v=v(xslow.col_n)-v(xslow.tail)
bprobe_fast_p probe_fast_p 0 v=v(xfast.col_p)-v(xfast.tail)
bprobe_fast_n probe_fast_n 0 v=v(xfast.col_n)-v(xfast.tail)

.options method=gear reltol=1e-4 rshunt=1e8
.tran 2p 46n 0 5p
.save out_slow out_fast vddl in_fast_p in_fast_n
.save i(vsense_cc_slow) i(vsense_cc_fast) i(vsense_dd_slow) i(vsense_dd_fast)
.save xslow.fold_p xslow.fold_n xfast.fold_p xfast.fold_n
.save probe_slow_p probe_slow_n probe_fast_p probe_fast_n

* levels held in the flat parts at 25 MHz
.meas tran out_high_v min v(out_slow) from=10n to=24.9n
.meas tran out_low_v max v(out_slow) from=30n to=44.9n

* duty cycle and edges at 2 GHz, 12 periods after 40 ns of settling
.meas tran rise_first when v(out_fast)='0.5*vddl' rise=1 td=40n
.meas tran rise_last when v(out_fast)='0.5*vddl' rise=9 td=40n
.meas tran fall_first when v(out_fast)='0.5*vddl' fall=1 td=40n
.meas tran fall_second when v(out_fast)='0.5*vddl' fall=2 td=40n
.meas tran period_ps param='(rise_last-rise_first)/8*1e12'
.meas tran duty_pct param='100*((fall_first > rise_first ? fall_first : fall_second)-rise_first)/(period_ps*1e-12)'
.meas tran low20_up when v(out_fast)='0.2*vddl' rise=2 td=40n
.meas tran high80_up when v(out_fast)='0.8*vddl' rise=2 td=40n
.meas tran high80_up_next when v(out_fast)='0.8*vddl' rise=3 td=40n
.meas tran high80_down when v(out_fast)='0.8*vddl' fall=2 td=40n
.meas tran low20_down when v(out_fast)='0.2*vddl' fall=2 td=40n
.meas tran low20_down_next when v(out_fast)='0.2*vddl' fall=3 td=40n
.meas tran rise_ps param='1e12*((high80_up > low20_up ? high80_up : high80_up_next)-low20_up)'
.meas tran fall_ps param='1e12*((low20_down > high80_down ? low20_down : low20_down_next)-high80_down)'

* supply currents, static in the flat part and at 2 GHz
.meas tran icc_static avg i(vsense_cc_slow) from=15n to=24n
.meas tran iddl_static avg i(vsense_dd_slow) from=15n to=24n
.meas tran icc_2ghz avg i(vsense_cc_fast) from=40n to=46n
.meas tran iddl_2ghz avg i(vsense_dd_fast) from=40n to=46n
.meas tran icc_static_ma param='1e3*icc_static'
.meas tran iddl_static_ma param='1e3*iddl_static'
.meas tran icc_2ghz_ma param='1e3*icc_2ghz'
.meas tran iddl_2ghz_ma param='1e3*iddl_2ghz'

* highest voltage across a thin-oxide device, at the folded nodes
.meas tran fold_slow_p max v(xslow.fold_p) from=1n to=46n
.meas tran fold_slow_n max v(xslow.fold_n) from=1n to=46n
.meas tran fold_fast_p max v(xfast.fold_p) from=1n to=46n
.meas tran fold_fast_n max v(xfast.fold_n) from=1n to=46n
.meas tran fold_peak_v param='max(max(fold_slow_p, fold_slow_n), max(fold_fast_p, fold_fast_n))'

* input pair collector-emitter peak
.meas tran vce_slow_p max v(probe_slow_p) from=1n to=46n
.meas tran vce_slow_n max v(probe_slow_n) from=1n to=46n
.meas tran vce_fast_p max v(probe_fast_p) from=1n to=46n
.meas tran vce_fast_n max v(probe_fast_n) from=1n to=46n
.meas tran vce_peak_v param='max(max(vce_slow_p, vce_slow_n), max(vce_fast_p, vce_fast_n))'

.control
set num_threads=1
.endc

.end
