* miller: regenerative divide-by-2, Gilbert cell with its output fed back crossed through followers
.subckt miller vcc gnd rf_p rf_n out_p out_n vbn vqb vlb selfheat=1

* input coupling, lower-pair bases held at vlb
xcip rf_p lb_p cap_cmim w=11.5u l=11.5u       ; 200 fF, 0.4 GHz corner with 2 kohm
xcin rf_n lb_n cap_cmim w=11.5u l=11.5u
xrbp vlb lb_p gnd rppd w=1u l=7.5u            ; 2 kohm
xrbn vlb lb_n gnd rppd w=1u l=7.5u

* lower pair, two separate fingers a side
* The pair has no emitter degeneration, so that the input buffer's drive switches it fully
* with slow HBTs at 125 C. Its offset still leaves the loop quiet with the input removed.
xq1a em_n lb_p tail gnd npn13G2 Nx=1 selft={selfheat}          ; 0.5 mA a finger balanced
xq1b em_n lb_p tail gnd npn13G2 Nx=1 selft={selfheat}
xq2a em_p lb_n tail gnd npn13G2 Nx=1 selft={selfheat}
xq2b em_p lb_n tail gnd npn13G2 Nx=1 selft={selfheat}
xmt tail vbn gnd gnd sg13_hv_nmos w=200u l=0.5u ng=40 ad=35p as=35p pd=116u ps=116u   ; 20 I_u = 2 mA

* switching quad, two fingers a position
xq3a out_n lo_p em_n gnd npn13G2 Nx=1 selft={selfheat}         ; 1 mA a finger when switched
xq3b out_n lo_p em_n gnd npn13G2 Nx=1 selft={selfheat}
xq4a out_p lo_n em_n gnd npn13G2 Nx=1 selft={selfheat}
xq4b out_p lo_n em_n gnd npn13G2 Nx=1 selft={selfheat}
xq5a out_n lo_n em_p gnd npn13G2 Nx=1 selft={selfheat}
xq5b out_n lo_n em_p gnd npn13G2 Nx=1 selft={selfheat}
xq6a out_p lo_p em_p gnd npn13G2 Nx=1 selft={selfheat}
xq6b out_p lo_p em_p gnd npn13G2 Nx=1 selft={selfheat}
xrlp vcc out_p gnd rppd w=6u l=5.56u          ; 250 ohm, 0.5 V swing at 27 C for loop gain
xrln vcc out_n gnd rppd w=6u l=5.56u

* first followers, two separate fingers a side
* Each finger's 200 ohm collector resistor takes 0.1 to 0.15 V off its Vce, which is the swing
* plus a Vbe. Two half-current fingers instead of one cut the Vbe dip on falling edges and the
* heat in each device.
xqfp fc_p out_p fb_p gnd npn13G2 Nx=1 selft={selfheat}          ; 0.5 mA a finger
xqfp2 fc_p2 out_p fb_p gnd npn13G2 Nx=1 selft={selfheat}
xqfn fc_n out_n fb_n gnd npn13G2 Nx=1 selft={selfheat}
xqfn2 fc_n2 out_n fb_n gnd npn13G2 Nx=1 selft={selfheat}
xrfp vcc fc_p gnd rppd w=2u l=1.25u          ; 200 ohm
xrfp2 vcc fc_p2 gnd rppd w=2u l=1.25u
xrfn vcc fc_n gnd rppd w=2u l=1.25u
xrfn2 vcc fc_n2 gnd rppd w=2u l=1.25u
xmfp fb_p vbn gnd gnd sg13_hv_nmos w=100u l=0.5u ng=20 ad=18p as=18p pd=60u ps=60u   ; 10 I_u
xmfn fb_n vbn gnd gnd sg13_hv_nmos w=100u l=0.5u ng=20 ad=18p as=18p pd=60u ps=60u

* loop delay
* The loop needs about 10 ps more lag at fin/2 than the quad and one follower give, or
* the fin + fin/2 product cancels the divided wave and the loop never starts above 12 GHz.
* The 200 ohm keeps the lag linear: with 60 ohm the first followers slewed into the capacitor,
* and their lag then spread far between corners. The drawn wiring of the dl nodes (about
* 15 fF with the second followers' bases) is the section's capacitor, because any lag
* capacitor on top of it cut the slow_cold range below 26 GHz.
xrdp fb_p dl_p gnd rppd w=2u l=1.25u          ; 200 ohm
xrdn fb_n dl_n gnd rppd w=2u l=1.25u

* second followers
* Their collectors sit a diode below VCC, since from VCC they would see two Vbe plus the swing.
xqgp dcol dl_p fd_p gnd npn13G2 Nx=1 selft={selfheat}          ; 0.5 mA a finger
xqgp2 dcol dl_p fd_p gnd npn13G2 Nx=1 selft={selfheat}
xqgn dcol dl_n fd_n gnd npn13G2 Nx=1 selft={selfheat}
xqgn2 dcol dl_n fd_n gnd npn13G2 Nx=1 selft={selfheat}
xqda vcc vcc dtop gnd npn13G2 Nx=1 selft={selfheat}            ; two separate diodes, 1 mA each
xqdb vcc vcc dtop gnd npn13G2 Nx=1 selft={selfheat}
xrdc dtop dcol gnd rppd w=4u l=0.5u          ; 50 ohm, 0.1 V more off their Vce
xcdc dcol gnd cap_cmim w=20u l=20u            ; 0.6 pF, AC ground for the collectors
xmgp fd_p vbn gnd gnd sg13_hv_nmos w=100u l=0.5u ng=20 ad=18p as=18p pd=60u ps=60u   ; 10 I_u
xmgn fd_n vbn gnd gnd sg13_hv_nmos w=100u l=0.5u ng=20 ad=18p as=18p pd=60u ps=60u

* crossed feedback into the quad, bases held at vqb
* The MIM's top plate faces the quad bases, so the bottom plate's own capacitance to the
* substrate sits on the follower's output, not on the 5 kohm base node.
xcfp lo_p fd_n cap_cmim w=14u l=14u           ; 300 fF against about 55 fF of quad input
xcfn lo_n fd_p cap_cmim w=14u l=14u
xrqp vqb lo_p gnd rppd w=1u l=19.2u           ; 5 kohm
xrqn vqb lo_n gnd rppd w=1u l=19.2u
.ends miller
