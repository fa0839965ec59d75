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
     - Every bench runs with gmin at 1e-17 (``[spice] options`` in ``signoff/birlk.toml``). A figure that moves by 1% or more for one more decade is not trusted. At 1e-16 the hold figure at ss, -40 C and VBOOST 0.7 V moved by 2.2%, which is why the setting is one decade below the plan's.
     - ``runs/hold_gmin.txt`` (schematic, 1e-16, 1e-17 and 1e-18) and ``runs/hold_gmin_extracted.txt`` (extracted layout, 1e-17 against 1e-18: 0.17%), both from ``measure/hold_gmin.py``. The standby bench run is *planned*.
   * - R2
     - A standard-Vt read port carries tens of nA at ss and -40 C, so the local read bitline cannot swing within the 50 ns read row.
     - serious
     - The port is sized first, in its own VNON_RETENT well, and drawn in lvt devices (see the second review, case 4). The cascade gets its own cell with a low trip point.
     - ``doc/sizing.md`` (read path at ss, -40 C). The ``read_access`` row on ``array16x16`` is *planned*.
   * - R3
     - The thin-oxide port PMOS cannot sit in the high-voltage VBOOST well (diff/tap.21), and the two wells must be 2.0 um apart (nwell.8), so the first layout would fail DRC.
     - major
     - The port PMOS sits in a VNON_RETENT well of its own, shared by mirrored neighbours, and the VBOOST well carries thick-oxide taps.
     - The sign-off DRC of ``bit10t`` and ``rbuf4t``.
   * - R4
     - A thin-oxide pull-down leaks about as much as the thick-oxide one at 0.5 V, so the ``pulldown_thin_oxide`` fault cannot move ``standby_power``.
     - serious
     - The fault is kept as an expected miss with both figures. A second entry with the same patch targets ``write_time`` once a run shows the stall at ss and -40 C. The healthy design is not made leakier.
     - *planned* (both fault entries).
   * - R5
     - The periphery's thin-oxide devices on VBOOST leak more than all 256 cells, so ratios measured on the macro would show the periphery.
     - major
     - The ratio rows are measured on ``array16x16``, the standby bench prints the periphery's share apart, and devices that are off in standby on VBOOST are thick-oxide.
     - *planned* (standby bench).
   * - R6
     - A level converter with standard-Vt inputs cannot flip at 0.6 V at ss and -40 C, and a read there takes microseconds, so a 1.5 us pattern cannot complete.
     - serious
     - Level converters take lvt inputs, and the pattern windows follow the slowest corner.
     - *planned* (``lvlconv`` bench at 0.6 V, pattern CPU time in ``runs/``).
   * - R7
     - With a safe level converter the driver alone holds WWLB in standby, so the keeper fault is masked.
     - major
     - The keeper is the wordline driver's output stage, the fault ties WWLB to VRETENT, and the ``keeper_hold`` row watches WWLB directly.
     - *planned* (``keeper_tied_vretent``, ``keeper_hold``).
   * - R8
     - A write time taken to 90% of the final value never triggers on a falling node.
     - minor
     - The time runs to the rising storage node. The second review (case 2) adds the falling node.
     - The sizing estimate already takes the later node (``sizing/core.py``, ``test_write_time_takes_later_node_in_both_orders``). The write bench and its tests are *planned*.
   * - R9
     - An unboosted write that stalls would leave ``boost.speedup`` without a value.
     - major
     - A write or read that does not complete prints its window with a flag, so the row fails with a number. Writes need VBOOST at least 0.4 V above VRETENT.
     - *planned* (write measure tests).
   * - R10
     - During a boosted write the written node is fed from the bitline, and 2 to 3 uA a column flows back into VRETENT.
     - major
     - The write bench prints the charge into VRETENT per write, and the datasheet states the sink requirement.
     - *planned* (``write.vretent_pc``).
   * - R11
     - The read polarity was open, and a floating global bitline shows no crossing when the same value is read twice.
     - minor
     - The port drives the stored bit, the cascade inverts and the output stage inverts back. A weak keeper holds the global bitline, and each measured read follows a read of the opposite value.
     - *planned* (read bench case reading the same value twice).
   * - R12
     - The hold rows were estimated to spend seconds a run on model loading.
     - none
     - No change. A deck of the same form takes about 0.1 s a run.
     - The CPU time of the hold rows in ``runs/ci_times.csv``.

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
     - not built yet; held for the plan. ``write_time`` stays pending with the rule in its reason.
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
