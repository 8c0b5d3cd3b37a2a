# secband_vco

secband_vco is a 2.30 to 2.60 GHz LC VCO macro on SKY130 (sky130A) for the
radio of a wireless microcontroller. It runs from 1.62 to 1.98 V over -40 to
85 C. After enable it searches for its own capacitor-bank code by counting the
synthesizer's divide-by-16 output against the reference clock, and then holds
that code, so the synthesizer receives a carrier within 0.6 of a band step of
its target.

```
  vdd ──────────────┬─────────────── coil centre tap (lumped met5 spiral, outside the drawn core)
                    │
             p ─────┴───── n ─────────────► buffer ──► outp, outn (100 fF each, divider)
             │ pair      cross-coupled nfet_01v8, 2 x 320 um
             │ bank      5 bit, cap_mim_m3_1 + nfet switches, off plates at a mid bias ◄── code[4:0]
             │ varactor  pfet_01v8, AC-coupled, well on vtune ◄── vtune
             └── tail    cascoded nfet mirror, 2.0 mA, plus 2 x 1.5 mA buffer legs ◄── ibias, en
                                                           │
  refclk ──► search (SAR + nearest neighbour) ◄── fdiv (VCO / 16, from the synthesizer)
  en, target[12:0], ovr, code_ovr[4:0], short_window ──► search ──► code[4:0], done
```

The core is a cross-coupled NMOS pair on a centre-tapped coil with its tail to
ground. The bank's off switches have both bottom plates held at a mid-supply
bias through weak devices, so their junctions stay reverse biased over the
whole swing and their gate oxide stays near 1.5 V. The search makes five
successive-approximation decisions on 256-cycle windows and then compares the
codes either side of the target on 1024-cycle windows, keeping the nearer.

## Results

Every figure below comes from the schematic (no layout is extracted yet), in
the run `signoff run signoff/vco.toml` of 2026-12-23 at the four corners of
the specification (tt 1.8 V 27 C; ss_hot 1.62 V 85 C; ss_cold 1.62 V -40 C;
ff_cold 1.98 V -40 C; res and cap follow the process). The bank's matching
rows use 20 mismatch samples at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Code 31 at mid-rail (GHz) | at most 2.30 | 2.182 | 2.097 | 2.109 | 2.266 |
| Code 0 at mid-rail (GHz) | at least 2.60 | 2.663 | 2.636 | 2.666 | 2.688 |
| Sub-band overlap over 0.2 to 1.6 V (%) | at least 30 | 108 | 84.6 | 87.1 | 129 |
| Smallest step, 20 mismatch samples (MHz) | at least 0 | 12.36 to 12.42 | | | |
| Overlap, 20 mismatch samples (%) | at least 30 | 106 to 108 | | | |
| Start-up, t90 from enable (ns) | at most 50 | 4.20 | 5.36 | 5.35 | 3.12 |
| Swing at the divider load (V pp differential) | at least 0.6 | 1.68 | 1.47 | 1.59 | 1.82 |
| Supply current (mA) | at most 10 at tt | 5.41 | | | |
| Core margin gm Rp/2 (worst of codes 0, 16, 31) | at least 2 | 6.08 | 4.70 | 6.19 | 8.66 |
| Coil Q at 2.45 GHz | at least 8 | 9.34 | | | |
| Wrong search decisions (short_window, two targets) | 0 at tt | 0 | | | |
| Settling after two decisions (us) | at most 1.0 | 0.655 | 0.675 | 0.655 | 0.655 |
| Overlap of the oscillating carrier, codes 0/1 and 30/31 (%) | at least 30 | 101 | 82.3 | 80.3 | 108 |
| Reach up from mid-rail, every code (steps) | at least 0.6 | 1.02 | 0.74 | 0.91 | 1.41 |
| Reach down from mid-rail, every code (steps) | at least 0.6 | 1.04 | 1.09 | 0.95 | 0.86 |
| Reach up, oscillating carrier (steps) | at least 0.6 | 0.99 | 0.79 | 0.91 | 1.13 |
| Reach down, oscillating carrier (steps) | at least 0.6 | 1.00 | 0.99 | 0.87 | 0.92 |

