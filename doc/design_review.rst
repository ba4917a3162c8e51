Design review findings
======================

The plan had one review round before design work (R1 to R10), a second round after the cell was signed
off (R11 to R15) and a third before the array and the rail (R16 to R24), all recorded in *Design review of
the LIGRET plan*. We keep one row per finding here with
the test or run that covers it. A row whose cover belongs to a part not built
yet says so, and ``signoff/pending`` holds that part.

.. list-table:: First review (R1 to R10)
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - A pull-down narrowed to cell ratio 1 keeps about 0.23 V read SNM at sf, so the 0.120 V row never
       fails and the planted fault finds nothing.
     - breaks CI
     - The locked guard row, read SNM at least 0.25 V at every corner.
     - The ``cell_ratio_one`` fault in ``signoff/cell6t.toml`` must fail ``spec:read_snm_guard``. Our ratio-1
       cell keeps 0.193 V at sf (signoff sim snm, schematic).
   * - R2
     - Each bisection step under CACE meets a new mismatch draw, because ngspice redraws at every reset.
     - breaks a command
     - The drv deck changes the standby level with ``alter`` on the supply and has one reset per sample,
       which changes only the nodeset of the stored state. signoff keeps a run's mismatch across reset.
       Under CACE and the own runner each testbench's CACE block sets ``.option seed`` to the sample's
       seed, which ngspice applies again at each reset, so a run keeps one draw.
     - Two ``signoff sim`` runs of one DRV sample give the same DRV (doc/cell6t.md). ``tests/test_cli.py``
       runs DRV samples 1 and 2 at fs (schematic) through the own runner, CACE and ``signoff sim`` and
       asks for the same DRV within 5 mV; the three gave equal figures (0.106914 V and 0.135351 V) when
       the case was written. ``tests/test_engines.py`` shows the mechanism on one fs_mm transistor: with
       ``.option seed`` its current is the same before and after a reset, without it the reset redraws.
   * - R3
     - One Gaussian fitted to the folded per-sample DRV puts the floor 56 to 74 mV low.
     - breaks a binding row
     - The bench prints each state's DRV, the larger of its static and transient values. The floor sums
       the two states' tails.
     - ``test_r3_one_gaussian_on_folded_drvs_puts_the_floor_short_and_the_per_state_floor_holds`` in
       ``tests/test_stats.py`` (true floor 320 mV, one Gaussian on the sample DRV 290 mV, the per-state
       floor 330 mV). ``make mc-long`` prints the counted tails beside the fitted ones (doc/drv.md). The
       floor of ``vret.spice`` is not built (pending ``ligret:vret``).
   * - R4
     - The array test without mismatch passes at any Vret above the nominal DRV.
     - breaks a binding row
     - The array test with mismatch is a binding row, at ss, sf and fs since R11.
     - The row ``pattern_mismatch`` of ``signoff/array16x16.toml`` runs three fixed seeds at ss, sf and fs on
       the extracted array in CI (doc/array16x16.md gives the run). The planted fault with Vret at the sf
       mean static DRV fails the own row ``pattern_mismatch_sf`` with 153 to 229 bit errors. At -40 C and
       1.62 V with mismatch at ss and sf every bit reads right (doc/array16x16.md, Crossings).
   * - R5
     - A ladder unit halved lifts the rail without failing any row.
     - breaks CI
     - A two-sided band row. R13 replaced the ladder of equal units by two legs.
     - Not built yet (pending ``stbyrail``, ``stbyrail:faults``).
   * - R6
     - A passive ladder draws far more than the leakage it saves.
     - breaks a command
     - The rail is a regulator with its own amplifier, and ``rail.standby_ratio`` bounds its draw.
     - Not built yet (pending ``stbyrail``).
   * - R7
     - A 1 ms standby at the write's 0.1 ns step takes over 100 s per transient.
     - wastes budget
     - The drv deck sets a 1 us maximum step, and the read and both ramps are pwl corners, so breakpoints.
       The search starts from the static DRV and confirms it by transients.
     - The cell's signoff run time, printed by CI. doc/cell6t.md gives the time of the run it names.
   * - R8
     - The users' ``size`` command asks for access widths with no model bin.
     - breaks a command
     - Ratios of W/L, no device under 0.42 um, the access device lengthens instead.
     - Not built yet (pending ``ligret:size``).
   * - R9
     - The pattern test tests each cell in one state only.
     - breaks a binding row
     - A second pass with every word complemented.
     - ``ligret/pattern.py`` writes the complement in the second pass, and
       ``test_the_words_are_the_specifications_pattern`` and
       ``test_each_write_drives_its_word_onto_the_bit_lines_under_its_word_line`` in ``tests/test_pattern.py``
       read both passes' data back from the sources of the bench.
   * - R10
     - CI never reruns the floor, so a resized cell keeps a stale Vret.
     - breaks a binding row
     - CI recomputes the floor from its own DRV samples.
     - ``make test`` runs ``ligret rail stbyrail --vret check``, which recomputes the floor of the run that
       ``blocks/stbyrail/vret.spice`` names (R12). ``tests/test_rail.py`` holds a stale, a missing and a
       garbled ``vret.spice``, each of which fails (doc/ecc.md).

