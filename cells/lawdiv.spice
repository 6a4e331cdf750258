* lawdiv: divide-by-16 prescaler top level
.subckt lawdiv vcc vddl gnd rf_p rf_n tclk_p tclk_n test_en div_out tclk_out iq_en i_p i_n q_p q_n selfheat=1

* The bias cell's VBN reference (gref) returns on its own line to the core's ground sense
* pin, beside the Miller tail. The netlists carry no wiring resistance, so it is gnd here.
xbias vcc vddl gnd vbn vqb vlb vcm_in vcm_t vbm gnd bias selfheat={selfheat}

* 24 GHz path, input buffer and Miller divider drawn as one cell
xcore vcc gnd rf_p rf_n mil_p mil_n vbn vcm_in vqb vlb core selfheat={selfheat}

* tester clock termination at vcm_t
xrtp tclk_p vcm_t gnd rppd w=4u l=0.5u         ; 50 ohm
xrtn tclk_n vcm_t gnd rppd w=4u l=0.5u
xctm vcm_t gnd cap_cmim w=20u l=20u             ; 0.6 pF holds the common mode at 200 MHz edges

xmux vcc vddl gnd mil_p mil_n tclk_p tclk_n test_en clk1_p clk1_n tb_p tb_n vbn vbm mcol_p mcol_n mux selfheat={selfheat}

* static chain, tails scaled down the chain
xdiv1 vcc gnd clk1_p clk1_n clk2_p clk2_n vbn div1_master_p div1_master_n div1_slave_p div1_slave_n div2 tail=23 follower=8 selfheat={selfheat}
xdiv2 vcc gnd clk2_p clk2_n clk3_p clk3_n vbn div2_master_p div2_master_n div2_slave_p div2_slave_n div2 tail=14 follower=5 selfheat={selfheat}
xdiv3 vcc gnd clk3_p clk3_n out_p out_n vbn div3_master_p div3_master_n div3_slave_p div3_slave_n div2 tail=9 follower=3 selfheat={selfheat}

* quadrature outputs from the first stage's master and slave
xiq vcc vddl gnd iq_en div1_master_p div1_master_n div1_slave_p div1_slave_n i_p i_n q_p q_n vbn iqbuf selfheat={selfheat}

* with iq_en, the first stage's clock duty held near 50 percent, which sets the I-to-Q phase
xdcc vcc vddl gnd iq_en clk1_p clk1_n mcol_p mcol_n vbn dcc selfheat={selfheat}

* CMOS outputs
xcdiv vcc vddl gnd out_p out_n div_out vbn c2mos selfheat={selfheat}
xctst vcc vddl gnd tb_p tb_n tclk_out vbn c2mos selfheat={selfheat}

* wire estimates
* The Miller outputs leave the core at its edge beside the mux, so only a short wire is left.
cwm1 mil_p gnd 5f
cwm2 mil_n gnd 5f
cwc1 clk1_p gnd 10f
cwc2 clk1_n gnd 10f
cwc3 clk2_p gnd 8f
cwc4 clk2_n gnd 8f
cwc5 clk3_p gnd 8f
cwc6 clk3_n gnd 8f
cwo1 out_p gnd 8f
cwo2 out_n gnd 8f
.ends lawdiv
