Core, tail and buffer
=====================

Figures below come from the schematic, in the sign-off run of 2026-12-23
(``signoff run signoff/vco.toml``), unless a deck or the extracted layout is
named.

Pair
----

The core is a cross-coupled pair of nfet_01v8 devices, each 160 um wide in 40
fingers of 4 um at the minimum length of 0.15 um, with its tail to ground
through the tail mirror. Each device carries 1.0 mA at the balanced point.

The width is set by the tank's capacitance rather than by the margin. The
coil's inductance is chosen from the parts' own capacitance (no pad), and
every femtofarad of fixed capacitance lowers the ratio of the band's ends.
The first circuit used 2 x 320 um, which supplied about 0.35 pF of the
0.62 pF tank at code 0. With the drawn wiring added that left about one band
step of margin at each end with any coil, so the pair was halved (Crossings
and band margin). At 160 um it supplies about 0.17 pF, and the extracted
tank is 0.52 to 0.56 pF at code 0 over the corners (tank deck, ``c0_pf``).

The gm/id curve of one 4 um finger at vds = 0.8 V is printed by the gmid deck
at every corner.

========================= ======= ======= ========
gmid deck                 tt      ss_hot  ff_cold
========================= ======= ======= ========
gm/id at 1 uA/um          20.3    17.4    25.7
gm/id at 3 uA/um          17.8    15.6    22.3
gm/id at 10 uA/um         14.0    12.6    17.1
gm/id at 30 uA/um         9.3     8.4     11.2
gm/id at 100 uA/um        4.2     3.6     5.2
buffer (62.5 uA/um)       6.0     5.3     7.3
========================= ======= ======= ========

At 6.25 uA/um the pair works at a gm/id of about 14 at ss_hot. The pair_gm
deck of ``signoff/pair.toml`` measures gm - gds of one device on the
extracted pair at 15.5, 13.9, 17.4 and 19.2 mS at tt, ss_hot, ss_cold and
ff_cold, against the 6.7 mS that 4/Rp needs at the lowest Rp of the first
circuit. The core margin gm Rp/2 of the whole extracted tank is given in the
README.

Tail
----

The tail is a wide-swing cascoded nfet mirror fed by the 100 uA bench
current, with its output device on a filtered gate. The reference is one
unit of 48 um at l = 1.5 um in one finger, with one res_high_po body of
2.85 x 17.77 um (about 2.17 kohm) under its source. The tail leg is 20
units, 960 um in 8 fingers of 120 um, with two 5.73 x 2.545 um bodies in
parallel (about 108 ohm), so about 0.2 V lies across its degeneration at
2 mA. The leg's two bodies hold 27% of their resistance in the contact
heads against 5% for the reference's, and the heads have no temperature
coefficient in the model, so the ratio moves by about 1% between 27 and
-40 C. One 0.6 um long body would have doubled that share. A cascode holds
the reference's drain near the leg's drain voltage. The cascode bias unit
is a third copy of the unit on ibias, whose current a pfet_01v8_lvt mirror
hands to the vcas diode (nfet 4 x 3 um) at twice its value, 200 uA, and to
the buffer's own reference at 100 uA.

The leg's gate, the node ``gate``, is fed from ibias through a res_high_po
of 0.35 x 900 um (about 0.84 Mohm) and held by 2000 um^2 of nfet gate oxide
(one 100 x 20 um finger) beside the leg's own gate. ``gate`` is a separate net, so a later amplitude
loop can drive it. The filter removes the reference's and the resistor's
noise well below 1 MHz. A low-threshold pfet (1 x 0.35 um) shorts the
resistor, so the gate follows the reference at power-up while en is low.

=====================================  =======  =======  =======  =======
Gate filter (extracted tail)           tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
Pole, ibias to gate (kHz)              9.3      8.1      8.5      10.7
Gate settled to 2 mV, en low (us)      2.1               2.4
Gate settled to 2 mV, en high (us)     101               109
=====================================  =======  =======  =======  =======

