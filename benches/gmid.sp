gmid: nfet_01v8 gm/id against current density, the pair's and buffer's sizing curve
vdd vdd 0 {vdd}
vd d 0 0.8
vg g 0 0.6
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set wr_singlescale
dc vg 0.3 1.2 0.005
let id = -i(vd)
wrdata gmid.txt id
.endc
.end
