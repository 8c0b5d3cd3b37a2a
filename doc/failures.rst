Design failures
===============

Each entry gives what failed, the cause and the fix. The bench or deck named
is the one that showed it.

Core and integration
--------------------

Tank far above the band with the first pair
    The first pair (two 48 um devices for 1.5 mA each at gm/id 8) and the
    5.3 nH coil resonated above 3.6 GHz at code 0 in the tank deck at tt. The
    parts outside the bank and the varactor came to about 0.14 pF
    differential, against about 0.46 pF in the frequency plan. A coil large
    enough to tune 0.33 pF to 2.72 GHz would need about 17 nH, which no met5
    coil of Q 8 reaches. The pair was widened to 320 um, where its gate
    capacitance supplies the fixed capacitance with the MOS spread rather
    than the MIM spread, and the tail was cut to 2.0 mA, since the bank's Q
    of 60 to 95 put Rp at about 1.1 kohm at code 0.

Carrier above the small-signal resonance
    The cover deck read code 31 at 2.367 GHz at ff_cold, 4% above the tank
    deck's small-signal resonance and over the 2.30 GHz limit. The shift
    held at 0.9 V peak-to-peak as at 2.0 V, so it is the large-signal
    capacitance of the switching pair and the bank rather than a slow bias
    node. The coil was enlarged from 380 to 400 um (5.30 to 5.78 nH), which
    centres the worst ends, code 0 at ss_hot and code 31 at ff_cold, 1.5%
    inside their limits.

Slow tail turn-on at ss_cold
    The osc deck's t90 was 31 to 36 ns at ss_cold against 3.5 to 7.5 ns at
    the other corners, and the seed left when the loop gain reached 1 was
    0.05 mV instead of about 1 mV. The supply current took 40 ns to reach its
    final value. At 1.62 V and -40 C the 1.0 V cascode bias gave the standard
    pfet of the enable transmission gate about 0.2 V of overdrive, and the
    nfet none, so the cascode gates charged through several kilohms. The pass
    devices are now nfet_01v8_lvt and pfet_01v8_lvt, with which the tail
    current is back to 90% 1.45 ns after the enable edge at ss_cold (tail_dc
    deck).

Tightened tolerances ignored after reset
    The osc deck's second transient, with reltol and vntol tenfold tighter,
    gave results identical to the last digit. ngspice's reset restores the
    deck's options, so an option set before it is lost. The option is now set
    after the reset.

Control variables in file names
    ``wrdata tank_$k.txt`` stopped with "k.txt: no such variable", because
    ngspice reads the period as part of the name. The decks write
    ``tank_{$k}.txt``.

Supply not saved for the mid-rail tuning
    The overlap deck took mid-rail from ``v(vdd)/2`` after an operating point,
    but its save list held only the tank nodes, so every mid-rail run got an
    empty tuning voltage. vdd is now saved.

Capacitor bank and varactor
---------------------------

Pull-up resistance spread over the corners
    The first off-state bias drove each long pull-up nfet (w=0.42 l=4) with its
    gate at vdd and its source at a vdd/2 divider. Its resistance at zero
    drain-source voltage ranged from 136 kohm at ff_cold to 1.05 Mohm at
    ss_cold, because the gate overdrive is small and set by the threshold. A
    value low enough for a 20 ns recharge at ss_cold would have left an
    off-state Q of about 20 at ff_cold (estimated from the plate parasitic). The mid bias is now the source of a diode-connected nfet of the
    same channel length, and every pull-up copies its gate-source voltage, so
    the resistance follows the bias current. The bank's code-0 Q is now 48 to
    95 and the one-cell time constant 4.8 to 14.7 ns over the four corners.

Bias sag when bit 4 turns off
    Turning off 16 cells at once charges 32 plates from the mid bias. With a
    10 uA bias the node fell from 0.96 to 0.66 V at tt, and the plate time
    constant was 27 ns at ss_hot. Doubling the MOS decoupling changed nothing,
    because an nfet gate at 0.8 to 1 V is barely inverted and gave only 1.7 pF
    for 800 um^2. The diode width was doubled to 110 fingers and its current
    raised to 23 to 40 uA, so the follower recharges the node itself. The bit-4
    time constant is now 19.5 ns at ss_hot, the worst case.

Decoupling device outside the model bins
    An nfet_01v8 decoupling device of w=30 l=30 stopped ngspice with "could not
    find a valid modelname", because no bin covers a 30 um length. The device
    is now w=40 l=20 nf=2.

Unequal switch junctions on the two plates
    The first switch used nf=4, which gives two drain strips and three source
    strips (1.74 against 2.61 um^2), so the p and n plates of every cell carried
    different junction capacitance. nf=3 gives equal areas. The MIM was
    lengthened from 3.8 to 3.85 um to restore the 11.7 fF step.

Varactor oxide in the DC connections
    With the gate on vtune and the well on the tank, or the reverse, the gate
    oxide sees vdd plus the 0.6 V swing minus vtune, 2.38 V at ff_cold with
    vtune at 0.2 V. Both DC connections were rejected for AC coupling, which
    keeps the oxide below 1.5 V.

Inversion step off mid-rail at ss_cold
    AC coupling with the gate grounded uses the inversion step, which sits at
    vtune 0.80 to 1.05 V. At ss_cold mid-rail (0.81 V) fell in the depletion
    valley, where lowering vtune reduced the capacitance by under 0.1 LSB before
    accumulation raised it again. The varactor now uses the accumulation step,
    placed by a gate bias that follows a pfet diode in temperature.

