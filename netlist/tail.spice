* tail: cascoded nfet mirror from ibias, enable on the cascode gates, buffer legs
.subckt tail ibias en tail bufp bufn vdd vss

* reference branch, wide-swing: mirror drain held near an output's Vds
xm0 mref ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=1.16 pd=16.58 ps=8.29
xmc0 ibias vcas mref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias: one unit of current into a quarter-width diode
xmb pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=1.16 pd=16.58 ps=8.29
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
xmt tmid ibias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.3 nf=20 ad=46.4 as=23.2 pd=331.6 ps=165.8
* cascodes in 20 um fingers, which divide both the tail and the buffer widths
xmtc tail casg tmid vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9

* buffer legs, 15 units each: 1.5 mA
xmbp bmidp ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=15 ad=34.8 as=17.4 pd=248.7 ps=124.35
xmbpc bufp casg bmidp vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
xmbn bmidn ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=15 ad=34.8 as=17.4 pd=248.7 ps=124.35
xmbnc bufn casg bmidn vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32

.ends tail
