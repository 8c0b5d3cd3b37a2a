Coil
====

The tank inductor is a centre-tapped square spiral on met5, kept outside the
drawn core as a lumped model. Its centre tap goes to vdd, which is an AC
ground, and its two ends are the tank nodes p and n. The model is computed by
``secband_vco/coil.py`` and written to ``netlist/coil.spice``. That file is
generated and must not be edited by hand.

Geometry
--------

Each turn is a closed square ring, and the two halves of the winding change
rings at met4 crossovers placed at the top and bottom centre. One half holds
the left half of rings 0, 2 and so on, and the right half of rings 1, 3 and so
on, which makes the two halves mirror images. The centre tap sits on the
innermost ring.

=================  ==========
Outer diameter     426 um
Width              20 um
Spacing            2 um
Turns              3
Inner diameter     298 um
Winding length     4344 um
Crossovers         2
=================  ==========

The geometry is the constant ``CHOSEN`` at the top of ``coil.py``. L is
retuned by changing the turns or the outer diameter there and rerunning
``python3 -m secband_vco.coil``. The outer diameter went from 400 to 426 um
when the pair was narrowed to 2 x 160 um, which centres the band on the tank
with its drawn wiring rather than on the schematic alone (Crossings and band
margin, Band plan for the drawn core).

Element values
--------------

===========================================  ===============
Differential inductance L                    6.415 nH
Coupling k between the halves                0.627
Inductance of each half, L/(2(1+k))          1.971 nH
Series resistance Rs (at 2.45 GHz)           8.56 ohm
Overlap capacitance Cs, p to n               54.7 fF
Cox, each side                               279.3 fF
Csub, each side                              2.41 fF
Rsub, each side                              4.29 kohm
Q at 2.45 GHz, substrate included            9.32
Q at 2.45 GHz, Rs alone                      11.54
Differential parallel resistance, 2.45 GHz   1015 ohm
===========================================  ===============

The specification requires a Q of at least 8 at 2.45 GHz. The value above is
the one used in every bench. Rs is held at its 2.45 GHz value, so the
netlist gives a Q of 8.16 and a parallel resistance of 706 ohm at 2.0 GHz,
and 10.00 and 1278 ohm at 2.8 GHz.

Kit data
--------

Met5 is 1.26 um thick with a typical sheet resistance of 29 mohm/sq. Its
bottom is 5.371 um above the substrate, and 0.505 um above the top of met4,
which carries the crossovers. These figures are from the extract section of
the sky130A magic tech file. With a relative permittivity of 3.9 the oxide
gives 6.43 aF/um^2 to the substrate and 68.4 aF/um^2 to met4, within 2% of
the area capacitances in the same file.

The PDK does not state the substrate doping. The substrate leg of the kit's
own sky130_fd_pr__ind_05_220 model is 223.7 fF in series with 5.358 kohm, a
time constant of 1.20 ns (ind_05_125 gives 1.31 ns). The coil uses the same
Cox Rsub product of 1.20 ns. Csub follows from the dielectric relaxation of an
assumed 10 ohm cm bulk and stays below 1% of Cox. Note that a substrate near
the point where Rsub equals 1/(wCox) would cost far more Q: with 10 ohm cm
returning through 100 um, the 380 um coil first chosen fell to 5.4.

The model does not follow process corners. At the magic tech file's high and
low met5 sheet resistances (36 and 21 mohm/sq), Q would be 7.89 and 11.82.

Equations
---------

The inductance is the Greenhouse sum of segment terms ("Coupled Spiral
Inductor for RF Applications", Section 2). Each ring contributes four
segments, so N turns give 4N self terms, 2N(N-1) positive mutual terms
between parallel segments carrying current in the same direction, and 2N^2
negative terms between segments carrying opposite currents. Each mutual term
enters the sum twice. The self term of a segment of length l is equation 9
of "Design of On Chip Spiral Inductors for Millimeter Wave Frequency
Synthesizers", Section IV. The mutual term of two equal facing segments is
equations 10 and 11 of the same section, with the geometric mean distance of
the two strips taken from Greenhouse's series. Segments of unequal length
or offset ends are combined from equal-length terms over their end-to-end
spans. The inner diameter follows equation 8 and must be positive.

The remaining elements follow Section V of the same paper:

* Rs is equation 12, with the skin depth at 2.45 GHz (1.94 um) and the
  resistivity of met5 taken as sheet resistance times thickness.
* Cs is equation 13 with one W^2 overlap for each crossover.
* Cox, Csub and Rsub of each side are equations 16, 18 and 17. The paper
  calls the last two Csi and Rsi.
* The frequency-dependent parallel equivalents of the substrate branch are
  equations 14 and 15.

Q is equation 19 (Section V.A). Driven differentially, the two substrate
branches are in series across the coil, so the equation takes twice one
side's parallel resistance and half its parallel capacitance plus Cs. This
is exactly Im(Z)/Re(Z) of the netlist, which the testbench confirms.

With Rs alone, equation 19 reduces to wL/Rs. For the 60 GHz inductor of the
paper's Table I (Section VI), 154 pH and 1.76 ohm, this gives 33.

Netlist
-------

``.subckt coil p n ct vss`` contains, from p, half of Rs and one half
inductor to ct, then the other half inductor and half of Rs to n. The two
half inductors are coupled by a K element with k computed by the same
Greenhouse sums over the two halves of the winding, and each is sized
L/(2(1+k)), so the differential inductance from p to n is exactly L. Cs is
placed between p and n. At p and at n, Cox runs to an internal node that
connects to vss through Csub in parallel with Rsub.

The centre-tap connection and the crossover resistance are not modelled.

Verification
------------

``python3 benches/coil.py`` runs ngspice on an AC deck that includes the
netlist, with ct and vss grounded and 1 A driven from n to p. It prints
``q`` (Im(Z)/Re(Z) at 2.45 GHz) and ``l_nh`` (Im(Z)/w at 100 MHz, 6.402,
about 0.2% below L because of the Rs^2 C/L term in equation 19). It exits
non-zero when ngspice fails or a figure cannot be read.

``python3 -m secband_vco.coil --check`` exits non-zero when the committed
netlist differs from what the generator writes.
