Capacitor bank
==============

The bank is a 5-bit binary-weighted array of 31 identical unit cells between
the tank nodes p and n. Bit k drives 2^k cells, and a high code bit switches
its cells on, which adds capacitance and lowers the frequency. Each cell is
an instance of its own subcircuit, so every unit draws its own mismatch.

A cell holds one cap_mim_m3_1 from p to a bottom plate, a second one from n
to the other bottom plate, and an nfet_01v8 switch between the two plates.
When the cell is on, two small pull-down nfets hold both plates at ground,
so the switch sees the full supply as gate drive. When the cell is off, two
weak long-channel nfets hold both plates at a mid-supply bias (vbias, about
0.75 to 1.06 V over the corners). The plates then stay well above ground
over the whole tank swing, so the switch junctions remain reverse biased,
the off capacitance is the smallest the switch allows, and the switch gate
oxide sees at most 1.73 V (ff_cold) instead of the 2.35 V it would see with
the plates held at vdd.

Ports
-----

========================  =========  =============================================
Port                      Direction  Description
========================  =========  =============================================
p, n                      inout      tank nodes, at vdd DC
code0 .. code4            in         bank code, high switches the bit's cells on
vdd, vss                  supply     supply and ground
========================  =========  =============================================

Off-state bias
--------------

The pull-up devices are biased as replicas of one diode rather than driven
by a fixed gate voltage. Their gates are at vdd through the inverted code
bit, and their sources at vbias, which is the source of a diode-connected
nfet from vdd loaded by a res_high_po resistor to ground. Every pull-up
therefore has the same gate-source voltage as the diode and the same
channel length (4 um), and its resistance follows the bias current and the
finger ratio rather than the threshold voltage. With a fixed gate drive the
same device varied from 136 kohm (ff_cold) to 1.05 Mohm (ss_cold), which
made the recharge time at the slow corner and the off-state Q at the fast
corner impossible to meet together.

The diode is also the source follower that recharges vbias after a code
change. When a bit turns off, its plates are charged from vbias, and the
largest step (bit 4, 32 plates) pulls vbias down by 0.16 to 0.21 V before the
diode restores it. The diode width and the bias current were doubled for
this case.

Under a large tank swing the pull-ups conduct more when the plate is below
vbias than above it, so the off plates settle above vbias. At the code-0
swing of 0.6 V peak per side the mean plate voltage is 1.16 V at tt and
1.29 V at ff_cold, and the lowest plate voltage stays at 0.54 V or above at
every corner. The shift reduces the off capacitance slightly and is included in
the device voltages below.

Sizes
-----

==============================  ==========================  ==========================================
Device                          Size                        Reason
==============================  ==========================  ==========================================
MIM, each side of a cell        4 x 3.85 um (33 fF)         one LSB of 11.7 fF differential with about
                                                            14 fF of plate parasitic per side
Switch                          w=12 l=0.15 nf=3            on-state Q above 60 at tt and 37 at
                                                            ss_hot, and the odd finger count gives
                                                            equal drain and source areas
Pull-down, each plate           w=0.42 l=0.15               plates reach ground within 1 ns
Pull-up, each plate             w=0.42 l=4                  about 0.2 Mohm at tt, recharge below 20 ns
Bias diode                      w=46.2 l=4 nf=110           pull-up ratio 1:110, sources the bit-4 step
Bias load                       res_high_po w=0.35 l=30     23 to 40 uA over the corners
vbias decoupling                nfet w=40 l=20 nf=2         about 1.7 pF at vbias
Code inverters                  p w=0.84, n w=0.42, l=0.15  drive the pull-up gates only
==============================  ==========================  ==========================================

Estimated wire loads are placed as plain capacitors and must be removed once
the bank is drawn and extracted: 2.5 fF from every bottom plate to vss (MIM
bottom plate and plate wiring) and 5 fF from each of p and n to vss (tank
bus across the array).

The netlist contains 230 kit devices (62 cap_mim_m3_1, 162 nfet_01v8, 5
pfet_01v8 and one res_high_po), 64 estimated wire-load capacitors and 77
nets.

Results
-------

