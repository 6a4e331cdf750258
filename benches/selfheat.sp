* selfheat: the kit's thermal node against dtemp from each device's own dissipation, front of the chain at its operating point
.param vdd=3.3 vddl=1.2 heat=1

.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/mux.spice
.include ../cells/latch.spice
.include ../cells/div2.spice

.options method=gear reltol=1e-4 rshunt=1e8 itl1=400 itl2=200

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vten test_en 0 0
rrf_p rf_p 0 1g
rrf_n rf_n 0 1g

xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias selfheat={heat}
xcore vcc 0 rf_p rf_n mil_p mil_n vbn vcm_in vqb vlb core selfheat={heat}
xmux vcc vddl 0 mil_p mil_n vcm_t vcm_t test_en clk1_p clk1_n tb_p tb_n vbn vbm mcol_p mcol_n mux selfheat={heat}
xdiv1 vcc 0 clk1_p clk1_n clk2_p clk2_n vbn div1_master_p div1_master_n div1_slave_p div1_slave_n div2 tail=23 follower=8 selfheat={heat}

.control
set num_threads=1

* kit thermal node, read on the input buffer's follower
op
let selft_rise_k = max(v(xcore.xin.xqfp.t), v(xcore.xin.xqfn.t))
let selft_follower_ma = 1000 * @q.xcore.xin.xqfp.qnpn13g2[ic]
let selft_icc_ma = -1000 * i(vcc)
print selft_rise_k selft_follower_ma selft_icc_ma
set selft_icc = $&selft_icc_ma
set selft_rise = $&selft_rise_k

* dtemp from each device's dissipation, three passes
alterparam heat=0
reset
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
set dtemp_rise = $&hot_rise_k
op
let hot_rise_k = $dtemp_rise
let dtemp_follower_ma = 1000 * @q.xcore.xin.xqfp.qnpn13g2[ic]
let dtemp_icc_ma = -1000 * i(vcc)
let dtemp_rise_k = 11352 * @q.xcore.xin.xqfp.qnpn13g2[p]
let rise_difference_k = dtemp_rise_k - $selft_rise
let icc_difference_pct = 100 * (dtemp_icc_ma - $selft_icc) / $selft_icc
print hot_rise_k dtemp_rise_k dtemp_follower_ma dtemp_icc_ma rise_difference_k icc_difference_pct
.endc
.end
