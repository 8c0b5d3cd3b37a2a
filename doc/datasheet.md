# secband_vco: 2.30 to 2.60 GHz LC VCO with bank-code calibration

secband_vco is an LC voltage-controlled oscillator macro on SKY130 (sky130A)
for the radio of a wireless microcontroller. A cross-coupled NMOS pair on a
centre-tapped met5 coil is tuned coarsely by a 5-bit binary MIM capacitor
bank and finely by an AC-coupled pfet_01v8 varactor. At enable the macro
searches for its own bank code by counting the synthesizer's divide-by-16
output against a 32 MHz reference, then holds that code and asserts done, so
the synthesizer closes its loop on a carrier within 0.6 of a band step of
its target. A differential source-follower buffer drives the divider.

The bank's off switches keep both bottom plates at a mid-supply bias through
weak devices, so their junctions stay reverse biased over the whole swing
and their gate oxide stays near 1.5 V. This keeps the off capacitance at its
smallest and fits 31 steps with at least 84% sub-band overlap into the band
at every corner.

## Block diagram

```
  vdd ──────────────┬─────────────── coil centre tap (lumped met5 spiral, outside the drawn core)
                    │
             p ─────┴───── n ─────────────► buffer ──► outp, outn (100 fF each, divider)
             │ pair      cross-coupled nfet_01v8, 2 x 160 um
             │ bank      5 bit, cap_mim_m3_1 + nfet switches, off plates at a mid bias ◄── code[4:0]
             │ varactor  pfet_01v8, AC-coupled, well on vtune ◄── vtune
             └── tail    quiet cascoded nfet mirror, 2.0 mA, 8 pF output, plus 2 x 1.5 mA buffer legs ◄── ibias, en
                                                           │
  refclk ──► search (SAR + nearest neighbour) ◄── fdiv (VCO / 16, from the synthesizer)
  en, target[12:0], ovr, code_ovr[4:0], short_window ──► search ──► code[4:0], done
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V analog and logic supply, ground |
| en | in | enable; low steers the tail current away from the pair, stopping the oscillator, and resets the search. Hold low for at least 3 us after vdd and ibias are present (calibration sequence). |
| ibias | in | bias current, 100 uA into a diode-connected nfet |
| vtune | in | tuning voltage, 0.2 to 1.6 V; the frequency rises with vtune |
| refclk | in | reference clock, 32 MHz |
| fdiv | in | carrier divided by 16, from the synthesizer's divider |
| target[12:0] | in | expected fdiv count in 1024 refclk cycles, f_target x 64 / f_ref (0.5 MHz a count); in short_window, the count in one 6-cycle window |
| ovr | in | override; high applies code_ovr, holds the search in reset with done low, and its release starts a complete search |
| code_ovr[4:0] | in | code applied while ovr and en are high |
| short_window | in | test mode with two decisions on 6-cycle windows |
| outp, outn | out | buffered differential carrier, 100 fF per side |
| code[4:0] | out | bank code in use; a higher code gives a lower frequency |
| done | out | search finished, code held |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Bias current ibias | | 100 | | uA |
| Tuning voltage vtune | 0.2 | vdd/2 | 1.6 | V |
| refclk frequency | | 32 | | MHz |
| Load on outp, outn | | 100 | | fF each |
| Logic inputs, source | | 500 ohm, 200 ps edges | | |

The figures below were simulated at four corners: tt (1.8 V, 27 C), ss_hot
(ss transistors, high resistors and capacitors, 1.62 V, 85 C), ss_cold (the
same at -40 C) and ff_cold (ff, low resistors and capacitors, 1.98 V, -40 C).

## Calibration sequence

1. vdd and ibias are applied with en low, and en stays low for at least
   3 us after both are present, while the tail's filtered mirror gate
   settles through its bypass. With en raised together with vdd and ibias,
   or tied to vdd, the gate charges through its 0.84 Mohm filter for about
   0.1 ms, the core fails to start within the start-up time, the search
   ends on a wrong code, and the search is never reset.
2. The synthesizer holds its loop open with vtune settled at mid-rail.
3. en rises. The carrier reaches 90% of its amplitude within 5 ns, and the
   search leaves reset after two refclk cycles.
4. The search makes five successive-approximation decisions, each after 4
   settling cycles on a 256-cycle window read back in 3 cycles, and then
   counts the codes either side of the target on 1024-cycle windows and
   keeps the nearer. A search ending on code 31 compares codes 30 and 31.
5. done rises 3395 refclk cycles (106.1 us) after en, and the code holds
   until en falls. The synthesizer may then close its
   loop.

| Mode | refclk cycles | Time at 32 MHz |
|---|---|---|
| normal: 2 reset sync + 16 start + 5 x (4 + 256 + 3) + 2 x (4 + 1024 + 3) | 3395 | 106.1 us |
| short_window: 2 reset sync + (6 + 3) + 1 + (6 + 3) | 21 | 0.66 us |

ovr high applies code_ovr at once and holds done low; its release starts a
complete search. A target above code 0 or below code 31 ends on that end
code.

Counts are whole numbers, so two codes can lie at the same count distance
from the target. The search then keeps the lower code of the pair, which
can be the farther carrier by up to one count (0.5 MHz, about 0.04 of the
smallest step). A target 0.086 count below the half-way point between codes
25 and 26 ends on code 25 with a residual of 0.504 step instead of 0.496,
so a tie costs at most 0.04 step against the 0.6 of the calibration row.

![Calibration](calibration.png)

The plot shows the code against time for the target half-way between the
sub-bands at band positions 11 and 12 at tt, from the model bench.

## Electrical characteristics

Min and max are over the four corners, typ is tt. Extracted figures come
from the sign-off run named at the end, model figures from the Verilog-A
model characterised in that run.

| Parameter | Conditions | Min | Typ | Max | Unit | Source, bench |
|---|---|---|---|---|---|---|
| Carrier, code 0 | vtune at mid-rail, settled | 2.681 | 2.725 | 2.776 | GHz | extracted, cover |
| Carrier, code 31 | vtune at mid-rail, settled | 2.002 | 2.093 | 2.185 | GHz | extracted, cover |
| Smallest band step | small signal, mid-rail | 12.36 | 13.08 | 13.65 | MHz | extracted, bank |
| Sub-band overlap | vtune 0.2 to 1.6 V, small signal | 83.7 | 106.6 | 124.9 | % of a step | extracted, bank |
| Sub-band overlap | codes 0/1 and 30/31, oscillating | 68.0 | 87.2 | 95.6 | % of a step | extracted, cover |
| Sub-band overlap, 20 mismatch samples | tt, small signal | 103.0 | | 107.7 | % of a step | extracted, bank |
| Tuning gain around mid-rail | relative, AC at 0.2 and 1.6 V | 1.15 | 1.21 | 1.21 | %/V | model |
| Tuning gain at mid-rail | code 16, small signal | 41.4 | 59.0 | 67.2 | MHz/V | extracted, pn |
| Tuning gain at mid-rail | code 16, on the oscillating carrier | 35.7 | 38.6 | 38.6 | MHz/V | extracted, pn |
| Start-up time to 90% amplitude | from en, codes 0 and 31 | 3.38 | 5.49 | 7.16 | ns | extracted, osc |
| Output swing, code 31 | 100 fF per side | 1.49 | 1.76 | 2.04 | V pp differential | extracted, osc |
| Output swing, code 0 | 100 fF per side | 1.55 | 1.80 | 2.13 | V pp differential | extracted, osc |
| Supply current | oscillating, buffer and bias included | 5.18 | 5.54 | 5.72 | mA | extracted, osc |
| Supply current, disabled | en low, tail leg steered to vdd | 2.29 | 2.34 | 2.37 | mA | extracted tail, scratch transient |
| Core margin gm Rp/2 | worst of codes 0, 16, 31 | 4.55 | 5.78 | 8.23 | | extracted, tank |
| Phase noise at 1 MHz | code 16, mid-rail, every term, estimate | -114.9 | -113.5 | -113.0 | dBc/Hz | estimate, pn |
| AM to FM | code 16, carrier change per 1% of tank amplitude | -0.97 | -0.21 | +0.59 | MHz | extracted, pn |
| Pushing | code 16, vdd 20 mV up | -9.9 | -2.3 | 3.9 | MHz/V | extracted, pn |
| Calibration residual | nine targets across the band | | 0.506 | 0.510 | band step | model |
| Calibration time | en to done | | 106.1 | 106.1 | us | model |
| Model against transistors | codes 4, 13 and 29 | | 0.008 | 0.056 | % | model and extracted, model |
| Search in short_window, settled | en to settled carrier, two decisions | 0.655 | 0.662 | 0.669 | us | extracted with the logic, system |

The carrier runs -0.02 to 2.2% above the small-signal resonance of the
loaded tank, most at code 0. The 8 pF on the tail's output holds the pair's
common source over the cycle, which keeps the carrier near the resonance
and cuts the AM to FM from -2.25 to -0.21 MHz per 1% at tt. The
phase-noise estimate adds the tank and pair, the tail near twice the
carrier and at the offset, the tuning path and the bank's bias in power.
The tail near twice the carrier (-116.7 to -118.8 dBc/Hz), the tuning path
(-118.9 to -120.8) and the tank and pair (-118.2 to -120.1) make nearly all
of it (doc/phase_noise.rst). The pushing is read 40 ns after a supply step
and is known to about a factor of 2. While en is low the tail steers its
leg's current into vdd, so that its filtered mirror gate does not move at
enable; the disabled figure is the tail's own, from scratch transients on
its extraction.

## Coil

The coil is a lumped model of a square spiral on met5, kept outside the
drawn core: outer diameter 426 um, width 20 um, spacing 2 um, 3 turns, centre-tapped.
It gives a differential inductance of 6.415 nH, a series resistance of
8.56 ohm at 2.45 GHz, and a Q of 9.32 at 2.45 GHz with its substrate
branches (coil bench, which has no corners). That Q is used unchanged in
every bench. Its values are derived by secband_vco/coil.py (doc/coil.rst).

## Device voltages

Peak voltages over the osc deck (codes 0 and 31, 45 ns) and the cover
deck's code-0 runs at three tunings (120 ns, off plates pumped), extracted:

| Device, voltage (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pair, drain to source | 1.46 | 1.48 | 1.55 | 1.43 |
| pair, gate to drain | 1.45 | 1.48 | 1.56 | 1.43 |
| bank switch, gate to plate | 1.78 | 1.67 | 1.69 | 1.92 |
| bank switch, drain to source | 0.99 | 1.03 | 1.06 | 0.94 |
| varactor, gate to well or diffusion | 1.84 | 1.74 | 1.56 | 1.92 |

Every device stays within 1.98 V at the four corners. The on bank switch's
pull-downs end on a floor 59 to 83 mV above ground, so its gate to plate
stays below the bound at 1.98 V. The peaks at the crossings of the
specification's ranges are in doc/crossings.rst. No row holds these peaks.

## Search logic

The search logic goes through the kit's stock OpenROAD flow for
sky130_fd_sc_hd (flow/, doc/flow.rst) with refclk at 31.25 ns and fdiv at
5.55 ns (180 MHz, above the 2.80 GHz the band reaches at ff_cold with vtune
at 1.6 V), timed at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V,
-40 C) corners with a 5% derate. The routed block has 831 cells (7196 um² of cells on a
20869 um² die), no routing or antenna violation, a worst setup slack of
0.625 ns (slow) and a worst hold slack of 0.153 ns (fast). The count bus,
which crosses from the fdiv to the refclk domain through the handshake
alone, is bounded to 10 ns of data path with its hold excepted, and only the
synchronisers' first stages are false paths. The transistor-level benches
run the search as Icarus RTL through d_cosim, not as this netlist.

## Typical curves

![Band chart](band.png)

The band chart gives the small-signal resonance of every code at vtune 0.2 V,
mid-rail and 1.6 V at tt (bank deck, extracted). The settled carrier lies 0.2
to 1.7% above it at tt.

![Start-up](startup.png)

![Phase noise](phase_noise.png)

The plots are written by `python3 doc/plots.py` from the sign-off run named
below.

## Layout

![Drawn core](layout.png)

| Block | Size (um) | Area (um²) | Devices extracted |
|---|---|---|---|
| pair | 25.8 x 16.8 | 432 | 88 |
| tail | 144.1 x 201.1 | 28975 | 49 |
| bank | 77.8 x 88.7 | 6902 | 199 |
| varactor | 53.2 x 61.5 | 3270 | 33 |

The four blocks are drawn by layout/draw.py and pass Magic and KLayout DRC
and netgen LVS in their own configurations. The coil, the buffer and the
wiring between the blocks are not drawn; the top level adds estimated wire
loads of 25 fF for the coil feed and 12 fF for the wiring between the blocks
on each tank net.

## Sources of the figures

Every figure above names its bench. "Extracted" figures come from the
sign-off run of `.ci/run` on a clean clone of 2026-12-24, in which the pair, tail, bank and varactor are
simulated from their capacitance-only extraction and the buffer and coil
from their schematics. "Model" figures come from the Verilog-A model in the
same run, characterised at each corner from that extracted core.
"Estimate" marks the phase-noise figure, a Leeson estimate from .noise at
the operating point with every low-frequency source through its sensitivity
measured on a settled carrier: ngspice has no periodic noise analysis.