The pole comes from an AC sweep and the settling times from a transient in
which the bench current steps from 0 to 100 uA in 1 ns, both scratch ngspice
decks on the present extracted tail of 2026-12-24 (ss_hot and ff_cold were
not run for the settling times). The benches start from the settled
enable-low operating point, so they do not see this time. The bypass works
only while en is low. A VCO enabled together with vdd and ibias, or with en
tied to vdd, runs from a partly charged gate for about 0.1 ms, most of the
150 us that calibration may take, and fails its start-up and calibration,
so en must stay low for at least 3 us after the bench current appears.

The buffer legs, 120 um each in three 40 um fingers at l = 0.3 um, mirror
their own 8 um diode, which the pfet mirror feeds with 100 uA. They stay off
the filtered gate, so that a loop driving ``gate`` sets the tail current
alone and the buffer bias does not follow the amplitude. Their current is
1.36 to 1.56 mA over the corners (tail_dc deck, ``ibuf_ma``), since their
drains sit about 0.4 V below the diode's.

While en is low, the cascode gates (``casg``) sit at vss, so the buffer legs
are cut, and the leg's current is steered to vdd through a dump cascode on
``tmid``, one 40 um finger at l = 0.15 um, whose gate (``casgb``) then sits
at vcas. At enable ``casgb`` falls to vss and ``casg`` rises to vcas, so the
leg keeps its current, its source voltage and nearly all of its channel
charge, and the filtered gate holds its value. The disabled tail therefore
draws the leg's 2.0 mA, 2.29 to 2.37 mA in all. A leg cut at its cascode
changed its channel charge at enable and kicked the gate up by 126 to
148 mV (Design failures). The cascode gates switch between vcas and vss
through a transmission gate of low-threshold devices and an nfet pull-down,
and ``casgb`` through a 2 um low-threshold pfet and a 1 um nfet. The 3.2 pF
MIM on vcas and the vcas diode supply the cascode gates' charge at enable.
The diode runs at 200 uA because at 100 uA vcas fell by 130 mV at ss_cold
and took about 100 ns to return, and the tail read 0.52% below its final
current 20 ns after enable.

The figures below come from a scratch transient on the extracted tail
(2026-12-24) that starts from the settled enable-low state with the bench
current from a separate source, enables at 200 ns with a 0.2 ns edge
through 500 ohm, and reads the tail's own supply current, ``gate`` and the
leg's current into 0.6 V. It integrates with Gear's method at a maximum step
of 1 ns. With the trapezoidal rule the tail current rang by up to 0.8% from
one point to the next for the whole run, which Gear's method does not show.

=========================================  =======  =======  =======  =======
Enable (extracted tail)                    tt       ss_hot   ss_cold  ff_cold
=========================================  =======  =======  =======  =======
Supply current, en low (mA)                2.337    2.290    2.302    2.369
Supply current, en high, leg apart (mA)    0.341    0.293    0.324    0.386
Gate dip at enable, peak (mV)              -14.8    -28.3    -29.2    -7.6
Gate more than 5 mV low (ns)               1.0      2.5      3.7      1.6
Gate 1 us after enable, change (mV)        -0.62    +2.67    +3.62    -1.08
Tail current 1 us after enable (mA)        1.990    2.019    2.008    1.972
Tail current from 20 ns to 1 us, worst
deviation from its 1 us value (%)          0.06     0.03     0.05     0.10
=========================================  =======  =======  =======  =======

After the first nanoseconds the gate's step at enable is at most 3.6 mV,
and it relaxes through the filter over about 100 us. The tail current lies
within 0.1% of its value 1 us after enable from 20 ns after enable on. The
tail with the leg cut (previous drawing, the same transient with the
trapezoidal rule and a 2 ns step) read 0.24 to 0.30 mA disabled, a kick of 126 to 148 mV and 2.25 to 2.37 mA 100 ns after enable.

