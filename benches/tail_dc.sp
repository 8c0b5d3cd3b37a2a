tail_dc: tail and buffer leg currents against the tail node voltage
.include netlist/tail.spice
vdd vdd 0 {vdd}
ib vdd ibias 100u
ven en_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 20n 0 20.2n {vdd})
ren en_src en 500
vtail tail 0 0.6
vbufp bufp 0 0.8
vbufn bufn 0 0.8
xtail ibias en tail bufp bufn vdd 0 tail

.control
set num_threads=1
op
let itail = -i(vtail)*1e3
let ibuf = -i(vbufp)*1e3
echo "itail_ma = $&itail"
echo "ibuf_ma = $&ibuf"
dc vtail 0.2 1.2 0.01
let itail = -i(vtail)
meas dc tail_compliance_v when itail=1.9m rise=1

* enable edge at 20 ns: tail current back to 90%
tran 10p 40n
let itail = -i(vtail)
meas tran i_final avg itail from=35n to=40n
let i90 = 0.9*i_final
meas tran t_on when itail=i90 rise=1 from=20n
let tail_on_ns = (t_on - 20n)*1e9
echo "tail_on_ns = $&tail_on_ns"
.endc
.end