.. list-table:: Second round (R11 to R15)
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R11
     - The array's 1 ms standby sees only the transient DRV, so the mismatch pattern test passes with Vret
       at the sf mean static DRV, where half the sf cells hold a state that is no DC solution.
     - breaks a binding row
     - After each standby the array bench solves one DC point at Vret and counts every cell split by less
       than half of Vret as a bit error. The mismatch row runs at ss, sf and fs. The cell's own DRV rows
       now take each state's larger of static and transient DRV.
     - The pattern bench solves a DC point at Vret after each pass's standby, and the cases of
       ``tests/test_pattern.py`` hold a split just above and just below half of Vret. The open-node fault is
       caught by this DC count alone (doc/array16x16.md). The fault with Vret at the sf mean static DRV fails
       ``pattern_mismatch_sf`` through the reads and the DC count. With the standby lowered to 270 to
       290 mV the array loses fewer cells than p(v) predicts (doc/array16x16.md, The array against p(v)).
       For the cell,
       ``test_drv_state_takes_the_larger_of_static_and_transient`` in ``tests/test_benches.py`` and the drv
       rows of ``signoff/cell6t.toml``.
   * - R12
     - ``vret.spice`` and CI's check came from different Monte Carlo draws, so a two-sided check of the floor
       fails about three landings in four.
     - breaks CI
     - The floor comes from the extracted cell, the own engine and fixed seeds, and CI recomputes it with
       the same inputs in whole millivolts, DC only, in at most 3 minutes on 2 cores.
     - The CI step ``ligret rail stbyrail --vret check`` (133 s on 2 cores here for 400 hold runs, printed
       by each run) and the stale, missing and garbled cases of ``tests/test_rail.py``. It runs the hold
       butterflies within 20 mV of the committed floor only, which ``ligret:vret`` in ``signoff/pending``
       lists.
   * - R13
     - One halved unit of a ladder of equal units moves a 0.40 V tap by about 24 mV, inside the band, so the
       halved-resistor fault cannot be caught.
     - breaks CI
     - The ladder has two legs of series segments, and the two faults halve a whole leg.
     - The faults ``ladder_upper_halved`` and ``ladder_lower_halved`` of ``signoff/stbyrail.toml`` halve the
       upper (66 to 33 segments) and the lower leg (26 to 13) and fail ``rail_band`` through its figure
       (doc/stbyrail.md).
   * - R14
     - ``ecc`` runs before any rail exists, and leaving the rail's draw out of P(v) can understate P at Vret
       by up to 4 times.
     - breaks a command
     - A rail-draw budget of 1.5 pA per cell enters P(v) until the rail is measured, and ``rail`` and CI fail
       when the measured draw exceeds it. ``drv`` computes p(v) and the floor.
     - ``ligret drv`` computes p(v) and the floor (doc/drv.md). ``ligret ecc`` holds the budget in P(v)
       (``test_rail_draw_enters_the_power`` in ``tests/test_ecc.py``).
       ``ligret rail stbyrail --vret check`` fails when the rail's worst draw exceeds the budget
       (``tests/test_rail_check.py``), the own row ``rail_draw`` holds it in the rail's sign-off, and
       ``ligret ecc`` takes the measured draw from the check's run and names it (``tests/test_ecc_command.py``).
   * - R15
     - Nothing checks the floor's arithmetic once CI only repeats the tool's own run.
     - breaks CI
     - A hand check on synthetic hold-SNM samples (p(v) within 10% of the closed form), cases just above
       and below 1.5e-8, the worst corner from unequal corners in both orders, and a garbled input.
     - ``tests/test_stats.py``: the bound against its closed form computed apart in the test, cases at 0.9
       and 1.1 times the target, the worst corner in both orders, garbled input, and a count over 100,000
       synthetic sample sets in which the bound covered the true tail in 95.06%. CI's recomputation is not
       built (pending ``ligret:vret``).

