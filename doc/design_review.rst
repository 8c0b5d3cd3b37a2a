Design review
=============

The plan was reviewed before design work by working concrete failing cases
through it. The table keeps each finding with its fix and the test or run
that covers it. Every test or run named exists in this tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A small coil padded with MIM to reach the band carries the MIM's
       corner spread into both band ends, so code 31 misses 2.30 GHz at
       ff_cold.
     - critical
     - No pad. The coil's inductance is chosen from the sized parts' own
       capacitance (5.78 nH here, with a 320 um pair supplying MOS rather
       than MIM capacitance).
     - Now: the tank deck prints the code-0 capacitance at every corner, and
       the cover deck runs code 31 and code 0 at every corner.
   * - R2
     - Core margin and swing budgeted at 2.45 GHz. The lumped coil has a
       fixed Rs, so Rp is lowest at code 31 on ss_hot and the margin and
       swing fall there.
     - critical
     - Margin and swing budgeted at code 31, ss_hot.
     - Now: tank deck at codes 0, 16 and 31 with gm and Rp beside the margin,
       osc deck at code 31, every corner.
   * - R3
     - With the pair biased the tank's net conductance is negative, so the
       impedance phase never crosses zero and a zero-phase resonance finder
       fails.
     - critical
     - Resonance is the interpolated zero of the imaginary part of the
       differential admittance.
     - Now: known-answer tests of the finder (negative conductance, both
       signs, resonance between grid points, a sweep that misses, which must
       fail). Bank deck at tt against the cover transient at code 0 and 31:
       the transient reads 1 to 4% higher, the large-signal shift recorded in
       the failure notes.
   * - R4
     - Trapezoidal integration of a tank runs slow by about (wh)^2/12, 0.8%
       at 20 points a cycle.
     - critical
     - Maximum step T/100 in the runs whose frequency is judged against a
       limit (the band ends) and in the osc deck, and the figure must move less
       than 0.05% with the step halved. Runs that only compare carriers of
       one step size with each other (overlap and reach, the search runs)
       use T/50, where the 0.13% slowing is common to the carriers compared.
       The model integrates phase as a ramp.
     - Now: the cover deck runs both steps at every corner (row cover_step).
       Its overlap runs at tt on the extracted core, with fresh runs of
       every code as the deck had them before its code steps, run at T/100
       and at T/50 (``signoff sim signoff/vco.toml cover --corner tt`` of
       2026-12-23): overlap 103.36% and 103.38%, reach up 1.023 and 1.027
       steps, reach down 0.989 and 0.983 steps. tests/test_model.py counts
       the model's f/16 over 1024 reference cycles against its table within
       one count at two codes, and the model bench runs its agreement twice,
       at a step of 0.2 and 0.1 ns (model_step_shift_pct, under 0.0002%).
   * - R5
     - A 64-cycle SAR window resolves 8 MHz, so a wrong late decision leaves
       the nearest-neighbour pair off the target.
     - major
     - 256-cycle SAR windows, 1024-cycle final comparison (3395 cycles).
     - Now: the Icarus testbench sweeps 40 targets near the low band end on a
       behavioural source, and the logic bench sweeps targets 4573 to 4578 in
       0.5 MHz steps across the half-way point of codes 28 and 29 of its band
       around the model. Its step there, 11.3 MHz, is below the smallest step
       of any corner (12.4 MHz at ff_cold, bank deck).
   * - R6
     - The short-window cycle count left out the reset synchroniser and the
       readback cycles, so settle_us came to 1.0 us or more.
     - major
     - 21 cycles counted; bank plates recharge under 20 ns.
     - Now: the Icarus testbench counts the cycles from en to the final code;
       the system deck places en just after a refclk edge and prints each
       code change's cycle at every corner.
   * - R7
     - With every bias node starting at 0 V the 1 mV seed decays before the
       tail conducts, and t90 depends on tolerances.
     - major
     - The mirror gate stays biased while en is low and en switches the
       cascode gates. The deck starts from the settled enable-low state and
       applies the imbalance at the enable edge.
     - Now: the osc deck at codes 0 and 31 at every corner prints the seed
       left when the loop gain reaches 1 and the t90 shift under tenfold
       tighter reltol and vntol (row startup_tolerance).
   * - R8
     - Transient characterisation of 32 codes costs about 32 minutes a
       corner; AC alone misses a large-signal shift.
     - major
     - AC for every code, corrected by the transient-to-AC ratio. The shift
       measured here runs from -0.1 to 1.8% at code 0 to 2.5 to 4.2% at code
       31 and bends between, so the ratio is fitted as a quadratic in the AC
       frequency through codes 0, 12 and 31.
     - Now: the model bench at every corner, one transient through six codes
       at T/100, three for the fit and codes 4, 13 and 29 for the agreement
       (doc/model.rst).
   * - R9
     - The CI time estimate left out the fault phase.
     - major
     - Estimate stated as main phase plus faults.
     - Now: each CI run prints every configuration's sign-off time. The
       first full CI run on a clean clone took 1276 s, of which the sign-off
       run took 1252 s (spec 1248 s, the planted fault 3 s). The system deck
       is the longest run, about 12 minutes a corner on one core.
   * - R10
     - Off bank plates held at vdd expose the switch oxide to the coupled
       swing; a DC-connected varactor sees vdd plus the swing.
     - major
     - Off plates at a mid bias, AC-coupled varactor, peaks printed.
     - Now: the osc deck prints the peak voltages of pair, switch and
       varactor at codes 0 and 31 and at code 0 with vtune 0.2 and 1.6 V at
       every corner. The on switch reaches 1.99 V at ff_cold, stated in the
       README.
   * - R11
     - The transistor search bench can keep decisions clear only with targets
       outside the band, so it never sees mixed decisions.
     - minor
     - Two out-of-band targets per corner with margins printed; mixed paths
       left to the logic bench.
     - Now: the system deck prints each decision's margin in counts, and the
       logic bench runs four targets between codes whose decisions are mixed,
       around the model.
   * - R12
     - pfet_01v8's flat band near +0.2 V puts a DC-connected varactor's well
       on the tank.
     - minor
     - Connection chosen from C-V runs at every corner: AC-coupled
       accumulation mode, well on vtune.
     - Now: benches/varactor_cv.sp, results in the varactor notes.
   * - S1
     - The held code may be unable to reach a target on one side when the
       varactor's transition sits off mid-rail, while every other row passes.
     - major
     - Rows of this configuration: from mid-rail, vtune must move every code
       by at least 0.6 step each way within 0.2 to 1.6 V.
     - Now: bank deck (rows tuning_reach_up and tuning_reach_down) and the
       overlap transient deck at codes 0, 1, 30 and 31
       (reach_up_large_signal, reach_down_large_signal).
   * - S2
     - A synthesizer loop closed during the search pulls every code to the
       target, so the counts no longer tell the codes apart.
     - major
     - The port table states that the loop stays open and vtune settled at
       mid-rail from enable until done is high.
     - Now: the README's port table. No bench can show it, since the
       synthesizer is outside the macro.
   * - S3
     - An override read as a multiplexer lets the search run behind it and
       end on an end code; releasing ovr then leaves a wrong code with done
       high.
     - major
     - ovr holds the search in reset with done low; its release starts a
       complete search.
     - Now: the Icarus testbench covers release after enable and an ovr pulse
       mid-search.
   * - S4
     - Overlap judged at small signal reads high, since the swing averages the
       varactor's C-V curve.
     - major
     - Overlap also measured on the oscillating carrier at both bank ends and
       every corner, held to 30%.
     - Now: the cover deck's runs at codes 0, 1, 30 and 31 over three
       tunings (row overlap_large_signal).

