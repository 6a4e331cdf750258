* testmode: chain and self-test logic, entering test mode under a running tester clock

.param vdd=3.3 vddl=1.2
.param ftester=200meg

.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/mux.spice
.include ../cells/latch.spice
.include ../cells/div2.spice
.include ../cells/c2mos.spice
.include ../cells/iqbuf.spice
.include ../cells/dcc.spice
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
* the on-chip termination at vcm_t. Rising edges at 1 ns and every 5 ns.
vtester_cm tester_cm 0 {vdd-0.15}
vtester_p tester_p tester_cm pulse(-0.4 0.4 1n 150p 150p {0.5/ftester-150p} {1/ftester})
vtester_n tester_n tester_cm pulse(0.4 -0.4 1n 150p 150p {0.5/ftester-150p} {1/ftester})
rtester_p tester_p tclk_p 50
rtester_n tester_n tclk_n 50

* mode and reset at VDDL level
* test_en rises with the second tester edge (6 ns), the worst place for the mux
* to change inputs, while the chain free-runs on the idle Miller output. rst_n
* follows at 13.5 ns, halfway between two tester edges, and st_done rises near
* 906 ns.
vtest_en test_en 0 pwl(0 0 6n 0 6.2n {vddl})
vrst_n rst_n 0 pwl(0 0 13.5n 0 13.7n {vddl})

xchip vcc vddl gnd rf_p rf_n tclk_p tclk_n test_en div_out tclk_out iq_en i_p i_n q_p q_n lawdiv

* quadrature mode off, its outputs into the IQ mixer's LO ports
viq_en iq_en 0 0
rlo_i i_p i_n 100
clo_ip i_p 0 50f
clo_in i_n 0 50f
rlo_q q_p q_n 100
clo_qp q_p 0 50f
clo_qn q_n 0 50f

* start kicks
* A noiseless deck leaves every latch of the static chain at its balanced
* point while its clock is idle, and the first clock edge then has to resolve
* the latches from round-off alone. A short current into each slave output
* breaks that symmetry, as mismatch and noise do on silicon, and the chain
* then free-runs until test mode is entered.
ikick_div1 0 xchip.div1_slave_p pulse(0 100u 20p 5p 5p 30p 1)
ikick_div2 0 xchip.div2_slave_p pulse(0 100u 20p 5p 5p 30p 1)
ikick_div3 0 xchip.div3_slave_p pulse(0 100u 20p 5p 5p 30p 1)

* clock pins of the logic
* The converters see one flip-flop clock pin each, as its capacitance in the
* kit's typical Liberty (3.0 fF rising). Simulated flip-flops added 34 PSP
* devices each to every step of this 912 ns run.
cpin_tclk tclk_out 0 3f
cpin_div div_out 0 3f
cwire_tclk tclk_out 0 20f
cwire_div div_out 0 20f

* self-test logic in Icarus
* The input bridges get 1 ps delays and the output bridges 50 ps edges. The
* 1 ns defaults would shift the two clocks against each other. The input
* bridges have one threshold: with a band between two, each rising crossing
* went 0, x, 1, which the logic takes as two rising edges, so it counted both
* clocks twice and finished at 462 ns instead of about 906 ns.
.model to_logic adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=50p t_fall=50p)
.model selftest_logic d_cosim simulation="ivlng" sim_args=["selftest.vvp"]
abridge_in [tclk_out div_out test_en rst_n] [tclk_d div_d test_en_d rst_n_d] to_logic
aselftest [tclk_d div_d test_en_d rst_n_d] [st_done_d st_pass_d] selftest_logic
abridge_out [st_done_d st_pass_d] [st_done st_pass] to_analog

.options method=gear reltol=1e-4
.save tclk_out div_out st_done st_pass vddl

.control
set num_threads=1
shell iverilog -g2012 -o selftest.vvp $ROOT/rtl/selftest.sv

* The step is capped at 100 ps. Every tester edge is a breakpoint of its
* source, and the truncation error sets the steps inside the edges.
tran 10p 912n 0 100p
rusage trantime totiter accept rejected
wrdata testmode.txt v(tclk_out) v(div_out) v(st_done) v(st_pass)
let vddl_level = v(vddl)[0]
let done_level = 0.9*vddl_level
let half_level = 0.5*vddl_level

* verdict of the logic
meas tran pass_level find v(st_pass) when v(st_done)=$&done_level rise=1
let pass = pass_level gt half_level

* div_out rising edges in 128 tester periods
* The window from 160 ns to 800 ns holds 16 edges when div_out is tclk/8,
* wherever it starts, and the 18th edge after 160 ns comes before 880 ns. It
* counts in the bench from the waveforms, beside the logic's own count.
meas tran edge14 when v(div_out)=$&half_level rise=14 td=160n
meas tran edge15 when v(div_out)=$&half_level rise=15 td=160n
meas tran edge16 when v(div_out)=$&half_level rise=16 td=160n
meas tran edge17 when v(div_out)=$&half_level rise=17 td=160n
meas tran edge18 when v(div_out)=$&half_level rise=18 td=160n
let edge_count = 13 + (edge14 lt 800e-9) + (edge15 lt 800e-9) + (edge16 lt 800e-9) + (edge17 lt 800e-9) + (edge18 lt 800e-9)
let count_error = abs(edge_count - 16)

* tester clock duty at the converter output, which mismatch moves
meas tran tclk_rise1 when v(tclk_out)=$&half_level rise=1 td=400n
meas tran tclk_rise9 when v(tclk_out)=$&half_level rise=9 td=400n
meas tran tclk_fall1 when v(tclk_out)=$&half_level fall=1 td=400n
meas tran tclk_fall2 when v(tclk_out)=$&half_level fall=2 td=400n
if tclk_fall1 gt tclk_rise1
  let tclk_high = tclk_fall1 - tclk_rise1
else
  let tclk_high = tclk_fall2 - tclk_rise1
end
let tclk_duty_pct = 100*tclk_high/((tclk_rise9 - tclk_rise1)/8)

echo "pass = $&pass"
echo "edge_count = $&edge_count"
echo "count_error = $&count_error"
echo "tclk_duty_pct = $&tclk_duty_pct"

.endc

.end
