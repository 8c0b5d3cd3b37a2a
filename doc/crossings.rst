Crossings and band margin
=========================

The band is centred on the tank as drawn. The wiring of the drawn pair, bank
and varactor adds capacitance to the tank nodes p and n, and that fixed
capacitance lowers the ratio f(code 0)/f(code 31), which the coil alone
cannot restore because it scales both ends alike. The pair is therefore kept
narrow, the bank unit is unchanged, and the coil is chosen on the extracted
core. The macro is also run outside CI at the crossings of the
specification's ranges, by ``make crossings``.

Band plan for the drawn core
----------------------------

================  =====================================  =======================
Part              Size                                   Before
================  =====================================  =======================
Pair, each side   nfet_01v8 w=160 l=0.15, 40 fingers     w=320, 80 fingers
                  of 4 um
Bank unit         two cap_mim_m3_1 of 4 x 3.85 um        unchanged
Coil              met5, 426 um outer, 20 um wide, 2 um   400 um outer, 5.781 nH,
                  spacing, 3 turns: 6.415 nH, Q 9.32     Q 9.34
================  =====================================  =======================

The goal is two band steps of margin at each end of the band at its worst
corner and crossing, where a band step is the local step on the oscillating
carrier at mid-rail tuning (code 0 to 1, or code 30 to 31, at that corner).
The margins are (f(0) - 2.60 GHz)/(f(0) - f(1)) and (2.30 GHz - f(31))/(f(30)
- f(31)). Code 0 is lowest with the passives high and hot (ss_hot, and
x_ff_highrc below), and code 31 highest with the passives low and cold
(ff_cold, and x_ss_lowrc below).

The 2 x 320 um pair supplied about 0.35 pF of the 0.62 pF tank at code 0
(tank deck, tt), the largest fixed part. At 160 um it supplies about 0.17 pF,
and its drawn wiring halves as well. The core margin gm Rp/2 stays above 4.5
at every corner and crossing, because the larger coil raises Rp as gm falls.
A wider bank unit would also raise the ratio, but the tuning reach in band
steps falls with the unit, and the upward reach was already 0.69 at
x_ff_highrc on the 320 um design against 0.6.

Drawn capacitance budget
~~~~~~~~~~~~~~~~~~~~~~~~

Capacitances below are per tank node, to AC ground. The tail counts as
ground for the differential mode, and capacitance between p and n counts
twice. Before drawing, the budget was estimated from the wire capacitances
in the extract section of the sky130A magic tech file (li sidewall 25.5
aF/um at a 0.14 um offset, met1 25.8 aF/um^2 and 40.6 aF/um fringe, met4 8.4
aF/um^2 and 36.7 aF/um fringe, poly 106 aF/um^2 and 55 aF/um fringe). The
extraction of the drawn blocks came out close to twice that estimate, and
the coil is centred on the extraction.

=====================================  ==========  ==========
Part (fF per node)                     Estimate    Extracted
=====================================  ==========  ==========
Pair drains, gates, buses and the      31          70
cross-connection, 2 x 160 um
Bank buses over the 31-unit array      45          88
and dummies
Varactor taps                          3           2
Buffer gate wiring (not drawn)         4           4
Top-level routing to the coil ports    25          25
(estimated load in vco.spice)
Total                                  108         189
=====================================  ==========  ==========

The extracted pair has 26.9 fF from each tank node to the tail, 12.4 fF to
vss and 15.5 fF between p and n. The extracted bank has 21 fF to ground and
the code lines, 7.6 fF between p and n, and 52 fF to the 31 bottom plates of
its side, which acts as ground capacitance in an on cell and adds to the
MIM in an off cell (Capacitor bank, Layout). The varactor adds 1.5 fF to
vss, and 11.1 fF from each tank node to its own gate node in parallel with
the coupling MIM. These figures are read from the extracted netlists of the
``make crossings`` run of 2026-12-23.

The allowance is what further capacitance the band can take. With the coil
as it is, code 0 comes down to two steps after about 20 fF more per node.
With the coil retuned (it lies outside the drawn core), the ratio holds two
steps at each end for about 100 fF more per node, judged from the schematic
runs with added capacitors below.

Choice of the pair
~~~~~~~~~~~~~~~~~~

Candidate pairs were run on scratch copies of the netlists with the budgeted
capacitance added to p and n as capacitors, at ss_hot, ff_cold, x_ff_highrc
and x_ss_lowrc, by the cover deck's transient at codes 0, 1, 30 and 31
(schematic, ``signoff sim``, 2026-12-23). The drawn wiring per node below
is the estimate for each pair width, and includes the 8 fF of estimated
block loads that the schematic then still carried. Each run used the 5.78 or
6.83 nH coil, and the margin at balance was found by scaling every frequency
by the square root of the inductance ratio.

