pair_gm: negative conductance and capacitance of the pair at its bias point
.include netlist/pair.spice

vsupply vdd 0 {vdd}
vp p vdd dc 0 ac 0.5
vn n vdd dc 0 ac 0.5 180
itail tail 0 2m
xdut p n tail 0 pair

.control
set num_threads=1
op
let tail_v = v(tail)
echo "tail_v = $&tail_v"

* admittance at p with n driven in antiphase: -(gm - gds) + jwC
ac lin 1 2.45g 2.45g
let y = -i(vp)/0.5
let gm_ms = -1e3*real(y)
let c_side_ff = 1e15*imag(y)/(2*pi*2.45e9)
echo "gm_ms = $&gm_ms"
echo "c_side_ff = $&c_side_ff"
.endc
.end