Review of the first circuit
---------------------------

The first circuit was read and run again as it stood on the schematic: a
fresh clone through CI and through the two commands of the README, a 400 ns
run of code 0 at tt, the band ends at two crossings and an estimate of the
extracted core's cost. The cases below came from that reading, with the fix
made and the test or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A fresh clone's ``make check`` stopped with "No module named pytest",
       because only the CI script built a Python environment.
     - major
     - The Makefile builds .venv from requirements.txt, puts it first on
       PATH for every recipe and for signoff's post scripts, and every target
       that needs Python depends on it. The CI script calls ``make check``.
     - A fresh clone running ``make sim`` and ``make check`` with nothing
       installed by hand; the CI script on a clean clone.
   * - V2
     - Code 0 was still moving where the cover deck measured it (2.6627 GHz
       at 45 ns against 2.6663 GHz from 150 ns on), while the swing pumped
       the off plates from the 0.93 V mid bias to about 1.24 V.
     - major
     - A faster pull-up was tried and rejected: at l = 2 um the code-0
       carrier settled within 45 ns, but the bank's code-0 Q fell to 37 at
       tt and 23 at ff_cold. The runs that judge a code-0 frequency now
       last 150 ns (120 ns still left 0.013% of drift at ss_hot on the
       extracted core), code 31 45 ns; the overlap runs read code 1 for
       60 ns after a step from code 0 at 150 ns, and code 31 for 30 ns
       after a step from code 30 at 45 ns, with bit 0 turned on; each
       deck prints the change between its last two 20-cycle windows. The
       search runs print the change of the final carrier between their last
       two 100 ns windows. The code-0 runs also give the device peaks with
       the plates pumped, and the bank notes state the pumped plate voltage
       (1.15 to 1.42 V over the corners).
     - Rows cover_drift and overlap_drift (at most 0.01%), system_drift and
       system_low_drift (at most 0.05%), at every corner; known-answer
       tests of the drift measures.
   * - V3
     - Band ends held by 20 to 36 MHz over the corners and two crossings,
       which the drawn core's wiring would have taken away.
     - critical
     - The tank nets' drawn capacitance was budgeted before drawing, and the
       band was re-centred on the extracted core (see the crossings notes).
     - The cover deck on the extracted core at every corner, and at the
       crossings by ``make crossings``.
   * - V4
     - t90 was read at whole cycle ends, so it moved in steps of about
       0.4 ns and the start-up tolerance row read exactly 0.
     - minor
     - Each cycle's amplitude is placed at the middle of its cycle and the
       90% crossing is interpolated between the two cycles either side. On
       an exponential envelope (tau 5 ns, 2.5 GHz) the reading lies 4 ps
       from tau ln 10 wherever the crossing falls between cycles.
     - Known-answer tests of the measure (crossing between cycles, a shift
       under one cycle); row startup_tolerance.
   * - V5
     - The system deck took about 12 minutes a corner in one 2.19 us
       transient with both targets.
     - major
     - The two targets are two decks (system, system_low) that signoff runs
       side by side, each starting Icarus once, with the bench drive shared
       in benches/search_drive.spice. The target below the band has rows of
       the project's own at the limits of the specification's main-function
       rows. The search runs use a maximum step of T/50, since each of their
       figures compares the carrier with itself in the same run; at tt the
       decisions and their margins in counts were the same as with T/100.
       The block configurations run beside the core's, and make prints
       each configuration's time.
     - CI prints each configuration's time. In ``.ci/run`` on a clean
       clone of 2026-12-23 on 8 cores the core's sign-off run took 1447 s
       and the block configurations 13 to 163 s beside it; the whole run
       took 1472 s. The search decks still start after the cover deck and the
       shorter benches, as signoff starts runs in the order of the rows
       that need them, so the two run side by side only in part. With the
       model, logic, flow and phase-noise benches and their faults, CI on a
       clean clone of 2026-12-23 took 2685 s (core 2661 s: rows 2110 s,
       faults 550 s), over the 30 minutes it aims at (doc/failures.rst,
       Model bench in the fault phase).
   * - W1
     - With the pair drawn, a fault patched into its schematic changes
       nothing that is simulated.
     - critical
     - The circuit fault is now a slip in the pair's instance in vco.spice,
       which stays schematic (n on both tank ports), still aimed at
       core_margin.
     - The faults check of signoff/tank.toml, the tank deck alone on the
       extracted core.
   * - W2
     - The extraction writes every gate finger as a device, about 760
       against 208 on the schematic.
     - major
     - The pair was narrowed to 160 um, the bias diode drawn as 11 fingers
       instead of 110, the tail as one 8 um finger a mirror unit and 20 um
       cascode fingers (102 devices against 187 in its first drawing), the
       pair's dummies as one finger a row end, and the bank's dead
       decoupling device removed: 88, 102, 303 and 111 devices in the four
       extractions. One extracted tt run of each deck was timed first: a
       45 ns transient of the whole VCO took 51 s, and one search deck of
       1.06 us at T/100 took 21 minutes. The search decks now run at T/50
       to 1.09 us (0.97 us for the target below the band, which ends on code
       31) with the KLU solver (about 9 minutes), the overlap runs
       share the cover deck at T/50 and read code 1 and 31 after a code
       step instead of in runs of their own, the bank deck alters its
       sources instead of resetting the core for every code (28 s against
       66 s a run at tt, figures equal to four digits), and the transient
       decks use KLU.
     - CI prints each configuration's time (see V5).
   * - W3
     - The model bench, serial, with settled references on the extracted
       core and nine calibration runs, comes to about 20 minutes a corner,
       near the 30-minute time-out.
     - major
     - One extracted tt run was timed first. The references share one
       transient: code 0 runs for 150 ns while its plates pump and five
       more codes follow at 35 ns each, each turning more cells on. The
       nine calibrations are one ngspice run each at a maximum step of 1 ns.
     - The model bench's time in CI: 459 to 589 s a corner beside the other
       benches (chain transient 5 to 6 minutes, calibrations 2 minutes),
       and 550 s for its fault's rerun at the four corners at once.
   * - W4
     - A model-moving fault in a drawn block reaches nothing, and a fault
       that the characterisation sees cannot move the agreement.
     - critical
     - tests/faults/bank_code_order.patch swaps code3 and code4 at the
       bank's instance in vco.spice and is aimed at calibration_residual. The
       residual is counted along the band in frequency, so a search that
       misses the best carrier reads at least one step.
     - The faults check of the core's configuration.
   * - W5
     - The 13-bit count crosses from the fdiv to the refclk domain through a
       handshake alone; timed as synchronous it shows gaps of about 0.05 ns.
     - major
     - A maximum data-path delay of 10 ns on the bus, a third of the
       31.25 ns stability window, with its hold excepted; only the
       synchronisers' first stages are false paths (flow/constraint.sdc).
     - The flow bench's slack rows (doc/flow.rst).

