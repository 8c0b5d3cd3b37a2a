tank: core margin gm*Rp/2 at codes 0, 16 and 31
.include netlist/coil.spice
.include netlist/vco.spice
.param code=0 vtune={vdd/2} ib_start=100u en_start=1 t_en=1n
.include benches/drive.spice

* differential test current into the tank
iac xvco.n xvco.p dc 0 ac 1

* a second pair on the same bias gives the pair's own admittance
xpair q r qtail 0 pair
xtail2 ibias2 vdd qtail vdd vdd vdd 0 tail
ib2 vdd ibias2 100u
vq q 0 dc {vdd} ac 0.5
vr r 0 dc {vdd} ac 0.5 180

.control
set num_threads=1
set wr_singlescale
foreach k 0 16 31
  alterparam code = $k
  reset
  ac lin 401 1.6e9 3.6e9
  let ytank = 1/(v(xvco.p)-v(xvco.n))
  let ypair = (i(vr)-i(vq))/2
  wrdata tank_{$k}.txt ytank ypair
end
.endc
.end