Low varactor Q in accumulation
    The first accumulation design (one w=28 l=0.5 device per side) had a Q of 35
    to 37 at low vtune. The kit's pfet model attaches a fixed body resistance to
    every instance, so Q falls in proportion to the width of one instance (21 for
    a single 45 um device, 198 for 5 um). Each side is now nine 5 um devices with
    their own well ties, and the gate length is 0.35 um, which also softens the
    step. The lowest Q is now 160 (ff_cold).

Gate-bias diode starved by its divider
    In the first gate-bias network the divider fed more current into the diode
    node than its load resistor drew, so the pfet diode was off and the gate
    bias no longer followed temperature (1.223 V at ss_hot against 1.216 V at
    ss_cold). The load resistor was shortened to 150 um and the divider
    lengthened to 455 um, so the diode carries most of the load current, and
    the gate bias now moves from 0.97 V (ss_cold) to 1.11 V (ss_hot).

Search logic and system deck
----------------------------

Short-window search one cycle over budget
    Counting the cycles of the first register-transfer design gave 22 cycles from
    en to the final code against 21. The first window opened on the edge after the
    reset synchroniser's second flop rose. The window register is now loaded from
    the first synchroniser flop while the second is still low, so the window opens
    on the same edge as the release (edge 2), and the code changes on edges 11 and
    21. Every other register keeps its reset value until the first flop is high,
    so none of them changes on the edge that may follow the asynchronous release.

Icarus warnings on constant part selects
    Icarus 13 printed "constant selects in always_* processes are not fully
    supported" for every slice of the code register in the next-code logic. The
    successive-approximation update is now written with a trial-bit mask and whole
    vectors, which Icarus, Verilator and yosys read without a warning.

``inside`` not supported by Icarus
    The testbench used ``code inside {...}`` for a short-window check and Icarus
    refused it ("inside expressions not supported yet"). The check was rewritten as
    a known-answer case (target 27 ends on code 16), which also catches a shifted
    comparison threshold that the set membership let through.

Testbench hang on an unknown code
    With a broken counter clear, the code went unknown and the behavioural fdiv
    source computed a delay from ``f_vco[code]``. The delay was zero, and the run
    never advanced in time. The source now runs at the code-16 frequency while the
    code is unknown, and a 20 ms watchdog ends the run as a failure.

Icarus cannot be restarted after an ngspice reset
    A deck with two transients separated by ``alterparam`` and ``reset`` ran the
    first search correctly. In the second, libvvp reported "This VVP simulation has
    already run and can not be reused" and d_cosim warned of mismatched input and
    output counts (23/0 and 21/0), so the search was absent. The two targets now
    share one transient. en falls after the first search, the target changes while
    en is low, and en rises again for the second search, with a fresh start-up
    imbalance on the tank.

Second start of the transistor VCO stopped by the time step
    With the transistor VCO at tt, the first search ran, but the transient stopped
    at the second enable edge (1.1885 us) with "Timestep too small ... trouble with
    node vkick#branch". The start-up kick and en had their breakpoints at the same
    instant, and the comparator, with its threshold at 0 V, toggled the divider on
    numerical residue while the carrier was stopped (seen before the first enable).
    A shortened deck with the second edge at 438.5 ns did not fail. The kick now
    starts 100 ps after the en edge and the comparator threshold is 10 mV. With
    both changes the full 2.19 us run completed. The two changes were made
    together, so which of them cleared the failure is not known.

Slow carrier drift hidden by the final average
    The first settling measure took the final frequency as the mean over the last
    100 ns of an enable period. A carrier that settles with a 300 ns time constant
    stayed within 0.5% of that mean over the last 100 ns and passed, as the unit
    test of that case showed. The final frequency is now the mean over the last
    20 ns, and any divided period outside 0.5% of it in the last 100 ns fails the
    bench.

Varactor reach at ss_hot
------------------------

Upward tuning reach short at ss_hot
    The bank deck gave an upward reach of 0.455 band steps at the worst code
    at ss_hot, and the overlap deck 0.350 at codes 0, 1, 30 and 31, against
    the 0.6 needed. The MIM's cap_high corner makes the bank step about 14 fF
    there against 11.65 fF at tt, while the MOS capacitance does not follow,
    and mid-rail (0.81 V) sits on the low-capacitance side of the step at
    85 C. Most of the shortfall came from the varactor's C-V itself. With
    source and drain on vtune the channel began to invert above vtune 1.4 V,
    and the differential capacitance rose again from 24.3 fF at 1.4 V to
    25.8 fF at 1.6 V, so the fall from mid-rail was only 6.4 fF. The gate
    swing of about 0.5 V peak reached further into inversion, which is why the
    large-signal reach was lower still. tt lost reach the same way (0.73 large
    signal against 0.95 small signal).

