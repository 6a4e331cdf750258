* core: input buffer and Miller divider alone, loaded by the mux and the first divide-by-2
.param vdd=3.3 vddl=1.2 pin_dbm=2 fin=24.125e9
.param vpeak='sqrt(0.8*pow(10,pin_dbm/10))'

.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/mux.spice
.include ../cells/latch.spice
.include ../cells/div2.spice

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

* The kit's thermal node stays off. Each npn13G2 gets a dtemp from its own dissipation in
* the control block instead, as in the whole-chain benches.
xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias selfheat=0
xcore vcc 0 rf_p rf_n mil_p mil_n vbn vcm_in vqb vlb core selfheat=0

* next stages, with the chain's wire estimates outside the core
xmux vcc vddl 0 mil_p mil_n vcm_t vcm_t test_en clk1_p clk1_n tb_p tb_n vbn vbm mcol_p mcol_n mux selfheat=0
xdiv1 vcc 0 clk1_p clk1_n clk2_p clk2_n vbn div1_master_p div1_master_n div1_slave_p div1_slave_n div2 tail=23 follower=8 selfheat=0
cwm1 mil_p 0 5f
cwm2 mil_n 0 5f
cwc1 clk1_p 0 10f
cwc2 clk1_n 0 10f
cwc3 clk2_p 0 8f
cwc4 clk2_n 0 8f

* start kick, about 20 mV differential on the quad bases
ikickp 0 xcore.xmil.lo_p pulse(0 60u 0 10p 10p 50p 1)
ikickn xcore.xmil.lo_n 0 pulse(0 60u 0 10p 10p 50p 1)

.control
set num_threads=1

* self-heating, three passes of dtemp = rth * power
shell PYTHONPATH=$ROOT/src python3 -m lawdiv.selfheat run.sp run_hbts.ngspice
source run_hbts.ngspice
setcirc 2
repeat 3
  op
  let hot_rise_k = 0
  let index = 0
  foreach device $hbts
    let index = index + 1
    let rise = $hbt_rth[$&index] * @{$device}[p]
    alter @{$device}[dtemp] = $&rise
    if rise > hot_rise_k
      let hot_rise_k = rise
    end
  end
end
print hot_rise_k

save v(rf_p) v(rf_n) v(mil_p) v(mil_n) v(clk2_p) v(clk2_n)
tran 0.5p 6n 0 1p
meas tran swing pp v(mil_p) from=3n to=6n
let swing_mv = swing * 1000
print swing_mv
wrdata core.txt v(rf_p) v(rf_n) v(mil_p) v(mil_n)
.endc
.end
