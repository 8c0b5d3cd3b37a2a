overlap: sub-band overlap of the oscillating carrier at both ends of the bank
.include netlist/coil.spice
.include netlist/vco.spice
.param code=0 vtune=0.2 ib_start=100u en_start=0 t_en=1n
.include benches/drive.spice
iimb xvco.n xvco.p pulse(0 100u {t_en} 1p 1p 9p 1)

* the swing crosses the varactor's transition every cycle, so the
* small-signal overlap of the bank deck can read high
.control
set wr_singlescale
save xvco.p xvco.n vdd
op
let half = v(vdd)/2
set tunings = ( 0.2 "$&half" 1.6 )
foreach k 0 1 30 31
  alterparam code = $k
  foreach index 1 2 3
    alterparam vtune = $tunings[$index]
    reset
    tran 2p 30n 0 3.5p
    let vd = v(xvco.p)-v(xvco.n)
    let file_index = $index - 1
    wrdata overlap_{$k}_{$&file_index}.txt vd
  end
end
.endc
.end
