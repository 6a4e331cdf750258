* dcc: duty corrector of the first stage's clock, on with iq_en
.subckt dcc vcc vddl gnd iq_en clk_p clk_n trim_p trim_n vbn selfheat=1

* The first stage's master and slave switch on the two edges of its clock, so I leads Q by
* the clock's duty times 180 degrees, 1.8 degrees a percent. The Miller and mux offsets put
* a differential mean of up to 16 mV on a 270 mV clock (48 to 52 percent duty). An integrator
* senses that mean where the latches take the clock and draws a trim current from the mux
* loads until only the corrector's own offset is left. Offsets inside the loop are corrected
* and the amplifier's own is not, so its input pair is large. The mean stands for the duty as
* far as the clock's two halves are alike, and the latches' own offsets lie beyond it: with it
* the seeds' duty stays within about 1 percent of 50, and the phase error left is the duty
* that the corrector's offset leaves beside the latches' and the buffers' own offsets.

* sense filters
* A 2 kOhm tap takes about 0.13 mA of the 12 GHz swing from the follower, and with the input
* pair's gate makes the filter. Its 0.4 ns pole stays well above the loop's crossing; with a
* 4 kOhm tap and the first sizes some seeds were still settling at 10 ns.
xrf_p clk_p sen_p gnd rppd w=0.5u l=3.4u    $ about 2 kOhm
xrf_n clk_n sen_n gnd rppd w=0.5u l=3.4u    $ same as xrf_p

* integrator
* A five-device amplifier whose output node is the integrating capacitance. Its offset is the
* corrector's. The input pair's area is set for 0.9 mV of threshold spread, but the clock's
* mean after correction spreads 2.4 mV rms over the seeds at tt and 3.9 mV at fast_hot, up to
* 7.5 mV (0.8 percent of duty); which devices give the rest was not separated.
xm_p dio sen_p ota_t gnd sg13_hv_nmos w=40u l=1.5u ng=8
+ ad=8p as=10p pd=43.2u ps=54u    $ 60 um2 for 0.9 mV of threshold spread, wide for transconductance
xm_n out sen_n ota_t gnd sg13_hv_nmos w=40u l=1.5u ng=8
+ ad=8p as=10p pd=43.2u ps=54u    $ same as xm_p
xl_d dio dio vcc vcc sg13_hv_pmos w=8u l=2u ng=2
+ ad=1.5p as=3p pd=8.6u ps=17.2u    $ 16 um2: its spread reaches the input at a fifth, and its pole stays fast
xl_o out dio vcc vcc sg13_hv_pmos w=8u l=2u ng=2
+ ad=1.5p as=3p pd=8.6u ps=17.2u    $ same as xl_d
xt_amp ota_t gate_s gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2
+ ad=2.5p as=5p pd=11u ps=22u    $ one unit

* trim pair
* The amplifier's output against its diode node steers the trim current between the two mux
* loads. Three units give +-42 mV at the loads at tt and +-35 mV at slow_cold, where the
* clock's mean spread over ten seeds with a sigma of about 10 mV. The pair's drains load the
* mux's 12 GHz nodes, so it is short and only as wide as the loop's speed needs.
xtr_p trim_p out trim_t gnd sg13_hv_nmos w=16u l=0.5u ng=4
+ ad=3p as=5p pd=17.2u ps=27u    $ wide for transconductance, the loop's speed
xtr_n trim_n dio trim_t gnd sg13_hv_nmos w=16u l=0.5u ng=4
+ ad=3p as=5p pd=17.2u ps=27u    $ same as xtr_p
xt_trim trim_t gate_s gnd gnd sg13_hv_nmos w=30u l=0.5u ng=6
+ ad=7.5p as=10p pd=33u ps=44u    $ three units

* enable
* The sinks' gates are small, so they switch on VBN directly, as the mux's do. With iq_en
* low no current flows; the taps and the trim pair's drains stay as load.
xinv_p iq_n iq_en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ minimum length, static control
xinv_n iq_n iq_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ minimum length, static control
xpass_n gate_s iq_en vbn gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ only charges two small gates
xpass_p gate_s iq_n vbn vddl sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ carries VBN, where the NMOS is weak
xoff gate_s iq_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ holds both sinks off

* wire estimates
* The trim pair sits beside the mux loads and the taps beside the first stage's clock inputs,
* so each reaches its 12 GHz node over a short wire: 4 fF, as the mux's own load wiring, and
* 2 fF.
cw_trim_p trim_p gnd 4f
cw_trim_n trim_n gnd 4f
cw_clk_p clk_p gnd 2f
cw_clk_n clk_n gnd 2f
cw_sen_p sen_p gnd 2f
cw_sen_n sen_n gnd 2f
cw_out out gnd 2f
cw_dio dio gnd 2f
cw_gate_s gate_s gnd 3f
.ends dcc
