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
             │ pair      cross-coupled nfet_01v8, 2 x 160 um
             │ bank      5 bit, cap_mim_m3_1 + nfet switches, off plates at a mid bias ◄── code[4:0]
             │ varactor  pfet_01v8, AC-coupled, well on vtune ◄── vtune
             └── tail    quiet cascoded nfet mirror, 2.0 mA, 8 pF output, plus 2 x 1.5 mA buffer legs ◄── ibias, en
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

The pair, tail, bank and varactor are drawn (layout/), pass Magic and KLayout
DRC and netgen LVS in their own configurations, and every deck of the core
simulates their extraction (capacitance only). The buffer and the coil stay
schematic. The figures below come from the sign-off run `signoff run
signoff/vco.toml` in `.ci/run` on a clean clone of 2026-12-24 (commits
f6c1337 and 5027ab6, with equal figures), on that extracted core, at the four corners of the specification (tt 1.8 V 27 C;
ss_hot 1.62 V 85 C; ss_cold 1.62 V -40 C; ff_cold 1.98 V -40 C; res and cap
follow the process). signoff labels them "on the schematic", since the
buffer has no layout. The bank's matching rows use 20 mismatch samples at
tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Code 31 at mid-rail (GHz) | at most 2.30 | 2.093 | 2.002 | 2.007 | 2.185 |
| Code 0 at mid-rail (GHz) | at least 2.60 | 2.725 | 2.681 | 2.690 | 2.776 |
| Sub-band overlap over 0.2 to 1.6 V (%) | at least 30 | 107 | 83.7 | 85.0 | 125 |
| Smallest step, 20 mismatch samples (MHz) | at least 0 | 13.05 to 13.10 | | | |
| Overlap, 20 mismatch samples (%) | at least 30 | 103 to 108 | | | |
| Start-up, t90 from enable (ns) | at most 50 | 5.49 | 7.16 | 5.54 | 4.13 |
| Swing at the divider load (V pp differential) | at least 0.6 | 1.76 | 1.49 | 1.64 | 2.04 |
| Supply current (mA) | at most 10 at tt | 5.54 | | | |
| Core margin gm Rp/2 (worst of codes 0, 16, 31) | at least 2 | 5.78 | 4.55 | 5.80 | 8.23 |
| Coil Q at 2.45 GHz | at least 8 | 9.32 | | | |
| Wrong search decisions, target above the band | 0 at tt | 0 | | | |
| Settling after two decisions, target above the band (us) | at most 1.0 | 0.662 | 0.669 | 0.667 | 0.665 |
| Wrong search decisions, target below the band | 0 at tt | 0 | | | |
| Settling after two decisions, target below the band (us) | at most 1.0 | 0.655 | 0.655 | 0.655 | 0.655 |
| Overlap of the oscillating carrier, codes 0/1 and 30/31 (%) | at least 30 | 87.2 | 69.3 | 68.0 | 95.6 |
| Reach up from mid-rail, every code (steps) | at least 0.6 | 1.01 | 0.71 | 0.72 | 1.43 |
| Reach down from mid-rail, every code (steps) | at least 0.6 | 1.07 | 1.13 | 1.13 | 0.85 |
| Reach up, oscillating carrier (steps) | at least 0.6 | 1.03 | 0.79 | 0.81 | 1.21 |
| Reach down, oscillating carrier (steps) | at least 0.6 | 0.79 | 0.80 | 0.75 | 0.71 |
| t90 shift, tolerances tightened tenfold (ns) | at most 1 | 0.0058 | 0.0004 | 0.0004 | 0.0019 |
| Carrier shift, transient step halved (%) | at most 0.05 | 0.014 | 0.014 | 0.016 | 0.016 |
| Carrier drift, band ends (%) | at most 0.01 | 0.003 | 0.004 | 0.003 | 0.002 |
| Carrier drift, every overlap run (%) | at most 0.01 | 0.003 | 0.006 | 0.003 | 0.002 |
| Final carrier drift of the search runs, above / below (%) | at most 0.05 | 0.002 / 0.003 | 0.005 / 0.003 | 0.001 / 0 | 0.004 / 0.005 |
| Calibration residual, nine targets (band steps, model) | at most 0.6 | 0.506 | 0.510 | 0.505 | 0.501 |
| Calibration time, en to done (us, model) | at most 150 | 106.1 | 106.1 | 106.1 | 106.1 |
| Model against transistors, codes 4, 13 and 29 (%) | at most 0.5 | 0.008 | 0.034 | 0.056 | 0.009 |
| Phase noise at 1 MHz, code 16, every term (dBc/Hz, estimate) | at most -112, stretch | -113.5 | -113.0 | -114.9 | -114.0 |
| Failed checks of the logic bench and the reset test | 0 at tt | 0 | | | |
| Routing and antenna violations of the search's flow | 0 at tt | 0 | | | |
| Worst setup slack of the flow, slow and fast corners, 5% derate (ns) | at least 0 | 0.625 | | | |
| Worst hold slack of the flow, slow and fast corners, 5% derate (ns) | at least 0 | 0.153 | | | |