Diffusions moved to vss
    Source and drain of every varactor device were moved from vtune to vss,
    with the well still on vtune, so the body effect holds the channel out of
    inversion. Sizes and the gate bias were left as they were. The block C-V
    now falls monotonically to 1.6 V at every corner, and at ss_hot the
    differential capacitance at 1.6 V fell from 25.8 to 21.7 fF with mid-rail
    unchanged (32.1 fF). Reach up and down in the bank deck is 1.02 and 1.04
    at tt, 0.74 and 1.09 at ss_hot, 0.90 and 0.95 at ss_cold, and 1.41 and
    0.86 at ff_cold. In the overlap deck it is 0.99 and 0.99, 0.79 and 0.98,
    0.87 and 0.86, and 1.13 and 0.92 in the same order. The carrier at code 0
    and mid-rail stays at 2.636 GHz at ss_hot, and code 31 at 2.266 GHz at
    ff_cold. The lowest varactor Q is 158 (ff_cold, 160 before). The oxide now
    also carries the gate-to-diffusion voltage, which peaks at 1.79 V at
    ff_cold.

Drawn core
----------

Tank nodes loaded by the pair's own sources
    The first drawing of the pair carried full met1 and met2 columns on every
    source and drain, and its extraction put 115 fF from each tank node to
    the tail. With the drain columns cut back, eight met3 wires in each half
    still put 41 fF between p and n, and the capacitance at p in the pair_gm
    deck was 879 fF against 718 fF on the schematic at tt. The drains now
    carry met1 only over the 1 um next to their bus, only the end of every
    column is lifted to met2, and each half has one met3 wire per net. The
    extraction gives 51 fF to the tail, 26 fF between p and n and 843 fF at
    p.

Varactor gate-bias decoupling device off
    LVS of the drawn varactor found the decoupling device's gate on gbias
    in the layout and on vss in the schematic, whose line read drain gbias,
    gate vss. The device was off, and gbias was held only by its drain
    junction of a few fF. The schematic now has the gate on gbias and source,
    drain and body on vss, as drawn.

Varactor Q lost in the gate resistor's capacitance
    The extracted varactor_cv deck gave a lowest Q of 39 to 47 over the
    corners against 132 to 143 on the schematic. The 215 um gate resistor is
    a distributed RC line with about 0.14 fF of substrate capacitance per um,
    which presents about 30 uS at the gate node at 2.45 GHz. The schematic's
    single res_high_po lumps that capacitance at its ends and hides the loss,
    while the 25 extracted segments show it. No change has been made: the Q
    meets the plan's budget (40 at tt, 30 at ss_hot) and adds about 1% to the
    tank's loss, and a smaller loss needs a bias element with less
    capacitance per ohm.

Bank tank buses coupled to each other and to ground
    The first drawing of the bank ran a 3 um met5 strip over every MIM column
    from end to end, 2.7 um from the strip of the other tank net. The
    extraction put 18.1 fF between p and n and 20.9 fF from each of them to
    vss, and the bank_unit deck read 222.3 fF at code 0 at tt. The top plates
    of a column are now joined by met4 links, and met5 only takes each column
    from its end row over a channel to the trunk. The tank nets now have
    7.6 fF between them and 21.2 fF to ground with the code lines, and code 0
    reads 207.1 fF.

Bank bottom plates coupled through the switch
    The extracted bank reads 207.1 fF at code 0 at tt, against 155.9 fF on
    the schematic with its estimated wire loads. Most of the difference is
    2.4 fF between the two bottom plates of every cell, from the switch's
    interleaved source and drain strips on li and met1, in parallel with the
    off switch. With the extracted plate and bus capacitance added to the
    schematic as lumped capacitors (209.8 fF at code 0), this coupling alone
    adds 35 fF at code 0 and lowers the LSB step from 12.4 to 11.3 fF.
    Narrower met1 strips gained 0.1 fF per cell. met1 kept only near the
    plate bars halved the coupling but would leave the finger current on li
    over most of the finger, so it was not taken. The drawing is kept, and
    the tank is to be centred on the extracted capacitance.

Bank vbias decoupling device off
    LVS of the bank found the decoupling device's drain on vbias and its gate
    on vss in the schematic, while the bank notes gave it about 1.7 pF at
    vbias. On the schematic without wire loads, the gate on vbias raises the
    bit-4 time constant at ss_hot from 18.3 to 20.5 ns, over 20 ns: the
    vbias dip shrinks (lowest 0.716 V against 0.645 V), but the diode must
    then recharge the added capacitance. The device added only its drain
    junction of a few fF, so it was removed from the schematic and the
    drawing, which also takes two devices out of every extracted run.

Unit bench probes missing in the bank's extraction
    The bank_unit deck stopped on the extracted bank with "no such vector as
    plate4". The bit-4 cells are interchangeable, so the extraction named
    none of their plates. The plates of two bit-4 cells are now labelled with
    the schematic's names in the top cell of the drawing.

Band plan
---------

Band margin lost to the drawn wiring
    The cover deck held the band ends by 20 to 36 MHz, about one band step,
    over the corners and two crossings with the 2 x 320 um pair and the
    5.78 nH coil. With the estimated drawn wiring of 112 fF per tank node
    added as capacitors, no coil left more than 1.0 step at both ends
    (scratch runs at ss_hot, ff_cold, x_ff_highrc and x_ss_lowrc). The pair
    was about 0.35 pF of the 0.62 pF code-0 tank, fixed capacitance that
    lowers f(code 0)/f(code 31), while the coil scales both ends alike. The
    pair is now 2 x 160 um, which with the same estimate leaves 3.9 steps at
    balance, and the coil was enlarged to match.

