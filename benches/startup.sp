* startup: bias unit current after a fast ramp, a slow ramp and a release from the zero-current state
.include ../cells/bias.spice

.param vdd=3.3 vddl=1.2
.param tramp=1u rampfrom=0 hold=0 thold=1u

* supplies
vcc vcc 0 pwl(0 {rampfrom*vdd} {tramp} {vdd})
vddl vddl 0 pwl(0 {rampfrom*vddl} {tramp} {vddl})

xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias

* one block sink on vbn, its drain current read by vmeter
vmeter vcc sink_d 0
xsink sink_d vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u

* zero-current hold
* For the static-supply case the core is held with its PMOS gate at VCC and
* its NMOS gate at ground, then released with a 10 ns edge. The switches are
* open in both ramps.
vhold hold_ctl 0 pwl(0 {hold} {thold} {hold} {thold+10n} 0)
shold_p xbias.pgate vcc hold_ctl 0 swhold
shold_n xbias.core_n 0 hold_ctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e12

.options method=gear reltol=1e-4
.save i(vmeter) i(vcc) v(vcc) v(vbn) v(vqb) v(vlb) v(vcm_in) v(vcm_t) v(xbias.pgate)

.control
set num_threads=1

* fast ramp, read 4 us after the ramp
tran 2n 5u
meas tran i_fast find i(vmeter) at=5u
let fast_ua = 1e6*i_fast
echo "ibias_fast_ua = $&fast_ua"
set fast_value = $&fast_ua

* slow ramp
alterparam tramp=10m
reset
tran 10u 10.5m
meas tran i_slow find i(vmeter) at=10.5m
meas tran icc_slow find i(vcc) at=10.5m
meas tran vbn_slow find v(vbn) at=10.5m
meas tran vqb_slow find v(vqb) at=10.5m
meas tran vlb_slow find v(vlb) at=10.5m
meas tran vcm_in_slow find v(vcm_in) at=10.5m
meas tran vcm_t_slow find v(vcm_t) at=10.5m
let slow_ua = 1e6*i_slow
let supply_ua = -1e6*icc_slow - slow_ua
echo "ibias_slow_ua = $&slow_ua"
set slow_value = $&slow_ua
echo "vbn_v = $&vbn_slow"
echo "vqb_v = $&vqb_slow"
echo "vlb_v = $&vlb_slow"
echo "vcm_in_v = $&vcm_in_slow"
echo "vcm_t_v = $&vcm_t_slow"
echo "bias_vcc_ua = $&supply_ua"

* static supplies, core held at zero current for 1 us
alterparam tramp=1n
alterparam rampfrom=1
alterparam hold=1
reset
tran 2n 5u
meas tran i_held find i(vmeter) at=0.9u
meas tran i_dc find i(vmeter) at=5u
meas tran t_half when i(vmeter)=0.5*i_dc cross=1
let start_ns = 1e9*(t_half - 1u)
let held_ua = 1e6*i_held
let dc_ua = 1e6*i_dc
echo "ibias_held_ua = $&held_ua"
echo "ibias_dc_ua = $&dc_ua"
echo "dc_start_ns = $&start_ns"

* lowest of the three
let lowest = dc_ua
if $fast_value < lowest
  let lowest = $fast_value
end
if $slow_value < lowest
  let lowest = $slow_value
end
echo "ibias_ua = $&lowest"
.endc
.end
