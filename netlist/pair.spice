* pair: cross-coupled nfet core
.subckt pair p n tail vss

* width held to about 0.17 pF differential, so the bank keeps its tuning ratio once the core's wiring is drawn
* 1.0 mA each at gm/id 14 (ss_hot, 6 uA/um): gm 14 mS, 2.4 times the 4/Rp of code 31
* l minimum for the least capacitance per mS; 40 fingers of 4 um
xm1 p n tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
xm2 n p tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18

.ends pair
