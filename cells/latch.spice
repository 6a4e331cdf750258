* ECL D latch with rppd loads
.subckt latch vcc gnd clk_p clk_n d_p d_n q_p q_n vbn tail=23 selfheat=1

.param fingers={ceil(tail/20)}
.param sinkw={tail*10u}
.param sinkng={2*tail}
.param loadw={tail*0.2u}

* clock pair, lower level
xclock_p track clk_p tail_node gnd npn13G2 Nx={fingers} selft={selfheat} $ whole tail, at most 2 mA per finger
xclock_n hold clk_n tail_node gnd npn13G2 Nx={fingers} selft={selfheat} $ same as xclock_p

* tracking pair
xtrack_p q_n d_p track gnd npn13G2 Nx={fingers} selft={selfheat} $ carries the whole tail when transparent
xtrack_n q_p d_n track gnd npn13G2 Nx={fingers} selft={selfheat} $ same as xtrack_p

* hold pair
xhold_p q_n q_p hold gnd npn13G2 Nx={fingers} selft={selfheat} $ carries the whole tail when holding
xhold_n q_p q_n hold gnd npn13G2 Nx={fingers} selft={selfheat} $ same as xhold_p

* loads
* The sink drain sits about 0.5 V above the reference drain, so the tail runs
* near 1.1 times its ratio. The load is shortened to keep the swing at 0.3 V.
xload_p vcc q_p gnd rppd w={loadw} l=1.85u $ 0.3 V swing at 27 C, width scales with the tail
xload_n vcc q_n gnd rppd w={loadw} l=1.85u $ same as xload_p

* tail
xsink tail_node vbn gnd gnd sg13_hv_nmos w={sinkw} l=0.5u ng={sinkng}
+ ad={tail*2.5p} as={(tail+1)*2.5p} pd={tail*1u} ps={tail*1u+11u} $ tail times the unit reference

* wire estimates
cwire_q_p q_p gnd 3f $ wire estimate
cwire_q_n q_n gnd 3f $ wire estimate
cwire_track track gnd 1f $ wire estimate
cwire_hold hold gnd 1f $ wire estimate
cwire_tail tail_node gnd 2f $ wire estimate

.ends latch
