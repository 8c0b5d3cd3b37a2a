* tail: cascoded nfet mirror from ibias, enable on the cascode gates, buffer legs
.subckt tail ibias en tail bufp bufn vdd vss

* reference branch, wide-swing: mirror drain held near an output's Vds
xm0 mref ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmc0 ibias vcas mref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* cascode bias: one unit of current into a quarter-width diode
xmb pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmp1 vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmcb vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds vcas while the cascode gates are charged at enable
xcdec vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* enable: cascode gates follow vcas or sit at vss; the mirror gate stays biased
xmi1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-threshold pass devices: at ss_cold a 1.0 V vcas leaves a standard pfet
* with 0.2 V of overdrive, and the gates took 40 ns to charge
xmtn casg en vcas vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmtp casg enb vcas vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xmoff casg enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail leg, 20 units: 2.0 mA keeps the code-0 swing near 1.4 V peak differential
xmt tmid ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.3 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
xmtc tail casg tmid vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18

* buffer legs, 15 units each: 1.5 mA
xmbp bmidp ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
xmbpc bufp casg bmidp vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
xmbn bmidn ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
xmbnc bufn casg bmidn vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28

.ends tail
