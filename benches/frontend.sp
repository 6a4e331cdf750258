* frontend: input buffer, Miller divider, mux and first divide-by-2 at one input level and frequency
.param vdd=3.3 vddl=1.2 pin_dbm=2 fin=24.125e9
.param vpeak='sqrt(0.8*pow(10,pin_dbm/10))'

.include ../cells/bias.spice
.include ../cells/inbuf.spice
.include ../cells/miller.spice
.include ../cells/mux.spice
.include ../cells/latch.spice
.include ../cells/div2.spice

.options method=gear reltol=1e-4 rshunt=1e8 itl1=400 itl2=200

* supplies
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

* HBT self-heating is off in this deck: with it on, ngspice's operating point of the whole
* chain fails in about a quarter of the mismatch samples (NaN in the VBIC temperature limiter).
xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t bias selfheat=0
xin vcc 0 rf_p rf_n b_p b_n vbn vcm_in inbuf selfheat=0
xmil vcc 0 b_p b_n m_p m_n vbn vqb vlb miller selfheat=0
xmux vcc vddl 0 m_p m_n vcm_t vcm_t test_en c_p c_n tb_p tb_n vbn mux selfheat=0
xdiv vcc 0 c_p c_n d_p d_n vbn div2 selfheat=0

* start kick, about 20 mV differential on the quad bases
ikickp 0 xmil.lo_p pulse(0 60u 0 10p 10p 50p 1)
ikickn xmil.lo_n 0 pulse(0 60u 0 10p 10p 50p 1)

.control
set num_threads=1
save v(m_p) v(m_n) v(d_p) v(d_n) i(vcc)
tran 0.5p 5n 0 1p
meas tran t_first when v(m_p)=v(m_n) rise=30
meas tran t_last when v(m_p)=v(m_n) rise=50

meas tran d_first when v(d_p)=v(d_n) rise=15
meas tran d_last when v(d_p)=v(d_n) rise=25

meas tran miller_pp pp v(m_p) from=4n to=5n
meas tran supply avg i(vcc) from=4n to=5n
let supply_ma = -supply * 1000
print miller_pp supply_ma
.endc
.end
