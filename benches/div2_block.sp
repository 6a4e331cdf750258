* div2_block: three divide-by-2 stages from a 12.06 GHz clock

.param vdd=3.3 vddl=1.2
.param fclk=12.06g

.include ../cells/bias.spice
.include ../cells/latch.spice
.include ../cells/div2.spice

* supplies, one sense source per stage
vvcc vcc 0 {vdd}
vsense1 vcc vcc1 0
vsense2 vcc vcc2 0
vsense3 vcc vcc3 0
vsense_load vcc vcc_load 0
vvddl vddl 0 {vddl}

* bias
xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias

* clock at level B
* The common mode follows one Vbe below level A and the amplitude is PTAT,
* which is what the mux output followers give.
bclock_p source_p 0 v={vdd}-0.15-(0.87-0.78m*(temper-27))+0.15*(temper+273.15)/300.15*sin(6.283185307*fclk*time)
bclock_n source_n 0 v={vdd}-0.15-(0.87-0.78m*(temper-27))-0.15*(temper+273.15)/300.15*sin(6.283185307*fclk*time)
rsource_p source_p clk_p 50
rsource_n source_n clk_n 50

* divider chain
xdiv1 vcc1 0 clk_p clk_n out1_p out1_n vbn div1_master_p div1_master_n div1_slave_p div1_slave_n div2 tail=23 follower=8
xdiv2 vcc2 0 out1_p out1_n out2_p out2_n vbn div2_master_p div2_master_n div2_slave_p div2_slave_n div2 tail=14 follower=5
xdiv3 vcc3 0 out2_p out2_n out3_p out3_n vbn div3_master_p div3_master_n div3_slave_p div3_slave_n div2 tail=9 follower=3
cwire1_p out1_p 0 5f $ wire estimate
cwire1_n out1_n 0 5f $ wire estimate
cwire2_p out2_p 0 5f $ wire estimate
cwire2_n out2_n 0 5f $ wire estimate
cwire3_p out3_p 0 10f $ wire estimate
cwire3_n out3_n 0 10f $ wire estimate

* c2mos input stand-in
* An npn13G2 pair with a 1 mA tail on diode-connected PMOS loads, wide enough
* to hold the collectors near a Vbe below VCC as in the converter.
xload_p load_c_n out3_p load_tail 0 npn13G2 Nx=1
xload_n load_c_p out3_n load_tail 0 npn13G2 Nx=1
xload_sink load_tail vbn 0 0 sg13_hv_nmos w=100u l=0.5u ng=20 ad=25p as=27.5p pd=10u ps=21u
xload_diode_p load_c_p load_c_p vcc_load vcc_load sg13_hv_pmos w=80u l=0.5u ng=16 ad=20p as=22.5p pd=8u ps=19u
xload_diode_n load_c_n load_c_n vcc_load vcc_load sg13_hv_pmos w=80u l=0.5u ng=16 ad=20p as=22.5p pd=8u ps=19u

* start-up kick
* A noiseless deck can hold every latch at its balanced point when the clock
* crosses slowly. An .ic or .nodeset on the latch breaks the operating point,
* so a short current pulse into each slave output starts the loop instead.
ikick1 0 div1_slave_p pulse(0 100u 20p 5p 5p 30p 1)
ikick2 0 div2_slave_p pulse(0 100u 20p 5p 5p 30p 1)
ikick3 0 div3_slave_p pulse(0 100u 20p 5p 5p 30p 1)

* The step is capped at 5 ps because longer steps into a slow clock crossing
* end in 'timestep too small'.
.options method=gear reltol=1e-4
.tran {1/fclk/40} {1.5n+80/fclk} 0 {min(1/fclk/40, 5p)}

.save clk_p clk_n out1_p out1_n out2_p out2_n out3_p out3_n vcc
.save i(vsense1) i(vsense2) i(vsense3)
.save div1_master_p div1_master_n div1_slave_p div1_slave_n
.save div2_master_p div2_master_n div2_slave_p div2_slave_n
.save div3_master_p div3_master_n div3_slave_p div3_slave_n
.save xdiv1.xmaster.track xdiv1.xmaster.hold xdiv1.xmaster.tail_node
.save xdiv1.xslave.track xdiv1.xslave.hold xdiv1.xslave.tail_node
.save xdiv2.xmaster.track xdiv2.xmaster.hold xdiv2.xmaster.tail_node
.save xdiv2.xslave.track xdiv2.xslave.hold xdiv2.xslave.tail_node
.save xdiv3.xmaster.track xdiv3.xmaster.hold xdiv3.xmaster.tail_node
.save xdiv3.xslave.track xdiv3.xslave.hold xdiv3.xslave.tail_node

.control
set num_threads=1
run

* window of 64 clock periods after settling
meas tran window_start when v(clk_p)=v(clk_n) rise=9 td=1.5n
meas tran window_end when v(clk_p)=v(clk_n) rise=73 td=1.5n
let clock_period = (window_end - window_start)/64

