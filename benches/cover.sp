cover: oscillating carrier at codes 0, 1, 30 and 31 over the tuning range, band ends and sub-band overlap
.include netlist/coil.spice
.include netlist/vco.spice
.param code=0 vtune=0.2 ib_start=100u en_start=0 t_en=1n
.include benches/drive.spice
iimb xvco.n xvco.p pulse(0 100u {t_en} 1p 1p 9p 1)

.option klu

* the band ends are read at a maximum step of T/100 of the highest carrier
* (3.5 ps): trapezoidal integration of a tank runs slow by about (wh)^2/12,
* 0.03% there, and the same runs with the step halved over the first 20 ns
* give row cover_step. the overlap and reach runs compare carriers of one
* step size with each other, so they run at T/50 (7 ps), where the slowing
* is 0.13% and alike at neighbouring codes to within 1% of itself.
* code 0 runs to 120 ns, because the swing pumps its off plates above the mid
* bias, within about 110 ns to 2 mV at tt with the pull-ups at l = 2 um and
* slower at ss_hot, where 100 ns read 0.010% of drift; code
* 31 settles within 20 ns and runs to 45 ns. the swing crosses the varactor's transition every
* cycle, so the overlap of the oscillating carrier can differ from the bank
* deck's small-signal one.
* the code-0 runs also give the device peaks with the plates pumped. the bank is
* always simulated from its extraction, whose top cell labels the plates of cell
* xcell4_0; signoff renames probes only on instances in the deck itself
.control
set num_threads=1
set wr_singlescale
save xvco.p xvco.n vdd xvco.tail c4 xvco.xbank.xcell4_0_plate_p xvco.xbank.xcell4_0_plate_n xvco.xvaractor.gate_p xvco.xvaractor.gate_n vtune
op
let half = v(vdd)/2
set tunings = ( 0.2 "$&half" 1.6 )

* band ends at mid-rail, T/100
alterparam vtune = $tunings[2]
foreach k 0 31
  alterparam code = $k
  if $k < 2
    set stop = 120n
  else
    set stop = 45n
  end
  reset
  tran 2p $stop 0 3.5p
  let vd = v(xvco.p)-v(xvco.n)
  wrdata carrier_end_{$k}.txt vd
  if $k = 0
    wrdata devices_end.txt v(xvco.p) v(xvco.n) v(xvco.tail) v(c4) v(xvco.xbank.xcell4_0_plate_p) v(xvco.xbank.xcell4_0_plate_n) v(xvco.xvaractor.gate_p) v(xvco.xvaractor.gate_n) v(vtune)
  end
end

* the same band ends with the step halved over the first 20 ns
foreach k 0 31
  alterparam code = $k
  reset
  tran 1p 20n 0 1.75p
  let vd = v(xvco.p)-v(xvco.n)
  wrdata carrier_{$k}_half.txt vd
end

* overlap and reach at three tunings, T/50: one run reads code 0 to 120 ns
* and then code 1 for 60 ns, another code 30 to 45 ns and then code 31 for
* 30 ns, with bit 0 turned on at the code change. a fresh 150 ns run of code 1
* ends with its carrier still rising as its plates pump; after the step from
* code 0 it falls slowly at tt (0.019% above the fresh run's end value) and is
* flat at ss_hot, where the fresh run read 0.05% low
alterparam bit0_step = 1
foreach k 0 30
  alterparam code = $k
  if $k < 2
    alterparam t_code = 120n
    set stop = 180n
  else
    alterparam t_code = 45n
    set stop = 75n
  end
  foreach index 1 2 3
    alterparam vtune = $tunings[$index]
    reset
    tran 4p $stop 0 7p
    let vd = v(xvco.p)-v(xvco.n)
    let file_index = $index - 1
    wrdata carrier_pair_{$k}_{$&file_index}.txt vd
    if $k = 0
      wrdata devices_0_{$&file_index}.txt v(xvco.p) v(xvco.n) v(xvco.tail) v(c4) v(xvco.xbank.xcell4_0_plate_p) v(xvco.xbank.xcell4_0_plate_n) v(xvco.xvaractor.gate_p) v(xvco.xvaractor.gate_n) v(vtune)
    end
  end
end
.endc
.end
