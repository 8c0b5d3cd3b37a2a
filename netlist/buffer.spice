* buffer: nfet source followers into the divider load; current legs sit in the tail
.subckt buffer p n outp outn vdd vss

* 1.5 mA at gm/id 5.3 (ss_hot, 62 uA/um): 8 mS against the 1.6 mS of 100 fF at 2.5 GHz
* 24 um keeps the gate load on the tank near 20 fF a side
xmp vdd p outp vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmn vdd n outn vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

.ends buffer
