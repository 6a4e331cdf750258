* two latches and a follower, for the self-heating device list
.include cells.spice
.param vdd=3.3
vcc vcc 0 {vdd}
xstage vcc 0 a b stage tail=23
xlone vcc a e 0 npn13G2 Nx=4
.control
set num_threads=1
xnot_a_device is a control line
.endc
.end