Coil centred on the hand estimate
    The coil was first enlarged to 443 um (6.84 nH) for the estimate of
    80 fF per node from the kit's wire capacitances. The extraction of the
    drawn pair and bank came to about twice that, and at 200 fF per node the
    443 um coil left code 0 with 1.3 steps at ss_hot. The estimate missed
    the sidewall coupling between the pair's drain and source strips and the
    52 fF between each bank bus and its bottom plates. The coil is now
    426 um (6.415 nH), centred on the extracted bank, and on the extracted
    core the ends keep 2.66 steps (code 0, x_ff_highrc) and 2.89 steps
    (code 31, x_ss_lowrc).

Downward reach short at slow, cold, high supply
    At the crossing x_ss_cold_hv (ss, high passives, 1.98 V, -40 C) the bank
    deck read a downward tuning reach of 0.55 steps against 0.6, at every
    code. The varactor's gate bias follows vdd while mid-rail follows vdd/2,
    so at 1.98 V mid-rail lies on the flat side of the accumulation step
    (50.9, 43.3 and 26.2 fF at 0.2 V, mid-rail and 1.6 V). The first design
    reads 0.53 there. Not mended: a gate bias that follows mid-rail is the
    fix, and the case is listed in the crossings notes.

Off bank switch above 1.98 V at code 0
    With the plates pumped by the code-0 swing, the overlap deck put an off
    plate at 2.05 V (x_ss_cold_hv) and 2.07 V (x_ff_highrc_cold) against its
    grounded gate, and the on switch reaches 1.99 to 2.00 V at 1.98 V
    supply. The larger coil raises Rp and with it the swing. No fix is made
    here. The planned tail-current amplitude loop bounds the code-0 swing.

Carrier drift at ss_hot on the extracted core
    The cover and overlap decks read 0.013% and 0.014% of drift between their
    last two windows at ss_hot, against 0.01%, because code 0 is still
    rising at 120 ns while its off plates pump up. Not fixed here, and the
    drift rows stay missed at ss_hot.

Crossing decks stopped on the extracted bank
    The osc and overlap decks stopped at every crossing with "no such vector
    xvco.xbank.xcell4_0.plate_p". signoff renames a probe into the
    extraction's labels only on an instance of a listed cell, not through
    the vco subcircuit, and the drawing labels plate p of that cell but not
    plate n. Their crossing figures come from copies that probe the label
    directly. The decks themselves are not changed.

Sign-off of the drawn core
--------------------------

Bank plates not found through the vco subcircuit
    The osc and overlap decks stopped on the extracted core with "no such
    vector xvco.xbank.xcell4_0.plate_p". signoff renames a probe into the
    extraction's flat names only on an instance of a listed cell in the
    deck itself, and the bank sits inside the vco subcircuit. The decks now
    probe the labels of the drawn bank (xcell4_0_plate_p and, newly
    labelled, xcell4_0_plate_n), so they run on the extracted core only.

Faster pull-up rejected
    With the pull-ups shortened from 4 to 2 um the code-0 carrier settled
    within 45 ns instead of about 150 ns, but the bank's code-0 Q fell from
    70 to 37 at tt and from 48 to 23 at ff_cold (bank_unit deck, schematic),
    below the plan's 30. The pull-ups stay at 4 um, and the decks that judge
    code 0 or 1 run longer.

Code 0 still drifting at ss_hot after 120 ns
    The extracted core read 0.013% of drift between the last two windows of
    the code-0 run at ss_hot against the 0.01% of row cover_drift. The
    re-centred tank's higher Rp pumps the off plates further, with a time
    constant near 50 ns at ss_hot. Codes 0 and 1 now run for 150 ns, which
    reads 0.007%.

Search-run drift read from too short windows
    The final carrier drift of the search run below the band read 0.053% at
    ff_cold between two 20 ns windows, although the carrier was settled. The
    divided edges fall on the simulator's time steps of up to 7.5 ps, about
    0.1% of a divided period, and a 20 ns window holds only three periods.
    The drift is now taken between two 100 ns windows, and the search runs
    last 1.09 us so that the carrier at code 0, whose plates pump up after
    the last decision, is settled before them. The run below the band ends
    on code 31, whose plates are grounded, and stops at 0.97 us.

Sign-off run over 30 minutes
    The first run of the core's configuration on the extracted core took
    about 34 minutes with six cores. The overlap deck's 15-minute runs
    started last, behind the 20 bank samples, because signoff schedules
    benches in the order of the rows that need them. The overlap runs were
    folded into the cover deck, whose row comes first, the transient decks
    use the KLU solver, and the tail was redrawn with fewer fingers.

CI over 30 minutes with the drawn core
    The first CI run of the drawn core took 1868 s, over the 30 minutes
    allowed; on this machine the core's sign-off run took 1647 s. signoff
    starts runs in the order of the rows that need them, so the cover deck
    held four cores for about 1100 s, while the 20 bank samples (113 s
    each, a reset of the extracted core before each of 96 AC sweeps) and
    the osc runs held the other four until the first search deck started
    at 574 s; the second search deck waited for the cover deck and ended at
    1601 s. The bank deck now alters its code and tuning sources in place
    (28 s against 66 s a run at tt, figures equal to four digits), and the
    cover deck runs its overlap and reach runs at a maximum step of T/50,
    reading codes 1 and 31 after a step from codes 0 and 30 in the same
    run. ``make check`` of 2026-12-23 then took 1497 s, the core's run
    1490 s, but the next CI run on a clean clone took 1707 s (core 1678 s),
    as the host ran every simulation slower. The search run below the band,
    which ends on code 31, now stops at 0.97 us, the halved-step runs at
    20 ns, and code 31 is read 30 ns after its step: CI on a clean clone of
    2026-12-23 then took 1472 s, the core's run 1447 s. The overlap runs compare carriers of one step size, which T/50
    reads about 0.11% lower alike; at tt the overlap moved from 103.36% to
    103.38% with the step. Reading code 1 after the step showed that the
    fresh 150 ns runs of code 1 had read up to 0.05% low at ss_hot, still
    rising, so the oscillating overlap at codes 0/1 there is now 95% where
    it read 85.6%.

