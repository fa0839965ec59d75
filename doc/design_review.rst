Design review findings
======================

The plan of the memory went through one review round before any circuit was drawn, and a second set of cases was raised later from the plan and the specification alone. This note keeps each finding in our own words, with what we changed and the test or run that covers it. Items marked *planned* belong to a block that is not built yet; their rows stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The default gmin of 1 pS per junction is stronger than a reverse-biased 2 um pull-up at ss and -40 C (about 30 fA), so a healthy cell would show almost no hold margin in simulation.
     - serious
     - Every bench runs with gmin at 1e-19 (``[spice] options`` in ``signoff/birlk.toml`` and ``signoff/crossings.toml``). A figure that moves by 1% or more for one more decade is not trusted. With the first cell, 1e-16 moved the hold figure at ss, -40 C and VBOOST 0.7 V by 2.2%, so the setting went to 1e-17. With the 0.42/4 pull-downs the cell leaks less, and 1e-17 against 1e-18 moved the same figure by 3.7%, so the setting is now 1e-19.
     - ``runs/hold_gmin.txt`` (first cell, schematic, 1e-16 to 1e-18), ``runs/hold_gmin_extracted.txt`` (extracted layout at ss, -40 C, 1e-19 against 1e-20) and ``runs/hold_gmin_extracted_sf.txt`` (the same at sf, -40 C), all from ``measure/hold_gmin.py``. The read bench gave 21.731 ns at ss and -40 C at both 1e-19 and 1e-20 (``runs/read_gmin.txt``). The standby bench run is *planned*.
   * - R2
     - A standard-Vt read port carries tens of nA at ss and -40 C, so the local read bitline cannot swing within the 50 ns read row.
     - serious
     - The port is sized first, in its own VNON_RETENT well, and drawn in lvt devices (see the second review, case 4). The cascade gets its own cell with a low trip point.
     - ``doc/sizing.md`` (read path at ss, -40 C) and the ``read_access`` row on the extracted ``array16x16``: 21.7 ns at ss and -40 C against 50 ns (``doc/read.md``).
   * - R3
     - The thin-oxide port PMOS cannot sit in the high-voltage VBOOST well (diff/tap.21), and the two wells must be 2.0 um apart (nwell.8), so the first layout would fail DRC.
     - major
     - The port PMOS sits in a VNON_RETENT well of its own, shared by mirrored neighbours, and the VBOOST well carries thick-oxide taps.
     - The sign-off DRC of ``bit10t`` and ``rbuf4t``.
   * - R4
     - A thin-oxide pull-down leaks about as much as the thick-oxide one at 0.5 V, so the ``pulldown_thin_oxide`` fault cannot move ``standby_power``.
     - serious
     - The fault is kept as an expected miss with both figures. A second entry with the same patch targets ``write_time`` once a run shows the stall at ss and -40 C. The healthy design is not made leakier.
     - ``pulldown_thin_oxide_write`` was listed first: on the extracted macro at ss and -40 C the second write of each row stalled with thin-oxide pull-downs (``doc/write.md``). It is now ``pulldown_thin_oxide_retention`` in ``signoff/crossings.toml`` (review C2). The standby entry ``pulldown_thin_oxide`` is *planned* with the standby bench.
   * - R5
     - The periphery's thin-oxide devices on VBOOST leak more than all 256 cells, so ratios measured on the macro would show the periphery.
     - major
     - The ratio rows are measured on ``array16x16``, the standby bench prints the periphery's share apart, and devices that are off in standby on VBOOST are thick-oxide.
     - *planned* (standby bench).
   * - R6
     - A level converter with standard-Vt inputs cannot flip at 0.6 V at ss and -40 C, and a read there takes microseconds, so a 1.5 us pattern cannot complete.
     - serious
     - Level converters take lvt inputs, and the pattern windows follow the slowest corner.
     - The ``lvlconv`` bench at 0.6 V with VBOOST 1.1 V: the extracted converter switches at every corner, in 166.8 ns at ss and -40 C, which misses its own 100 ns row (``doc/boost.md``). A ratioed latch could not switch there at all, so the latch got series devices gated by the input. The pattern CPU time in ``runs/`` is *planned*.
   * - R7
     - With a safe level converter the driver alone holds WWLB in standby, so the keeper fault is masked.
     - major
     - The keeper is the wordline driver's output stage, the fault ties WWLB to VRETENT, and the ``keeper_hold`` row watches WWLB directly.
     - *planned* (``keeper_tied_vretent``, ``keeper_hold``). The ``wlkeeper`` bench alone does not see a removed keeper in a 5 us standby (``doc/boost.md``), as this finding expects.
   * - R8
     - A write time taken to 90% of the final value never triggers on a falling node.
     - minor
     - The time runs to the rising storage node. The second review (case 2) adds the falling node.
     - ``measure/write.py`` times the later of the rising node at 90% and the falling node at 10% of VRETENT; ``test_write.py`` covers a falling node that passes 90% early, a late falling node and one that never falls.
   * - R9
     - An unboosted write that stalls would leave ``boost.speedup`` without a value.
     - major
     - A write or read that does not complete prints its window with a flag, so the row fails with a number. Writes need VBOOST at least 0.4 V above VRETENT.
     - The read measure gives a stalled read its window, 60 ns, and ``test_read.py`` covers a read that never moves, one that starts at the value and one that falls back. The write measure gives a stalled write its window, 300 ns, with ``stalled`` counted (``test_write.py``). The unboosted write completes through the real drivers at tt and 27 C, so ``boost.speedup`` is measured (``doc/write.md``).
   * - R10
     - During a boosted write the written node is fed from the bitline, and 2 to 3 uA a column flows back into VRETENT.
     - major
     - The write bench prints the charge into VRETENT per write, and the datasheet states the sink requirement.
     - ``write.vretent_pc`` and ``write.vretent_peak_ua`` on the extracted macro, in ``doc/write.md`` and ``doc/datasheet.md``.
   * - R11
     - The read polarity was open, and a floating global bitline shows no crossing when the same value is read twice.
     - minor
     - The port drives the stored bit, the cascade inverts and the output stage inverts back. A weak keeper holds the global bitline, and each measured read follows a read of the opposite value.
     - ``test_read.py`` reads the same value twice on the schematic (no crossing) and after the opposite value (a crossing); the ``rbuf_enable_inverted`` fault against ``read_access``.
   * - R12
     - The hold rows were estimated to spend seconds a run on model loading.
     - none
     - No change. A deck of the same form takes about 0.1 s a run.
     - The CPU time of the hold rows in ``runs/ci_times_birlk.csv``. For the array the finding does not hold: with ngspice's default start-up the kit's subcircuit models took 150 s to expand for the 2,864 devices of ``array16x16``, growing with the square of the count. The kit's own start-up (``ngbehavior=hsa``) cuts it to 6 s (``runs/read_cpu.txt``).

