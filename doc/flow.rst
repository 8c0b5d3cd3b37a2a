Flow of the search logic
========================

``flow/flow.py`` runs the bank-code search (``rtl/search.sv``, module
``search``) alone through the stock OpenROAD-flow-scripts flow
(``$FLOW_HOME``, platform sky130hd) from RTL to a routed, filled layout, then
times the final database at the slow and fast corners. It is the command
bench ``flow`` of ``signoff/vco.toml``::

    signoff sim signoff/vco.toml flow        # the bench alone
    python3 flow/flow.py /tmp/somewhere      # by hand, in a scratch folder

Files
-----

================================ ==============================================
File                             Content
================================ ==============================================
``flow/config.mk``               ORFS design configuration (DESIGN_CONFIG)
``flow/constraint.sdc``          clocks, ports and crossings; read by the flow
                                 and by the timing sessions
``flow/post_cts.tcl``            POST_CTS_TCL: the SDC again after the tree,
                                 then repair
``flow/sta.tcl``                 timing of the final layout at one corner
``flow/flow.py``                 runs the flow and both sessions, prints the
                                 figures
``secband_vco/flow_reports.py``  readers of the DRC report, the routing log and
                                 the session log (``tests/test_flow.py``)
================================ ==============================================

The script writes only in ``$SIGNOFF_DIR`` (or the folder named on its
command line): the flow's WORK_HOME ``orfs/``, ``make.log``, and
``sta_slow.log``, ``sta_fast.log`` with their ``slow.spef`` and ``fast.spef``.
It refuses a folder among the repository's sources or in ``$FLOW_HOME``, and
leaves no byte code in the repository. A failed make step, a missing report,
a DRC report or log it cannot read, or a timing session that did not print
every figure stops it with a non-zero exit.

Flow set-up
-----------

- Synthesis reads the SystemVerilog with yosys-slang (SYNTH_HDL_FRONTEND =
  slang), as ``tests/logic.mk`` does.
- CORNERS = slow fast, with SLOW_LIB_FILES ``sky130_fd_sc_hd__ss_100C_1v60``
  and FAST_LIB_FILES ``sky130_fd_sc_hd__ff_n40C_1v95`` from
  ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``, the kit's slow and fast
  corners, so that every repair sees both.
- SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN of 0.1 ns, so the repair ends a
  little past zero and the final extraction keeps both slacks positive.
- SKIP_CTS_REPAIR_TIMING = 1 and POST_CTS_TCL = ``flow/post_cts.tcl``: once
  the tree is built, the SDC is sourced again with ``::clock_tree_built`` set,
  so the port budgets count from the clocks' mean arrival
  (``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``), and then
  ``repair_timing_helper`` and ``detailed_placement`` run. SDC_FILE is unset by
  then, so flow.py passes the file as SEARCH_SDC.
- CORE_UTILIZATION 35 %, PLACE_DENSITY 0.55, CORE_MARGIN 4 um. With the
  default margin of 1 um, one trial left a met3 spacing violation between an
  edge pin (target[10]) and a VDD via stack at the core's edge for 30 router
  iterations, and routing took 5.5 minutes instead of 1.5.
- NUM_CORES = 2. The target is ``finish``, so the GDS is merged too.

After the flow, ``flow/sta.tcl`` runs once per corner, each in its own
openroad session with that corner's Liberty alone: it extracts the final
database with the PDK's OpenRCX rules (``rules.openrcx.sky130A.max.calibre``
at the slow corner, ``min`` at the fast one, cut resistances mcon 9.3, via
4.5, via2 and via3 3.41, via4 0.38 ohm), reads the SPEF, sources the SDC with
the tree built, propagates the clocks, sets ``set_timing_derate -early 0.95
-late 1.05`` and enables recovery and removal checks. Setup slack is the
worst of every max check (setup, recovery, the bounded crossings), hold slack
the worst of every min check (hold, removal).

Constraints
-----------

Clocks
~~~~~~

====== ======== ==============================================================
Clock  Period   Why
====== ======== ==============================================================
refclk 31.25 ns reference, 32 MHz
fdiv   5.55 ns  carrier / 16. The band reaches about 2.80 GHz (code 0 at the
                fast, cold corner, tuning at 1.6 V), 175 MHz; 180 MHz keeps
                some margin
====== ======== ==============================================================

Both have 0.2 ns setup and 0.05 ns hold uncertainty and are propagated once
the tree is built. The SDC sets the 5 % derates itself, so the flow repairs
against them.

Ports
~~~~~

The inputs en, ovr, code_ovr, target and short_window are quasi-static
configuration or asynchronous controls. They get input delays against refclk,
6.25 ns maximum and 0.1 ns minimum (a fifth of the period), counted from the
clock's mean arrival at its registers, and a ``sky130_fd_sc_hd__buf_4``
driver, as do the two clock ports. The outputs code, done, count, decided and
window get output delays of 6.25 ns maximum and 0 minimum against refclk, and
10 fF each. run_n = en & ~ovr resets both domains asynchronously; its
recovery and removal in the refclk domain are timed against refclk from these
input delays.