The first ten rows, the two main-function rows for the target above the
band and the last eight are the specification's; the rest are this
configuration's own. The model, phase-noise, logic and flow rows come from
command benches or their post scripts: the model bench characterises the
Verilog-A model at each corner from the extracted core and runs the search
through d_cosim with it at nine targets (doc/model.rst), the phase noise is
an estimate that adds the tank and pair, the tail near twice the carrier
and at the offset, the tuning path and the bank's bias in power, each
low-frequency source through its sensitivity measured on a settled carrier
(doc/phase_noise.rst), the logic bench runs the search around the model at
tt (doc/logic.rst), and the flow bench takes the search through the stock
OpenROAD flow (doc/flow.rst). The logic and flow rows have no corner of
their own; the flow times its own slow and fast corners.

The band ends keep 3.4 band steps of margin at code 0 (ss_hot) and more
than 5 at code 31 (ff_cold). The 8 pF on the tail's output holds the
pair's common source, so the carrier now lies only 0.2 to 0.5% above the
small-signal resonance, against 1 to 4% before, and code 31 reads about
60 MHz lower than in the run of 2026-12-23. t90 is interpolated between
cycle centres. The drift rows hold every judged frequency to a settled
carrier: code 0 runs for 120 ns while the swing pumps its off bank plates
from the mid bias to 1.10 to 1.34 V, and the overlap runs read code 1 for
60 ns after a step from code 0, with those plates already pumped. The band
ends are read at a maximum step of T/100; the overlap and reach runs
compare carriers of one step size at T/50.

The phase-noise estimate meets the stretch at every corner with every term
in the sum, but three budgets of its own are still missed and listed in
`signoff/pending`: the tail near twice the carrier (-116.7 to -118.8
dBc/Hz) and the tuning path (-118.9 to -120.8) against -122 each, and the
AM to FM at ss_hot, ss_cold and ff_cold (-0.58, -0.97 and +0.59 MHz per 1%
of amplitude against 0.5).

At the crossings of the specification's ranges (`make crossings`, outside
CI, 2026-12-24) every row holds except the oscillating carrier's downward
reach with ff transistors, high passives, 1.98 V and -40 C, 0.55 step
against 0.6, which is listed in `signoff/pending`; doc/crossings.rst gives
every figure.

Four faults are planted by the faults check, each a patch applied to a copy:
the pair instanced with n on both tank ports (caught by core_margin in
signoff/tank.toml, a configuration of the tank deck alone), code3 and code4
swapped at the bank's instance (caught by calibration_residual_ac in
signoff/calibration.toml, whose model takes its table from the AC resonance
of the extracted core, so the rerun needs no transient), the search's
nearest-neighbour comparison turned the wrong way (caught by logic_bench),
and in the bank's configuration a unit capacitor drawn too large (caught by
its LVS).

`.ci/run` on a clean clone of 2026-12-24 (commit 5027ab6, 8 cores, no
HOME) was green in 1430 s and 137.8 CPU minutes, against 214 CPU minutes in
the review's run of the previous tree; an earlier clean-clone run of the
same circuits (f6c1337) took 1528 s and 146.4 CPU minutes, with every
figure the same. In the later run the core's sign-off took 1398 s and 120.2
CPU minutes, the calibration configuration 354 s and 10.6 CPU minutes, and
the block configurations 5 to 129 s each beside it. Two later clean-clone
runs of the same circuits on 2026-12-24 (b93e24c, and 6782d5b with one
ngspice thread in every deck) were green with every figure the same, but
took 3377 s and 328.2 CPU minutes and 3601 s and 354.1 CPU minutes. In the
second, the osc deck at tt took 212 s beside the other runs and 131 s run
alone. The earlier runs took 125.9 to 146.4 CPU minutes for the same work,
so the CPU time of a loaded run on this machine kind varies by more than a
factor of two between sessions. The 120 CPU minutes that a 2-core
machine needs are not yet reached, and `signoff/pending` says where the
time goes.

The datasheet (doc/datasheet.md) gathers these figures as minimum, typical
and maximum over the corners.

The coil is a 426 um square spiral on met5, 20 um wide with 2 um spacing and
3 turns: L = 6.42 nH differential, Q = 9.32 at 2.45 GHz. That Q is used
unchanged in every bench. Its derivation is in doc/coil.rst.

Peak device voltages come from the same run, over the osc deck (codes 0 and
31 at mid-rail, 45 ns) and the cover deck's code-0 runs at vtune 0.2 V,
mid-rail and 1.6 V (120 ns, off plates pumped, then code 1 for 60 ns):

