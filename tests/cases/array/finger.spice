* one finger of the array's unit at the array bench's full-scale bias, source on ground
X1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
Vg g 0 1.063
Vd d 0 0.36
.control
op
set numdgt=10
let finger_ua = -i(vd) * 1e6
print finger_ua
.endc
.end
