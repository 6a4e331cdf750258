* bias_spread: the current of a Miller-tail copy on VBN after power-up, for the mismatch spread of the unit current
.include ../cells/bias.spice

.param vdd=3.3 vddl=1.2

* supplies ramp as at power-up, so no operating point is needed
vcc vcc 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})

xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias

* Miller tail copy, its drain held where the tail sits in the chain
vtail tail_d 0 1.6
xtail tail_d vbn 0 0 sg13_hv_nmos w=200u l=0.5u ng=40 ad=35p as=35p pd=116u ps=116u

.options method=gear reltol=1e-4
.save i(vtail) v(vbn) i(xbias.vbn)

.control
set num_threads=1
tran 5n 5u
meas tran i_tail find i(vtail) at=5u
meas tran v_bn find v(vbn) at=5u
let tail_ua = -1e6*i_tail
let unit_ua = tail_ua / 20
let vbn_mv = 1e3*v_bn
echo "tail_ua = $&tail_ua"
echo "unit_ua = $&unit_ua"
echo "vbn_mv = $&vbn_mv"
.endc
.end