* output periods in clock periods
meas tran first1 when v(out1_p)=v(out1_n) rise=1 td=$&window_start
meas tran last1 when v(out1_p)=v(out1_n) rise=31 td=$&window_start
meas tran first2 when v(out2_p)=v(out2_n) rise=1 td=$&window_start
meas tran last2 when v(out2_p)=v(out2_n) rise=15 td=$&window_start
meas tran first3 when v(out3_p)=v(out3_n) rise=1 td=$&window_start
meas tran last3 when v(out3_p)=v(out3_n) rise=7 td=$&window_start
let ratio1 = (last1 - first1)/30/clock_period
let ratio2 = (last2 - first2)/14/clock_period
let ratio3 = (last3 - first3)/6/clock_period

* single-ended swings
meas tran high1 max v(out1_p) from=$&window_start to=$&window_end
meas tran low1 min v(out1_p) from=$&window_start to=$&window_end
meas tran high2 max v(out2_p) from=$&window_start to=$&window_end
meas tran low2 min v(out2_p) from=$&window_start to=$&window_end
meas tran high3 max v(out3_p) from=$&window_start to=$&window_end
meas tran low3 min v(out3_p) from=$&window_start to=$&window_end
meas tran latch_high max v(div1_slave_p) from=$&window_start to=$&window_end
meas tran latch_low min v(div1_slave_p) from=$&window_start to=$&window_end
let swing1_mv = (high1 - low1)*1000
let swing2_mv = (high2 - low2)*1000
let swing3_mv = (high3 - low3)*1000
let latch_swing1_mv = (latch_high - latch_low)*1000
let common_mode1 = (high1 + low1)/2

* stage currents
meas tran current1 avg i(vsense1) from=$&window_start to=$&window_end
meas tran current2 avg i(vsense2) from=$&window_start to=$&window_end
meas tran current3 avg i(vsense3) from=$&window_start to=$&window_end
let current1_ma = current1*1000
let current2_ma = current2*1000
let current3_ma = current3*1000

* peak collector-emitter voltage by device class
let vce_clock = 0
let vce_track = 0
let vce_hold = 0
let vce_follower = 0
foreach stage 1 2 3
  foreach half xmaster xslave
    let clock_p = v(xdiv{$stage}.{$half}.track) - v(xdiv{$stage}.{$half}.tail_node)
    let clock_n = v(xdiv{$stage}.{$half}.hold) - v(xdiv{$stage}.{$half}.tail_node)
    meas tran peak_clock_p max clock_p from=0.2n
    meas tran peak_clock_n max clock_n from=0.2n
    let vce_clock = max(vce_clock, max(peak_clock_p, peak_clock_n))
    unlet peak_clock_p peak_clock_n
  end
  let collector_p = v(div{$stage}_master_p)
  let collector_n = v(div{$stage}_master_n)
  let track_p = collector_n - v(xdiv{$stage}.xmaster.track)
  let track_n = collector_p - v(xdiv{$stage}.xmaster.track)
  let hold_p = collector_n - v(xdiv{$stage}.xmaster.hold)
  let hold_n = collector_p - v(xdiv{$stage}.xmaster.hold)
  meas tran peak_track_p max track_p from=0.2n
  meas tran peak_track_n max track_n from=0.2n
  meas tran peak_hold_p max hold_p from=0.2n
  meas tran peak_hold_n max hold_n from=0.2n
  let collector_p = v(div{$stage}_slave_p)
  let collector_n = v(div{$stage}_slave_n)
  let track_p = collector_n - v(xdiv{$stage}.xslave.track)
  let track_n = collector_p - v(xdiv{$stage}.xslave.track)
  let hold_p = collector_n - v(xdiv{$stage}.xslave.hold)
  let hold_n = collector_p - v(xdiv{$stage}.xslave.hold)
  meas tran peak_track_slave_p max track_p from=0.2n
  meas tran peak_track_slave_n max track_n from=0.2n
  meas tran peak_hold_slave_p max hold_p from=0.2n
  meas tran peak_hold_slave_n max hold_n from=0.2n
  let vce_track = max(vce_track, max(max(peak_track_p, peak_track_n), max(peak_track_slave_p, peak_track_slave_n)))
  let vce_hold = max(vce_hold, max(max(peak_hold_p, peak_hold_n), max(peak_hold_slave_p, peak_hold_slave_n)))
  let follower_p = v(vcc) - v(out{$stage}_p)
  let follower_n = v(vcc) - v(out{$stage}_n)
  meas tran peak_follower_p max follower_p from=0.2n
  meas tran peak_follower_n max follower_n from=0.2n
  let vce_follower = max(vce_follower, max(peak_follower_p, peak_follower_n))
  unlet peak_track_p peak_track_n peak_hold_p peak_hold_n
  unlet peak_track_slave_p peak_track_slave_n peak_hold_slave_p peak_hold_slave_n
  unlet peak_follower_p peak_follower_n
end

echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
echo "ratio3 = $&ratio3"
echo "swing1_mv = $&swing1_mv"
echo "swing2_mv = $&swing2_mv"
echo "swing3_mv = $&swing3_mv"
echo "latch_swing1_mv = $&latch_swing1_mv"
echo "common_mode1 = $&common_mode1"
echo "current1_ma = $&current1_ma"
echo "current2_ma = $&current2_ma"
echo "current3_ma = $&current3_ma"
echo "vce_clock = $&vce_clock"
echo "vce_track = $&vce_track"
echo "vce_hold = $&vce_hold"
echo "vce_follower = $&vce_follower"
.endc

.end
