* lagwindow: input buffer, Miller divider, mux and two divide-by-2 stages with capacitance added on the Miller outputs and fd nodes
.param vdd=3.3 vddl=1.2 pin_dbm=2 fin=24.125e9
.param vpeak='sqrt(0.8*pow(10,pin_dbm/10))'
.param c_out=0 c_fd=0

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

* tester port as in the top level, idle and terminated to AC ground
rtp tclk_p tidle 50
rtn tclk_n tidle 50
ctidle tidle 0 100p
xrtp tclk_p vcm_t 0 rppd w=4u l=0.49u
xrtn tclk_n vcm_t 0 rppd w=4u l=0.49u
xctm vcm_t 0 cap_cmim w=20u l=20u

* the chain's front end, with the top level's wire estimates
* HBT self-heating is off, as in the whole-chain decks.
xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias selfheat=0
xin vcc 0 rf_p rf_n b_p b_n vbn vcm_in inbuf selfheat=0
xmil vcc 0 b_p b_n m_p m_n vbn vqb vlb miller selfheat=0
xmux vcc vddl 0 m_p m_n tclk_p tclk_n test_en c_p c_n tb_p tb_n vbn vbm mcol_p mcol_n mux selfheat=0
xdiv1 vcc 0 c_p c_n d_p d_n vbn div1_master_p div1_master_n div1_slave_p div1_slave_n div2 tail=23 follower=8 selfheat=0
xdiv2 vcc 0 d_p d_n e_p e_n vbn div2_master_p div2_master_n div2_slave_p div2_slave_n div2 tail=14 follower=5 selfheat=0
cwb1 b_p 0 10f
cwb2 b_n 0 10f
cwm1 m_p 0 15f
cwm2 m_n 0 15f
cwc1 c_p 0 10f
cwc2 c_n 0 10f
cwc3 d_p 0 8f
cwc4 d_n 0 8f

* added capacitance, the same on both sides of each pair
* The 1e-18 keeps every capacitor in the netlist at the zero step.
cxop m_p 0 {c_out + 1e-18}
cxon m_n 0 {c_out + 1e-18}
cxfp xmil.fd_p 0 {c_fd + 1e-18}
cxfn xmil.fd_n 0 {c_fd + 1e-18}

* start kick, about 20 mV differential on the quad bases
ikickp 0 xmil.lo_p pulse(0 60u 0 10p 10p 50p 1)
ikickn xmil.lo_n 0 pulse(0 60u 0 10p 10p 50p 1)

.control
set num_threads=1
save v(rf_p) v(rf_n) v(d_p) v(d_n) v(m_p)
tran 0.5p 6.2n 0 1p
meas tran swing pp v(m_p) from=3n to=6.2n
let swing_mv = swing * 1000
print swing_mv
wrdata lagwindow.txt v(rf_p) v(rf_n) v(d_p) v(d_n)
.endc
.end
