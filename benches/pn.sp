pn: phase-noise estimate at code 16 and mid-rail tuning, from .noise and the loaded tank
.include netlist/coil.spice
.include netlist/vco.spice
.param code=16 vtune={vdd/2} ib_start=100u en_start=1 t_en=1n
.include benches/drive.spice

* differential test current into the tank
iac xvco.n xvco.p dc 0 ac 1

* a second pair on the same bias gives the pair's own admittance, so Rp and
* Q are those of the tank without the pair
xpair q r qtail 0 pair
xtail2 ibias2 vdd qtail vdd vdd vdd 0 tail
ib2 vdd ibias2 100u
vq q 0 dc {vdd} ac 0.5
vr r 0 dc {vdd} ac 0.5 180

* about 0.1 V differential kick, so the amplitude settles within the short transient
ikick xvco.n xvco.p pulse(0 7m 0.5n 1p 1p 9p 1)

* noiseless probe of the well-to-gate voltage averaged over both varactor
* gates, which the capacitance follows; it loads nothing
btune tune_probe 0 v = v(vtune) - (v(xvco.xvaractor.gate_p) + v(xvco.xvaractor.gate_n))/2

* .noise linearises the core at its balanced operating point, so the pair's
* noise is taken at its full small-signal gm, cyclostationary noise (the
* pair's switching, the tail's noise at twice the carrier) is left out, and
* so is the up-conversion of flicker noise. KLU is not set because it breaks
* .noise.

.control
set num_threads=1
set wr_singlescale
set filetype=ascii

* operating point, with the tail current read on the second pair
op
set supply = "$&v(vdd)"
let tail = -(i(vq) + i(vr))
echo "tail_a $&tail" > pn_dc.txt

* loaded tank at mid-rail
ac lin 161 2.0e9 2.8e9
let ytank = 1/(v(xvco.p)-v(xvco.n))
let ypair = (i(vr)-i(vq))/2
wrdata pn_tank.txt ytank ypair

* tuning gain from 20 mV either side of mid-rail
let level = $supply/2 - 0.02
alter vvt dc = $&level
op
echo "well_low_v $&v(vtune)" >> pn_dc.txt
ac lin 161 2.0e9 2.8e9
let ytank = 1/(v(xvco.p)-v(xvco.n))
wrdata pn_tank_low.txt ytank

let level = $supply/2 + 0.02
alter vvt dc = $&level
op
echo "well_high_v $&v(vtune)" >> pn_dc.txt
ac lin 161 2.0e9 2.8e9
let ytank = 1/(v(xvco.p)-v(xvco.n))
wrdata pn_tank_high.txt ytank

let level = $supply/2
alter vvt dc = $&level

* noise at the tank across the band, with every device's share
noise v(xvco.p, xvco.n) iac lin 17 2.0e9 2.8e9 1
setplot previous
write pn_tank_noise.raw

* baseband noise of the varactor's gate-to-well voltage
noise v(tune_probe) iac dec 10 1e4 1e7 1
setplot previous
write pn_tune_noise.raw

* the bank's bias node, to show its poly resistor in .noise
noise v(xvco.xbank.vbias) iac dec 1 1e5 1e6 1
setplot previous
write pn_bias_noise.raw

* tank amplitude (about 7 s of the run at tt)
save xvco.p xvco.n
tran 4p 7n 0 8p
let vd = v(xvco.p)-v(xvco.n)
wrdata pn_tran.txt vd
.endc
.end
