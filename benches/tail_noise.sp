tail_noise: output current noise of the tail leg into 0.6 V
.include netlist/tail.spice
vdd vdd 0 {vdd}
ib vdd ibias 100u
rib vdd ibias 1meg
ven en_src 0 {vdd}
ren en_src en 500
vbufp bufp 0 0.8
vbufn bufn 0 0.8
xtail ibias en tail bufp bufn vdd 0 tail

* the output current noise, what the shunt MIMs leave of the leg's, is read
* across a noiseless 1 ohm in series with the 0.6 V source, small enough to
* leave the tail node within 2 mV of it
vtail tail_src 0 dc 0.6 ac 1
rsense tail_src tail 1 noisy=0

.control
set num_threads=1
op
let itail_ma = -i(vtail)*1e3
echo "itail_ma = $&itail_ma"

* one frequency a run, with every generator listed for the post script
noise v(tail, tail_src) vtail lin 1 1e6 1e6 1
setplot noise1
let in_1mhz = onoise_spectrum
echo "in_1mhz = $&in_1mhz"
print all > generators_1mhz.txt
destroy all

noise v(tail, tail_src) vtail lin 1 1e9 1e9 1
setplot noise1
let in_1ghz = onoise_spectrum
echo "in_1ghz = $&in_1ghz"
print all > generators_1ghz.txt
destroy all

noise v(tail, tail_src) vtail lin 1 5e9 5e9 1
setplot noise1
let in_5ghz = onoise_spectrum
echo "in_5ghz = $&in_5ghz"
print all > generators_5ghz.txt
destroy all
.endc
.end
