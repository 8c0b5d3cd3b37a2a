Logic bench
===========

The logic bench runs the bank-code search against the Verilog-A model of the
carrier. ngspice simulates the model (``model/vco.va``) and Icarus runs the
search (``rtl/search.sv`` in its wrapper ``rtl/search_cosim.sv``) through
d_cosim. Each search counts the model's divide-by-16 output over its own
windows and drives the model's code inputs, and its final code is checked
against the code nearest to its target, which the band table gives exactly.
The bench also runs the Icarus testbench of the search alone
(``tests/tb_search.sv``). It is the command ``python3 benches/logic.py``,
entered in the sign-off configuration as the bench logic, and its figure
failures is held at 0 by the row logic_bench.

Test set-up
-----------

The model runs from 1.8 V with vtune held at mid-rail through 10 kohm. Every
logic input comes from a 1.8 V pwl source with 200 ps edges through 500 ohm,
and changes 1 ns after a refclk edge. refclk is a 32 MHz pulse with 200 ps
edges through 500 ohm, crossing mid-supply at every multiple of 31.25 ns.
adc_bridges at mid-supply take the inputs and the model's fdiv (through
500 ohm) into the digital domain. A dac_bridge with 200 ps edges drives the
code through 500 ohm into the model. short_window is held low.

Every run compiles the Icarus model of the search from ``rtl/`` and the
model of the carrier from ``model/vco.va`` into its own run folder, so the
bench always simulates the sources as they stand. ngspice cannot restart
Icarus after a reset, so each deck starts it once and holds its searches as
successive enables in one transient:

==================== ============= ==========================================
Interval             refclk cycles Inputs
==================== ============= ==========================================
gap                  16            en low; target, ovr and code_ovr change
                                   after 8 cycles
search               3459          en high: 3395 cycles of search, then
                                   64 cycles (2 us) of held code
==================== ============= ==========================================

A search started by the release of ovr has the same 3459 cycles from the
release. The maximum time step of 2 ns keeps at least one time point in every
half period of fdiv. The three decks (band, sweep and control) run one after
another on one thread each.

Band table
----------

The table is an LC band like the typical corner's,
f(code) = 1 / (2 pi sqrt(L (C0 + code Cu))), with f(0) = 2.70 GHz and
f(31) = 2.26 GHz at mid-rail. Only the ratio Cu/C0 = 0.013783 matters, so L
is not needed. The step falls from 18.4 MHz between codes 0 and 1 to
11.0 MHz between codes 30 and 31. The count is the target unit, the expected
fdiv count in 1024 refclk cycles (f x 64 / 32 MHz, 0.5 MHz a count).

====  ==========  =======  ====  ==========  =======
Code  f (GHz)     Count    Code  f (GHz)     Count
====  ==========  =======  ====  ==========  =======
0     2.7000      5400.0   16    2.4439      4887.9
1     2.6816      5363.2   17    2.4302      4860.5
2     2.6635      5327.1   18    2.4168      4833.6
3     2.6459      5291.7   19    2.4036      4807.1
4     2.6285      5257.0   20    2.3905      4781.1
5     2.6115      5223.0   21    2.3777      4755.4
6     2.5948      5189.7   22    2.3651      4730.2
7     2.5785      5156.9   23    2.3527      4705.4
8     2.5624      5124.8   24    2.3405      4681.0
9     2.5467      5093.3   25    2.3285      4656.9
10    2.5312      5062.4   26    2.3166      4633.2
11    2.5160      5032.0   27    2.3050      4609.9
12    2.5011      5002.1   28    2.2935      4586.9
13    2.4864      4972.8   29    2.2821      4564.3
14    2.4720      4944.0   30    2.2710      4542.0
15    2.4578      4915.7   31    2.2600      4520.0
====  ==========  =======  ====  ==========  =======

The expected code is the one whose count is nearest the target. A target
within one count of the half-way point between two codes may end on either,
because each count of a 1024-cycle window can be off by up to one. A target
above code 0 or below code 31 must end on that end code.

Searches
--------

