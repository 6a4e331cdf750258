* div16: whole chain dividing a 24.125 GHz input by 16
.param vdd=3.3 vddl=1.2 pin_dbm=2 fin=24.125e9
.param vpeak='sqrt(0.8*pow(10,pin_dbm/10))'

.include ../cells/bias.spice
.include ../cells/inbuf.spice
.include ../cells/miller.spice
.include ../cells/mux.spice
.include ../cells/latch.spice
.include ../cells/div2.spice
.include ../cells/c2mos.spice
.include ../cells/lawdiv.spice

.options method=gear reltol=1e-4 rshunt=1e8 itl1=400 itl2=200

* supplies and mode
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vten test_en 0 0

* 100 ohm differential source with bench-side DC blocks
vsp src_p 0 dc 0 sin(0 {vpeak/2} {fin} 0)
vsn src_n 0 dc 0 sin(0 {-vpeak/2} {fin} 0)
rsp src_p blk_p 50
rsn src_n blk_n 50
cbp blk_p rf_p 100p
cbn blk_n rf_n 100p

* idle tester port, terminated to AC ground so that vcm_t keeps its own level
rtp tclk_p tidle 50
rtn tclk_n tidle 50
ctidle tidle 0 100p

* HBT self-heating is off in this deck: with it on, ngspice's operating point of the whole
* chain fails in about a quarter of the mismatch samples (NaN in the VBIC temperature limiter).
xchip vcc vddl 0 rf_p rf_n tclk_p tclk_n test_en div_out tclk_out lawdiv selfheat=0

* counter clock pins and wire
xload1 q1 qn1 div_out vddl vddl vddl 0 sg13g2_dfrbp_1
xload2 q2 qn2 div_out vddl vddl vddl 0 sg13g2_dfrbp_1
xload3 q3 qn3 div_out vddl vddl vddl 0 sg13g2_dfrbp_1
xload4 q4 qn4 div_out vddl vddl vddl 0 sg13g2_dfrbp_1
cwire div_out 0 20f

* start kick, about 20 mV differential on the quad bases
ikickp 0 xchip.xmil.lo_p pulse(0 60u 0 10p 10p 50p 1)
ikickn xchip.xmil.lo_n 0 pulse(0 60u 0 10p 10p 50p 1)

.control
set num_threads=1
save v(rf_p) v(rf_n) v(div_out) v(xchip.mil_p) v(xchip.mil_n) v(vcc) v(vddl) i(vcc) i(vddl)
tran 0.5p 10n 0 1p
meas tran icc avg i(vcc) from=3n to=10n
meas tran iddl avg i(vddl) from=3n to=10n
meas tran swing pp v(xchip.mil_p) from=3n to=10n
let power_mw = -(icc * v(vcc)[0] + iddl * v(vddl)[0]) * 1000
let swing_mv = swing * 1000
print power_mw swing_mv
wrdata div16.txt v(rf_p) v(rf_n) v(div_out)
.endc
.end
