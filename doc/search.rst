Bank-code search
================

The search (``rtl/search.sv``) chooses the capacitor-bank code after enable. It
counts the synthesizer's divide-by-16 output (fdiv) over windows timed by the
reference clock (refclk, 32 MHz), makes five successive-approximation decisions
on 256-cycle windows, and then measures the two codes on either side of the
target on 1024-cycle windows and keeps the nearer one. A higher code gives a
lower frequency. The code is then held with done asserted until en falls.

Ports
-----

============== ===== ===========================================================
Port           Dir   Description
============== ===== ===========================================================
refclk         in    reference clock, 32 MHz
en             in    enable; low resets the search asynchronously.
                     It must be low at power-up: tied high, the search is
                     never reset.
fdiv           in    carrier divided by 16, up to 180 MHz (ff_cold, code 0)
target[12:0]   in    normal mode: expected fdiv count in 1024 refclk cycles;
                     short_window: expected fdiv count in one 6-cycle window
ovr            in    override; high drives code from code_ovr and holds the
                     search in reset
code_ovr[4:0]  in    code applied while ovr and en are high
short_window   in    test mode with two decisions on 6-cycle windows, read at
                     the release of reset
code[4:0]      out   bank code, 16 while en is low
done           out   search finished, code held
count[12:0]    out   fdiv count of the last window, updated with each decision
decided        out   high for one refclk cycle with each decision
window         out   counting window in the refclk domain
============== ===== ===========================================================

The last three outputs are for benches. A flow that has no use for them can
leave them unconnected.

Target scaling
--------------

In normal mode the target is the expected count of fdiv in 1024 refclk cycles,
``target = f_target x 64 / f_ref``. A carrier of 2.45 GHz gives 4900, and one
count is 0.5 MHz. The successive-approximation windows last 256 cycles, so the
search compares four times the count with the target. One count of such a
window is 2 MHz of carrier.

In short_window mode the target is the expected count in one 6-cycle window,
``target = f_target x 6 / (16 x f_ref)``. A carrier of 2.45 GHz gives 28.7 and
one count is about 85 MHz. The system bench uses 35 (2.99 GHz, above code 0)
and 22 (1.88 GHz, below code 31), which keep every decision several counts
clear at every corner.

A decision finds the carrier fast when the count exceeds the target (four times
the count in the 256-cycle windows). Because counts are whole numbers, the
threshold lies half a count above the target.

Normal operation
----------------

========================== ================== ============================================
Phase                      refclk cycles      Action
========================== ================== ============================================
reset synchroniser         2                  en released through two flops
start                      16                 code 16 while the carrier starts
5 x (settle, window, read) 5 x (4 + 256 + 3)  bits 4 down to 0 decided
2 x (settle, window, read) 2 x (4 + 1024 + 3) lower, then upper code of the pair measured
total                      3395               106 us from en to done
========================== ================== ============================================

Each decision keeps the bit under trial when the carrier is fast and then sets
the next bit. The five decisions leave the highest code whose carrier is above
the target, so the target lies between that code and the next one up. That pair
is measured, and the code whose count is nearer to the target is kept. When the
two distances are equal the lower code of the pair is kept. When the search
ends at code 31 the pair is 30 and 31.

A wrong decision can only happen at a code within one count (2 MHz) of the
target, because the smallest step is about 12.6 MHz. That code is then one of
the pair, so the nearest-neighbour step still finds it. The residual is at most
half a step plus one count of the 1024-cycle window, 0.54 of the smallest step.
A target above code 0 ends on code 0 and a target below code 31 ends on code 31.

Short-window mode
-----------------

short_window is meant for transistor-level runs, where 3395 cycles cannot be
simulated. It is sampled when reset is released and must be steady from then
on.

================================ ============= ==============================
Phase                            refclk cycles Code after the phase
================================ ============= ==============================
reset synchroniser               2             16
window at code 16, readback      6 + 3         24 when fast, else 8
settle                           1
window at code 8 or 24, readback 6 + 3         bits 3 to 0 all take the
                                               second decision
total                            21 (0.66 us)  0, 15, 16 or 31
================================ ============= ==============================

With en raised just after a refclk edge (edge 0), the code changes on edges 11
and 21 and done rises on edge 21. A target outside the band ends exactly on the
end code.

Override and enable
-------------------

