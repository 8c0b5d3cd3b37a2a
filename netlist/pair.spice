* pair: cross-coupled nfet core
.subckt pair p n tail vss

* width sets the tank's fixed capacitance for the 5.8 nH coil (no pad): about 0.3 pF differential
* 1.0 mA each at gm/id 16 (ss_hot, 3 uA/um): gm 16 mS, 2.3 times the 4/Rp of code 31
* l minimum for the least capacitance per mS; 80 fingers of 4 um
xm1 p n tail vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.78
xm2 n p tail vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.78

.ends pair
