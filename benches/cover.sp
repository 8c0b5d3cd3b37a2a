cover: oscillating carrier at codes 0, 1, 30 and 31 over the tuning range, band ends and sub-band overlap
.include netlist/coil.spice
.include netlist/vco.spice
.param code=0 vtune=0.2 ib_start=100u en_start=0 t_en=1n
.include benches/drive.spice
iimb xvco.n xvco.p pulse(0 100u {t_en} 1p 1p 9p 1)

.option klu

* codes 0 and 1 run to 150 ns, because the swing pumps their off plates above
* the mid bias with a time constant of 35 to 50 ns; 30 and 31 settle within
* 20 ns and run to 45 ns. maximum step T/100, and halved over the first 30 ns
* at codes 0 and 31: trapezoidal integration of a tank runs slow by about (wh)^2/12.
* the swing crosses the varactor's transition every cycle, so the overlap of the
* oscillating carrier can differ from the bank deck's small-signal one.
* the code-0 runs also give the device peaks with the plates pumped. the bank is
* always simulated from its extraction, whose top cell labels the plates of cell
* xcell4_0; signoff renames probes only on instances in the deck itself
.control
set wr_singlescale
save xvco.p xvco.n vdd xvco.tail c4 xvco.xbank.xcell4_0_plate_p xvco.xbank.xcell4_0_plate_n xvco.xvaractor.gate_p xvco.xvaractor.gate_n vtune
op
let half = v(vdd)/2
set tunings = ( 0.2 "$&half" 1.6 )
foreach k 0 1 30 31
  alterparam code = $k
  if $k < 2
    set stop = 150n
  else
    set stop = 45n
  end
  foreach index 1 2 3
    alterparam vtune = $tunings[$index]
    reset
    tran 2p $stop 0 3.5p
    let vd = v(xvco.p)-v(xvco.n)
    let file_index = $index - 1
    wrdata carrier_{$k}_{$&file_index}.txt vd
    if $k = 0
      wrdata devices_0_{$&file_index}.txt v(xvco.p) v(xvco.n) v(xvco.tail) v(c4) v(xvco.xbank.xcell4_0_plate_p) v(xvco.xbank.xcell4_0_plate_n) v(xvco.xvaractor.gate_p) v(xvco.xvaractor.gate_n) v(vtune)
    end
  end
end

alterparam vtune = $tunings[2]
foreach k 0 31
  alterparam code = $k
  reset
  tran 1p 30n 0 1.75p
  let vd = v(xvco.p)-v(xvco.n)
  wrdata carrier_{$k}_half.txt vd
end
.endc
.end
