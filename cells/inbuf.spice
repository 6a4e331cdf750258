* inbuf: input buffer, npn13G2 pair with emitter followers and 100 ohm termination
.subckt inbuf vcc gnd in_p in_n out_p out_n vbn vcm_in selfheat=1

* termination, 2 x 50 ohm to vcm_in
xrtp in_p vcm_in gnd rppd w=8u l=1.27u       ; 50 ohm, 8 um wide for the 5.6 mA peak at 2 dBm
xrtn in_n vcm_in gnd rppd w=8u l=1.27u
xccm vcm_in gnd cap_cmim w=20u l=20u          ; 0.6 pF holds the common mode at 24 GHz

* input pair, two separate fingers a side
xq1a col_n in_p tail gnd npn13G2 Nx=1 selft={selfheat}          ; 1.5 mA a finger, 3 mA tail
xq1b col_n in_p tail gnd npn13G2 Nx=1 selft={selfheat}
xq2a col_p in_n tail gnd npn13G2 Nx=1 selft={selfheat}
xq2b col_p in_n tail gnd npn13G2 Nx=1 selft={selfheat}
xrlp vcc col_p gnd rppd w=6u l=3.2u          ; 150 ohm, 0.45 V swing at 27 C to switch the Miller's lower pair at 125 C
xrln vcc col_n gnd rppd w=6u l=3.2u
xmt tail vbn gnd gnd sg13_hv_nmos w=300u l=0.5u ng=60 ad=36p as=36p pd=330u ps=330u   ; 30 I_u = 3 mA

* emitter followers to level B, two separate fingers a side to halve the heat in each
xqfp vcc col_p out_p gnd npn13G2 Nx=1 selft={selfheat}         ; 0.75 mA a finger
xqfp2 vcc col_p out_p gnd npn13G2 Nx=1 selft={selfheat}
xqfn vcc col_n out_n gnd npn13G2 Nx=1 selft={selfheat}
xqfn2 vcc col_n out_n gnd npn13G2 Nx=1 selft={selfheat}
xmfp out_p vbn gnd gnd sg13_hv_nmos w=150u l=0.5u ng=30 ad=18p as=18p pd=165u ps=165u   ; 15 I_u
xmfn out_n vbn gnd gnd sg13_hv_nmos w=150u l=0.5u ng=30 ad=18p as=18p pd=165u ps=165u
.ends inbuf
