* mux_block: CML multiplexer in normal and test mode, loaded by one divider

.param vdd=3.3 vddl=1.2
.param fmiller=12.06g
.param ftester=200meg
.param mode=0

.include ../cells/bias.spice
.include ../cells/mux.spice
.include ../cells/latch.spice
.include ../cells/div2.spice

* supplies
vvcc vcc 0 {vdd}
vsense vcc vcc_mux 0
vvddl vddl 0 {vddl}
vsense_vddl vddl vddl_mux 0

vtest test_en 0 {mode*vddl}

* bias
xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias

* Miller output at level A from a 100 ohm source
bmiller_p miller_p 0 v={vdd}-0.15*(temper+273.15)/300.15*(1-sin(6.283185307*fmiller*time))
bmiller_n miller_n 0 v={vdd}-0.15*(temper+273.15)/300.15*(1+sin(6.283185307*fmiller*time))
rmiller_p miller_p a_p 50
rmiller_n miller_n a_n 50

* tester clock
* 0.4 V peak differential at the pins, with 150 ps edges from 20 to 80 percent
* (250 ps ramps), from 2 x 50 ohm into the termination at vcm_t.
vcm_t termination 0 {vdd-0.15}
vtester_p tester_p termination pulse(-0.4 0.4 1n 250p 250p {0.5/ftester-250p} {1/ftester})
vtester_n tester_n termination pulse(0.4 -0.4 1n 250p 250p {0.5/ftester-250p} {1/ftester})
rtester_p tester_p b_p 50
rtester_n tester_n b_n 50
xterm_p b_p termination 0 rppd w=8u l=1.28u $ 50 ohm termination
xterm_n b_n termination 0 rppd w=8u l=1.28u $ same as xterm_p

* device under test
xmux vcc_mux vddl_mux 0 a_p a_n b_p b_n test_en out_p out_n tb_p tb_n vbn vbm mcol_p mcol_n mux
cwire_out_p out_p 0 5f $ wire estimate
cwire_out_n out_n 0 5f $ wire estimate
cwire_tb_p tb_p 0 10f $ wire estimate
cwire_tb_n tb_n 0 10f $ wire estimate

* first divider as the real load
xdiv vcc 0 out_p out_n div_p div_n vbn div_master_p div_master_n div_slave_p div_slave_n div2 tail=23 follower=8
cwire_div_p div_p 0 5f $ wire estimate
cwire_div_n div_n 0 5f $ wire estimate
ikick 0 div_slave_p pulse(0 100u 20p 5p 5p 30p 1)

* converter input stand-in on the tester clock copy
xload_p load_c_n tb_p load_tail 0 npn13G2 Nx=1
xload_n load_c_p tb_n load_tail 0 npn13G2 Nx=1
xload_sink load_tail vbn 0 0 sg13_hv_nmos w=100u l=0.5u ng=20 ad=25p as=27.5p pd=10u ps=21u
xload_diode_p load_c_p load_c_p vcc vcc sg13_hv_pmos w=80u l=0.5u ng=16 ad=20p as=22.5p pd=8u ps=19u
xload_diode_n load_c_n load_c_n vcc vcc sg13_hv_pmos w=80u l=0.5u ng=16 ad=20p as=22.5p pd=8u ps=19u

* The idle pair's emitter floats with its sink off, and the operating point
* only converges with a shunt from every node to ground.
.options method=gear reltol=1e-4 rshunt=1e8 itl1=400 itl2=200

.save a_p a_n b_p b_n out_p out_n tb_p tb_n div_p div_n vcc
.save i(vsense) i(vsense_vddl)
.save xmux.col_p xmux.col_n xmux.emit_a xmux.emit_b xmux.pre_p xmux.pre_n xmux.emit_pre
.save xdiv.xmaster.track xdiv.xmaster.hold xdiv.xmaster.tail_node
.save xdiv.xslave.track xdiv.xslave.hold xdiv.xslave.tail_node

.control
set num_threads=1