Review of the drawn core and the model
--------------------------------------

A second review read and ran the tree with the drawn core, the model, the
logic's flow and the datasheet: a clean clone through CI, the crossings of
the core and block benches, the layouts, the model against its table,
fifteen calibration targets outside the project's nine, an
impulse-sensitivity phase-noise estimate at tt and a .noise of the tail.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - The phase-noise estimate left out the tail: 4.6e-10 A/rtHz at 1 MHz
       through about -75 MHz per mA of tail current gave about -92 dBc/Hz,
       against the printed -113.8.
     - critical
     - The pn bench prints every term (tank and pair, the tail near twice
       the carrier, the tail at the offset, the tuning path, the bank's
       bias) with the sensitivities measured on a settled carrier, and
       their sum. The tail was rebuilt quiet (filtered mirror gate,
       degenerated long-channel leg) and given 8 pF on its output.
     - The pn bench at the four corners in CI (phase noise document,
       Results). The sum meets the -112 dBc/Hz stretch at every corner;
       the tail's white term and the tuning term miss their -122 budgets
       (signoff/pending, pn_term_budget).
   * - X2
     - AM to FM of 2.3 MHz per 1% of tank amplitude at code 16, tt.
     - critical
     - Shares measured by freezing one block at a time: the pair's is
       almost all of it. The 8 pF on the tail output holds the pair's
       common source, which brings it from -2.25 to -0.21 at tt.
     - The pn bench prints ``am_to_fm_mhz_per_pct`` at every corner.
       ss_hot (-0.58), ss_cold (-0.97) and ff_cold (+0.59) miss the 0.5
       budget (signoff/pending, am_to_fm_corners; attempts in
       doc/failures.rst).
   * - X3
     - CI cost 214 CPU minutes, past what a 2-core machine finishes in
       120 minutes.
     - critical
     - The model-moving fault moved to signoff/calibration.toml, whose
       bench needs no transient; the tail, bank and varactor extract to
       49, 199 and 33 devices instead of 102, 303 and 111; code 0 pumps
       for 120 ns with the bank's pull-ups at l = 2 um; the
       tight-tolerance start-up runs end at 20 ns; the search decks start
       from the settled enable-low state; and every core runs one
       simulation at a time.
     - ``.ci/run`` prints its CPU minutes and each configuration's time:
       137.8 CPU minutes and 1430 s on a clean clone of 2026-12-24, still
       over 120 (signoff/pending, ci_cpu_time).
   * - X4
     - The open-loop swing takes an off bank switch to 2.075 and 2.092 V
       at two 1.98 V crossings, and an on switch to 1.99 to 2.0 V.
     - major
     - The on switch's pull-downs end on a floor node 59 to 83 mV above
       ground, which holds its gate-to-plate voltage to 1.902 V at
       ff_cold. The off switch is left to the amplitude loop: it reads
       1.998 V at x_ss_cold_hv and at most 1.92 V at the four corners.
     - bank_unit deck in signoff/bank.toml; osc and cover peaks in CI;
       the off switch is listed (signoff/pending, amplitude_loop).
   * - X5
     - The downward reach read 0.555 step against 0.6 with ss transistors,
       high passives, 1.98 V and -40 C, since the varactor's gate bias
       followed vdd.
     - major
     - The gate bias comes from a low-threshold pfet diode and a divider
       to ground, 0.86 (vdd - Vsg). Attempt 1 (0.88) read 0.83 there but
       0.54 at x_ff_highrc_cold; attempt 2 (0.86) reads 0.92 there and
       0.62 at x_ff_highrc_cold, where the oscillating carrier's
       downward reach is 0.55 (Varactor document, doc/crossings.rst).
     - ``make crossings`` (doc/crossings.rst); the miss at
       x_ff_highrc_cold is listed (signoff/pending,
       crossing_reach_down_ff_highrc_cold).
   * - X6
     - From a folder whose path had capitals, the model and logic benches
       ran no search and one run hung at 0% CPU.
     - major
     - The compiled search is copied into the run folder and named
       relative to it; Icarus's complaint and d_cosim's mismatched counts
       end the run as failures, and every run is bounded.
     - tests/test_cosim.py runs a search of the model from a folder with
       capitals, and the same search without its copy, which must fail.
   * - X7
     - The tail mirror's reference was one 8 x 0.3 um finger, about 3 to
       4% mismatch at one sigma, and no configuration simulated it.
     - major
     - The reference is a 48 um, l = 1.5 um unit with degeneration, 30
       times the old one's area, drawn as one finger at the centre of the
       leg's eight fingers, so the two share a centroid. A reference split
       into several fingers was drawn first (102 extracted devices for the
       tail) and merged to cut the extracted devices that every run of the
       core simulates.
     - signoff/tail.toml holds the tail current over 20 mismatch samples:
       1.98 to 2.00 mA in the clean-clone run of 2026-12-24.
   * - X8
     - The bank's trunks are not mirror images, its switches carry
       full-length first-metal strips, and vco.spice estimated only the
       coil feed.
     - minor
     - vco.spice now holds 12 fF a side for the tank wiring between the
       pair, the bank, the varactor and the buffer. The trunks and strips
       are not changed: a single 12 um switch finger needs its strips for
       its Ron.
     - tank deck at code 0 in CI; the trunks are listed
       (signoff/pending, bank_trunks).
   * - X9
     - At a whole-count tie the search keeps the lower code: 0.504 step
       instead of 0.496.
     - minor
     - The tie rule and its bound are stated in the datasheet.
     - The logic bench's sweep across a half-way point.
   * - X10
     - doc/crossings.rst and doc/bank.rst carried stale figures.
     - minor
     - Both regenerated from runs.
     - ``make crossings`` record in doc/crossings.rst.
   * - X11
     - No document required en low at power-up; en raised with vdd leaves
       the tail's filtered gate uncharged for about 0.1 ms.
     - major
     - Datasheet, calibration sequence: en low for 3 us after vdd and
       ibias.
     - No run; a documented order.

