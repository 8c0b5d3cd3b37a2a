cover: carrier frequency at codes 31 and 0, tuning at mid-rail
.include netlist/coil.spice
.include netlist/vco.spice
.param code=0 vtune={vdd/2} ib_start=100u en_start=0 t_en=1n
.include benches/drive.spice
iimb xvco.n xvco.p pulse(0 100u {t_en} 1p 1p 9p 1)

* maximum step T/100 and again halved: trapezoidal integration of a tank
* runs slow by about (wh)^2/12, so the halved run bounds that error
.control
set wr_singlescale
save xvco.p xvco.n
foreach k 0 31
  alterparam code = $k
  reset
  tran 2p 45n 0 3.5p
  let vd = v(xvco.p)-v(xvco.n)
  wrdata cover_{$k}.txt vd
  reset
  tran 1p 45n 0 1.75p
  let vd = v(xvco.p)-v(xvco.n)
  wrdata cover_{$k}_half.txt vd
end
.endc
.end