| Device, voltage (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pair, drain to source | 1.46 | 1.48 | 1.55 | 1.43 |
| pair, gate to drain | 1.45 | 1.48 | 1.56 | 1.43 |
| bank switch, gate to plate | 1.78 | 1.67 | 1.69 | 1.92 |
| bank switch, drain to source | 0.99 | 1.03 | 1.06 | 0.94 |
| varactor, gate to well or diffusion | 1.84 | 1.74 | 1.56 | 1.92 |

Every device stays within 1.98 V at the four corners. The on bank switch's
pull-downs end on a floor 59 to 83 mV above ground, which holds its gate
to plate within the bound at 1.98 V. No row holds these peaks; the peaks at
the crossings are in doc/crossings.rst, and the later tail-current
amplitude loop is the planned bound on the code-0 swing.

The drawn blocks, each signed off alone by its configuration in signoff/
(same run):

| Block | Size (um) | Area (um^2) | Devices extracted | Own row (extracted, worst corner) |
|---|---|---|---|---|
| pair | 25.8 x 16.8 | 432 | 88 | gm - gds 13.9 mS at ss_hot, at least 6.7 |
| tail | 144.1 x 201.1 | 28975 | 49 | tail current 1.98 to 2.01 mA over the corners and 20 samples, 1.8 to 2.2 |
| bank | 77.8 x 88.7 | 6902 | 199 | lowest Q 32.6 at ss_hot, at least 30 |
| varactor | 53.2 x 61.5 | 3270 | 33 | range 1.80 bank steps at ff_cold, at least 1.3 |

The tail holds 8 pF of MIM on its output and a 0.84 Mohm, 10 kHz filter on
its mirror gate, so it is the largest block. While en is low it steers its
2.0 mA into vdd, so the disabled macro draws about 2.3 mA (listed in
signoff/pending).

![Drawn core](doc/layout.png)

![Start-up](doc/startup.png)

![Bank](doc/bank.png)

![Calibration](doc/calibration.png)

The plots are written by `python3 doc/plots.py` from the last sign-off run
(also the band chart and the phase-noise plot of the datasheet), and the
layout picture by `$PYTHON_EXE doc/layout_plot.py` from build/gds.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V analog and logic supply, ground |
| en | in | enable; low steers the tail current away from the pair, stopping the oscillator, and resets the search. Hold low for at least 3 us after vdd and ibias are present (calibration sequence). |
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
  sign-off, `signoff run`, on each configuration in signoff/. The other
  configurations run one after another beside the core's, with one
  simulation on each core, and each configuration's wall and CPU time is
  printed.

Both build what they need first: the Python environment in .venv from
requirements.txt, the coil netlist check, the Icarus model of the search,
the compiled Verilog-A model (build/vco.osdi, by OpenVAF) and the drawn
blocks in build/gds (`$PYTHON_EXE layout/draw.py`, where
$PYTHON_EXE is a Python with the klayout module). `make crossings` runs the
short benches at the crossings of the specification's ranges, outside CI.

The project needs `signoff`, the project's sign-off command, together with
ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus Verilog, yosys with
read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Magic,
netgen, KLayout's Python module, Python 3 (numpy, pytest and matplotlib are
installed into .venv by make), and the sky130A kit under $PDK_ROOT. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. While a row is
missed the run ends in SIGNOFF OPEN or FAIL, and `signoff/pending` lists
what is open and why.

## Files

| Path | Contents |
|---|---|
| netlist/ | one block a file: pair, tail, bank, varactor, buffer, the top level vco, and coil.spice (generated by secband_vco/coil.py) |
| benches/ | plain ngspice decks with their post scripts: tank, bank, cover, osc, pn, system and system_low (with search_drive.spice), the block decks gmid, pair_gm, tail_dc, tail_noise, bank_unit and varactor_cv, the command benches model and logic, and the crossings configuration with its make fragment |
| model/ | vco.va, the Verilog-A model of the carrier and its divide-by-16 (doc/model.rst) |
| rtl/ | search.sv and its d_cosim wrapper |
| flow/ | the stock OpenROAD flow of the search: configuration, constraints and the script that prints its figures (doc/flow.rst) |
| layout/ | the klayout.db drawing of pair, tail, bank and varactor (draw.py, one file a block, shared device rows in devices.py and rows.py) |
| secband_vco/ | coil model, measurement code (resonance, periods, amplitudes, drift), device peaks, bank figures, the model's table and calibration figures, the phase-noise terms, the search's d_cosim runs and VCD reader, and the flow's report readers |
| signoff/ | vco.toml with its locked limits, one configuration for each drawn block, tank.toml (the core margin alone, with the pair fault), calibration.toml (the calibration on a model from AC, with the bank fault), the shared corners (include/) and the pending list |
| tests/ | Python tests, the Icarus testbench, planted faults under tests/faults, test inputs under tests/cases |
| doc/ | the datasheet, block notes, the model, logic bench, flow and phase-noise notes, the crossings and band margin, the design review, the failure notes, and the plot scripts |