The plan for the amplitude loop
-------------------------------

One reviewer read the plan for the amplitude loop. The quiet tail and the
phase-noise terms were built first; the loop itself is the next work, and
signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - One start-up preset cannot serve every code: a preset for code 31 at
       ss_hot swings code 0 at ff_cold about 1 V above vdd.
     - major
     - A preset near the current the set amplitude needs, with a fast
       attack.
     - Not built (amplitude_loop in signoff/pending).
   * - Y2
     - A loop fast enough to settle in 0.5 us crosses over near 1 to 2 MHz
       and adds its own noise at 1 MHz.
     - major
     - Two speeds; the tail's flicker is budgeted with no help from the
       loop. The tail's term at the offset is -131.7 to -145.1 dBc/Hz
       without a loop.
     - pn bench's tail term in CI; the loop's own term is not built.
   * - Y3
     - The phase-noise budget did not add up in power.
     - major
     - Terms added in power from the tank term at the measured amplitude.
     - The pn bench prints each term, its share and the sum.
   * - Y4
     - The on bank switch reads 1.986 V at ff_cold at the normal swing.
     - major
     - On plates held on a floor 59 to 83 mV above ground.
     - bank_unit deck (1.902 V at ff_cold) in signoff/bank.toml.
   * - Y5
     - Half a microsecond of loop settling in every oscillating run would
       take CI to about 570 CPU minutes.
     - major
     - Not built yet; each deck is budgeted as time points times the cost
       of a point, and the extracted blocks were reduced (X3).
     - ``.ci/run`` prints its CPU minutes.
   * - Y6
     - Changing amp after done moves the carrier by more than a band step.
     - major
     - amp is to be latched at the rise of en.
     - Not built (amplitude_loop in signoff/pending).