* Every measure runs in both modes. The windows follow the tester clock, which
* is high from 1.25 to 3.5 ns and low from 3.75 to 6 ns in each 5 ns period.
let vce_pair_a = 0
let vce_pair_b = 0
let vce_follower = 0
let vce_copy = 0
let vce_preamp = 0
let vce_divider_clock = 0
foreach mode 0 1
  alterparam mode=$mode
  reset
  if $mode = 0
    tran 2p 21n 0 2p
  else
    tran 2p 41n 0 2p
  end
  let out = v(out_p) - v(out_n)
  if $mode = 0
    set name = normal
  else
    set name = test
  end

  * swing and current
  meas tran high max v(out_p) from=1n to=21n
  meas tran low min v(out_p) from=1n to=21n
  meas tran supply avg i(vsense) from=1n to=21n
  meas tran supply_vddl avg i(vsense_vddl) from=1n to=21n
  let swing_mv = (high - low)*1000
  let current_ma = supply*1000
  let current_vddl_ua = supply_vddl*1e6
  echo "swing_{$name}_mv = $&swing_mv"
  echo "current_{$name}_ma = $&current_ma"
  echo "current_vddl_{$name}_ua = $&current_vddl_ua"

  * leakage of the idle input
  meas tran level_high avg out from=6.5n to=8.5n
  meas tran level_low avg out from=9n to=11n
  meas tran ripple_max max out from=6.5n to=8.5n
  meas tran ripple_min min out from=6.5n to=8.5n
  if $mode = 0
    let leak_mv = abs(level_high - level_low)*1000
  else
    let leak_mv = (ripple_max - ripple_min)*1000
  end
  echo "leak_{$name}_mv = $&leak_mv"

  * divider on the mux output
  if $mode = 0
    meas tran clock_first when v(a_p)=v(a_n) rise=1 td=5n
    meas tran clock_last when v(a_p)=v(a_n) rise=161 td=5n
    meas tran first when v(div_p)=v(div_n) rise=1 td=5n
    meas tran last when v(div_p)=v(div_n) rise=81 td=5n
    let ratio = (last - first)/80/((clock_last - clock_first)/160)
  else
    meas tran clock_first when v(b_p)=v(b_n) rise=1 td=5n
    meas tran clock_last when v(b_p)=v(b_n) rise=7 td=5n
    meas tran first when v(div_p)=v(div_n) rise=1 td=5n
    meas tran last when v(div_p)=v(div_n) rise=4 td=5n
    let ratio = (last - first)/3/((clock_last - clock_first)/6)
  end
  echo "div_ratio_{$name} = $&ratio"

  * peak collector-emitter voltage
  let pair_a_p = v(xmux.col_n) - v(xmux.emit_a)
  let pair_a_n = v(xmux.col_p) - v(xmux.emit_a)
  let pair_b_p = v(xmux.col_n) - v(xmux.emit_b)
  let pair_b_n = v(xmux.col_p) - v(xmux.emit_b)
  let follower_p = v(vcc) - v(out_p)
  let follower_n = v(vcc) - v(out_n)
  let copy_p = v(vcc) - v(tb_p)
  let copy_n = v(vcc) - v(tb_n)
  meas tran peak_a_p max pair_a_p from=0.2n
  meas tran peak_a_n max pair_a_n from=0.2n
  meas tran peak_b_p max pair_b_p from=0.2n
  meas tran peak_b_n max pair_b_n from=0.2n
  meas tran peak_follower_p max follower_p from=0.2n
  meas tran peak_follower_n max follower_n from=0.2n
  meas tran peak_copy_p max copy_p from=0.2n
  meas tran peak_copy_n max copy_n from=0.2n
  let preamp_p = v(xmux.pre_n) - v(xmux.emit_pre)
  let preamp_n = v(xmux.pre_p) - v(xmux.emit_pre)
  meas tran peak_preamp_p max preamp_p from=0.2n
  meas tran peak_preamp_n max preamp_n from=0.2n
  let vce_preamp = max(vce_preamp, max(peak_preamp_p, peak_preamp_n))
  foreach half xmaster xslave
    let clock_p = v(xdiv.{$half}.track) - v(xdiv.{$half}.tail_node)
    let clock_n = v(xdiv.{$half}.hold) - v(xdiv.{$half}.tail_node)
    meas tran peak_clock_p max clock_p from=0.2n
    meas tran peak_clock_n max clock_n from=0.2n
    let vce_divider_clock = max(vce_divider_clock, max(peak_clock_p, peak_clock_n))
  end
  let vce_pair_a = max(vce_pair_a, max(peak_a_p, peak_a_n))
  let vce_pair_b = max(vce_pair_b, max(peak_b_p, peak_b_n))
  let vce_follower = max(vce_follower, max(peak_follower_p, peak_follower_n))
  let vce_copy = max(vce_copy, max(peak_copy_p, peak_copy_n))
end

* test mode edges at the mux output
let swing = level_high - level_low
let level_20 = level_low + 0.2*swing
let level_80 = level_low + 0.8*swing
meas tran rise_20 when out=$&level_20 rise=1 td=5.5n
meas tran rise_80 when out=$&level_80 rise=1 td=5.5n
meas tran fall_80 when out=$&level_80 fall=1 td=8n
meas tran fall_20 when out=$&level_20 fall=1 td=8n
let edge_rise_ps = (rise_80 - rise_20)*1e12
let edge_fall_ps = (fall_20 - fall_80)*1e12
let edge_test_ps = max(edge_rise_ps, edge_fall_ps)
meas tran tb_high max v(tb_p) from=1n to=21n
meas tran tb_low min v(tb_p) from=1n to=21n
let swing_tb_mv = (tb_high - tb_low)*1000
let common_mode_tb = (tb_high + tb_low)/2

echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "edge_test_ps = $&edge_test_ps"
echo "swing_tb_mv = $&swing_tb_mv"
echo "common_mode_tb = $&common_mode_tb"
echo "vce_pair_a = $&vce_pair_a"
echo "vce_pair_b = $&vce_pair_b"
echo "vce_follower = $&vce_follower"
echo "vce_copy = $&vce_copy"
echo "vce_preamp = $&vce_preamp"
echo "vce_divider_clock = $&vce_divider_clock"
.endc

.end
