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
xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias selfheat=0
xin vcc 0 rf_p rf_n b_p b_n vbn vcm_in inbuf selfheat=0
xmil vcc 0 b_p b_n m_p m_n vbn vqb vlb miller selfheat=0
xmux vcc vddl 0 m_p m_n vcm_t vcm_t test_en c_p c_n tb_p tb_n vbn vbm mcol_p mcol_n mux selfheat=0
xdiv vcc 0 c_p c_n d_p d_n vbn div_master_p div_master_n div_slave_p div_slave_n div2 selfheat=0

* start kick, about 20 mV differential on the quad bases
ikickp 0 xmil.lo_p pulse(0 60u 0 10p 10p 50p 1)
ikickn xmil.lo_n 0 pulse(0 60u 0 10p 10p 50p 1)

.control
set num_threads=1
save v(m_p) v(m_n) v(d_p) v(d_n) i(vcc)
save v(xmil.fb_p) v(xmil.dl_p) v(xmil.fd_p)
save @q.xmil.xqfp.qnpn13g2[ic] @q.xmil.xqgp.qnpn13g2[ic]
tran 0.5p 5n 0 1p
meas tran t_first when v(m_p)=v(m_n) rise=30
meas tran t_last when v(m_p)=v(m_n) rise=50

meas tran d_first when v(d_p)=v(d_n) rise=15
meas tran d_last when v(d_p)=v(d_n) rise=25

meas tran miller_pp pp v(m_p) from=4n to=5n
meas tran supply avg i(vcc) from=4n to=5n
let supply_ma = -supply * 1000
print miller_pp supply_ma

* follower Vbe dips below their mean, and their current
let vbe_first = v(m_p) - v(xmil.fb_p)
let vbe_second = v(xmil.dl_p) - v(xmil.fd_p)
meas tran vbe_first_avg avg vbe_first from=4n to=5n
meas tran vbe_first_min min vbe_first from=4n to=5n
meas tran vbe_second_avg avg vbe_second from=4n to=5n
meas tran vbe_second_min min vbe_second from=4n to=5n
let dip_first_mv = (vbe_first_avg - vbe_first_min) * 1000
let dip_second_mv = (vbe_second_avg - vbe_second_min) * 1000
let ic_first = @q.xmil.xqfp.qnpn13g2[ic]
let ic_second = @q.xmil.xqgp.qnpn13g2[ic]
meas tran ic_first_avg avg ic_first from=4n to=5n
meas tran ic_first_min min ic_first from=4n to=5n
meas tran ic_second_avg avg ic_second from=4n to=5n
meas tran ic_second_min min ic_second from=4n to=5n
let first_avg_ma = ic_first_avg * 1000
let first_min_ma = ic_first_min * 1000
let second_avg_ma = ic_second_avg * 1000
let second_min_ma = ic_second_min * 1000
print dip_first_mv dip_second_mv first_avg_ma first_min_ma second_avg_ma second_min_ma

* fd edge rates in mV/ps
let fd_slope = deriv(v(xmil.fd_p)) * 1e-9
meas tran fd_rise max fd_slope from=4n to=5n
meas tran fd_fall min fd_slope from=4n to=5n
let fd_rise_mv_ps = fd_rise
let fd_fall_mv_ps = -fd_fall
print fd_rise_mv_ps fd_fall_mv_ps
.endc
.end
