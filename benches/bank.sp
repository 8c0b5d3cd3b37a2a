bank: resonance of the loaded tank at 32 codes and three tuning voltages
.include netlist/coil.spice
.include netlist/vco.spice
.param code=0 vtune=0.2 ib_start=100u en_start=1 t_en=1n
.include benches/drive.spice

* the pair is biased, so the net conductance is negative and the impedance
* phase never crosses zero: resonance is read from the admittance's imaginary part
iac xvco.n xvco.p dc 0 ac 1

.control
set wr_singlescale
op
let half = v(vdd)/2
set tunings = ( 0.2 "$&half" 1.6 )
foreach index 1 2 3
  let file_index = $index - 1
  set file = bank_v{$&file_index}.txt
  unset appendwrite
  alterparam vtune = $tunings[$index]
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam code = $k
    reset
    ac lin 321 1.8e9 3.4e9
    let y = 1/(v(xvco.p)-v(xvco.n))
    wrdata $file y
    set appendwrite
  end
end
.endc
.end