Crossings
~~~~~~~~~

refclk and fdiv are not declared asynchronous, since that would leave every
path between them unchecked. Every path between them is one of these, and
each has its exception:

======================================== ======================================
Crossing                                 Exception
======================================== ======================================
window (refclk) into gate_meta (fdiv),   false path to gate_meta's D: first
two-flop synchroniser                    stage of the synchroniser
gate_sync (fdiv) into ack_meta (refclk), false path to ack_meta's D: first
two-flop synchroniser                    stage
run_n release into en_meta, reset        false path to en_meta's RESET_B (its D
synchroniser                             is tied high): first stage
fcount[12:0] (fdiv) into count,          set_max_delay 10 ns
count_first and code_reg (refclk),       -ignore_clock_latency, and
through the handshake alone              set_false_path -hold
run_n (from the en and ovr ports) into   set_max_delay 12 ns
the fdiv registers' resets               -ignore_clock_latency, and
                                         set_false_path -hold
======================================== ======================================

The count bus has no synchroniser. The window closes, its fall returns through
gate_meta, gate_sync, ack_meta and ack_sync, and the readback waits at least
three refclk cycles after the close, so fcount has been still for at least
one refclk cycle (31.25 ns) when it is read (``doc/search.rst``). Timed as a
synchronous path, the timer relates the 31.25 ns and 5.55 ns clocks and finds
launch-to-capture gaps of about 0.05 ns that no repair can meet. The bound
therefore covers the data path alone, clock to Q, the comparisons and setup.
At 10 ns, a third of that window, it leaves the read more than 21 ns of margin
whatever the clocks' phase. The longest such path, fcount through the
comparisons and the nearest-neighbour choice into code_reg, takes 8.95 ns at
the slow corner with maximum RC, so a bound of a few ns would need that logic
restructured. Hold cannot fail on a bus that is still, so it is excepted.

The fdiv registers' release from run_n needs no relation to fdiv. run_n rises
while window is low, and window stays low for at least one refclk cycle after
it, so gate_meta, gate_sync, gate_last and fcount load their reset values on
every fdiv edge near the release, whichever way a register resolves. Their
recovery is bounded from the en and ovr ports, the 6.25 ns input delay
included, and their removal is excepted. Apart from these five crossings the
SDC has no exception.

OpenSTA warns ``STA-1010 No common period was found between clocks fdiv and
refclk`` whenever it meets a path between the clocks. Every such path is in
the table above, and ``report_checks`` between the two clocks lists only the
two bounded groups.

Figures
-------

============================ ==================================================
Figure                       Meaning
============================ ==================================================
violations                   routing DRC violations (``5_route_drc.rpt``,
                             checked against the router's last iteration) plus
                             antenna nets (last ``check_antennas`` of the
                             routing log)
setup_slack_ns               worst max slack over both corners
hold_slack_ns                worst min slack over both corners
drc_violations,              the parts of violations; antenna_pins as reported
antenna_nets, antenna_pins
setup_slack_CORNER_ns,       per corner
hold_slack_CORNER_ns
max_slew_violations_CORNER,  Liberty slew and capacitance limits, per corner
max_cap_violations_CORNER
check_setup_warnings_CORNER  groups of check_setup warnings (missing delays,
                             unclocked registers, unconstrained endpoints,
                             loops)
cells, cell_area_um2         logic cells (no fill, no taps) and their area
die_area_um2                 die of the layout
============================ ==================================================

Results
-------

Run ``signoff sim signoff/vco.toml flow`` of 2026-12-23 on 2 cores: 3 min
16 s in all (an earlier run with the same figures took 3 min 38 s). ORFS took
161 s of it: global routing 38 s, most of it pin access, and detailed routing
94 s (pin access again, then five iterations). The two timing sessions run
side by side in the rest.

============================== ================ =========== ===========
Figure                         Limit            slow        fast
============================== ================ =========== ===========
violations (DRC + antenna)     0                0
setup_slack_ns                 at least 0       **0.625**   3.869
hold_slack_ns                  at least 0       0.161       **0.153**
max slew / max cap violations                   0 / 0       0 / 0
check_setup warnings                            0           0
cells                                           831
cell area (um2)                                 7196
die area (um2)                                  20869
============================== ================ =========== ===========

The worst setup path is the fdiv counter's increment (fcount[1] to
fcount[3]) at the slow corner, 0.625 ns; the fcount-to-code_reg bound keeps
0.782 ns and the fdiv reset release 3.11 ns. The worst hold checks are the
removal checks of run_n at refclk registers (ack_meta, phase[4], count[11]),
0.153 ns at the fast corner, set by the 0.1 ns minimum input delay and the
flow's 0.1 ns hold margin. The routing was clean after 5 iterations, with no
antenna violation.
