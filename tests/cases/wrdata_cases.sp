wrdata layouts for the measurement tests
* rerun from tests/cases with: ngspice -b wrdata_cases.sp
* rc low-pass: v(b) = 1 / (1 + j 2 pi f 1n)
va a 0 dc 0 ac 1 sin(0 1 1g)
ra a b 1k
cb b 0 1p
* parallel tank driven by 1 A: l = 5.3n, g = -1m, c = 0.65p + 0.05p * step
it 0 t dc 0 ac 1
lt t 0 5.3n
rt t 0 -1k
ct t 0 0.65p
.control
set num_threads=1
ac lin 5 1g 3g
wrdata ac_two_vectors.txt v(a) v(b)
set wr_singlescale
wrdata ac_single_scale.txt v(a) v(b)
unset wr_singlescale
tran 50p 2n
wrdata tran_two_vectors.txt v(a) v(b)
set step = 0
unset appendwrite
repeat 3
  alter ct = 0.65p + 0.05p * $step
  ac lin 11 2.2g 3.2g
  let y = 1 / v(t)
  wrdata tank_sweeps.txt y
  set appendwrite
  let next = $step + 1
  set step = "$&next"
end
.endc
.end
