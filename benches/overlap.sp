overlap: sub-band overlap of the oscillating carrier at both ends of the bank
.include netlist/coil.spice
.include netlist/vco.spice
.param code=0 vtune=0.2 ib_start=100u en_start=0 t_en=1n
.include benches/drive.spice
iimb xvco.n xvco.p pulse(0 100u {t_en} 1p 1p 9p 1)

* the swing crosses the varactor's transition every cycle, so the
* small-signal overlap of the bank deck can read high.
* codes 0 and 1 run to 120 ns while their off plates pump up, 30 and 31 to 45 ns.
* the code-0 runs also give the device peaks with the plates pumped, at every tuning
.option klu

.control
set wr_singlescale
save xvco.p xvco.n vdd xvco.tail c4 xvco.xbank.xcell4_0.plate_p xvco.xbank.xcell4_0.plate_n xvco.xvaractor.gate_p xvco.xvaractor.gate_n vtune
op
let half = v(vdd)/2
set tunings = ( 0.2 "$&half" 1.6 )
foreach k 0 1 30 31
  alterparam code = $k
  if $k < 2
    set stop = 120n
  else
    set stop = 45n
  end
  foreach index 1 2 3
    alterparam vtune = $tunings[$index]
    reset
    tran 2p $stop 0 3.5p
    let vd = v(xvco.p)-v(xvco.n)
    let file_index = $index - 1
    wrdata overlap_{$k}_{$&file_index}.txt vd
    if $k = 0
      wrdata devices_0_{$&file_index}.txt v(xvco.p) v(xvco.n) v(xvco.tail) v(c4) v(xvco.xbank.xcell4_0.plate_p) v(xvco.xbank.xcell4_0.plate_n) v(xvco.xvaractor.gate_p) v(xvco.xvaractor.gate_n) v(vtune)
    end
  end
end
.endc
.end