===================  ===============  ===============  ===================
Pair                 Drawn wiring     Coil at balance  Margin at each end
                     per node (fF)    (nH)             (steps)
===================  ===============  ===============  ===================
2 x 320 um, 80 f.    112              5.45             1.0
2 x 240 um, 48 f.    94               6.06             2.5
2 x 200 um, 40 f.    87               6.42             3.2
2 x 160 um, 32 f.    80               6.83             3.9
2 x 160 um, 32 f.    116              6.65             3.7
===================  ===============  ===============  ===================

The 160 um pair was chosen and drawn in 40 fingers of 4 um, the finger of
the first drawing, with each gate contacted at both ends. The same runs on
the schematic without estimated block loads, with the 6.54 nH coil first
chosen for them, gave 5.6, 4.4 and 3.2 steps at code 0 and 2.2, 4.2 and 6.2
steps at code 31 for 120, 160 and 200 fF per node. The bank's extraction
then came in, and with it in place of the bank schematic plus 70 fF per node
for the pair, varactor and buffer, the 426 um coil balanced the ends at 3.1
and 2.6 steps. That coil is the one applied.

Figures of the chosen design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below is from the extracted core (pair, tail, bank and varactor
from their drawings, buffer schematic) with the 426 um coil, at the two
worst cases of each end. Frequencies are the overlap deck's mid-rail runs
(codes 0 and 1 to 120 ns, codes 30 and 31 to 45 ns), which the cover deck
reproduces to the last digit at ss_hot and ff_cold (``signoff sim
benches/crossings.toml cover``, 2026-12-23). The runs of the overlap deck
are those of the Crossings section below.

===========  =========  ==========  =======  ==========  ==========  =======
Corner       f(0)       Step at 0   Margin   f(31)       Step at 31  Margin
             (GHz)      (MHz)       (steps)  (GHz)       (MHz)       (steps)
===========  =========  ==========  =======  ==========  ==========  =======
ss_hot       2.6752     26.3        2.85     2.0713      14.5        15.8
x_ff_highrc  2.6735     27.6        2.66     2.0557      14.4        17.0
ff_cold      2.7299     20.4        6.37     2.2482      11.9        4.35
x_ss_lowrc   2.7409     19.9        7.09     2.2657      11.9        2.89
===========  =========  ==========  =======  ==========  ==========  =======

Both ends keep more than two steps at every corner and crossing. The core
margin on the extracted core is 4.54 at ss_hot and 4.59 at x_ff_highrc, its
lowest (tank deck, 2026-12-23). The other rows at the crossings are in the
next section.

On the schematic alone, without the drawn wiring, the same coil puts code 31
at 2.337 GHz at ff_cold (scratch run as above, 2026-12-23), above 2.30 GHz.
The coverage rows therefore hold only with the extracted core, which
``signoff/vco.toml`` simulates, and a run with ``--schematic`` misses
coverage_top at ff_cold.

Crossings
---------

The locked corners pair slow transistors with high passives and fast ones
with low passives, at the supply and temperature of each corner. The
crossings below cover the other combinations that the specification's
ranges allow (1.62 to 1.98 V, -40 to 85 C), each at the supply, temperature
and passives that are worst for the figures named.

================  =======  ========  =======  ========  ==================================
Crossing          Process  Res, cap  vdd (V)  Temp (C)  Worst case for
================  =======  ========  =======  ========  ==================================
x_ss_cold_hv      ss       high      1.98     -40       slow and cold, high supply
x_ff_hot_lv       ff       low       1.62     85        fast and hot, low supply
x_ss_lowrc        ss       low       1.98     -40       highest code 31
x_ss_lowrc_hot    ss       low       1.62     85        core margin and swing, low passives
x_ff_highrc       ff       high      1.62     85        lowest code 0, upward reach
x_ff_highrc_cold  ff       high      1.98     -40       downward reach, device peaks
================  =======  ========  =======  ========  ==================================

``benches/crossings.toml`` includes ``signoff/vco.toml`` and adds these
corners, so every bench and row is the sign-off configuration's own, and CI
never reads it. ``make -j 2 crossings`` (``benches/crossings.mk``) runs the
tank, cover, bank and osc decks and the block decks gmid, tail_dc,
bank_unit and varactor_cv once at each crossing, two at a time, without
mismatch samples, and gathers every printed figure and row into
``build/crossings/summary.txt``. The target fails when a run fails, and
also when a row is missed. The system decks are left out (about 12 minutes
a corner each).