.. list-table:: Third round (R16 to R24)
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R16
     - Under a layout fault signoff keeps only net names labelled in the array's top cell, so the DC count's
       probes of the 512 storage nodes void the run, and a voided run is no catch.
     - breaks CI
     - The storage nodes are labelled in the array's top cell, and the open-node fault fails through a figure.
     - ``blocks/array16x16/layout/array16x16.tcl`` labels each node ``xrRcC_Q`` and ``xrRcC_QB`` in the top
       cell. The ``array_open_node`` fault of ``signoff/array16x16.toml`` fails ``pattern_tt`` with 1 bit
       error from the DC count (doc/array16x16.md).
   * - R17
     - A ladder tapped from VDD gives a rail proportional to VDD, 0.432 V at 1.62 V against a 0.430 V floor.
     - breaks a binding row
     - The ladder divides a node that does not follow VDD, and own rows hold the band at -40 C and 125 C
       with VDD at 1.62 V and 1.98 V.
     - The ladder divides the rail back to a threshold-difference reference of about 0.14 V. The own row
       ``rail_band_crossings`` runs at tt at both temperatures and both supplies, and holds on the extracted
       rail (band 17.3 mV or more) with benches that resolve the loop (R24). ``make rail-crossings`` runs the
       process crossings outside CI, all in the band (*The standby rail*, Crossings).
   * - R18
     - At 1.62 V and -40 C the bank leaks only 29 to 46 nA, so a rail that draws its whole 98 nA budget costs
       more than it saves.
     - breaks a command
     - The budget stays the ceiling for P(v), the rail's design target is at most 25 nA, and a stretch row
       prints the standby ratio at the 1.62 V crossings.
     - The rail draws 21.1 to 30.2 nA at the five corners on the extracted rail (own row ``rail_draw``),
       over the target at ff, sf and fs (pending ``ligret:rail-draw``), and the stretch row
       ``standby_ratio_crossings`` gives 0.51 at -40 C and 1.62 V (*The standby rail*, Figures).
   * - R19
     - Fourteen row runs of the array plus fourteen for faults that repeat whole rows take 39 to 46 minutes
       on 2 cores against the array's 25.
     - breaks CI
     - Each fault fails an own row at one place, and the bench spends few time points per cycle.
     - The open-node fault fails the own row ``pattern_tt`` (one run) and the Vret fault the own row
       ``pattern_mismatch_sf`` (three runs). The bench moves each bit line's driver
       once a cycle, holds the word line 1.5 ns to write and 1 ns to read, uses KLU, and drives the bit lines
       through a conductance that follows the drive's ramp, which needs fewer time points than a switch.
       CI prints the array's sign-off time, and one run took 1354 s on 2 cores (doc/array16x16.md gives
       the run).
   * - R20
     - After active mode the rail falls into its band only through the bank's leakage, which takes up to
       1.1 s at -40 C.
     - breaks a binding row
     - The floor side of the band holds over the whole sequence, the upper side from the first entry.
     - The rail bench runs active, standby and active again and prints ``entry_ms``. The upper side and the
       error are taken over the second half of the time from entry to the end of standby, since the rail
       enters at the band's upper edge (doc/stbyrail.md). The ladder's current brings the rail into the band
       in 43 ms at tt, -40 C and 1.62 V (``ligret bench stbyrail rail --engine own``).
   * - R21
     - The extracted array as the rail's load makes the rail's runs take hours at -40 C.
     - breaks CI
     - The bank is one extracted cell mirrored 65,535 times, and the array-loaded run is made once outside
       CI and compared at one point.
     - The bank is two extracted cells, one per state, each mirrored 32,767 times.
       ``blocks/stbyrail/benches/run_rail_array.sh`` ran the extracted rail once with the extracted array
       mirrored 255 more times, at tt, 27 C, 30 ms of standby: the rail within 0.007 mV and the current from
       VDD within 0.1% of the two-cell bank's (*The standby rail*, The array as the load).
   * - R22
     - In standby the bit lines carry 11 to 79% of a cell's current at 0.48 V, so a mirror of the VDD pin
       alone is up to 5 times too light.
     - breaks a binding row
     - The load cell's bit lines are tied to the rail and the mirror copies the sum of its VDD, BL and BLB
       currents.
     - ``tests/test_stbyrail_load.py`` compares the bench's bank at tt (11.2 nA at 476 mV) with 65,536
       times the leak bench's cell at Vret, within 3%.
   * - R23
     - A ladder dividing a node near Vret hides the halved upper leg inside the band.
     - breaks CI
     - Both ladder faults land at least 30 mV outside the band.
     - The ladder divides the rail back to a reference of about 0.14 V, so the halved legs put the rail near
       0.31 V and 0.83 V, and both faults are caught in the rail's sign-off.
   * - R24
     - Above 70 C the loop lacked phase margin; gear at 2 us hid the oscillation.
     - breaks a binding row
     - A driver whose gain falls as current rises; trapezoidal benches, step following the bank.
     - *The standby rail*, Figures.

