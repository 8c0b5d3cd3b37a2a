Phase noise
===========

The phase noise of the carrier is estimated, not simulated. The pn testbench
(``benches/pn.sp``, with ``benches/pn_post.py`` and ``secband_vco/leeson.py``)
linearises the VCO at code 16 with vtune at mid-rail and builds a Leeson
estimate from the loaded tank and the .noise output at the tank. To this it
adds the frequency modulation caused by the baseband noise of the tuning
path. The stretch row phase_noise holds the sum at 1 MHz offset to
-112 dBc/Hz or better. It is printed and gates nothing.

Estimate
--------

The two parts are added in power:

* L_tank(df) = 10 log10((2 F k T / Ps) (1 + (f0 / (2 Q df))^2))
* L_tune(df) = 10 log10(Kv^2 S_v(df) / (2 df^2))

=====  ====================================  ================================================
Term   Meaning                               Taken from
=====  ====================================  ================================================
f0     resonance of the loaded tank          zero of Im(Y) of the whole tank, pair included,
                                             AC at the operating point
Rp     loss of the tank without the pair     1/(Re Y - Re Y_pair) at f0, with Y_pair from a
                                             second pair on the same bias, as in the tank
                                             testbench
Q      loaded Q of the tank                  (w0/2) Rp dB/dw = 2 pi f0 C Rp
V      differential peak amplitude           fundamental of v(p) - v(n) over the last three
                                             cycles of a 7 ns transient
Ps     carrier power                         V^2/(2 Rp)
F      excess noise factor                   total .noise at the tank over the part from the
                                             coil, bank and varactor, at f0
T      temperature of the corner
Kv     tuning gain (Hz/V)                    resonances at mid-rail - 20 mV and + 20 mV
S_v    tuning noise (V^2/Hz)                 .noise of vtune less the mean of the two
                                             varactor gate nodes, 10 kHz to 10 MHz
=====  ====================================  ================================================

Q is defined from the slope of the susceptance, so the coil's own
capacitances count as stored energy. It is therefore not the Im(Z)/Re(Z) Q of
the coil alone (Coil, Element values).

The .noise run at the tank covers 2.0 to 2.8 GHz with a points-per-summary
argument, so ngspice writes every device's output noise. The post script sums
the devices by block and interpolates to f0. Every noise current across the
tank reaches v(p) - v(n) through the same impedance at one frequency, so the
ratio F does not depend on the gain of the linearised core, whose net
conductance is negative. The post script fails when the devices do not add up
to ngspice's total within 0.1%.

The amplitude comes from a transient of 7 ns from the operating point, after
a kick of about 0.1 V across the tank. It takes about 7 s of the 20 s that the
testbench needs at a corner. The post script fails when the amplitude of the
last three cycles differs by more than 2% from that of the three before (1.1
to 1.3% in the run below). The fundamental is used rather than the waveform's
peak, since Ps is the power at the carrier. The current-switching value
(4/pi) I_tail Rp/2, with I_tail read on the second pair's tail, is printed
beside it as ``amplitude_switching_v`` and lies 2 to 14% lower.

Tuning path
-----------

Each varactor gate is fed from the gate bias through a 215 um res_high_po
line, about 245 kohm as extracted (Varactor, Layout), and the gate bias comes
from a poly divider decoupled by a 10 x 10 um nfet. The gate node's
capacitance with the feed resistor puts a corner near 2 MHz, so the feed's
noise is still present at 1 MHz. The 10 kohm vtune source reaches the n-wells
directly.

The capacitance follows the gate-to-well voltage, and Kv is measured by
moving the well. A noiseless behavioural probe, which loads no node, gives
vtune minus the mean of the two gate nodes, so S_v weights each gate's own
feed resistor with half of Kv and the common sources (the divider, the bias
diode and the vtune source) with all of it.

The poly resistors must make noise in .noise, or the tuning term would read
low. The post script lists every res_high_po segment of the varactor in the
noise at the probe and of the bank's bias in the noise at the bank's bias
node, and exits non-zero when any of them is silent. The bank's bias is read
at its own node because at the tank its noise is common mode. The extraction
holds 82 segments in the varactor and 3 in the bank's bias, and every one
makes noise at every corner.

Results
-------

The figures below come from ``signoff sim signoff/vco.toml pn --corner
tt,ss_hot,ss_cold,ff_cold -j 2`` of 2026-12-23 on the extracted pair, tail,
bank and varactor (capacitance only), with the schematic buffer and the
lumped coil. signoff labels them "on the schematic", since the buffer has no
layout. They are an estimate with the limits given below. Each run also
writes ``pn_offsets.csv`` (the tank term, the tuning term and their sum from
10 kHz to 10 MHz offset, 10 points a decade) into its folder for the
datasheet's plot.