Model, logic and flow
---------------------

Calibration residual blind to an out-of-order bank
    The first model bench placed its nine targets by code number and
    divided each residual by the step to the neighbouring code. On a copy
    with code3 and code4 swapped at the bank's instance (the planted fault
    tests/faults/bank_code_order.patch), a scratch run at tt read a worst
    residual of 0.499 step, inside the limit. The targets followed the
    faulty codes, and where a search ended on code 23 beside a target at
    code 8, the step to code 24 was nine units wide. The targets are now
    placed along the band in frequency, and the residual is divided by the
    gap to the next carrier in frequency order; the same run then read 4.66
    steps (band position 19.5 ending on code 24). On a bank in order both
    definitions agree.

Search deck at twice the step
    To shorten CI, the search deck above the band was run at tt with a
    maximum step of 15 ps (T/25) instead of 7.5 ps. It had not finished
    after 9 minutes, against 9 to 11 minutes at 7.5 ps, so its step is set
    by the truncation error rather than by the limit, and the deck stays at
    T/50.

Model chain started before the tail's gate was charged
    With the quiet tail the model bench read a worst agreement of 0.242%
    at tt and drifts of 46 and 70% at codes 29 and 31 (``signoff sim
    signoff/vco.toml model --corner tt``, 2026-12-24). Its chain transient
    still ramped the bench current from zero at the start, so the tail's
    filtered mirror gate, whose filter the enable-low bypass shortens to
    about 2 us, was far from charged when en rose at 1 ns. The chain now
    starts with the bench current flowing, as every other deck does, and
    the same run reads 0.007%.

CI over 120 CPU minutes
    The review's clean-clone run took 214 CPU minutes. Every simulation
    point of the extracted core cost about 4.4 us for each extracted device
    (about 600 of them), and the model-moving fault reran the whole model
    bench at four corners. The fault now lives in signoff/calibration.toml,
    whose bench needs no transient; the tail, bank and varactor extract to
    49, 199 and 33 devices; code 0 pumps for 120 ns instead of 150; the
    tight-tolerance start-up runs stop at 20 ns; and each core runs one
    simulation, where the block configurations used to start beside the
    core's, each with as many simulations as there are cores. A 12 ns
    transient of the extracted core took 12.4 s of CPU alone, 13.1 to 14.1 s
    with four copies at once and 13.7 to 15.6 s with eight on the 8-core
    host (scratch runs, one thread each, 2026-12-24), so the crowding costs
    about a tenth, not the share that remains. The clean-clone runs of
    2026-12-24 took 146.4 and 137.8 CPU minutes with the same circuits and
    figures, still over 120. A first attempt at 100 ns of code-0
    pumping read 0.010% of drift at ss_hot against 0.01%. Also during that
    work the first per-configuration and CI times printed zero, because
    ``times`` ran in a pipeline's subshell; it now writes to a file from the
    shell that waited for the runs.

Bench decks on two ngspice threads
    The ngspice on PATH is built with OpenMP and runs two threads unless a
    deck sets num_threads, and eight decks (bank, cover, gmid, osc,
    pair_gm, tail_dc, tail_noise, tank) did not. Run alone, the osc deck at
    tt took 3 min 49 s of CPU in 2 min 01 s on two threads and 2 min 10 s
    of CPU in 2 min 11 s on one (scratch reruns of the deck of a clean-clone
    run, 2026-12-24). Each of those decks now sets one thread, and the
    figures of every configuration are the same byte for byte. The
    clean-clone runs of that day still took 328.2 (two threads) and 354.1
    (one thread) CPU minutes, against 125.9 to 146.4 for the same circuits
    earlier; the osc deck at tt took 212 s beside the other runs against
    131 s alone, so the runs crowded each other far more than in the
    measurement of the entry above. This stays open (ci_cpu_time in
    signoff/pending).

Search through d_cosim lost in a folder with capitals
    Run from a folder whose path had capitals, the model and logic benches
    gave no searches: ngspice lowercases every netlist line, the d_cosim
    model's file path included, Icarus printed "Unable to open input file",
    which the benches' error filter did not read, and one run waited at 0%
    CPU with no bound. The benches now copy the compiled search into their
    run folder and name it relative to it (secband_vco/cosim.py), read that
    message and d_cosim's mismatched counts as failures while the run goes
    on, ending it at once, and end any run after 1500 s. A test runs a
    search of the model from a folder with capitals, and the same search
    without its copy, which must fail.

Routing of the search logic
    With the flow's default core margin of 1 um, one trial of the stock flow
    left a met3 spacing violation between target[10] and the supply ring,
    which took 30 router iterations and 7.5 minutes. A margin of 4 um
    cleared it. A first bound of 6 ns on the count bus from the fdiv domain
    failed at the slow corner, where the path from fcount through the
    comparisons into code_reg takes 8.95 ns; the bound is now 10 ns, still a
    third of the 31.25 ns window in which the count is still (doc/flow.rst).

