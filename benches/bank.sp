bank: resonance of the loaded tank at 32 codes and three tuning voltages
.include netlist/coil.spice
.include netlist/vco.spice
.param code=0 vtune=0.2 ib_start=100u en_start=1 t_en=1n
.include benches/drive.spice

* the pair is biased, so the net conductance is negative and the impedance
* phase never crosses zero: resonance is read from the admittance's imaginary part
iac xvco.n xvco.p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
* the code and tuning sources are altered in place: each ac finds its own
* operating point from the last one, which is quicker than a reset of the
* extracted core for every code. f*Im(Y) is linear in f^2 near resonance,
* so an 80 MHz grid places the zero within 0.02 MHz of a 20 MHz grid's
* (every code and tuning of the extracted core, at the four corners)
op
set supply = "$&v(vdd)"
let half = v(vdd)/2
set tunings = ( 0.2 "$&half" 1.6 )
foreach index 1 2 3
  let file_index = $index - 1
  set file = bank_v{$&file_index}.txt
  unset appendwrite
  alter vvt dc = $tunings[$index]
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let k = 0
    while k < 5
      let bit = floor($code/2^k) - 2*floor($code/2^(k+1))
      let level = bit*$supply
      alter vc$&k dc = $&level
      let k = k + 1
    end
    ac lin 21 1.8e9 3.4e9
    let y = 1/(v(xvco.p)-v(xvco.n))
    wrdata $file y
    set appendwrite
  end
end
.endc
.end
