osc: start-up, swing, supply current and peak device voltages from enable
.include netlist/coil.spice
.include netlist/vco.spice
.param code=0 vtune={vdd/2} ib_start=100u en_start=0 t_en=2n
.include benches/drive.spice

* 1 mV differential imbalance as a charge step at the enable edge, sized
* for the extracted tank's differential capacitance at tt (tank deck)
.param cdiff={code > 15 ? 0.89p : 0.54p}
iimb xvco.n xvco.p pulse(0 {1m*cdiff/10p} {t_en} 1p 1p 9p 1)

.option klu

* the run at tenfold tighter tolerances stops at 20 ns, well after t90, and the
* post script compares both runs' t90 over those first 20 ns only

* the bank is always simulated from its extraction, whose top cell labels
* the plates of cell xcell4_0; signoff renames probes only on instances in the deck itself

.control
set num_threads=1
set wr_singlescale
save xvco.p xvco.n outp outn xvco.tail vdd#branch c4 xvco.xbank.xcell4_0_plate_p xvco.xbank.xcell4_0_plate_n xvco.xvaractor.gate_p xvco.xvaractor.gate_n vtune
foreach k 0 31
  alterparam code = $k
  reset
  tran 2p 45n 0 3.5p
  let vd = v(xvco.p)-v(xvco.n)
  let vo = v(outp)-v(outn)
  let isup = -i(vdd)
  wrdata osc_{$k}.txt vd vo isup v(xvco.p) v(xvco.n) v(xvco.tail)
  wrdata devices_{$k}_mid.txt v(c4) v(xvco.xbank.xcell4_0_plate_p) v(xvco.xbank.xcell4_0_plate_n) v(xvco.xvaractor.gate_p) v(xvco.xvaractor.gate_n) v(vtune)
  reset
  option reltol=1e-4 vntol=1e-7
  tran 2p 20n 0 3.5p
  let vd = v(xvco.p)-v(xvco.n)
  wrdata osc_{$k}_tight.txt vd
  option reltol=1e-3 vntol=1e-6
end
.endc
.end