Second review
-------------

The cases below were raised from the plan, without simulation. We ran the shortest simulation that shows each case where a block exists. The cell-level runs are ``runs/review2/run.sh`` on the ``bit10t`` schematic, with results in ``runs/review2/results.txt``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - what the run showed
     - rule for the block
     - status
   * - 1
     - Standby rows pass on stored charge. A WWLB of 50 fF held only by an off 1/0.5 thick-oxide NFET, at ss and -40 C with VBOOST 0.7 V, still reads 1.113 V after 300 us and 1.089 V after 100 ms, and falls below 650 mV only after 2.0 s. A pattern of a few hundred microseconds cannot see a missing keeper.
     - The standby episode of the pattern bench lasts until WWLB and the storage nodes have settled (seconds at ss and -40 C, with large time steps). WWLB is measured and the data read back after it. A fault that removes the keeper PFET must fail ``keeper_hold``.
     - not built yet; held for the plan. ``keeper_hold`` and ``standby_retention`` stay pending with the rule in their reasons.
   * - 2
     - The rising node reaches 90% before the cell has flipped. In a boosted write of a 1 at ss and -40 C (0.8 V, VBOOST 1.3 V, ideal bitlines), Q crosses 0.72 V at 3.75 ns while QB reaches 10% only at 9.95 ns. A wordline that starts to rise at 4.5 ns, after Q has crossed, lets the cell fall back to its old value.
     - The write time runs to the later of the rising node at 90% and the falling node at 10% of VRETENT. The bench also ends one wordline pulse at the reported time and checks that the cell keeps the new value.
     - fixed in part. The write bench times the later node, and every WSEL pulse ends at 200 ns, the row's limit, after which the cell must still hold the new value 100 ns later or the write counts as stalled. A pulse that ends exactly at the reported time is not run.
   * - 3
     - Sleep entry right after a write can leave a bitline at 1.3 V when SLEEP_B tri-states the driver before the discharge.
     - ``bldrv`` drives both bitlines to VSS whenever SLEEP_B is high and WE is low, and floats them only in standby. The datasheet gives a minimum time from WE low to SLEEP_B low, and the pattern bench runs at that minimum.
     - not built yet; held for the plan. ``plan:cell:bldrv`` stays pending with the rule in its reason.
   * - 4
     - A standard-Vt port of 2/0.15 reads a 1 in 630 ns at ss, -40 C and 0.8 V (``doc/sizing.md``), far outside the 50 ns read row.
     - ``rbuf4t`` is drawn in ``pfet_01v8_lvt`` and ``nfet_01v8_lvt``. Its supply VNON_RETENT is off in standby, so the lvt channels carry no standby current: a cell with its port draws 36.1135 fA from VRETENT at tt, 27 C and one without draws 36.1130 fA (``runs/port_leak/run.sh``). The kit's lvt models carry no gate-tunnelling current (igcmod and igbmod are 0), so the gate leakage of the port on QB is not simulated. The read path was simulated at ss and -40 C before the layout.
     - fixed in ``rbuf4t``; the ``read_access`` row follows with the array.
   * - 5
     - A checkerboard on rows 0 and 15 cannot see crossed data bits or crossed row selects.
     - One typical-corner run through the macro's ports writes a different word to each of the 16 rows, chosen so that no two columns hold the same data, and reads every row back.
     - not built yet; held for the plan. ``pattern`` stays pending with the rule in its reason.