====================================  =============================  =======  =======  =======  =======
Figure                                Printed as                     tt       ss_hot   ss_cold  ff_cold
====================================  =============================  =======  =======  =======  =======
L at 1 MHz (dBc/Hz)                   leeson_dbc                     -113.76  -114.60  -115.11  -113.85
Tank term at 1 MHz (dBc/Hz)           leeson_tank_dbc                -118.59  -117.62  -119.57  -119.42
Tuning term at 1 MHz (dBc/Hz)         tuning_dbc                     -115.49  -117.59  -117.03  -115.26
Excess noise factor F                 excess_factor                  10.40    9.52     10.62    12.16
Loaded Q                              q_loaded                       9.75     9.00     9.22     10.50
f0 (GHz)                              f0_ghz                         2.3312   2.2539   2.2425   2.4089
Rp (ohm)                              rp_ohm                         931      833      848      1036
Amplitude V (V)                       amplitude_v                    1.288    1.192    1.246    1.366
Carrier power Ps (mW)                 carrier_power_mw               0.891    0.853    0.915    0.900
Kv at mid-rail (MHz/V)                kv_mhz_per_v                   60.9     45.6     61.0     69.1
S_v at 1 MHz (nV/rtHz)                tune_noise_nv                  39.0     40.9     32.6     35.3
Pair, share of tank noise (%)         tank_share_pair_pct            90.3     89.4     90.5     91.7
Coil, share of tank noise (%)         tank_share_coil_pct            9.0      9.6      8.8      7.9
Varactor, share of S_v (%)            tuning_share_varactor_pct      91.1     90.2     90.1     91.7
vtune source, share of S_v (%)        tuning_share_vtune_source_pct  8.9      9.8      9.8      8.3
Varactor poly at the probe (nV/rtHz)  poly_varactor_nv               37.0     38.6     30.8     33.7
Bank poly at its bias node (nV/rtHz)  poly_bank_nv                   1.50     2.01     1.31     1.04
====================================  =============================  =======  =======  =======  =======

The poly figures are taken at 1 MHz.

The estimate meets -112 dBc/Hz at every corner, by 1.76 dB at tt, the worst.
The tuning term is the larger part at tt, ss_cold and ff_cold and equals the
tank term at ss_hot. The varactor's poly resistors, the gate feeds and the
divider behind them, make about 90% of S_v, so they limit the estimate
through the steep tuning gain at mid-rail. The tuning term exceeds the tank
term below 1 to 2.5 MHz offset, and the tank term dominates above. Within the
tank term the pair makes about 90% of the noise at f0 and the coil most of
the rest.

Mid-rail lies close to the steepest point of the C-V curve. At tt Kv is
61 MHz/V there, against about 24 MHz/V averaged over 0.2 to 1.6 V, and the
gate resistors' estimate in Varactor, C-V and Q gives -123 dBc/Hz at the
average gain and -115 dBc/Hz at the steepest point. The tuning term here
agrees with the latter.

On the schematic alone the band sits high, and code 16 resonates at
2.513 GHz at tt with Kv of 79.6 MHz/V. The estimate there is -111.72 dBc/Hz,
with a tuning term of -112.86 dBc/Hz, from the run
``signoff sim signoff/vco.toml pn --corner tt --schematic -j 2``
of 2026-12-23. The margin therefore depends on where mid-rail falls on the
C-V curve.

Limits
------

.noise linearises the core at its balanced operating point. The pair's noise
is then taken at its full small-signal gm, although under the large swing it
is switched for most of the cycle, so F (10 log10 F of 9.8 to 10.9 dB) is
probably pessimistic. Cyclostationary noise is left out, in particular the
tail's noise near twice the carrier, and so is the up-conversion of flicker
noise in the pair and the tail, which raises the close-in noise. The figure is
therefore neither a bound nor a simulation of the oscillator.

Kv is the small-signal gain at mid-rail. The carrier spreads each gate over
roughly 1 V of the C-V curve (Varactor, C-V and Q), which averages the step,
so the large-signal gain at mid-rail, and with it the tuning term, is
probably lower. This was not measured.

The bank's bias node also modulates the carrier, through the junction
capacitance of the off plates. In a scratch run on a copy of the tt deck
(2026-12-23), 2 uA into that node in either direction moved it by 8.5 mV and
the carrier by 0.28 MHz, about 33 MHz/V. With the 8.4 nV/rtHz at that node
at 1 MHz this path adds at most about -134 dBc/Hz, and it is not part of the
figure.

Only code 16 at mid-rail is estimated. At tt Rp runs from 754 ohm at code 31
to 1296 ohm at code 0 (``signoff sim signoff/vco.toml tank --corner tt`` of
2026-12-23), and Kv changes with the code and the tuning voltage. Other
codes and tuning voltages were not run.