All figures below are from the schematic, simulated by
``benches/bank_unit.sp`` at the corner named in each column. Capacitance
and Q are taken from the differential admittance Y between p and n with
both nodes biased at vdd: C = Im(Y)/w and Q = Im(Y)/Re(Y). Capacitance is
read at 2.45 GHz, and Q is the lowest over 2.2 to 2.7 GHz.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
Code 0 differential C (fF)             155.9    168.1    170.4    144.2
Code 1 differential C (fF)             167.5    182.2    184.3    153.7
Code 16 differential C (fF)            342.1    392.3    393.6    296.4
Code 31 differential C (fF)            516.7    602.5    602.8    439.2
LSB step, code 1 minus code 0 (fF)     11.64    14.01    13.95    9.52
Mean step, (code 31 - code 0)/31 (fF)  11.64    14.01    13.95    9.52
Q, code 0                              69.8     95.4     77.4     47.7
Q, code 1                              70.2     84.4     75.7     50.7
Q, code 16                             63.4     42.5     56.3     86.2
Q, code 31                             60.7     37.0     52.0     106.5
vbias at rest (V)                      0.929    0.798    0.748    1.057
Mid-bias supply current (uA)           30.1     22.8     22.7     40.0
=====================================  =======  =======  =======  =======

The lowest Q at ss_hot (37.0) is code 31 at 2.7 GHz. At the frequency where
code 31 actually runs (about 2.2 GHz) it is 45.3. The spread of the step
between corners follows the kit's MIM corners (cap_high at the slow corners,
cap_low at ff_cold).

Plate recharge
--------------

The transient in ``benches/bank_unit.sp`` holds the tank at vdd, drives the
code bits through 500 ohm with 200 ps edges, and turns off bit 0 (one cell)
and then bit 4 (16 cells). The time constant is taken from the 63% and 90%
crossings of the final plate voltage, and the settling time is the 90%
crossing measured from the code edge.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
Bit 0 off, time constant (ns)          8.9      14.7     10.8     4.8
Bit 0 off, 90% settling (ns)           17.1     28.6     20.5     9.1
Bit 4 off, time constant (ns)          11.7     19.5     13.9     6.3
Bit 4 off, 90% settling (ns)           24.0     39.6     29.4     13.6
Lowest vbias after bit 4 is off (V)    0.730    0.626    0.586    0.844
Plate discharge when turned on (ns)    0.46     0.74     0.57     0.31
=====================================  =======  =======  =======  =======

Every time constant is below 20 ns. Bit 4 at ss_hot is the closest case,
at 19.5 ns. It is set by the recovery of vbias rather than by the
pull-ups, because fewer diode fingers shorten the one-cell time constant
but leave it unchanged, and neither the MOS decoupling nor an added 1.8 pF
MIM on vbias shortens it.

Device voltages
---------------

The same deck applies a 0.6 V peak sine per side at 2.7 GHz (the code-0
swing) with cell 0 off and the bit-4 cells on, and reports the peaks after
80 ns, once the off plates have settled.

===========================================  =======  =======  =======  =======
Peak (V)                                     tt       ss_hot   ss_cold  ff_cold
===========================================  =======  =======  =======  =======
Off plate, highest                           1.61     1.48     1.48     1.73
Off plate, lowest                            0.71     0.54     0.54     0.87
Off switch, drain to source                  0.89     0.91     0.91     0.86
Pull-up, gate to plate                       1.09     1.08     1.08     1.11
Pull-up, drain to source                     0.69     0.69     0.73     0.68
On switch, gate to plate                     1.811    1.638    1.633    1.986
===========================================  =======  =======  =======  =======

The off switch and the off pull-downs have their gates at ground, so their
gate-to-channel and drain-to-source peaks equal the highest off plate
voltage, at most 1.73 V (ff_cold). The on switch sees the supply across its
gate oxide plus the residual swing left on the on plates (6 mV at ff_cold),
which gives 1.986 V at ff_cold, 6 mV above 1.98 V. The code inverters see
no more than the supply. The MIM top plates reach vdd plus 0.6 V (2.58 V at
ff_cold) against a grounded bottom plate. That is a MIM voltage, not a
transistor limit, and it is not checked here against the kit's MIM rating.

Limits
------

Capacitance and Q are small-signal figures at the rest bias. The large-signal
shift of the off plates is visible in the device-voltage run but is not
folded into the tables above. The bias draws 40 uA at ff_cold, the top of
the intended range, because the diode current was raised for the bit-4
recharge.
