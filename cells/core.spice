* core: input buffer and Miller divider, drawn as one cell
.include inbuf.spice
.include miller.spice

.subckt core vcc gnd rf_p rf_n out_p out_n vbn vcm_in vqb vlb selfheat=1
xin vcc gnd rf_p rf_n buf_p buf_n vbn vcm_in inbuf selfheat={selfheat}
xmil vcc gnd buf_p buf_n out_p out_n vbn vqb vlb miller selfheat={selfheat}
.ends core
