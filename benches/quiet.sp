* quiet: Miller divider after its input is removed
.param vdd=3.3 vddl=1.2 pin_dbm=2 fin=24.125e9
.param vpeak='sqrt(0.8*pow(10,pin_dbm/10))'

.include ../cells/bias.spice
.include ../cells/inbuf.spice
.include ../cells/miller.spice
.include ../cells/mux.spice
.include ../cells/latch.spice
.include ../cells/div2.spice

.options method=gear reltol=1e-4 rshunt=1e8 itl1=400 itl2=200

* supplies and mode
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vten test_en 0 0

* input for 2 ns, then removed with a 100 ps edge
venv env 0 pwl(0 1 2n 1 2.1n 0)
bsp src_p 0 v = {vpeak/2} * v(env) * sin(6.283185307 * {fin} * time)
bsn src_n 0 v = {-vpeak/2} * v(env) * sin(6.283185307 * {fin} * time)
rsp src_p blk_p 50
rsn src_n blk_n 50
cbp blk_p rf_p 100p
cbn blk_n rf_n 100p

* front of the chain, loaded by its real next stages
* HBT self-heating is off in this deck: with it on, ngspice's operating point of the whole
* chain fails in about a quarter of the mismatch samples (NaN in the VBIC temperature limiter).
xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t bias selfheat=0
xin vcc 0 rf_p rf_n buf_p buf_n vbn vcm_in inbuf selfheat=0
xmil vcc 0 buf_p buf_n mil_p mil_n vbn vqb vlb miller selfheat=0
xmux vcc vddl 0 mil_p mil_n vcm_t vcm_t test_en clk1_p clk1_n tb_p tb_n vbn mux selfheat=0
xdiv1 vcc 0 clk1_p clk1_n clk2_p clk2_n vbn div2 tail=23 follower=8 selfheat=0
cwm1 mil_p 0 15f
cwm2 mil_n 0 15f

* start kick, about 20 mV differential on the quad bases
ikickp 0 xmil.lo_p pulse(0 60u 0 10p 10p 50p 1)
ikickn xmil.lo_n 0 pulse(0 60u 0 10p 10p 50p 1)

.control
set num_threads=1
save v(mil_p) v(mil_n) v(xmil.de1a) v(xmil.de1b) v(xmil.de2a) v(xmil.de2b) v(xmil.tail)
tran 1p 10n 0 2p
meas tran locked pp v(mil_p) from=1n to=2n
meas tran quiet pp v(mil_p) from=8n to=10n
meas tran vd1a avg v(xmil.de1a) from=8n to=10n
meas tran vd1b avg v(xmil.de1b) from=8n to=10n
meas tran vd2a avg v(xmil.de2a) from=8n to=10n
meas tran vd2b avg v(xmil.de2b) from=8n to=10n
meas tran voutp avg v(mil_p) from=8n to=10n
meas tran voutn avg v(mil_n) from=8n to=10n
let miller_pp_mv = quiet * 1000
let locked_pp_mv = locked * 1000
let imbalance_ua = (vd1a + vd1b - vd2a - vd2b) / 100 * 1e6
let output_offset_mv = (voutp - voutn) * 1000
print miller_pp_mv locked_pp_mv imbalance_ua output_offset_mv
.endc
.end