The figures below come from the run ``make -j 2 crossings`` of 2026-12-23 on
the extracted core (pair, tail, bank and varactor from ``build/gds``, buffer
schematic), with the 2 x 160 um pair and the 426 um coil. That run stopped at
the osc deck at every crossing with "no such vector
xvco.xbank.xcell4_0.plate_p". The osc and overlap decks probe a bit-4 cell's
plates through the vco subcircuit, signoff renames a probe into the
extraction's labels only on an instance of a listed cell, and the drawing
labels plate p of that cell but not plate n. The osc and overlap figures
therefore come from copies of the two decks under ``build/`` that probe
``xvco.xbank.xcell4_0_plate_p`` for both plates (``signoff sim``, same
date), so their switch drain-to-source peak is not measured. The two decks
fail the same way in ``signoff run signoff/vco.toml``.

Rows
~~~~

================================  ==========  =======  =======  =======  =======  =======  =======
Row                               Limit       x_ss     x_ff     x_ss     x_ss     x_ff     x_ff
                                              cold_hv  hot_lv   lowrc    lowrc    highrc   highrc
                                                                         hot               cold
================================  ==========  =======  =======  =======  =======  =======  =======
Code 31 at mid-rail (GHz)         <= 2.30     2.078    2.237    2.266    2.256    2.056    2.065
Code 0 at mid-rail (GHz)          >= 2.60     2.706    2.707    2.741    2.712    2.674    2.698
Code 0 margin (steps)             2, goal     3.75     5.45     7.09     5.97     2.66     3.38
Code 31 margin (steps)            2, goal     14.8     5.39     2.89     3.79     17.0     15.9
Shift, halved step (%)            <= 0.05     0.028    0.026    0.030    0.027    0.025    0.028
Carrier drift, cover (%)          <= 0.01     0.006    0.004    0.002    0.006    0.009    0.003
Smallest step (MHz)               >= 0        13.86    12.47    12.05    12.07    14.28    14.21
Overlap, small signal (%)         >= 30       79.2     132      136      145      76.0     73.0
Reach up, small signal (steps)    >= 0.6      1.26     0.89     1.66     1.00     0.67     1.08
Reach down, small signal (steps)  >= 0.6      0.55     1.45     0.73     1.47     1.11     0.67
Overlap, carrier (%)              >= 30       67.3     124      118      144      71.3     61.9
Reach up, carrier (steps)         >= 0.6      0.92     0.97     1.23     1.12     0.72     0.85
Reach down, carrier (steps)       >= 0.6      0.69     1.20     0.92     1.25     0.92     0.73
Carrier drift, overlap (%)        <= 0.01     0.007    0.005    0.002    0.007    0.010    0.004
Core margin gm Rp/2               >= 2        6.07     5.62     7.42     5.59     4.59     6.86
Start-up t90 (ns)                 <= 50       3.88     3.84     3.38     4.21     4.39     3.48
t90 shift, tight tolerances (ns)  <= 1        0.0001   0.0006   0.0003   0.0007   0.0006   0.0002
Swing at the divider (V pp)       >= 0.6      1.75     1.76     2.06     1.73     1.52     1.69
Supply current (mA)               <= 10 (tt)  5.45     5.35     5.47     5.27     5.36     5.47
================================  ==========  =======  =======  =======  =======  =======  =======

The margins in band steps are read from the overlap deck's mid-rail runs as
in the Band plan section. Every row holds at every crossing except the
small-signal downward reach at x_ss_cold_hv, 0.55 steps against 0.6
(tuning_reach_down, bank deck). The carrier's own downward reach there is
0.69.

Downward reach at x_ss_cold_hv
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every code reads 0.55 to 0.58 steps of downward reach at this crossing, so
the cause lies in the varactor rather than the bank. At 1.98 V and -40 C the
varactor's gate bias is 1.30 V (varactor_cv deck), and its differential
capacitance is 50.9, 43.3 and 26.2 fF at vtune 0.2 V, mid-rail (0.99 V) and
1.6 V. The gate bias follows vdd one for one, less the diode's share,
while mid-rail follows vdd/2, so at the high supply mid-rail sits on the
flat, high-capacitance side of the accumulation step. The 2 x 320 um design
with the 400 um coil reads 0.53 steps there on the schematic (bank deck,
2026-12-23), so the miss comes with the varactor's bias and not with the
re-centred band. It is not mended here. A gate bias that follows mid-rail
would centre the step at every supply. Until then the case stands as a
listed miss.