Retention over process skew
---------------------------

The first landing held no margin at the sf corner in the cold, and a review of the plan's change for it raised the five findings below. The review run of the first landing showed five cases of its own, which follow in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - An sf corner in ``signoff/birlk.toml`` would apply to every row without corners of its own, so the met hold rows would fail there and write, read and pattern would become five-corner rows.
     - serious
     - The skew rows live in ``signoff/crossings.toml`` (name ``birlk_crossings``, corners typical, sf and fs, rows ``skew_hold_snm`` and ``skew_hold_snm_mc``), which ``make signoff`` runs whole beside ``signoff/birlk.toml``. The specification's corners are unchanged.
     - ``signoff run signoff/crossings.toml`` in ``.ci/run`` (through ``make signoff``).
   * - S2
     - The budget had no line for the skew rows, and ``make bench-cpu`` in CI simulated every bench a second time.
     - serious
     - ``make bench-cpu`` left ``.ci/run``. It runs outside CI whenever a bench, its cell, its corners or its rows change, now for the hold bench of both configurations.
     - ``runs/bench_cpu.csv`` after the resize; ``.ci/run``.
   * - S3
     - The SNM measure counted a lobe that closes just past a rail as open, so one healthy sample could fail ``hold_snm_mc``.
     - serious
     - ``measure/snm.py`` carries each curve 1 mV past both ends of its sweep along its end segment before it looks for lobes. The second method was compared at every skew point before and after the resize.
     - ``test_lobe_closing_past_the_rail_counts``, ``test_rail_shift_just_past_the_tolerance`` and ``test_rail_case_matches_noise_sources`` on the review curves in ``tests/fixtures/``; the fresh-seed run and ``runs/skew_loop/`` in ``doc/hold.md``.
   * - S4
     - Pull-downs long enough for sf make the cell about 54% taller, past the 40 um2 area row, and lengthen the local read bitline.
     - major
     - The 0.42/4 pull-downs lie along the row between the PMOS chain and the read port, so the cell keeps its 3.21 um height. The pitch is 10.81 x 3.21 um (34.70 um2) against 8.08 x 4.94 um (39.92 um2) drawn along the column. The read path was derived again from the new pitch, and the ``bitcell_area`` stretch row is reported as it stands (47.28 um2 against 40 um2).
     - The attempts table in ``doc/sizing.md``, ``runs/sizing.txt`` and ``runs/sizing_attempts_vertical.txt``.
   * - S5
     - A ``plan:crossing:`` row is never judged, so the sf hold case could ship with a sentence in the datasheet.
     - major
     - The skew hold is judged in ``signoff/crossings.toml``. An unmet crossing row would stand in ``signoff/pending`` as ``birlk_crossings:spec:ROW`` with its best figure.
     - ``skew_hold_snm`` (73.25 mV) and ``skew_hold_snm_mc`` (60.39 mV), both met.

