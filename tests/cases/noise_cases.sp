noise plot for the Leeson tests
* tests/test_leeson.py runs it in a scratch folder and reads the plot it writes
* divider of 1k over 3k: v(out) carries 4kT (1k || 3k), of which r1 gives
* 9/16 of its 4kT r1 and r2 1/16 of its 4kT r2
.subckt divider top out
r1 top out 1k
r2 out 0 3k
.ends
.model nch nmos level=54
vin top 0 dc 1 ac 1
xdivider top out divider
* an nfet held off on the output, for ngspice's naming of transistor noise
mleak out 0 0 0 nch w=1u l=1u
.control
set num_threads=1
set filetype=ascii
noise v(out) vin dec 1 1e5 1e6 1
setplot previous
write noise_divider.raw
.endc
.end