Device peaks
~~~~~~~~~~~~

Peaks are the largest over the osc deck (codes 0 and 31 at mid-rail) and the
overlap deck's code-0 runs, where the off plates have been pumped up by the
swing for 120 ns.

================================  =======  =======  =======  =======  =======  =======
Peak (V)                          x_ss     x_ff     x_ss     x_ss     x_ff     x_ff
                                  cold_hv  hot_lv   lowrc    lowrc    highrc   highrc
                                                             hot               cold
================================  =======  =======  =======  =======  =======  =======
On bank switch, gate to plate     1.994    1.637    1.997    1.640    1.635    1.991
Off bank switch, plate to gate    2.047    1.631    1.939    1.598    1.728    2.065
Varactor, gate to well or diff.   1.965    1.748    1.952    1.747    1.762    1.959
Pair, drain to source             1.706    1.628    1.793    1.674    1.563    1.617
================================  =======  =======  =======  =======  =======  =======

At 1.98 V the on switch sees the supply on its gate plus the small residual
swing on its plates, 11 to 17 mV over 1.98 V, as at ff_cold. The off switch
at code 0 sees its pumped plate against a grounded gate, and with the slow
transistors or the high passives at 1.98 V that plate reaches 2.05 to
2.07 V. These are the largest peaks of the macro and exceed the 1.98 V that
every device is designed to stay within. No row holds them. The
tail-current amplitude loop of later work is the planned bound on the
code-0 swing.

Block decks
~~~~~~~~~~~

================================  =======  =======  =======  =======  =======  =======
Figure                            x_ss     x_ff     x_ss     x_ss     x_ff     x_ff
                                  cold_hv  hot_lv   lowrc    lowrc    highrc   highrc
                                                             hot               cold
================================  =======  =======  =======  =======  =======  =======
Pair gm/id (gmid)                 20.5     15.5     20.5     15.6     15.5     22.1
Tail current (mA, tail_dc)        1.981    1.973    1.981    1.985    1.973    1.975
Tail compliance (V, tail_dc)      0.230    0.322    0.230    0.283    0.322    0.251
Tail on after enable (ns)         0.48     0.57     1.10     1.05     0.45     0.29
Bank code 0 (fF, bank_unit)       220.2    193.4    200.1    201.1    211.7    212.1
Bank LSB step (fF)                13.80    9.36     9.14     9.11     14.09    14.07
Bank lowest Q                     57.0     55.0     77.6     45.0     40.3     71.6
Bit 0 time constant (ns)          9.1      9.3      7.0      12.2     12.1     6.8
Bit 4 time constant (ns)          10.7     12.1     8.1      15.1     16.0     8.5
Varactor range (LSB)              2.12     1.88     1.85     1.93     2.13     2.09
Varactor lowest Q                 44.3     41.5     44.1     38.7     42.1     47.2
Varactor oxide peak (V)           1.50     1.29     1.46     1.27     1.33     1.52
================================  =======  =======  =======  =======  =======  =======

The tail, bank and varactor work at every crossing. The bank's lowest Q,
40.3 at x_ff_highrc, stays above the 30 that ``signoff/bank.toml`` holds at
the locked corners, and every bank time constant stays within the 20 ns of
the plan.

Other misses met on the way
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the locked corner ss_hot the extracted core missed the carrier-drift
rows: 0.013% in the cover deck and 0.014% in the overlap deck against
0.01%, with code 0 still rising at 120 ns while its off plates pump up
(same runs as the Band plan table). The re-centred tank has a higher Rp at
code 0 (1.26 kohm at ss_hot on the extracted core against 1.09 kohm on the
first schematic, tank deck), so its swing pumps the plates further. Codes 0
and 1 now run for 150 ns, and the sign-off run ``signoff run
signoff/vco.toml`` of 2026-12-23 reads at most 0.0072% (band ends) and
0.0079% (every overlap run) at ss_hot. At the crossings the drift stayed
within 0.01% at 120 ns, at most 0.0098% (x_ff_highrc).

Since the run above, the overlap deck's runs have become part of the cover
deck, the osc and cover decks probe the labelled plates of the drawn bank
directly, and plate n of that cell is labelled too. The cover deck now
reads the band ends in runs of their own at a maximum step of T/100 and runs
the overlap and reach runs at T/50, reading code 1 and code 31 after a step
from code 0 and code 30, and the bank deck alters its code and
tuning sources in place of a reset for every code. ``make crossings`` has
not been run again after these changes, so the osc and overlap figures above
stay those of the deck copies described in the Crossings section, and the
cover and bank figures those of the decks at the time of that run.