Model bench in the fault phase
    The first CI run with the model took 2873 s, of which the core's
    sign-off run took 2848 s: 1883 s for the rows and 963 s for the planted
    faults. signoff gives each fault a fixed share of the cores, so with
    three faults the model fault ran its four corners two at a time, about
    eight minutes each. The pair fault, which needs only the tank deck, now
    sits in a configuration of that deck alone (signoff/tank.toml), and the
    model fault gets four cores. The next CI run on a clean clone took
    2685 s: the core's run 2661 s, of which 550 s for the faults, but its
    rows took 2110 s, 227 s more than before with the same benches, as the
    host ran slower. CI stays over the 30 minutes it aims at. The longest
    path is the two search decks (about 11 minutes a corner each, one after
    the other on the same cores, since signoff starts the deck below the
    band only after every locked row's runs) followed by the model bench
    under its fault. A step limit that let the chain transient
    pump its plates at 14 ps and read each code at 3.5 ps (a Verilog-A
    device calling $bound_step) was tried at tt and dropped: the carriers
    read 0.1 to 0.3% above the run at 3.5 ps and the supply current came out
    unreadable. The cause was not pursued.

Quiet tail
----------

Tail noise read with the tail node at 0.4 V
    The tail_noise deck first read the leg's current through a noiseless
    100 ohm resistor from the 0.6 V source, so 2 mA left the tail node at
    0.4 V. There the cascode sat in triode and the leg near the edge of
    saturation, which lowered its gm: the drawn tail read 1.28 to 1.70e-11
    A/rtHz at 1 MHz over the corners, and the compliances found in the
    design sweeps were source voltages, 0.2 V too high. At 0.6 V the same
    layout read 1.72 to 1.96e-11, within 2% of the 2e-11 target at
    ff_cold. The resistor is now 1 ohm, which leaves the node within 2 mV
    of 0.6 V, and the degeneration units were lengthened from 3 to 3.5 um,
    which gives 1.47 to 1.74e-11 (tail_noise deck, extracted).

Flicker of the vcas diode, and tmid at ss_cold
    With the degeneration in place, the 1 x 1 um vcas diode gave 8% of the
    leg's noise power at 1 MHz at ff_cold, through the cascode gate. A 4 x
    4 um diode lowered vcas, so tmid fell to the edge of the leg's
    saturation at ss_cold, where the noise rose from 1.74 to 2.01e-11 (2.93e-11
    with 4 um resistor units). The diode is 2 x 3 um, which holds vcas at
    1.42 V at ss_cold and 1.55 V at tt, and tmid at 0.47 and 0.56 V (scratch runs on the
    schematic and the extracted tail, 2026-12-24).

Tail pumped by its floating gate at enable
    The first drawn quiet tail cut the leg at its cascode while en was low,
    as before. At enable the leg's source and drain rose from 0 V to about
    0.22 and 0.56 V, its channel charge changed, and the filtered gate, tied
    to the reference only through 0.84 Mohm, took 0.16 V of that charge.
    The osc deck on the extracted core then read 6.44 mA of supply current
    at tt against 5.42 mA, a device peak of 2.01 V and a tail near 3 mA,
    which would have decayed over about 20 us while the search ran. The
    leg's current is now steered to vdd through a dump cascode while en is
    low, and the gate moves 1.0 mV at tt and 3.8 mV at ss_cold at enable.

Tail noise near twice the carrier (open)
    The quiet tail reads 3.1 to 3.9e-11 A/rtHz at 5 GHz over the corners,
    against 2.1 to 2.4e-11 for the previous tail with the same deck, and
    3.1e-11 at tt at 1 GHz against 2.8e-11. At these frequencies the leg's
    gate-source capacitance shorts its source resistors, so its channel
    noise reaches the output undegenerated, and the wide long-channel leg
    has the larger gm. The 960 um leg read 3.90e-11 at tt; a 480 um leg
    (scratch schematic run, 2026-12-24) read 3.40e-11 with 1.75e-11 at 1 MHz
    and 0.39 V of compliance. Through the pair's switching this noise sets
    the tail's white term of the phase noise, which scales to about 4 dB
    above the earlier impulse-sensitivity estimate of -112.8 dBc/Hz (scaled,
    not run). A fix needs the leg's gm lowered at 5 GHz without losing the
    degeneration at 1 MHz, for example a narrower leg at higher overdrive
    or a source node kept off the gate at high frequency; neither has been
    tried on the core.

Phase-noise estimate
--------------------

Phase-noise stretch missed with every term
    With the tail's noise and every low-frequency source in the pn deck,
    the estimate at code 16 reads about -91 dBc/Hz at 1 MHz against the
    -112 dBc/Hz stretch. The tail's output noise at 1 MHz (4.8e-10 A/rtHz at
    tt, most of it the flicker of the mirror's reference multiplied by the
    1:20 ratio) moves the carrier through about -78 MHz per mA. The fix is in
    the circuit (a filtered mirror gate, tail area for flicker and less AM to
    FM), not in the bench, so the row stays missed until those land. With
    the quiet tail and 8 pF on its output the sum reads -113.0 to -114.9
    dBc/Hz at the four corners (sign-off run of 2026-12-24, extracted).

