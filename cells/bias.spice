* bias: PTAT unit current, VBN and the level references
.subckt bias vcc vddl gnd vbn vqb vlb vcm_in vcm_t selfheat=1

* PTAT core
* Both HBTs are diode-connected, so neither sees more than one Vbe. The NMOS
* pair copies the base of xq1 onto the top of the resistor, which then carries
* Vt ln(8) at 50 uA a branch.
xmp1 core_n pgate vcc vcc sg13_hv_pmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u
xmp2 pgate pgate vcc vcc sg13_hv_pmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u
xmn1 core_n core_n base1 gnd sg13_hv_nmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u
xmn2 pgate core_n rtop gnd sg13_hv_nmos w=10u l=2u ng=2 ad=3p as=3p pd=11.2u ps=11.2u
xq1 base1 base1 gnd gnd npn13G2 Nx=1 selft={selfheat}
xrptat rtop base8 gnd rppd w=1u l=4.04u

* eight separate unit devices average their area spread
xq8a base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}
xq8b base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}
xq8c base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}
xq8d base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}
xq8e base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}
xq8f base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}
xq8g base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}
xq8h base8 base8 gnd gnd npn13G2 Nx=1 selft={selfheat}

* VBN reference diode
xmpbn vbn pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=4 ad=6p as=6p pd=22.4u ps=22.4u
xmnbn vbn vbn gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u
* Each mode switch charges a 130 um sink gate in the mux from VBN. With 1 pF
* here VBN sagged 18 mV over about 5 ns, and at slow_cold the Miller loop died
* when test mode was left. Four 41 um squares (about 10 pF) hold the sag to
* 8 mV.
xcbn1 vbn gnd cap_cmim w=41u l=41u
xcbn2 vbn gnd cap_cmim w=41u l=41u
xcbn3 vbn gnd cap_cmim w=41u l=41u
xcbn4 vbn gnd cap_cmim w=41u l=41u

* level references
* One string gives vcm_t, vqb and, one diode lower, vlb. vcm_in has its own
* branch because the input termination must not pull the other taps.
xrt vcc vcm_t gnd rppd w=1u l=4.63u
xrq vcm_t vqb gnd rppd w=1u l=1.36u
xrl vqb lb_top gnd rppd w=1u l=3.0u
xqlb lb_top lb_top vlb gnd npn13G2 Nx=1 selft={selfheat}
xmslb vlb vbn gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u
xri vcc vcm_in gnd rppd w=1u l=13.4u
xmsin vcm_in vbn gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u

* start-up
* With the core off, VBN is low and the weak pull-up turns xmstart on, which
* draws a few uA out of the PMOS gate. Once VBN rises, xmsense takes the
* sense node down and the branch is left with the pull-up current only.
xmpull sense gnd vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
xmsense sense vbn gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 ad=3p as=3p pd=11.2u ps=11.2u
xmstart pgate sense gnd gnd sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u

* wire estimates
cwpg pgate gnd 5f
cwcn core_n gnd 4f
cwb1 base1 gnd 3f
cwrt rtop gnd 3f
cwb8 base8 gnd 6f
cwse sense gnd 2f
cwlt lb_top gnd 3f
.ends bias
