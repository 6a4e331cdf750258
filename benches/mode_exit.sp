* mode_exit: chain leaving test mode under a running tester clock and a running 24.125 GHz input
.param vdd=3.3 vddl=1.2 pin_dbm=2 fin=24.125e9
.param vpeak='sqrt(0.8*pow(10,pin_dbm/10))'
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

.options method=gear reltol=1e-4 rshunt=1e8 itl1=400 itl2=200

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* 100 ohm differential source with bench-side DC blocks
vsp src_p 0 dc 0 sin(0 {vpeak/2} {fin} 0)
vsn src_n 0 dc 0 sin(0 {-vpeak/2} {fin} 0)
rsp src_p blk_p 50
rsn src_n blk_n 50
cbp blk_p rf_p 100p
cbn blk_n rf_n 100p

* tester clock, as in the testmode bench, first rising edge at 0.2 ns
vtester_cm tester_cm 0 {vdd-0.15}
vtester_p tester_p tester_cm pulse(-0.4 0.4 0.2n 150p 150p {0.5/ftester-150p} {1/ftester})
vtester_n tester_n tester_cm pulse(0.4 -0.4 0.2n 150p 150p {0.5/ftester-150p} {1/ftester})
rtester_p tester_p tclk_p 50
rtester_n tester_n tclk_n 50

* test_en falls with the tester's falling edge at 2.7 ns
* By then the Miller loop has divided for more than 2 ns on its idle mux pair.
vtest_en test_en 0 pwl(0 {vddl} 2.7n {vddl} 2.9n 0)

xchip vcc vddl 0 rf_p rf_n tclk_p tclk_n test_en div_out tclk_out iq_en i_p i_n q_p q_n lawdiv

* quadrature mode off, its outputs into the IQ mixer's LO ports
viq_en iq_en 0 0
rlo_i i_p i_n 100
clo_ip i_p 0 50f
clo_in i_n 0 50f
rlo_q q_p q_n 100
clo_qp q_p 0 50f
clo_qn q_n 0 50f

* counter clock pins and wire, self-test clock pin, mode pin
* Each clock pin is its capacitance in the kit's typical Liberty (3.0 fF
* rising, 2.3 fF for a buffer input), because every flip-flop adds 34 PSP
* devices to each step. The converter's block bench drives four real ones.
cpins div_out 0 12f
cwire div_out 0 20f
cpin_tclk tclk_out 0 3f
cwire_tclk tclk_out 0 20f
cpin_test_en test_en 0 2.3f

* start kicks
* The Miller loop is kicked at its outputs, about 15 mV differential, because
* those nets keep their names whether the core is schematic or extracted. The
* static chain gets a short current into each slave output, so that no latch
* waits at its balanced point for the first tester edge.
ikickp 0 xchip.mil_p pulse(0 60u 0 10p 10p 50p 1)
ikickn xchip.mil_n 0 pulse(0 60u 0 10p 10p 50p 1)
ikick_div1 0 xchip.div1_slave_p pulse(0 100u 20p 5p 5p 30p 1)
ikick_div2 0 xchip.div2_slave_p pulse(0 100u 20p 5p 5p 30p 1)
ikick_div3 0 xchip.div3_slave_p pulse(0 100u 20p 5p 5p 30p 1)

.control
set num_threads=1
save v(rf_p) v(rf_n) v(div_out) v(xchip.mil_p) v(xchip.mil_n)
tran 0.5p 20n 0 1p
rusage trantime totiter accept rejected

* Miller swing before and after the switch
let miller = v(xchip.mil_p) - v(xchip.mil_n)
meas tran miller_before pp miller from=1.5n to=2.7n
meas tran miller_after pp miller from=18n to=20n
let miller_before_mv = miller_before*1000
let miller_after_mv = miller_after*1000
echo "miller_before_mv = $&miller_before_mv"
echo "miller_after_mv = $&miller_after_mv"

* division from 12 ns, counted by the post script
wrdata exit.txt v(rf_p) v(rf_n) v(div_out)
.endc
.end
