varactor c-v, q and oxide voltage
.include netlist/varactor.spice

vsupply vdd 0 {vdd}
vtank tank 0 {vdd}
vp p tank dc 0 ac 0.5 sin(0 0 2.7g)
vn n tank dc 0 ac 0.5 180 sin(0 0 2.7g)

* loop filter source impedance
vcontrol control 0 dc 0.9
rcontrol control vtune 10k

xdut p n vtune vdd 0 varactor

.control
set num_threads=1

op
set supply = "$&v(vdd)"
let mid = $supply/2
set midrail = "$&mid"
let bias_current = -1e6*i(vsupply)
echo "gate_bias_v = $&v(xdut.gbias)"
echo "bias_current_ua = $&bias_current"

* c-v sweep with mid-rail inserted in order
set points = ( 0.2 0.3 0.4 0.5 0.6 0.7 )
foreach extra 0.8 0.9 1.0
  if $extra < $midrail
    set points = ( $points $extra )
  end
end
set points = ( $points $midrail )
foreach extra 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
  if $extra > $midrail
    set points = ( $points $extra )
  end
end
set clist = ( )
set qlist = ( )
set vlist = ( )
foreach vt $points
  alter vcontrol dc = $vt
  ac lin 3 2.2e9 2.7e9
  let y = -i(vp)
  let cdiff = 1e15*imag(y)/(2*pi*frequency)
  let q = imag(y)/real(y)
  let c_mid = cdiff[1]
  let q_worst = vecmin(q)
  set clist = ( $clist $&c_mid )
  set qlist = ( $qlist $&q_worst )
  set vlist = ( $vlist $vt )
  echo "vtune $vt c_diff_ff $&c_mid q_min $&q_worst"
end
compose cv values $clist
compose qv values $qlist
compose vv values $vlist

* monotonic reach either side of mid-rail, in bank steps of 11.7 fF
let lsb = 11.7
let last = length(cv) - 1
let centre = 0
let k = 0
while k <= last
  if abs(vv[k] - $midrail) < 1e-6
    let centre = k
  end
  let k = k + 1
end
let j = centre
while j > 0
  if cv[j-1] >= cv[j]
    let j = j - 1
  else
    break
  end
end
let d = centre
while d < last
  if cv[d+1] <= cv[d]
    let d = d + 1
  else
    break
  end
end
let c_low = cv[0]
let c_centre = cv[centre]
let c_high = cv[last]
let up_lsb = (cv[j] - cv[centre])/lsb
let down_lsb = (cv[centre] - cv[d])/lsb
let range_lsb = (cv[0] - cv[last])/lsb
let monotonic_from = vv[j]
let monotonic_to = vv[d]
let q_min = vecmin(qv)
echo "c_vtune_0v2_ff = $&c_low"
echo "c_vtune_mid_ff = $&c_centre"
echo "c_vtune_1v6_ff = $&c_high"
echo "range_lsb = $&range_lsb"
echo "up_from_mid_lsb = $&up_lsb"
echo "down_from_mid_lsb = $&down_lsb"
echo "monotonic_from_v = $&monotonic_from"
echo "monotonic_to_v = $&monotonic_to"
echo "q_min = $&q_min"

* gate-bias resistor noise at one gate
alter vcontrol dc = $midrail
noise v(xdut.gate_p) vp dec 10 1e4 1e7
setplot previous
let density = onoise_spectrum
let gate_noise = 1e9*density[20]
echo "gate_noise_1mhz_nv = $&gate_noise"

* gate oxide with the code-0 tank swing at both ends of the tuning range
alter @vp[sin] = [ 0 0.6 2.7e9 ]
alter @vn[sin] = [ 0 -0.6 2.7e9 ]
set oxide = ( )
set diffusion = ( )
foreach vt 0.2 1.6
  alter vcontrol dc = $vt
  tran 5p 80n 60n
  let gate_well = v(xdut.gate_p) - v(vtune)
  meas tran peak_high max gate_well
  meas tran peak_low min gate_well
  let peak = max(abs(peak_high), abs(peak_low))
  set oxide = ( $oxide $&peak )
  meas tran gate_high max v(xdut.gate_p)
  set diffusion = ( $diffusion $&gate_high )
end
compose oxide_values values $oxide
let oxide_max = vecmax(oxide_values)
echo "oxide_max_v = $&oxide_max"

* the diffusions sit at vss, so the gate voltage is the gate-to-diffusion voltage
compose diffusion_values values $diffusion
let diffusion_max = vecmax(diffusion_values)
echo "gate_diffusion_max_v = $&diffusion_max"
.endc
.end