Two MIMs of 30 x 66 um (cap_mim_m3_1, bottom plates on vss) hold the tail
output to vss with about 8.0 pF at tt, 7.0 pF with the low capacitor corner
and 8.9 pF with the high one (the kit's model parameters). They hold the
pair's common source still at twice the carrier. Without them the carrier
fell 2.25 MHz per 1% of tank amplitude at tt, most of it through the pair,
against a budget of 0.5. At 4.8 GHz 8 pF is about 4 ohm against roughly 25
ohm into the pair's sources, so most of the leg's noise near twice the
carrier no longer reaches the pair.

The pn deck (Phase noise) reads the figures below at code 16 and mid-rail
tuning, from ``signoff sim signoff/vco.toml pn --corner
tt,ss_hot,ss_cold,ff_cold -j 3`` of 2026-12-24 on the extracted pair, tail,
bank and varactor with the schematic buffer. The second tail of the deck is
the same cell, so its noise at twice the carrier is now read through the
MIMs. Before them the same deck read -111.4 dBc/Hz in all at tt (extracted,
2026-12-24), with the tail
near twice the carrier at -114.0, the tail at the offset at -121.3, an AM to
FM of -2.25 MHz per 1% and Kx of -71 MHz/mA.

=====================================  =======  =======  =======  =======
pn, with the MIMs (extracted)          tt       ss_hot   ss_cold  ff_cold
=====================================  =======  =======  =======  =======
Sum at 1 MHz (dBc/Hz)                  -113.53  -113.08  -115.00  -114.04
Tank and pair (dBc/Hz)                 -118.76  -118.16  -120.08  -119.10
Tail near twice the carrier (dBc/Hz)   -117.29  -116.69  -118.73  -117.65
Tail at the offset (dBc/Hz)            -138.88  -134.79  -131.34  -211.10
Tuning path (dBc/Hz)                   -119.32  -119.44  -121.34  -120.23
Tail noise at twice the carrier (pA)   24.66    27.07    22.58    22.50
Kx of the tail (MHz/mA)                -9.47    -16.02   -26.22   -0.002
AM to FM (MHz per 1%)                  -0.42    -0.61    -1.01    -0.000
=====================================  =======  =======  =======  =======

The four runs took 1402 s of user time together (``/usr/bin/time``), about
350 s a corner. At ff_cold the carrier moved 160 Hz between the two
tail states, so Kx and the tail at the offset read near zero there. The AM
to FM meets its budget at tt and ff_cold only. Scratch copies of the pn
deck at ss_cold, cut to the two tail states, read -0.99 and -0.98 MHz per
1% with 4 and 12 pF more from the tail net to ground, so the capacitor has
done what it can there. The rest of the AM to FM at ss_cold does not come
from the varactor gates' or the bank's bias, the off bank plates or the
varactor's own C-V curve (Design failures).

At enable the leg discharges the MIMs from where the disabled pair leaves
the tail node, 1.51 V at tt, 1.18 V at ss_cold and 1.61 V at ff_cold (osc
deck, code 31). The node has fallen 90% of the way to its running level
1.2 to 1.6 ns after enable, and t90 rose by 0.4 to 1.3 ns (below).

The tail current was cut from the 3.0 mA of the first plan to 2.0 mA. The
bank's Q of 60 to 95 puts the tank's Rp near 1.1 kohm at code 0, and 3 mA
would have driven the drains about 1.1 V above vdd.

Tail noise
~~~~~~~~~~

The tail_noise deck holds the tail node at 0.6 V through a noiseless 1 ohm
resistor and prints the leg's output current noise. Its post script splits
the density at 1 MHz into the flicker generators and the rest. The figures
come from ``signoff sim signoff/tail.toml tail_dc tail_noise`` of
2026-12-24 on the extracted tail, with the schematic from the same command
with ``--schematic``.

==================================  ========  ========  ========  ========
Output noise (A/rtHz)               tt        ss_hot    ss_cold   ff_cold
==================================  ========  ========  ========  ========
1 MHz, extracted                    1.66e-11  1.57e-11  1.46e-11  1.74e-11
1 MHz, schematic                    1.67e-11  1.57e-11  1.45e-11  1.75e-11
flicker part at 1 MHz, extracted    9.2e-12   7.8e-12   8.9e-12   1.08e-11
white part at 1 MHz, extracted      1.39e-11  1.36e-11  1.15e-11  1.37e-11
1 GHz, extracted                    3.06e-11  3.16e-11  2.59e-11  2.66e-11
5 GHz, extracted, no MIMs           3.85e-11  3.28e-11  3.03e-11  3.80e-11
5 GHz, extracted, with MIMs         3.70e-11  3.14e-11  2.90e-11  3.68e-11
==================================  ========  ========  ========  ========

The same deck on the previous tail (extracted, scratch run of 2026-12-24)
read 4.76e-10, 2.77e-11 and 2.36e-11 at tt at 1 MHz, 1 GHz and 5 GHz. The
1 MHz density is now at most 1.74e-11, against 2e-11. Through the carrier's
-75 MHz per mA, measured on the previous core, it gives about -121 dBc/Hz at
1 MHz at every corner by L(fm) = 20 log10(Kx v / (sqrt(2) fm)); that
sensitivity has not been measured again on this tail. The largest parts at
1 MHz are the leg's own channel noise and flicker and the five source
resistors.

The 5 GHz row with the MIMs comes from the same command of the same date on
the tail with its shunt. The deck's 1 ohm lies in parallel with the MIMs'
4 ohm, so they take only 0.3 dB there; into the pair's sources they take
more (pn deck, above).

The density near twice the carrier rose by 4.4 dB at tt. Above a few
hundred megahertz the leg's gate-source capacitance shorts its source
resistors, so the wide leg's channel noise reaches the output undegenerated.
A leg of 480 um read 3.40e-11 at 5 GHz and 1.75e-11 at 1 MHz at tt (scratch
schematic run), so width trades little. This term is open (Design failures).

The compliance, the tail voltage at which the leg still carries 1.9 mA, is
0.289 to 0.393 V (tail_dc deck, ``tail_compliance_v``), against 0.25 to
0.28 V for the first tail.

The osc deck on the extracted core (``signoff sim signoff/vco.toml osc
--corner tt,ss_cold,ff_cold -j 2`` of 2026-12-24 with the MIMs, ss_hot not
run) reads the figures below, with the figures before the MIMs (the same
deck, separate runs of the same date) beside them. The tail's own supply
current with en high rose by 0.07 mA with the vcas diode's current
(enable transient, schematic). At ff_cold the device peak of 2.00 V is the
bank switch's gate (``switch_vgate_max_v``), above the 1.98 V bound. The
swing rose by 0.12 to 0.14 V with the MIMs.

=====================================  ===============  ===============  ===============
osc (extracted core)                   tt               ss_cold          ff_cold
=====================================  ===============  ===============  ===============
Start-up t90 (ns), with / without      5.48 / 4.17      5.54 / 4.78      4.11 / 3.67
Swing at the divider load (V pp)       1.75 / 1.61      1.63 / 1.49      2.01 / 1.88
Supply current (mA)                    5.55 / 5.54      5.17 / 5.18      5.71 / 5.72
Device peak (V)                        1.82 / 1.82      1.65 / 1.64      2.00 / 1.99
CPU time of the run (s)                119 / 133        119 / 126        119 / 138
=====================================  ===============  ===============  ===============

The CPU times are user plus system from ``/usr/bin/time``; with the MIMs
only the total of the three runs was taken (358 s user), shown as its mean.
With the leg cut
(previous drawing, 2026-12-24) the deck read 6.79 mA and 1.92 V at tt, as it
saw the tail still kicked by the leg's enable charge, and its runs took 108
and 114 s at tt and ss_cold. The first steered tail, with 102 devices, took
193 and 196 s.

Buffer
------

The buffer is a pair of nfet source followers, 24 um wide, each biased by a
1.5 mA leg of the tail. At 62.5 uA/um they work at gm/id 5.3 to 7.3, so gm is
8 to 11 mS against the 1.6 mS admittance of the 100 fF divider load at
2.5 GHz. The divider load sees 1.51 V peak-to-peak differential or more at
every corner (osc deck on the extracted core, ``swing_vpp``, worst at code
31 on ss_hot).

Layout
------

The pair and the tail are drawn by ``layout/pair.py`` and ``layout/tail.py``
(``$PYTHON_EXE layout/draw.py pair tail``), and each is signed off alone by
its own configuration, ``signoff/pair.toml`` and ``signoff/tail.toml``. The
figures below come from the extracted layout in the runs ``signoff run
signoff/pair.toml`` and ``signoff run signoff/tail.toml`` of 2026-12-23,
with the schematic beside them from ``signoff sim signoff/pair.toml pair_gm
--schematic -j 2`` and ``signoff sim signoff/tail.toml tail_dc --schematic
-j 2`` of the same date.

Pair floorplan
~~~~~~~~~~~~~~

The pair is a cross-quad of four rows of 20 fingers, 4 um wide at 0.15 um.
xm1 (drain p) takes the upper left and lower right rows, xm2 (drain n) the
lower left and upper right, so both devices share one centroid. Every row
ends in one shorted dummy finger on vss under the same implant. The rows
drain outwards to a met2 bus each and source inwards to one met2 tail bus on
the horizontal centre line, and a substrate ring with a centre tap surrounds
them. Every finger is contacted at both ends by a poly strip with a met1 bus,
which gives a quarter of the gate resistance of a one-sided contact.

The right half is the left half mirrored (one subcell placed twice), so p,
n and their gate wires are mirror images. In each half one met3 wire per net
runs across both rows and joins the drain bus of one row to the gate buses
of the other, and a met4 bus on each side joins the wires of a net. The nets
cross once, on the vertical centre line, where p stays on met3 and n bridges
over it on met4 for about 3 um. That crossing is the only departure from the
mirror image.

The drains carry met1 only over the 1 um next to their bus, and only the end
of every source and drain column is lifted to met2. With full met1 and met2
columns the first drawing had 115 fF from each tank node to the tail. The
sources keep their full met1 column, because the li strip alone would add
an estimated 2 ohm of source degeneration to each device, which the
capacitance-only extraction would not show.

The cell is 25.81 x 16.75 um (432 um^2). Its extraction holds 88
nfet_01v8 devices, the 80 fingers and 8 dummies. A second dummy finger at
each row end, as first drawn, changed the capacitance at p by less than
0.1 fF and gm - gds not at all in ``pair_gm`` (extracted, ``signoff sim
signoff/pair.toml pair_gm -j 2``, 2026-12-23), and cost 8 devices in every
extracted simulation.

==========================  ========  ========
Extracted wiring (fF)       p         n
==========================  ========  ========
to tail                     26.9      26.6
to vss                      12.4      12.5
between p and n             15.5      15.5
==========================  ========  ========

The pair's row, ``pair_gm``, drives p and n in antiphase at 2.45 GHz with
both at vdd and 2.0 mA into the tail, and reads the negative conductance
gm - gds of one device and the capacitance at p (gate and drain, with the
p-n capacitance counted twice).

============================  =======  =======  =======  =======
pair_gm                       tt       ss_hot   ss_cold  ff_cold
============================  =======  =======  =======  =======
gm - gds, extracted (mS)      15.46    13.88    17.35    19.18
gm - gds, schematic (mS)      15.45    13.87    17.34    19.20
capacitance at p, extr. (fF)  437      439      448      435
capacitance at p, sch. (fF)   367      369      378      365
============================  =======  =======  =======  =======

The limit of 6.7 mS is 4/Rp at the lowest tank Rp (599 ohm, code 31,
ss_hot), where the core margin gm Rp/2 reaches 2. The layout adds about
70 fF at each tank node in this measure, which is about 35 fF of
differential tank capacitance that the band plan has to absorb.

Tail floorplan
~~~~~~~~~~~~~~

The mirror band is 120 um tall. The tail leg is drawn as 4 islands of two
120 um fingers (drain, gate, shared source, gate, drain), 2 either side of
the reference's single 48 um finger, which sits on the band's centre in both
directions, so the reference and the leg share one centroid. A substrate tap
column stands at each end and on either side of the reference, so the
outer islands face a tap as the reference does, and no dummies are drawn.
The cascode bias unit, outside the matched group because its current only
sets vcas and the buffer bias, and the buffer mirror (two single 120 um
legs and their 8 um diode, with their gates on one bus below) follow at the
right between their own taps.

The leg's gates share one met1 bar along the top of the band, which carries
the ``gate`` label, runs left to the filter and leaves for the bias section
on met4. The reference and bias unit gates rise on met4 to the ibias line.
Sources rise on met2 to three met3 buses above the band (tsrc, rsrc, bsrc),
and drains drop to five met3 buses below it. The cascodes (4 fingers of
40 um for the leg, 3 of 40 um for each buffer leg) lie below the buses, and
their sources rise to them on met4, which no drain drop uses. The four
degeneration bodies stand above the source buses, each from its bus to a
substrate tap above.

The filter sits left of the band. Its resistor is one serpentine body of 5
bars of 179.3 um joined by poly bends, from the ibias line at the bottom to
the gate bar at the top, which Magic extracts as one device of l = 900 um.
Its capacitor is one 100 x 20 um nfet finger between tap columns. The bias
section at the right holds the pfet mirror, the enable switches, the bypass
and the dump cascode's switches, with tap strips between them that keep
every diffusion within 15 um of a tap (LU.2, LU.3). The dump cascode, one
40 um finger, stands at the foot of the bias section with a substrate tap
column beside it, and ``tmid`` reaches it on met4 from the end of its drain
bus, clear of the ibias column.

The two shunt MIMs sit side by side at the foot of the bias section, below
the vcas MIM, over the bias devices' free met3 and met4. Their bottom plates
are one met3 sheet on the vss vertical. The ibias column blocks met4 above
the drain straps, so the top plates reach the tail cascode's drain strap by
a 4 um met4 bus that runs 36 um below the bottom tap. The bus adds 2 um to
the cell's height.

The cell is 144.11 x 201.07 um (28975 um^2, against 19774 um^2 for the
first drawing). Its extraction (``signoff extract signoff/tail.toml tail``,
2026-12-24) holds 49 devices, against 102 for the first drawing: 30
nfet_01v8 (8 leg fingers, reference, bias unit, 3 buffer mirror, 11 cascode
fingers, the dump cascode, the filter capacitor and 4 small devices), 1
nfet_01v8_lvt, 1 pfet_01v8, 9 pfet_01v8_lvt, 5 res_high_po bodies and three
MIMs (vcas and the two shunts). The extracted tail net carries 366 fF of
wiring to vss besides the MIMs. The long fingers of the leg and the filter capacitor
sit on DC nodes. The cascodes' and the transmission gate's fingers are kept
at 40 um and 24 um, which puts the far end of a cascode gate about 0.5 ns
behind its contact (poly at about 48 ohm/sq, not extracted).

The tail's rows read ``itail_ma`` of the tail_dc deck, the leg's current
with 0.6 V on the tail node from the 100 uA bench current, held to 2.0 mA
within 10%: ``tail_current`` at the four corners and
``tail_current_mismatch`` over 20 mismatch samples at tt. The figures come
from ``signoff run signoff/tail.toml`` of 2026-12-24 on the extracted
layout, which ends SIGNOFF PASS (DRC, LVS and both rows) with the shunt MIMs
drawn, and from
``signoff sim signoff/tail.toml tail_dc tail_noise`` with and without
``--schematic`` of the same date.

=============================  =======  =======  =======  =======
tail_dc                        tt       ss_hot   ss_cold  ff_cold
=============================  =======  =======  =======  =======
tail current, extracted (mA)   1.994    2.006    1.988    1.979
tail current, schematic (mA)   1.994    2.006    1.989    1.979
compliance, extracted (V)      0.340    0.393    0.344    0.289
buffer leg, extracted (mA)     1.524    1.462    1.364    1.563
tail on, extracted (ns)        0.54     0.76     0.74     0.40
tail on, schematic (ns)        0.45     0.63     0.61     0.32
=============================  =======  =======  =======  =======

Over the 20 mismatch samples the leg's current lies between 1.977 and
2.012 mA. The drawing with four-unit resistor chains read 0.339, 0.397,
0.338 and 0.281 V of compliance, so the single resistor bodies cost 1, 6 and
8 mV at tt, ss_cold and ff_cold and gave back 4 mV at ss_hot. The tail turns
on 0.1 to 0.25 ns later than in the drawing with the leg cut. The cause was
not examined.