While ovr and en are both high, code follows code_ovr without delay, done is
low and the search is held in reset. When ovr falls the release passes through
the reset synchroniser and a complete search starts, so a pulse on ovr during a
search discards its decisions. When en falls, every register is reset at once,
code returns to 16 and done falls. Raising en again starts a fresh search.

Clock crossing and reset
------------------------

The window is a refclk register. It reaches the fdiv domain through two flops,
and the counter counts fdiv edges while the synchronised window is high,
starting again from one when the window opens. The synchronised window is
passed back into the refclk domain through two more flops. The count is read
when this returned window is low and at least three cycles have passed since
the window closed, so the count has been still for at least one refclk cycle.
With fdiv above 64 MHz the readback takes exactly three cycles including the
registered code update. A slower fdiv lengthens the readback, and an fdiv that
stops while a window is open holds the search in readback until en falls.

Every register has an asynchronous reset from en low or ovr high. The fdiv
domain needs it because fdiv stops while the carrier is off. The release is
synchronised by two refclk flops, and no register leaves its reset value until
the first of them is high. The first short window opens on the same edge as
the second flop rises, since the window register is loaded from the first
flop there. This one exception keeps the short-window search at 21 cycles.

Synthesis with yosys (``read_slang``, ``synth -top search``) gives no latch.

Co-simulation wrapper
---------------------

``rtl/search_cosim.sv`` places the search behind one input vector and one
output vector for ngspice's d_cosim with Icarus (timescale 1 ns / 1 ps). In the
deck each vector is listed from its most significant bit down.

============ ================= ============ ===================
din bits     search port       dout bits    search port
============ ================= ============ ===================
22           refclk            20:16        code[4:0]
21           en                15           done
20           fdiv              14           decided
19           ovr               13           window
18           short_window      12:0         count[12:0]
17:13        code_ovr[4:0]
12:0         target[12:0]
============ ================= ============ ===================

``make build/search_cosim.vvp`` compiles the model, and the system deck loads
it as ``$ROOT/build/search_cosim.vvp``.

Verification
------------

``make -f tests/logic.mk logic_tb`` builds and runs the Icarus testbench
``tests/tb_search.sv``. Its fdiv source follows a table of 32 codes, geometric from 2.72 GHz at code 0
to 2.18 GHz at code 31, divided by 16, with its phase moved from case to case.
It stops while en is low. The bench ends with ``N passed, N failed`` and exits
non-zero on any failure.

================================= ==================================================
Case                              Pass condition
================================= ==================================================
reset test                        no X or Z on code or done from the first en to done
eight targets inside the band     nearest code, residual at most 0.6 step, 3395 cycles
40 targets near the low end       residual at most 0.6 step, one count apart
targets outside the band          code 0 above code 0, code 31 below code 31
override                          code_ovr at once with done low, then a full search
override pulse mid-search         restart of 3395 cycles ending on the new target
en dropped mid-search             code 16 with done low, then a fresh full search
short window outside the band     codes 0 and 31 within 21 cycles
short window inside the band      target 27 ends on code 16 at cycle 21
================================= ==================================================

``make -f tests/logic.mk logic_synth`` runs the synthesis and fails on any
latch. The target ``logic`` runs both.

The system benches run the transistor VCO with the search in short_window
mode through d_cosim, one deck a target, since Icarus cannot be restarted
after an ngspice reset: ``benches/system.sp`` with the target above the band
(the search ends on code 0) to 1.09 us, and ``benches/system_low.sp`` with the
target below it (code 31) to 0.97 us, both with the drive of
``benches/search_drive.spice``. Each deck writes the digital nets to
``system.vcd``, and ``benches/system_post.py`` derives the figures below from
it.

======================== =================================================================
Figure                   Meaning
======================== =================================================================
wrong_decisions          decisions against the carrier frequency measured over their window
final_drift_pct          change of the final carrier between the last two 100 ns windows
settle_us                worst time from en until every divided period after the final
                         code stays within 0.5% of the final frequency
margin_counts_N          distance of each decision's count from the target
window_ghz_N             carrier frequency during each decision's window
code_change_cycle_N      refclk edge after en at which the code changes
final_code_N             final code of each enable period
======================== =================================================================

The final frequency is the mean over the last 20 ns of an enable period. A
carrier that still moves in the last 100 ns fails the bench, so settle_us
can be read up to about 0.93 us above the band and 0.81 us below it; a later
settling fails the bench rather than passing.
