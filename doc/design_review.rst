Design review
=============

The plan was reviewed before design work by working concrete failing cases
through it. The table keeps each finding with its fix and the test or run
that covers it. "Now" marks a test or run that exists in this tree, "later"
one that comes with a part not built yet (the model, the logic bench around
the model, the layout).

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
     - Maximum step T/100 in every transient whose frequency is judged, and
       the figure must move less than 0.05% with the step halved. The model
       integrates phase as a ramp.
     - Now: the cover deck runs both steps at every corner (row cover_step).
       Later: the model's count test.
   * - R5
     - A 64-cycle SAR window resolves 8 MHz, so a wrong late decision leaves
       the nearest-neighbour pair off the target.
     - major
     - 256-cycle SAR windows, 1024-cycle final comparison (3395 cycles).
     - Now: the Icarus testbench sweeps 40 targets near the low band end on a
       behavioural source. Later: the same sweep around the model at the fast
       corner's step size.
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
     - AC for every code, corrected by the transient-to-AC ratio at two codes.
       The shift measured here is 1 to 4%, well above the 0.3% first
       assumed, so the correction is needed at every code end.
     - Later: the model bench.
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
     - Now: the system deck prints each decision's margin in counts. Later:
       mixed paths around the model.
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
     - Now: the overlap deck (row overlap_large_signal).
