* ECL master-slave divide-by-2
.subckt div2 vcc gnd clk_p clk_n out_p out_n vbn master_p master_n slave_p slave_n tail=23 follower=8 selfheat=1

.param sinkw={follower*10u}
.param sinkng={2*follower}

* master and slave
* The slave output returns crossed to the master data input, which closes the
* inverting loop that divides by two.
xmaster vcc gnd clk_p clk_n slave_n slave_p master_p master_n vbn latch tail={tail} selfheat={selfheat}
xslave vcc gnd clk_n clk_p master_p master_n slave_p slave_n vbn latch tail={tail} selfheat={selfheat}

* output followers
xfollow_p vcc slave_p out_p gnd npn13G2 Nx=1 selft={selfheat} $ follower current stays under 2 mA
xfollow_n vcc slave_n out_n gnd npn13G2 Nx=1 selft={selfheat} $ same as xfollow_p
xsink_p out_p vbn gnd gnd sg13_hv_nmos w={sinkw} l=0.5u ng={sinkng}
+ ad={follower*2.5p} as={(follower+1)*2.5p} pd={follower*1u} ps={follower*1u+11u} $ follower times the unit reference
xsink_n out_n vbn gnd gnd sg13_hv_nmos w={sinkw} l=0.5u ng={sinkng}
+ ad={follower*2.5p} as={(follower+1)*2.5p} pd={follower*1u} ps={follower*1u+11u} $ same as xsink_p

* wire estimates
cwire_master_p master_p gnd 4f $ wire estimate
cwire_master_n master_n gnd 4f $ wire estimate
cwire_slave_p slave_p gnd 5f $ wire estimate
cwire_slave_n slave_n gnd 5f $ wire estimate

.ends div2