====================== =============== ============ ====================================
Search                 Target (count)  Expected     Purpose
====================== =============== ============ ====================================
above_band             5600 (2.80 GHz) 0            beyond the upper end
at_code_0              5400            0            on the upper end
mixed_code_5           5210            5            between codes, mixed decisions
mixed_code_10          5053            10           between codes, mixed decisions
mixed_code_22          4739            22           between codes, mixed decisions
mixed_code_26          4629            26           between codes, mixed decisions
centre                 4900 (2.45 GHz) 16           middle of the band
at_code_31             4520            31           on the lower end
below_band             4400 (2.20 GHz) 31           beyond the lower end
sweep_4573 to 4578     4573 to 4578    29, 29,      0.5 MHz steps across the half-way
                                       28 or 29,    point of codes 28 and 29 (4575.61),
                                       28 or 29,    where the steps are near their
                                       28, 28       smallest
override_before        4812            19           after the override release
override_during        5151            7            after the override release
after_en_drop          5283            3            after en was dropped at target 4680
====================== =============== ============ ====================================

The mixed targets lie 0.2 to 0.65 of a step from their expected code, and
their five decisions are both fast and slow. The first nine searches form
the band deck and the sweep forms the sweep deck. The control deck holds the last three, in this order:

- Override before a search. ovr and code_ovr = 5 are set while en is low. en
  rises, code_ovr changes to 27 after 32 cycles, and ovr is released after 64
  cycles.
- Override during a search. en rises at target 5151, ovr rises with
  code_ovr = 29 after 1100 cycles (four decisions made), and it is released
  64 cycles later.
- en dropped mid-search. en rises at target 4680 and falls after 2000 cycles,
  in the first nearest-neighbour window. The target changes to 5283 while en
  is low, and en rises again 16 cycles later.

Checks
------

A search is complete when it makes seven decisions, raises done once, holds
its code from done until en falls, and has done low and code 16 at 1 ns after
en falls.

====================== ========================================================
Check                  Pass condition
====================== ========================================================
icarus_reset_test      every check of the Icarus testbench passes; each failed
                       check counts as one failure of the bench
one per search         the code just before en falls is the expected code
override_before_search code equals code_ovr (5, then 27) with done low at every
                       refclk cycle from 1 ns after each change to the
                       release, then a complete search to the expected code
override_during_search one to six decisions before ovr rises, code 29 with done
                       low while ovr is high, then a complete search to the
                       expected code
enable_dropped         one to six decisions before en falls, code 16 and done
                       low 1 ns later, then a complete search to the expected
                       code
done_once_code_held    every search is complete
no_unknown             no x or z on code or done from 1 ns after the start of
                       each deck
enable_to_done         the longest time from en rising, or ovr falling, to done
                       is at most 150 us
====================== ========================================================

Note that a search which has not ended within its 3459 cycles (108.1 us)
shows no done and fails done_once_code_held and enable_to_done, even though it
might still end within 150 us.

The bench prints one line per check with its name, pass or FAIL, and what was
seen, then the figures search_us (the longest time from start to done) and
failures (the failed checks of both parts). A missing tool, a failed compile
or simulation, or a dump or testbench summary that cannot be read stops the
bench with a non-zero exit and no failures line.

The model itself is checked by ``tests/test_model.py`` in ``make test``. With
the same table it counts fdiv over 1024 refclk cycles at codes 5 and 26 and at
code 16 with vtune 0.25 V above and below mid-rail. Every count must lie
within one of the table, which at code 16 is scaled by the tuning gain of
0.05 /V times the offset from mid-rail.

Results
-------

The run ``signoff sim signoff/vco.toml logic`` of 2026-12-23 gave the figures
below, from the model with the table above.

=========================== =============================================
Result                      Value
=========================== =============================================
Icarus testbench            21 passed, 0 failed
Searches on expected code   18 of 18
Sweep, targets 4573 to 4578 codes 29, 29, 29, 28, 28, 28
Complete searches           18 of 18, each 3395 cycles from start to done
search_us                   106.093
failures                    0
Wall time                   2 min 25 s
=========================== =============================================

Both sweep targets within one count of half-way ended on their nearer code.
No x or z was seen on code or done. The bench does not run short_window mode,
which the Icarus testbench and the system decks cover, nor any tuning voltage
but mid-rail.

Planted fault
-------------

``tests/faults/nearest_compare.patch`` turns the nearest-neighbour comparison
the wrong way round, so the search keeps the code of the final pair that is
farther from its target. On a patched copy the bench printed failures = 33 on
2026-12-23: 14 of the 21 testbench checks, 16 of the 18 search checks (all but
the two sweep targets within one count of half-way) and the three override
and enable checks. done_once_code_held, no_unknown and enable_to_done passed.
