current through one xhigh_po resistor at 0.1 V and 10 V
.param rw=5.73
.param rl=8
vforce a 0 0.1
xr a 0 0 sky130_fd_pr__res_xhigh_po w={rw} l={rl}
.control
op
let low_ohms = 0.1/(-i(vforce))
print low_ohms
alter vforce dc=10
op
let high_ohms = 10/(-i(vforce))
print high_ohms
.endc
.end
