tail_dc: tail and buffer leg currents against the tail node voltage
.include netlist/tail.spice
vdd vdd 0 {vdd}
ib vdd ibias 100u
ven en 0 {vdd}
vtail tail 0 0.6
vbufp bufp 0 0.8
vbufn bufn 0 0.8
xtail ibias en tail bufp bufn vdd 0 tail

.control
op
let itail = -i(vtail)*1e3
let ibuf = -i(vbufp)*1e3
echo "itail_ma = $&itail"
echo "ibuf_ma = $&ibuf"
dc vtail 0.2 1.2 0.01
let itail = -i(vtail)
meas dc tail_compliance_v when itail=1.9m rise=1
.endc
.end