.. list-table:: Review run of the first landing
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - what the run showed
     - what we changed
     - covered by
   * - 1
     - ``signoff sim signoff/birlk.toml hold --seed 20261223`` scored one sample at ff, -40 C and VBOOST 0.5 V as 0 mV, although its curves enclose two lobes of about 154 mV. The stored 1 sits 2.5 uV above VRETENT, past the end of the sweep.
     - The measure of S3. The same run now scores that sample 153.9 mV and no sample 0 (lowest 71.7 mV).
     - The tests of S3; the fresh-seed section of ``doc/hold.md``.
   * - 2
     - At sf and -40 C the first cell held 1.5 mV at VBOOST 0.7 V and lost its second lobe at VRETENT 0.45 V.
     - Pull-downs 0.42/4 (S4). At sf, -40 C and VBOOST 0.7 V the extracted cell holds 73.25 mV nominal and 60.39 mV in its lowest sample.
     - ``runs/hold_skew.md`` and ``runs/hold_skew_pd_l2.md`` (hold margin and data retention voltage at five corners), the crossing rows.
   * - 3
     - A Magic started with the kit's rc file alone did not know ``birlk::pair``.
     - ``make setup`` writes a Tcl autoload index, and the README shows the session.
     - ``tests/tcl/session.test``, which types exactly those lines into Magic from the project root.
   * - 4
     - CI simulated every bench twice for its CPU time.
     - As S2.
     - ``.ci/run``.
   * - 5
     - ``make layout`` printed 25.94 um2 for ``bit10t`` and the sign-off read 35.94 um2.
     - ``doc/sizing.md`` names both. The tiling pitch (now 34.70 um2) is the area per bit in the array, and the bounding box with the well and implant overhangs (now 47.28 um2 against 40 um2) is the sign-off's ``bit10t.area_um2``, which the ``bitcell_area`` row judges.
     - ``doc/sizing.md``, section Area.

Periphery, floorplan and budget review
--------------------------------------

The macro's first landing stalled every write at the pattern's point (0.6 V, VBOOST 1.1 V, ss, -40 C), stood at 0.161 mm2 with the drivers and keepers in towers, and took 56 of its 60 CI minutes on two cores. The macro is now on the array's pitch at 39,454 um2 (``doc/write.md``, Floorplan). One reviewer worked cases through the plan's change for it with short device and bare-core runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The budget's pattern line buys too few time points for five writes and eight reads, the 0.6 V macro write and the thin pull-down's nine-run write entry were missing from it, and a bare ``uic`` start of the core began with Q at 1.22 V.
     - serious
     - The pattern target is 90 s with shared events, one pattern run on the macro as built is measured before the pattern bench is written, the 0.6 V macro write is judged in CI at the slow corner only, and ``uic`` stays only where every fixed node is set and the figure equals the operating-point start within 1%.
     - The 0.6 V macro write is the row ``cell_birlk16x16_write_pattern``, judged at ss and -40 C alone, and the thin pull-down's write entry moved to retention (C2). The write bench's ``uic`` start equals an operating-point start within 0.01% at ss and -40 C with the new periphery (``runs/write_uic.txt``). The bench at the pattern's supply agrees with its operating-point start within 0.06% (``runs/economy/uic.md``). One pattern run on the extracted macro at tt took 145.5 CPU s against the 90 s target (``runs/pattern_probe/``), and ``runs/ci_budget.md`` projects the first release at about 149 CPU minutes against 105, so it does not fit two cores in 60 minutes with every row; that finding stands open for review and no check is dropped.
   * - C2
     - The thin pull-down cannot fail leakage, a missed ``[[fault]]`` blocks a release for good, and its write entry rests on the macro's boosted node.
     - serious
     - The second entry moves to retention at the skew corners; the leakage entry stays listed as a miss.
     - ``pulldown_thin_oxide_retention`` in ``signoff/crossings.toml``: with the patch, ``skew_hold_snm`` falls to 18.66 mV at sf, -40 C and VBOOST 0.7 V against 73.25 mV for the healthy cell, and the fault is caught (``doc/write.md``). The write entry left ``signoff/birlk.toml``. The leakage entry ``pulldown_thin_oxide`` waits for the standby bench and stands in ``signoff/pending`` as an expected miss, with the review's figures: an off 0.42/2 thin pull-down leaks 0.070 pA against 0.046 pA at tt, 27 C and 20.4 against 17.4 pA at ff, 125 C, far inside the row's 100 pA a bit at 0.5 V.
   * - C3
     - The periphery rows timed WWLB at 50% and the bitline at 90%, but at ss and -40 C a core does not flip with WWLB at 0.55 V, so every cell row could pass while the macro write fails.
     - minor
     - WWLB is timed to within 20 mV of VSS and back to within 50 mV of VBOOST, the bitline to within 20 mV of VBOOST with the selected cell on it, and the whole write at 0.6 V has a row of its own.
     - ``cell_wlkeeper_select``, ``cell_wlkeeper_release``, ``cell_bldrv_rise`` and ``cell_birlk16x16_write_pattern`` in ``signoff/birlk.toml``; the converter, keeper and driver were redrawn for them (``doc/boost.md``).