Tail step lost after a later analysis
    The deck first took 2% of the tail current with ``let`` after the AC
    and noise runs. The operating-point vector no longer existed, the
    value came out empty, and the PWL of the tail step was written without
    it. The value is now kept in a control variable right after the
    operating point.

Noise input without an AC value
    The tail's noise run named a current source without an AC value as its
    input, so ngspice aborted it, and ``setplot previous`` then wrote the
    integrated-noise plot of the run before. The post script rejected the
    file. The AC test current across the tank is now the input of every
    noise run.

First state too short at the slow corners
    With 110 ns before the first reading, the carrier drifted 0.0055% at
    ss_hot and 0.0036% at ss_cold between its last two windows, over the
    0.002% bound, while the bank's plates were still pumping (about 39 ns).
    The first state now lasts 160 ns, which costs about 6000 time points.

Bank state unsettled after 80 ns
    A 10 uA step into the bank's bias node, read 80 ns later, left the
    carrier drifting 0.0021% at tt, 0.0040% at ss_hot and 0.0028% at
    ss_cold between its last two windows, over the 0.002% bound. The step
    is now 5 uA and the state lasts 100 ns.

Amplitude to frequency conversion at code 16
    At tt, code 16, a 2% rise of the tail current raised the tank amplitude
    2.6% and lowered the carrier 6.2 MHz, -2.37 MHz per 1% of amplitude,
    against a budget of 0.5 (scratch transients of the extracted core,
    2026-12-24, method in the bank document, section Amplitude to frequency
    conversion). Freezing each block in turn gave the shares: off plates
    +0.08, varactor -0.13, buffer -0.07, and the rest, about -2.2 to -2.5,
    is the pair's. A loss resistor across the tank gave -2.70 with the tail
    current unchanged, so the shift follows the amplitude. Three changes in
    the bank and the varactor were tried: the varactor's gate bias held at
    1.12, 1.32 and 1.42 V (-2.32, -2.33, -2.23), the off plates held at a
    fixed bias (-2.44), and pull-ups of half the length (-2.42). None reaches
    the budget, and the best figure is -2.23. Halving the pair's width gave
    -1.77 at a carrier of 2.60 GHz, so the fix lies in the pair's
    capacitance over the cycle or in a smaller swing. It stays open.

Downward reach at the slow, cold, high-supply crossing
    The bank deck at x_ss_cold_hv (``signoff sim benches/crossings.toml bank
    --corner x_ss_cold_hv``, 2026-12-24) reads down_reach_steps 0.535 with
    the pull-ups at l = 2 um, against 0.555 before and 0.6 required, since
    the LSB step grew by 4%. The varactor's gate bias there is 1.301 V. In
    copies of that run with the gate bias held by a source, 1.25 V gave
    0.686 (up 1.08) and 1.20 V gave 0.842 (up 0.94), so the bias must fall
    by 20 to 50 mV at that crossing. A resistive mix of vdd and the pfet
    diode's voltage cannot lower the supply coefficient without also
    lowering the temperature coefficient, which raises the cold bias by more
    than the supply term saves. A low-threshold pfet diode taking the whole
    offset gives about 1.5 mV/K instead of 1.2 (operating points at -40, 27
    and 85 C, tt), about 20 mV less at -40 C. Its bank deck at the crossing
    spent ten minutes on the first of three tunings and was stopped, so it
    gave no reach figure. The row stays open.

Gate oxide of the on bank switch at 1.98 V
    The on switch reads 1.986 V from gate to plate at ff_cold in the unit
    bench (extracted, ``signoff run signoff/bank.toml``, 2026-12-24), its
    gate at vdd and its plates 6 mV below ground. Driving the switch gates
    from a rail about 40 mV below vdd needs five more inverters and a
    resistor, eleven devices over the extracted count of 303, and raising
    the on plates needs a pull-down source line apart from the cells'
    substrate taps, which the channels do not have. Neither was drawn. The
    off switch's pumped-plate peaks at the crossings (2.075 and 2.092 V)
    were not rerun.

Tail kicked by its enable charge with the leg cut
    A tail drawn with fewer devices cut its leg while en was low, so that
    the disabled tail would not draw 2.0 mA from vdd. The leg's channel charge kicks the filtered gate up
    by 126 to 148 mV at enable (scratch transient on the extracted tail,
    2026-12-24). The fix holds the filter's bypass on for about 1.5 us after
    en rises through an RC of res_high_po and pfet gate oxide, so the
    reference diode pulls the gate back: 1 us after enable the gate is
    within 0.4 mV of its disabled value and the tail within 1% of 2.0 mA,
    and the disabled tail draws 0.24 to 0.30 mA. The first sizing (a 4 um
    bypass pfet, 0.2 Mohm and a 40 x 20 um capacitor) opened the bypass at
    0.67 us with the gate still 21 mV high, and the tail read 2.09 mA 6 us
    after enable (schematic). A bypass pfet with its well on ibias to avoid
    the body effect still left 10 mV, so the hold was lengthened instead.
    The kick itself is not removed: for the first few hundred nanoseconds
    the tail runs at 2.3 to 2.8 mA, and the 45 ns osc deck reads 6.79 mA
    of supply current and a device peak of 1.92 V at tt against 5.45 mA and
    1.82 V with the steered leg. A compensating capacitor from ``gate`` to
    enb was considered and not drawn, since the switch that grounds enb would
    put its thermal noise onto the gate. The leg is steered again (next
    entries).

