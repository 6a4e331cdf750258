* cells for the self-heating device list
.subckt latch vcc gnd d q tail=9
.param fingers={ceil(tail/20)}
xpair_p q d t gnd npn13G2 Nx={fingers}
xpair_n vcc d t gnd npn13G2 Nx={fingers}
.ends latch
.subckt stage vcc gnd d q tail=9
xmaster vcc gnd d m latch tail={tail}
xslave vcc gnd m q latch
xfollow vcc q out gnd npn13G2 Nx=1 selft=0
.ends stage