Second review
-------------

A second reading of the plan raised six cases. We ran the shortest simulation where the part exists.

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 30 34 30

   * - case
     - failing case
     - what we ran or found
     - status and rule for the part
   * - 1
     - The floor allows p = 3.9e-6 per cell, right for 256 cells, but the rail feeds a bank of 65,536, where
       that p loses data in about 23% of banks.
     - Nothing to run, the floor is not built.
     - ``ligret drv`` computes the floor for ``--cells`` cells on the rail, 65,536 by default, so p at most
       1.53e-8 (``test_the_target_is_the_bank_loss_spread_over_the_cells_on_the_rail``). CI's recomputation
       is not built (pending ``ligret:vret``).
   * - 2
     - Below a sample's DRV the cell keeps one state, so the favoured state reads back right at any supply
       and its per-state DRV prints the search bottom, which no Gaussian fits.
     - It holds in part. With the sized cell at fs (signoff sim drv, schematic, 40 samples) 4 of 40 samples
       print one state's DRV at the bottom, 0.05 V. We also found that below the DRV at fs both nodes settle
       near the supply with a split of a few mV, so the drv deck counts a state as held only where it splits
       by more than half the supply.
     - The floor fits each state's hold SNM against supply over the samples (the hold bench) and takes
       p(v) as the chance that it is below zero. ``test_case_2_favoured_states_at_the_search_bottom_do_not_move_the_floor``
       in ``tests/test_stats.py`` moves the favoured states' per-state DRVs and the floor stays. The test is
       weak by construction, since the floor reads no DRV.
   * - 3
     - Entering standby, the rail can dip far below Vret before the amplifier recovers, and a settled
       measurement cannot see it.
     - Nothing to run, the rail is not built.
     - Not built yet. ``rail.band_mv`` is measured over the whole active, standby, active sequence with the
       full bank load and decap. Pending ``stbyrail``.
   * - 4
     - Amplifier offset is in no rail row and not in Vret.
     - Nothing to run, the rail is not built.
     - Not built yet. The rail band gets a row with mismatch samples and a 3-sigma statistic at every
       corner, and Vret adds the 3-sigma offset. Pending ``stbyrail``.
   * - 5
     - P(v) counts the cell current at v, but a linear regulator draws it from 1.8 V, which can reverse the
       coding result.
     - Nothing to run, ``ecc`` is not built.
     - P(v) is 1.8 V times the whole current drawn from VDD per cell. ``tests/test_ecc.py`` checks the
       arithmetic against a sympy closed form and holds a case where the 1.8 V form and the paper's form pick
       different schemes. For our cell both forms pick no coding at the place that sets the floor
       (doc/ecc.md).
   * - 6
     - The band widens with the rail's own error, so a poor rail always passes.
     - Nothing to run, the rail is not built.
     - The 30 mV allowance is fixed in ``ligret/rail.py``. ``rail --vret auto`` sets Vret to the floor plus
       the allowance, 20 mV and rounding, and CI's check fails when Vret differs from that or sits more than
       60 mV above the floor (``tests/test_rail.py``). The checks against the measured rail error wait for
       the rail (pending ``ligret:rail``).