Tail current low after enable with a slow vcas
    With the leg steered again (a 40 um dump cascode on ``tmid``, the filter
    bypass on en alone, no hold RC), the extracted tail read 0.52% below its
    final current 20 ns after enable at ss_cold (scratch transient,
    2026-12-24). The cascode gates draw their charge from vcas at enable, so
    vcas fell by 130 mV and the 100 uA diode took about 100 ns to restore
    it, while ``tmid`` and the leg near its triode edge followed. A MIM of
    40 x 120 um instead of 40 x 40 um (schematic) halved the fall but slowed
    the recovery alike and read 0.42%. The vcas diode now runs at 200 uA
    (4 x 3 um), which gives 0.05% at ss_cold and at most 0.10% at every
    corner, for 0.07 mA more supply current. The dump cascode's width sets
    ``tmid`` while en is low: 20 um left the gate 16 to 17 mV high at ss_hot
    and ss_cold, 30 um 6.0 mV at ss_cold, and 120 or 160 um 2.4 to 2.7 mV
    low at tt (schematic), so it stays at 40 um.

Disabled tail current with the steered leg (open)
    The steered leg draws its 2.0 mA while en is low, 2.29 to 2.37 mA for the
    whole tail (extracted, 2026-12-24). No circuit that keeps the gate steady
    with the leg cut, such as a device of the leg's channel area switched in
    antiphase on ``gate``, has been tried. Such a device would have to cancel a kick
    of 126 to 148 mV to within 5 mV at every corner, and its switched node
    would put its own noise onto the gate.

Gate bias re-referenced for the high-supply crossings
    The varactor's gate bias, vdd - 0.64 Vsg of a standard pfet, followed
    vdd fully while mid-rail follows vdd/2, and gave a small-signal
    downward reach of 0.535 step at x_ss_cold_hv. Operating points of the
    bias network at the four corners and that crossing (scratch ngspice,
    2026-12-24) showed that a standard pfet's 0.92 V is too large for a
    divider to ground, so any mix of vdd and that voltage keeping 1.11 V at
    ss_hot stays near 1.34 V at the crossing. An lvt pfet diode (0.42 V at
    tt, about -1.8 mV/K) allows gbias = a (vdd - Vsg) with a below 1. With a
    = 0.88 the bank deck on the extracted core read 0.833 downward at
    x_ss_cold_hv and at least 0.738 at the four corners, but 0.541 at
    x_ff_highrc_cold (0.67 before), since the lvt voltage is about 0.16 V
    lower at ff than at ss at -40 C. With a = 0.86 it reads 0.917 at
    x_ss_cold_hv, 0.622 at x_ff_highrc_cold, 0.846 upward at x_ff_highrc,
    and at least 0.708 in both directions at the four corners (``signoff sim
    benches/crossings.toml bank --samples 0 --corner C`` and ``signoff sim
    signoff/vco.toml bank --samples 0``, 2026-12-24). The ratio trades the
    fast, cold, high-supply downward reach against the slow upward reach,
    and the lvt process spread leaves about 0.02 step of margin at
    x_ff_highrc_cold. x_ff_hot_lv, x_ss_lowrc and x_ss_lowrc_hot were not
    run with the new bias.

On switch's gate oxide, plates on floor
    The pull-downs now end on floor, a node set by the bank's bias current
    across a 1.5 um res_high_po below the load (59 to 83 mV over the
    corners). The on switch's gate-to-plate peak in the unit testbench
    (extracted, ``signoff run signoff/bank.toml -j 1``, 2026-12-24) is 1.902
    V at ff_cold against 1.986 V with the plates on ground, and the lowest
    Q (code 31, ss_hot) falls from 33.0 to 32.6. The osc deck's start-up
    and loop-open peaks and the crossings were not rerun for this row.

Carrier drift at ss_hot in the cover deck (open)
    The cover deck at ss_hot (extracted core, ``signoff sim
    signoff/vco.toml cover --corner ss_hot``, 2026-12-24) reads 0.0125%
    drift at code 31 and 0.0119% in the overlap runs, over the 0.01% of
    rows cover_drift and overlap_drift. The unchanged tree read 0.0130% and
    0.0124% in a cover run of the same day, so the code-31 run of 45 ns is
    too short at ss_hot with or without this bank. No fix was tried.

AM to FM at the slow corners with the tail shunt (open)
    With 8 pF of MIM from the tail output to vss the pn deck reads -0.42,
    -0.61, -1.01 and -0.000 MHz per 1% of amplitude at tt, ss_hot, ss_cold
    and ff_cold (extracted, 2026-12-24), against a budget of 0.5, from -2.25
    at tt without it. More capacitance does not help at ss_cold: scratch
    copies of the deck cut to its two tail states read -1.00 with the drawn
    8 pF, -0.99 with 4 pF more and -0.98 with 12 pF more on the tail net.
    The same copies read -1.00 with the varactor gates held at their
    operating point through 1 H, -1.00 with the bank's bias node held the
    same way, -0.95 with all 30 off bank plates held, and -1.03 with the
    varactor replaced by a linear 0.15 pF. The rest therefore lies in the
    pair's own large-signal capacitance or the buffer, where the tail node's
    mean also moves by 8 mV between the two states. No fix was tried in
    those blocks.
