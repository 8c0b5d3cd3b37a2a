cover: carrier frequency at codes 31 and 0, tuning at mid-rail
.include netlist/coil.spice
.include netlist/vco.spice
.param code=0 vtune={vdd/2} ib_start=100u en_start=0 t_en=1n
.include benches/drive.spice
iimb xvco.n xvco.p pulse(0 100u {t_en} 1p 1p 9p 1)

.option klu

* code 0 runs to 120 ns, because the swing pumps its off plates above the
* mid bias with a time constant of about 35 ns; code 31 settles within 20 ns.
* maximum step T/100 and again halved over the first 30 ns: trapezoidal
* integration of a tank runs slow by about (wh)^2/12
.control
set wr_singlescale
save xvco.p xvco.n
alterparam code = 0
reset
tran 2p 120n 0 3.5p
let vd = v(xvco.p)-v(xvco.n)
wrdata cover_0.txt vd
reset
tran 1p 30n 0 1.75p
let vd = v(xvco.p)-v(xvco.n)
wrdata cover_0_half.txt vd

alterparam code = 31
reset
tran 2p 45n 0 3.5p
let vd = v(xvco.p)-v(xvco.n)
wrdata cover_31.txt vd
reset
tran 1p 30n 0 1.75p
let vd = v(xvco.p)-v(xvco.n)
wrdata cover_31_half.txt vd
.endc
.end
