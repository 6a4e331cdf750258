* testmode: transistor chain in test mode with the self-test logic

.param vdd=3.3 vddl=1.2
.param ftester=200meg

.include ../cells/bias.spice
.include ../cells/inbuf.spice
.include ../cells/miller.spice
.include ../cells/mux.spice
.include ../cells/latch.spice
.include ../cells/div2.spice
.include ../cells/c2mos.spice
.include ../cells/lawdiv.spice

* supplies
vvcc vcc 0 {vdd}
vvddl vddl 0 {vddl}

* RF input, quiet
* Each side sees 50 ohm to a quiet source at the nominal input common mode
* (VCC - 0.45 V), so no DC block has to charge at the start.
vrf_quiet rf_quiet 0 {vdd-0.45}
rrf_p rf_quiet rf_p 50
rrf_n rf_quiet rf_n 50

* tester clock
* 0.4 V peak differential at the pins with 150 ps edges, from 2 x 50 ohm into
* the on-chip termination at vcm_t.
vtester_cm tester_cm 0 {vdd-0.15}
vtester_p tester_p tester_cm pulse(-0.4 0.4 2n 150p 150p {0.5/ftester-150p} {1/ftester})
vtester_n tester_n tester_cm pulse(0.4 -0.4 2n 150p 150p {0.5/ftester-150p} {1/ftester})
rtester_p tester_p tclk_p 50
rtester_n tester_n tclk_n 50

* mode and reset at VDDL level
* test_en rises at 1 ns, before the tester clock starts. Switching the mux at
* 10 ns under a running clock stopped the fast_hot run with 'timestep too
* small' in the first div2 master latch. rst_n is released at 30 ns, about six
* tester periods into the clock.
vtest_en test_en 0 pwl(0 0 1n 0 1.2n {vddl})
vrst_n rst_n 0 pwl(0 0 30n 0 30.2n {vddl})

xchip vcc vddl gnd rf_p rf_n tclk_p tclk_n test_en div_out tclk_out lawdiv

* analog loads of the logic inputs
xload_tclk load_tclk_q load_tclk_qn tclk_out load_tclk_qn vddl vddl 0 sg13g2_dfrbp_1
xload_div load_div_q load_div_qn div_out load_div_qn vddl vddl 0 sg13g2_dfrbp_1
xload_test_en load_test_en test_en vddl 0 sg13g2_buf_1
xload_rst_n load_rst_n rst_n vddl 0 sg13g2_buf_1
cwire_tclk tclk_out 0 20f
cwire_div div_out 0 20f

* self-test logic in Icarus
* The input bridges get 1 ps delays and the output bridges 50 ps edges. The
* 1 ns defaults would shift the two clocks against each other.
.model to_logic adc_bridge(in_low={0.45*vddl} in_high={0.55*vddl} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=50p t_fall=50p)
.model selftest_logic d_cosim simulation="ivlng" sim_args=["selftest.vvp"]
abridge_in [tclk_out div_out test_en rst_n] [tclk_d div_d test_en_d rst_n_d] to_logic
aselftest [tclk_d div_d test_en_d rst_n_d] [st_done_d st_pass_d] selftest_logic
abridge_out [st_done_d st_pass_d] [st_done st_pass] to_analog
xload_done load_done st_done vddl 0 sg13g2_buf_1
xload_pass load_pass st_pass vddl 0 sg13g2_buf_1

* The step is capped at 20 ps, which still resolves the 150 ps tester edges
* and the mux's restored edges.
.options method=gear reltol=1e-4
.tran 10p 940n 0 20p
.save tclk_out div_out st_done st_pass

* verdict of the logic
.meas tran pass_level find v(st_pass) when v(st_done)='0.9*vddl' rise=1
.meas tran pass param='pass_level > 0.5*vddl ? 1 : 0'

* div_out rising edges in 128 tester periods
* The window holds 16 edges when div_out is tclk/8, wherever it starts. It
* counts in the bench from the waveforms, beside the logic's own count.
.meas tran edge14 when v(div_out)='0.5*vddl' rise=14 td=200n
.meas tran edge15 when v(div_out)='0.5*vddl' rise=15 td=200n
.meas tran edge16 when v(div_out)='0.5*vddl' rise=16 td=200n
.meas tran edge17 when v(div_out)='0.5*vddl' rise=17 td=200n
.meas tran edge18 when v(div_out)='0.5*vddl' rise=18 td=200n
.meas tran edge_count param='13+(edge14<840n)+(edge15<840n)+(edge16<840n)+(edge17<840n)+(edge18<840n)'
.meas tran count_error param='abs(edge_count-16)'

* tester clock duty at the converter output, which mismatch moves
.meas tran tclk_rise1 when v(tclk_out)='0.5*vddl' rise=1 td=400n
.meas tran tclk_rise9 when v(tclk_out)='0.5*vddl' rise=9 td=400n
.meas tran tclk_fall1 when v(tclk_out)='0.5*vddl' fall=1 td=400n
.meas tran tclk_fall2 when v(tclk_out)='0.5*vddl' fall=2 td=400n
.meas tran tclk_duty_pct param='100*((tclk_fall1 > tclk_rise1 ? tclk_fall1 : tclk_fall2)-tclk_rise1)/((tclk_rise9-tclk_rise1)/8)'

.control
set num_threads=1
shell iverilog -g2012 -o selftest.vvp $ROOT/rtl/selftest.sv
.endc

.end