The first twelve rows are the specification's; the last five are this
configuration's own, for the tuning reach a held code needs and for the
overlap of the carrier itself. The run also holds the t90 shift under
tenfold tighter tolerances (at most 0.0002 ns against 1 ns) and the carrier's
shift when the transient step is halved (at most 0.027% against 0.05%).

The calibration, model agreement, logic bench, flow and phase-noise rows are
not built yet and stand in `signoff/pending` with every other open item.

The coil is a 400 um square spiral on met5, 20 um wide with 2 um spacing and
3 turns: L = 5.78 nH differential, Q = 9.34 at 2.45 GHz. That Q is used
unchanged in every bench. Its derivation is in doc/coil.rst.

Peak device voltages come from the osc deck in the same run, over codes 0
and 31 at mid-rail and code 0 at vtune 0.2 and 1.6 V:

| Device, voltage (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pair, drain to source | 1.43 | 1.39 | 1.44 | 1.44 |
| pair, gate to drain | 1.43 | 1.38 | 1.44 | 1.43 |
| bank switch, gate to plate | 1.81 | 1.63 | 1.63 | 1.99 |
| bank switch, drain to source | 1.03 | 1.02 | 1.07 | 1.01 |
| varactor, gate to well or diffusion | 1.80 | 1.69 | 1.57 | 1.87 |

Every device stays within 1.98 V except the on bank switch at ff_cold. Its
gate sits at the 1.98 V supply while its plates swing about 8 mV below
ground.

![Start-up](doc/startup.png)

![Bank](doc/bank.png)

The plots are written by `python3 doc/plots.py` from the last sign-off run.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V analog and logic supply, ground |
| en | in | enable; low stops the tail current and resets the search |
| ibias | in | bench bias current, 100 uA into a diode-connected nfet |
| vtune | in | tuning voltage, 0.2 to 1.6 V; the frequency rises with vtune |
| refclk | in | reference clock, 32 MHz |
| fdiv | in | carrier divided by 16, from the synthesizer's divider |
| target[12:0] | in | expected fdiv count in 1024 refclk cycles (f_target x 64 / f_ref); in short_window, the count in one 6-cycle window |
| ovr, code_ovr[4:0] | in | override; ovr high applies code_ovr, holds the search in reset with done low, and its release starts a complete search |
| short_window | in | test mode with 6-cycle windows and two decisions, for transistor-level runs |
| outp, outn | out | buffered differential carrier into 100 fF per side |
| code[4:0] | out | bank code in use; a higher code gives a lower frequency |
| done | out | search finished, code held |

The synthesizer must keep its loop open, with vtune settled at mid-rail, from
the rise of en until done is high. The search compares codes at a fixed
tuning voltage, and a loop that pulls each code towards the target hides the
difference between them.

Every input reaches the benches through a source impedance with real edges:
logic inputs from a 1.8 V pulse source with 200 ps edges through 500 ohm,
vtune through 10 kohm, ibias from a current source with 1 Mohm in parallel.

## Use

Two commands cover the work:

- `make sim` runs the VCO at the typical corner (tank, cover and osc decks)
  and prints its figures.
- `make check` runs every test (Python, the Icarus testbench of the search,
  the latch check, the coil netlist against its generator) and then the whole
  sign-off, `signoff run`, on each configuration in signoff/.

The project needs `signoff`, the project's sign-off command, together with
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, yosys with read_slang,
Python 3 with numpy, pytest and matplotlib, and the sky130A kit under
$PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
Until the open items are built the run ends in SIGNOFF OPEN or FAIL, and
`signoff/pending` lists what is open and why.

## Files

| Path | Contents |
|---|---|
| netlist/ | one block a file: pair, tail, bank, varactor, buffer, the top level vco, and coil.spice (generated by secband_vco/coil.py) |
| benches/ | plain ngspice decks with their post scripts: tank, bank, cover, osc, overlap, system, and the block decks bank_unit and varactor_cv |
| rtl/ | search.sv and its d_cosim wrapper |
| secband_vco/ | coil model, measurement code (resonance, periods, amplitudes) and bank figures |
| signoff/ | vco.toml, its locked limits and the pending list |
| tests/ | Python tests, the Icarus testbench, planted faults under tests/faults, test inputs under tests/cases |
| doc/ | block notes, the design review, the failure notes |
