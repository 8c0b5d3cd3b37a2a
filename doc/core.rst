Core, tail and buffer
=====================

Figures below come from the schematic, in the sign-off run of 2026-12-23
(``signoff run signoff/vco.toml``) unless a deck is named.

Pair
----

The core is a cross-coupled pair of nfet_01v8 devices, each 320 um wide in 80
fingers of 4 um at the minimum length of 0.15 um, with its tail to ground
through the tail mirror. Each device carries 1.0 mA at the balanced point.

The width is set by the tank's capacitance rather than by the margin. The
coil's inductance was chosen from the parts' own capacitance (no pad), and
the first pair of 48 um left the tank at about 0.33 pF at code 0, which would
have needed a 17 nH coil. At 320 um the pair supplies about 0.3 pF
differential with the MOS corner spread, and the tank comes to 0.61 to 0.65
pF at code 0 over the corners (tank deck, ``c0_pf``).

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
pair (3.1 uA/um)          17.7    15.6    22.1
buffer (62.5 uA/um)       6.0     5.3     7.3
========================= ======= ======= ========

At ss_hot the pair works at gm/id 15.6, so each device gives about 16 mS.
The loaded tank's Rp is lowest at code 31 on ss_hot, 599 ohm, where 4/Rp is
6.7 mS, and gm Rp/2 is 4.7 there (tank deck). The margin at the other
corners and codes is larger.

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
low-threshold devices and an nfet pull-down. The tail current is back to 90%
1.45 ns after the enable edge at ss_cold, the slowest corner for the pass
devices, and 0.48 ns after it at tt (tail_dc deck, ``tail_on_ns``), and the oscillator reaches 90% of its final amplitude 3.1 to 5.4 ns after
enable over the corners (osc deck).

The tail current was cut from the 3.0 mA of the first plan to 2.0 mA. The
bank's Q of 60 to 95 puts the tank's Rp near 1.1 kohm at code 0, and 3 mA
would have driven the drains about 1.1 V above vdd.

Buffer
------

The buffer is a pair of nfet source followers, 24 um wide, each biased by a
1.5 mA leg of the tail. At 62.5 uA/um they work at gm/id 5.3 to 7.3, so gm is
8 to 11 mS against the 1.6 mS admittance of the 100 fF divider load at
2.5 GHz. The divider load sees 1.47 V peak-to-peak differential or more at
every corner (osc deck, ``swing_vpp``, worst at code 31 on ss_hot).
