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
current. The reference device is a diode with its drain held near an output
device's drain voltage by its own cascode, so the 1:20 tail leg and the two
1:15 buffer legs copy it without a channel-length error. The mirror unit is
8 um wide and 0.3 um long, the cascode unit 8 um wide and 0.15 um long. The
tail leg delivers 1.9 mA with 0.26 V on the tail node at ss_cold (tail_dc
deck, ``tail_compliance_v``) and 2.0 mA above it.

The cascode gate bias comes from one unit of current mirrored into a
quarter-width diode through a pfet mirror, with a 3.2 pF MIM to hold it when
the cascode gates are switched on.

The mirror gate stays biased while en is low. en switches the cascode gates
between the cascode bias and vss through a transmission gate of
low-threshold devices and an nfet pull-down. On the extracted tail the
current is back to 90% 1.49 ns after the enable edge at ss_cold, the slowest
corner for the pass devices, and 0.44 ns after it at tt (tail_dc deck,
``tail_on_ns``), and the oscillator reaches 90% of its final amplitude 3.0
to 5.0 ns after enable over the corners (osc deck, extracted core).

The tail current was cut from the 3.0 mA of the first plan to 2.0 mA. The
bank's Q of 60 to 95 puts the tank's Rp near 1.1 kohm at code 0, and 3 mA
would have driven the drains about 1.1 V above vdd.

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

All five mirror devices (reference, cascode bias unit, tail leg and both
buffer legs) are drawn in one finger per mirror unit, 8 um wide at 0.3 um,
52 fingers along one row with their gate buses and sources in common. A
device of one finger has its drain at a diffusion end, so the row is made of
26 islands of two fingers (drain, gate, shared source, gate, drain), 0.4 um
apart. Every finger, the reference's included, then has the same diffusion
and the same neighbouring gates on either side, so stress and poly proximity
act alike on the reference and on the legs. Magic's extraction carries no
diffusion-length parameters, so the figures below do not show this effect.
The two fingers of an island may belong to different devices, since they
share only the source on vss.

The reference and the bias unit take the two fingers next to the row centre,
and the legs fill mirrored pairs of fingers outwards, spread evenly. A buffer
leg has 15 fingers, so one pair is split between bufp on the left and bufn on
the right. The centroids then sit within 0.64 um of the row centre: the tail
leg on it, bufp and bufn 0.54 um either side, the reference and the bias
unit 0.64 um either side. A shorted island of two dummy fingers closes each
end, 0.4 um out like the next island. The sources rise on met2 to a substrate
tap above the gate strips, and the drains drop on met2 to five met3 buses
below the row, one for each drain net.

The cascodes sit below the buses, one diffusion each, because their sources
differ. The tail and buffer cascodes are drawn in 20 um fingers (nf=8 and 6),
a width that divides both 160 and 120 um, and the reference cascode is one 8
um finger. Their matching matters little, since their gate-source voltage
only sets the mirror drains. Each cascode lifts its sources from a met1 strap
to its bus at the x of mirror sources, clear of the drain drops. The
reference cascode (gate vcas) ends the row, and ibias climbs from its drain
to the mirror gate on met4. The cascodes reach more than 15 um from the lower
substrate tap (LU.2), so a second tap rises from it along their left side.

The bias and enable devices are stacked at the right, each with met2 lines
out to one met3 vertical per net (pbias, casg, vcas, enb, en, vdd, vss), the
pfets in one n-well on vdd with a tap above and below. The 40 x 40 um MIM on
vcas stands at the far right.

The cell is 115.22 x 40.68 um (4687 um^2, of which the MIM takes 1600 um^2).
Its extraction holds 102 devices: 80 nfet_01v8 (52 mirror fingers, 4
dummies, 21 cascode fingers and 3 small devices), 4 nfet_01v8_lvt, 5
pfet_01v8, 12 pfet_01v8_lvt and the MIM. The first drawing, in 4 um mirror
fingers, extracted to 187 devices.

The tail's row, ``tail_current``, reads ``itail_ma`` of the tail_dc deck:
the tail leg's current with 0.6 V on the tail node from the 100 uA bench
current, held to 2.0 mA within 10%.

=============================  =======  =======  =======  =======
tail_dc                        tt       ss_hot   ss_cold  ff_cold
=============================  =======  =======  =======  =======
tail current, extracted (mA)   1.979    1.985    1.973    1.975
tail current, schematic (mA)   1.979    2.000    1.991    1.954
buffer leg, extracted (mA)     1.499    1.501    1.498    1.498
tail on, extracted (ns)        0.44     0.84     1.49     0.34
tail on, schematic (ns)        0.36     0.69     1.13     0.27
=============================  =======  =======  =======  =======

The enable is slower on the extracted layout, where the wiring adds 46 fF
to casg and 78 to 96 fF to each mirror drain bus (tmid, bmidp, bmidn), all
of which move at the enable edge. It stays within the 2 ns that the start-up
budget gives the tail.
