Design review
=============

Each finding of the Design review of the NATEP plan (DR1 to DR13, DR14 to DR19 with the point on ``m`` from its Review of the EN synchroniser, DR20 from its Third review, DR21 to DR26 from its Fourth review, DR27 to DR33 from its Fifth review, and DR34 to DR38 from the Review of the fifth review's changes), case 1 of the second review of the plan and the power-up case of the EN synchroniser review's smaller points has one row below.
A finding stays open until the test or run that covers it exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 24 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State today
   * - DR1, locked prims rows without a bench
     - Four locked rows of the prims configuration had no bench to print their figures, so the prims sign-off could never meet them.
     - medium
     - ``benches/prims/logic.sp``, ``pair.sp`` and ``mirror.sp`` print exactly the locked figures, and ``signoff/prims.toml`` lists the cells they measure.
     - ``signoff run signoff/prims.toml`` measuring logic_levels, pair_offset_layout, pair_offset_sigma and mirror_ratio_error, with ``tests/test_logic_bench.py::test_every_logic_cell_of_prims_is_benched``
     - Closed. All four locked rows are measured and met at tt, ss and ff on the extracted cells in ``signoff run signoff/prims.toml`` at commit d14c1af: logic_levels, pair_offset_layout (worst 17.03 uV at ss), pair_offset_sigma (2299.2 uV over 30 samples at tt) and mirror_ratio_error (worst 0.0268 % at ff). ``benches/prims/pair.sp`` and ``mirror.sp`` run on the cells pair and mirror.
   * - DR2, delay fault aimed at the wrong gap
     - A short inverter in the CLK side's chain moves only the CLKB-to-CLK gap, so the row it named still passed, and an ff margin padded past one stage's delay could hide the fault.
     - high
     - The fault shortens a CLKB-side chain inverter and must fail spec:gap_clk_clkb. The patched schematic is run at ff -40 C on every new chain and its loss recorded. The ff margin is set for the design alone (DR20), and a fault that escapes it stays a listed miss.
     - The patched schematic run at ff -40 C with its loss of gap recorded, and the ``[[fault]]`` of ``tests/faults/delay_min_l.patch`` caught in ``signoff run signoff/noc.toml``
     - Closed. The patch now changes the schematic and the layout (side B drawn as a cell of its own). In ``make signoff-noc`` at commit dd128d1 the fault failed the locked row gap_clk_clkb on the extracted block at all three ff temperatures (1.332, 1.411 and 1.495 ns at -40, 27 and 125 C, against 2.015 ns without the fault at ff -40 C), and the faults check passed with all five faults caught. Because the sign-off runs a fault on one core and those nine runs took 10.5 minutes, the fault now names our own row gap_clk_clkb_ff, the locked row at ff -40 C alone (one run), which it fails at 1.332 ns in ``make signoff-noc`` at commit e2a8f57 (faults check 92 s, all five caught). The other gap stays at 2.014 ns. On the schematic of the chain of L = 1.05 um the patch cuts gap_clk_clkb at ff -40 C from 1.575 ns to 0.957 ns (``signoff sim signoff/noc.toml tran --corner ff --schematic --samples 0 --at temp=-40`` on copies of commit 5706ae6 with and without the patch).
   * - DR3, a ring adds a second body port
     - Ringing a pair that already has a ring gives two p+ rings on one substrate, which Magic extracts as one net against two schematic ports, so LVS fails.
     - medium
     - A ring ties to the enclosed body net of its kind and adds a port only where there is none. A ring that would join two different ports is refused with one line.
     - LVS of pair_gr built by ``natep prim pair --w 4 --l 0.5 --m 4 --dummies 2 --ring -o build/pair`` and ``natep prim ring --around build/pair --kind p+ -o build/pair_gr``, and a test that a ring joining two ports is refused
     - Closed. In the NOC every ring ties to the body net that it encloses (p+ to VSS, n+ to VDD) and adds no port: ``tests/test_noc_layout.py::test_rings_tie_to_the_body_they_enclose`` checks all eight rings of the default block and of the blocks at each parameter's limits, ``::test_ring_on_the_wrong_net_found`` plants a p+ ring on VDD, and ``::test_every_port_labelled_once`` finds no port but the six of the schematic. LVS of the NOC passes at commit 5706ae6. ``natep check rings build/noc/noc.gds --expect tests/cases/rings/noc.toml`` finds the eight rings and every one of the 60 gates of the delay chains and drivers inside a ring of its kind, and catches the deleted driver ring (``tests/faults/ring_deleted.patch``, a ``[[fault]]`` caught in ``make signoff-noc`` at commit dd128d1). pair_gr, built by the user's two lines as typed (the Makefile runs them), passes LVS with the six ports of pair at commit d14c1af: its ring ties to B with a met1 strap to the pair's own ring and adds no port. ``tests/test_ring_prim.py`` refuses a ring around a cell with two different body ports of its kind, and checks that a ring around a cell with a body of its kind adds no port.
   * - DR4, jitter sources sized once and placed by schematic names
     - One fixed set of trnoise amplitudes is wrong at every other corner, and sources named after schematic nodes land on nodes of their own in the flat extracted netlist.
     - high
     - The jitter bench runs ``.noise`` at its own corner, sizes the sources there and attaches them to the stage nets found in the extracted netlist. An absent stage net is an error.
     - A test that a netlist without one stage net gives a non-zero exit, and the jitter run log with NA per stage kind at each corner
     - Closed. ``tests/test_noise.py::test_bench_refuses_a_netlist_without_a_stage_net`` feeds the block's netlist with DA2 renamed, and the bench stops with "stage net DA2 not found in subcircuit noc" before any run. The command log of each corner lists S and NA of every stage kind. NA (nA) for NAND, delay, drv1, drv2 and drv3 was 350, 145, 499, 1018 and 2037 at tt and 393, 201, 572, 1181 and 2363 at ss (sign-off of commit 92c83a2, NT 20 ps), and 374, 110, 534, 1076 and 2152 at ff (commit 3f11719, NT 15 ps).
   * - DR5, multiplier in m only
     - A kit device with m = 4 and mult = 1 draws one mismatch value for all four copies, so the schematic pair showed about twice the offset sigma of its drawn devices.
     - high
     - Both netlisters write mult equal to m on every kit device.
     - ``tests/test_netlist.py::test_mult_equals_m_on_every_kit_device``, ``tests/test_netlist.py::test_mult_equals_m_in_hierarchy``, ``tests/test_hdl21.py::test_pair_offset_sigma_meets_kit`` (the schematic pair w 4, l 0.5, m 4 over 30 samples, within 25% of the kit's formula) and ``::test_pair_offset_sigma_with_mult_one_fails`` (``tests/faults/mult_one.patch``)
     - Closed. ``tests/test_hdl21.py::test_pair_offset_sigma_meets_kit`` gives 2.016 mV against 1.981 mV from the kit's constants, and ``::test_pair_offset_sigma_with_mult_one_fails`` gives 4.033 mV with ``tests/faults/mult_one.patch``. The Hdl21 netlister writes mult equal to m too (``::test_same_circuit_as_plain``).
   * - DR6, wildcard pending rows
     - A wildcard row kept for undrawn cells also covers a met row that breaks later, so the run ends OPEN and CI passes.
     - high
     - Once ``signoff/NAME.toml`` exists, its pending rows are itemised from that run's report.json and carry no wildcard.
     - ``tests/test_hygiene.py::test_no_wildcard_for_an_existing_configuration``, ``tests/test_hygiene.py::test_the_wildcard_check_catches_one``, ``tests/test_hygiene.py::test_missing_pending_fails``
     - Closed.
   * - DR7, silent fallback from Hdl21
     - An interrupted install leaves a venv without hdl21 that is never rebuilt, every build falls back to the plain netlister, and the equivalence test compares plain with plain.
     - medium
     - ``--netlister hdl21|plain|auto``, where only auto falls back and says so. The venv's stamp is written only after hdl21 and sky130_hdl21 import. The equivalence test runs hdl21 against plain and fails when Hdl21 cannot run.
     - ``tests/test_hdl21.py::test_same_circuit_as_plain`` (every cell of the Makefile and the NOC, hdl21 against plain, parsed back), ``::test_cli_hdl21_broken_venv``, ``::test_cli_auto_broken_venv_writes_plain`` and ``::test_broken_venv``, and ``tests/test_make_hdl21.py``
     - Closed. The equivalence tests fail, never skip, with the one line ``Hdl21 cannot run: REASON`` when the venv cannot run. Once the venv is stamped, ``make`` builds every cell with ``--netlister hdl21``, which never falls back. Where the venv cannot be made (Python 3.13 only, say), ``make`` removes it, writes no stamp and builds with ``--netlister auto``, so every JSON records ``plain (hdl21 unavailable: REASON)`` with the install's own cause (``tests/test_make_hdl21.py::test_make_falls_back_to_plain``, ``::test_stamped_venv_that_breaks_stops_make``).
   * - DR8, sign-off of a stale build
     - After a failed make, ``natep signoff`` went on to sign off the last good GDS, and a crash between two writes could leave a new GDS beside an old netlist.
     - high
     - ``natep signoff`` stops with make's status. Generators write under temporary names and rename at the end, and the Makefile sets ``.DELETE_ON_ERROR``.
     - ``tests/test_natep_signoff.py::test_failing_make_stops_before_signoff`` (prims and noc), ``tests/test_outputs.py::test_failure_while_writing_leaves_nothing``
     - Closed, for the primitives and the NOC.
   * - DR9, jitter run of 20 minutes
     - Breakpoints every 10 ps over 26 periods gave over 500,000 points, 12 to 19 minutes per run on the extracted netlist and about 2 GB of saved nodes.
     - low
     - NT is the largest step that passes the static case (about 20 ps), K = 24, the floor runs over 3 periods, only v(clk) and v(clkb) are saved, and the bench's minutes come from a timed run.
     - ``signoff sim signoff/noc.toml jitter --corner ff``, timed
     - Closed. The static case sets NT per corner: 20 ps at tt and ss and 15 ps at ff, where the driver stages' ratio averaged 0.865 at 20 ps, too close to 0.85 for a CI test (``tests/test_noise_static.py``, sweep by ``benches/noc/noise_sweep.py`` at commit a1ab443). K = 24, the floor runs over 3 periods with the sources at zero amplitude, and only v(clk) and v(clkb) are saved in the noisy run. ``signoff sim signoff/noc.toml jitter --corner ff`` took 21 min 40 s at commit 3f11719 (NT 15 ps) and 17 min 41 s at commit 92c83a2 (NT 20 ps), each on one core while other runs shared the machine, so the bench's minutes is 90, because ``make test`` shares two cores among up to five processes. Breakpoints every NT cost about 4.5 time points each, so a run is about 300,000 points at 20 ps. With the seeded sources (DR21) the static case allows 20 ps at ff too, used from commit bd127cb. The tran, disable and en_step steps were raised to 35, 50 and 50 ps to pay for the three runs (Benches in the NOC datasheet).
   * - DR10, CI past 60 minutes on 2 cores
     - The planned runs came to 61 to 83 minutes on 2 cores, with the three sign-offs run one after another.
     - low
     - Budgets are kept in core-minutes with 50 minutes on 2 cores, tran and disable measure 3 periods, and the three sign-offs start together.
     - ``taskset -c 0,1 make test``, timed when the NOC's corners close and recorded in this row
     - Closed. With the NOC extracted, ``taskset -c 0,1 make test`` took 62 min 17 s at commit 5706ae6 (pytest 6 min 31 s, the prims sign-off 4.5 min, the NOC's 55 min). After the en_step rises were shared out over the corners (DR16), the same make test took 49 min 19 s at commit d0af872 on cores 2 and 3 (``taskset -c 2,3 make test``, cores 0 and 1 being busy with the run before), and with pytest beside the sign-offs 48 min 49 s at commit 03f4188 (``taskset -c 4,5 make test``). With the five faults planted by the NOC's sign-off (92 s of one core after its spec runs) it took 50 min 2 s at commit 251d0a0 (``taskset -c 0,1 make test``, pytest 13 min 42 s of it, while a clean-clone CI ran on cores 2 to 7), 2 s over the 50 minutes planned and within the specification's 60. Each was run in a fresh clone with both venvs made, while other runs used the other cores. On the schematic only it took 17 min 5 s at commit 27c2b1a. With the jitter bench (three runs of 15 to 22 minutes of one core, paid for in part by the larger tran, disable and en_step steps) it took 54 min 14 s at commit 02a2021 (``taskset -c 0,1 make test``, pytest 18 min 9 s of it, while a clean-clone CI ran on cores 2 to 7): within the specification's 60 and 4 min 14 s over the 50 planned. The ff jitter run starts after those of tt and ss and ran alone for its last 8.6 minutes. Running the noisy periods as two halves beside the quiet run (commit e409d72) made it slower: tt and ss then shared the two cores six ways, ff started 11.5 minutes later, and the run was stopped unfinished after 61 minutes, so commit c13b721 took the change back.
   * - DR11, jitter row failing at random
     - Fresh trnoise on every run and 24 periods leave a 15% standard error, so a true 2.5 ps prints above 3 ps in about one run in eleven.
     - medium
     - The design targets 2.0 ps at every corner with wider delay stages. This is margin, not a new limit.
     - The jitter figure at each corner in the sign-off table, and the hand estimate of sigma_t within a factor of 1.5 of it
     - Closed. With delay inverters of 0.42/0.84 um the ss figures were 2.47 and 2.02 ps, so the inverters are now 0.84/1.68 um at the same L. The sign-off of commit 92c83a2 gave 1.20 and 0.91 ps at tt, 1.27 and 1.80 ps at ss and 0.64 and 0.73 ps at ff (NT 20 ps); at ff with 15 ps, 0.76 and 0.61 ps (commit 3f11719). The hand estimate was 0.87, 1.31 and 0.53 ps, and the simulated figure 1.00 to 1.35 times it over the twelve runs listed in the NOC datasheet (stretch row jitter_hand_tt, which gates nothing because the noise is drawn afresh). The eight ss figures average 1.54 ps and reach 2.01 ps in one run (clean-clone CI of commit 057a992). Since DR21 the sources are seeded, so the figures repeat and jitter_hand_tt gates; with the seeds of ``signoff/noc.toml`` ss gives 1.98 and 1.50 ps (tree of commit 804ed5d).
   * - DR12, ``natep sim`` example too long
     - The example ran the jitter bench inside the 40-sample mismatch loop, about 400 minutes on 8 cores.
     - low
     - Jitter runs once per corner and temperature outside the loop, one process per corner loops temperatures and samples, and the planned core-minutes are printed first.
     - The example run as written, with its time in the README
     - Partly closed. The example ran with ``--jobs 2`` added (58.8 minutes, 110.7 core-minutes against 116 planned, no failed run), so its time on 8 cores is estimated, not measured. It runs no jitter bench yet, because that bench is not written.
   * - DR13, GDS and waveforms as fixtures
     - The plan let GDS and .raw test inputs be forced into git, which the specification rules out.
     - low
     - Tests make their GDS and .raw inputs in a temporary folder and cut the truncated and garbled cases from them.
     - ``tests/test_hygiene.py::test_no_generated_files_tracked``
     - Closed.
   * - Case 1, EN rising just before a CLKIN edge
     - With EN wired straight to both NAND3s, a rise less than one chain delay before a CLKIN edge fires both NANDs together, so the gap falls to near 0 ns and a runt can follow.
     - high
     - EN reaches the NANDs only through a two-flop synchroniser clocked by CLKINB rising (moved from CLKIN by DR14) and cleared at once while EN is low.
     - The en_step benches with their placed cases (rows gap_en_step_tt, _ss and _ff), and the deliberate-bug patch with EN straight to the NANDs, run at ff -40 C, which must fail them
     - Closed. The gap_en_step rows are met on the extracted block at tt, ss and ff (least 2.014 ns, at ff, ``signoff run signoff/noc.toml`` at commit d0af872). With ``tests/faults/en_direct.patch`` en_step_ff gives 6 runts on the schematic, so runts_en_step_ff fails, while its least gap (1.574 ns) still meets gap_en_step_ff. That run was made outside CI on a patched copy of commit d0af872.
   * - DR14, synchroniser on CLKIN races the input inverter
     - Where the flop's clock-to-Q delay is shorter than the input inverter's delay, the CLKB side sees ENS high while the old CLKINB is still high and sends a runt down its chain.
     - high
     - The flops are clocked by CLKINB rising, so ENS rises while CLKIN is low and only the CLKB side fires, 25 ns before the next edge.
     - ``en_step``'s runt count (row runts_en_step) at every corner, and its cases on a CLKINB rising edge
     - Closed. The NOC clocks sync2 by CLKINB (``tests/test_noc.py::test_en_reaches_the_nands_only_through_the_synchroniser``), and the runts_en_step rows are 0 on the extracted block at tt, ss and ff (commit d0af872). The case on a CLKINB rising edge is in the tt share.
   * - DR15, ``en_step`` steps that miss the hazard
     - Sixteen uniform steps 3.125 ns apart miss both 1.2 ns windows of each period, so en_step passed with EN wired straight to the NANDs, and a runt threshold at 50% missed pulses that reach only 10%.
     - high
     - Rises are placed 0.4, 0.8, 1.2 and 2.0 ns before each CLKIN edge, on a CLKINB edge and mid-phase. A runt is any pulse above 10% of VDD that lasts under 10 ns or never reaches 90%.
     - The gap_en_step and runts_en_step rows, and the deliberate-bug patch run at ff -40 C, which must fail them
     - Closed. The placed cases are checked against the three decks, each case once over the corners (``tests/test_en_step.py::test_rise_before_clkin_edge`` and the tests after it). The patch run failed runts_en_step at ff with 7 runts on the chains of L = 1.09 and 1.15 um with all 18 cases, and with 6 runts on the ff share and the chain of L = 1.05 um (commit d0af872). The hazard window seen is 1.2 to 2.0 ns before an edge at ff, not 0.3 to 1.5 ns, probably because these chains are slower than the plan's spike (L = 1.0 um), so the ff share holds the 1.2 and 2.0 ns cases. The rows are met on the extracted block.
   * - DR16, ``en_step`` missing from the CI budget
     - A uniform grid fine enough to see the hazard costs about 100 core-minutes over nine corner and temperature pairs and takes CI on 2 cores past 60 minutes.
     - low
     - One run per corner at its own temperature with 18 placed cases (about 15 core-minutes). The total is restated at 111 core-minutes with an order of cuts for a timed run past 50 minutes.
     - ``taskset -c 0,1 make test``, timed when the NOC's corners close
     - Closed. On the extracted NOC one en_step run with all 18 cases took 16 to 17 minutes of one core (49 core-minutes for the three corners, commit 5706ae6), and ``taskset -c 0,1 make test`` took 62 min 17 s. As the plan orders, the nine rises before an edge and on a CLKINB edge were shared out, three to each corner, while every corner keeps the mid-phase steps, the falls and the low pulses. The three decks then took 32.5 core-minutes and make test 49 min 19 s (commit d0af872, DR10). No corner was dropped. A coarser time step (40 ps) was tried first on a copy and stopped ngspice with "timestep too small" at 400 ns, so it was not used. At the 50 ps step (DR9) the three shares took 8.5 minutes in the sign-off on the tree of commit 804ed5d, and ``taskset -c 2-5 make test`` stayed within 40 minutes, so from commit bd127cb every corner runs all 18 cases again, in one deck (``benches/noc/en_step.sp``, rows gap_en_step, runts_en_step and disabled_en_fall).
   * - DR17, falling EN never simulated
     - A clear on the master alone leaves CLK at 1.8 V with EN low once CLKIN stops high, and a clear on the slave alone passes a stale master to ENS when EN returns while CLKINB is high.
     - high
     - The clear forces every latch whatever the clock does. The flop bench clears with the clock stopped at each level, and en_step adds EN falls, short EN low pulses and the row disabled_en_fall.
     - Rows flop_function (``benches/prims/flop.sp``) and disabled_en_fall_tt, _ss and _ff (the en_step benches); ``tests/test_flop_bench.py`` with ``tests/faults/flop_q_from_master.patch``
     - Closed. flop_function is met at tt, ss and ff (extracted) and at the two transistor crossings. The disabled_en_fall rows are met on the extracted NOC at tt, ss and ff (at most 13 uV, at ss, commit d0af872).
   * - DR18, flop state left to the operating point
     - With EN high from t = 0 each flop starts in the state DC picks, so where ENS starts low a gap reads about -50 ns and the jitter rms reaches nanoseconds, at some corners and samples only.
     - medium
     - tran and jitter hold EN low for 20 ns, raise it 5 ns before a CLKINB rising edge, and count one settling period from ENS rising.
     - The tran and jitter benches at every corner and mismatch sample
     - Partly closed. tran holds EN low to 20 ns and measures from 125 ns, one period after ENS rises, at every corner, temperature and the 16 mismatch samples, on the extracted block since commit 5706ae6. jitter waits for the jitter bench.
   * - DR19, passive crossings that vary nothing
     - The kit's res and cap corners change neither its transistors nor the extracted wiring, so the NOC's passive crossings would repeat plain ss and ff under another name in its datasheet.
     - medium
     - Blocks without a kit passive run only the transistor crossings (ss -40 C, ff 125 C at 1.6 V) and their datasheets say why. The NOC's crossing bench is tran.
     - ``signoff/prims-crossings.toml`` run with ``signoff sim`` and its note in ``doc/prims.md``, and for the NOC ``signoff/noc-crossings.toml`` and the NOC datasheet's crossing table
     - Closed for the NOC. The cells' crossings and their note exist. ``signoff sim signoff/noc-crossings.toml tran --corner CORNER --samples 0`` on the extracted block of commit 5706ae6 meets every row at ss -40 C (least gap 2.534 ns, slowest edge 0.567 ns) and at ff 125 C and 1.6 V (least duty 43.07%), in the crossing table of ``doc/noc.md``.
   * - EN review, ``m`` on kit subcircuit devices
     - The kit's nfet_01v8 and pfet_01v8 are subcircuits, so a device's m holds only while ngspice honours m on an instance line, and a change of kit or simulator could drop it unseen.
     - high
     - Kit devices keep m with mult equal to it, and the drain current is compared in ngspice.
     - ``tests/test_multiplier.py::test_m4_equals_the_current_seen``, ``::test_m4_equals_four_repeated_instances`` and ``::test_one_device``, which compare one device at m = 4 and mult = 4 (1.902 mA at tt) with four repeated instances and with one device (0.476 mA), within 1%
     - Closed.
   * - DR20, ff gap margin capped for the delay fault
     - DR2's first fix capped the ff margin at 4 sigma of mismatch plus 0.1 ns so that the fault stays caught, which left the schematic's ff -40 C gap at 1.699 ns and the least of 120 mismatch samples at 1.651 ns before any wiring was added.
     - high
     - The cap is withdrawn. The chain is centred so that after extraction every mismatch sample at ff -40 C stays at 1.725 ns or more (15% over the limit), first aimed at about 1.9 ns on the schematic, traded only against duty, edges, current and jitter. The chain's L went from 1.09 um to 1.15 um on the schematic, then to 1.05 um on the extracted block.
     - The sign-off's gap rows at ff -40 C and ``natep sim noc --corners ff --temps -40 --mc 40 --seed 11`` on the schematic, and the same on the extracted netlist
     - Partly closed. Extraction adds 0.44 ns at ff -40 C, so the chain was centred again on the extracted block: L = 1.05 um gives 2.015 ns there (``signoff run signoff/noc.toml`` at commit 5706ae6), with 3.00 points of duty left at ss 125 C and 1.31 points in the 1.6 V stretch row. L = 1.15 um, chosen on the schematic, gave 2.390 ns after extraction and missed the stretch duty. The 40-sample ``natep sim noc --extracted --corners ff --temps -40 --mc 40 --seed 11`` is recorded in ``doc/noc.md``.
   * - DR21, unseeded transient noise gating CI
     - ngspice 45 draws trnoise afresh on every run whatever the seed, so jitter_floor, the jitter rows and the static-case test were random draws that gated CI (lowest static ratio 0.878 against its 0.85 bound in one run).
     - high
     - The sources are ``trrandom(2 NT 0 NA 0)`` with the sizing unchanged, seeded per corner in ``signoff/noc.toml`` (``--seeds tt=11,ss=12,ff=13``) through ``setseed`` just before each tran. jitter_hand_tt gates.
     - ``tests/test_noise_static.py::test_the_same_seed_gives_the_same_ratios``, ``tests/test_noise.py::test_stand_in_repeats_with_its_seed`` and ``::test_stand_in_node_reads_the_hand_value``, and two sign-off runs with the same jitter figures
     - Closed. ``signoff run signoff/noc.toml`` on the tree of commit 804ed5d passed with the seeded sources (jitter 0.98 and 0.83 ps at tt, 1.98 and 1.50 ps at ss, 0.56 and 0.69 ps at ff, jitter_hand_tt 1.04), and ``signoff sim signoff/noc.toml jitter --corner CORNER`` at each corner printed every figure the same to the last digit. The static case reads 0.988 to 1.013 at each corner's NT over three seeds, where trnoise's lowest ratios there were 0.873 to 0.892.
   * - DR22, OK valid below the comparator's supply
     - A plain monitor's OK follows VDD until its bias turns on, so the phases run while the supply is invalid.
     - high
     - OK defaults low through a fixed pull-down, own row ok_max_invalid.
     - The DC sweep of VDD from 0 to 1.50 V at every corner, and the patch that removes the default
     - Open. The brown-out monitor is not built yet.
   * - DR23, system row blind to a false release
     - The locked system row reads the phases only while OK is low, so a false release passes.
     - high
     - Own rows phase_max_invalid and vdd_release from the same run, CLKIN at 1 MHz with its high level following VDD.
     - The control run with EN tied to VDD, and DR22's patch failing phase_max_invalid
     - Open. The brown-out monitor is not built yet.
   * - DR24, CI past 60 minutes on two cores
     - The NOC's sign-off alone is about 110 core-minutes, and the primitives and the monitor add about 35.
     - high
     - Budgets in measured core-minutes with the core count named, and cuts that weaken no check.
     - ``taskset -c 0,1 make test`` and ``taskset -c 0-3 make test`` timed in the README
     - Partly closed. The NOC's sign-off is measured bench by bench (Cost in the NOC datasheet). Cut: ff's noise sample time from 15 to 20 ps (the static case reads 0.986 there), and the vectors that tran and disable keep (same figures, 4% less time). Added back: every en_step case at every corner (DR16), and two size corners for DRC, LVS and PEX. At commit a2eb091 ``taskset -c 2-5 make test`` took 30 min 23 s and ``taskset -c 0,1 make test`` 61 min 26 s, while other runs used the other cores: 1 min 26 s over the specification's 60, with the ff jitter run ending the NOC's sign-off alone. With the matched primitives, their pair and mirror benches and their tests, ``taskset -c 0-3 make test`` took 31 min 35 s inside a clean-clone ``.ci/run`` at commit 0d1dd96, and ``taskset -c 6,7 make test`` 60 min 26 s in a fresh clone at commit b17ec27 (pytest 1991 s of it), 26 s over the specification's 60. With the resistor, MiM and PNP cells (14 more cells, their benches and 250 more tests), ``taskset -c 0-3 make test`` took 53 min 54 s alone on the machine at commit 9a9164b, pytest 3047 s of it beside the sign-offs against 1303 s alone on 6 cores. The 2-core time was not measured; from the 4-core time it will lie well over the specification's 60 minutes. The monitor's benches are not yet added.
   * - DR25, comparator offset reaching the trip
     - The plan's pair gives a trip sigma of 29.5 mV, so the 16-sample trip row fails with a probability of about 0.78.
     - medium
     - A trip budget that holds the comparator's input-referred offset sigma at most 0.65 mV.
     - The 16-sample row, and a hand estimate within a factor of 1.5
     - Open. The brown-out monitor is not built yet. The pair of 60 um² of gate a side that the budget asks of its comparator is drawn and passes DRC, LVS and PEX (pair_w5_m8, ``natep prim pair --w 5 --l 1.5 --m 8 --dummies 2 --ring``, commit d14c1af). Its offset sigma over 30 samples at tt is 713 uV on the extracted cell (``signoff sim signoff/prims-crossings.toml pair_w5_m8 --corner tt --samples 30``, commit d14c1af), against 647 uV by Pelgrom from the kit's constants (3.356 mV um / sqrt(60 um²) times the kit's size factor of 1.056, times sqrt(2)). The pair alone thus takes the whole 0.65 mV budget, and the comparator will need more gate area or a smaller gain from the comparator to the trip.
   * - DR26, noise and hysteresis figures left open
     - The trip noise reads 1.15 to 6.30 mV by the definition chosen, and a ramp too fast shows hysteresis where there is none.
     - medium
     - The trip noise and its band are defined, and a held-tap control ramp reads under 1 mV.
     - The seeded transient-noise ramp against the defined figure within 30%, and the held-tap control at every corner
     - Open. The brown-out monitor is not built yet.
   * - DR27, PNP mismatch taken as absent
     - The plan and the primitives' datasheet said that the kit's pnp_05v5 draws no mismatch, though its W3p40L3p40 card draws mm_is and mm_bf, and no row sampled pnp_r8.
     - medium
     - Own rows that sample pnp_r8's delta-VBE over 30 samples at tt, held within a factor of 1.5 of a hand value from the card's mm_is and mm_bf. Both netlisters write mult equal to m on the pnp, because the card scales its draws by 1/sqrt(mult). The datasheet is corrected.
     - pnp_r8_dvbe_sigma_27 and pnp_r8_dvbe_sigma_125 in ``signoff run signoff/prims.toml``, against ``benches/prims/pnp_mismatch.py`` (``tests/test_pnp_mismatch.py`` runs it on stand-in cards with a known IS spread)
     - Closed for the primitive. In ``signoff run signoff/prims.toml`` at commit 28a13d4 (SIGNOFF PASS) the sigma is 82.29 uV at 27 C and 145.93 uV at 125 C, against 72.94 and 138.38 uV by hand. The schematic, with mult = 8 on E8, gives 82.09 and 158.87 uV over the same seeds. The monitor's trip budget that counts the term is DR34's.
   * - DR28, PNP array at the edge of the model's range
     - The pnp bench ran E8's units at 0.0108 uA/um², just over the 0.01 uA/um² below which the kit's models do not hold.
     - medium
     - Every unit at 0.02 uA/um² or more at every corner and temperature, the least density printed.
     - The own gating row pnp_density (at least 0.02 uA/um², every corner at -40, 27 and 125 C), worked from the emitter currents that the bench reads; ``tests/test_device_benches.py`` runs the deck at the old 1 uA and finds the row missed
     - Closed for the primitive. The bench forces 2 uA into each emitter, and the least density is 0.021626 uA/um² everywhere in ``signoff run signoff/prims.toml`` at commit 28a13d4. The monitor's own density row is DR35's.
   * - DR29, resistor body coefficient dropped by ngspice
     - In the library that signoff loads, ngspice drops the res_xhigh_po body's tc1 and tc2, so a current that a resistor sets reads 17% low at 125 C.
     - low
     - The monitor's datasheet says so, and its trip bench runs once outside CI with the kit's other library.
     - That run, in the monitor's datasheet
     - Open. The brown-out monitor is not built yet. The primitives' rows with and without the coefficients (CELL_value and CELL_value_ngspice) stand as before.
   * - DR30, pair's layout offset from the extractor
     - The pairs are mirror-symmetric, yet the extracted source network gives A's rightmost finger about half the drop of its twin, and the datasheet gave the end strips as the cause.
     - low
     - The rotation run and the corrected estimate in the datasheet, and no layout change tuned on a figure that the rotated copy does not confirm.
     - ``benches/prims/rotate_pair.py`` and ``signoff/pair-rotated.toml`` (``tests/test_rotate_pair.py``)
     - Closed. Rotated by 180 degrees, the pair reads -16.996 uV against -16.995 uV as drawn, and the PMOS pair 57.795 uV both ways, with the low drop again on the rightmost finger (``signoff sim signoff/pair-rotated.toml pair --corner tt --samples 0``, tree of commit eb1fafd). With the outlier given its twin's drop the offsets are -1.586 and +11.04 uV by a rerun of the bench, and about -1.7 and +11.3 uV by hand, not the review's -1.3 and +8.9 uV. The sparse end contacts of commit d14c1af were tuned on this figure. No layout was changed.
   * - DR31, B's straps crossing A's buses
     - The buses put GA and DA nearest the row, so B's straps are longer and cross them, and the extracted DA/DB and GA/GB wiring differs by up to 14%.
     - medium
     - Straps that cross the same buses for both devices, and own rows on the wiring capacitances within 2%.
     - Those rows in ``signoff run signoff/prims.toml``
     - Open. The matched layouts are a later work item.
   * - DR32, one-line changes of the primitives' own code that no test caught
     - Seven changes of our own checks and refusals passed every test, and a MiM hand value that nothing read.
     - medium
     - A test for each that fails on its change; the MiM's area-only hand value feeds printed figures.
     - ``tests/test_own_checks.py``, each test run against its change on a copy of the tree
     - Closed. 52 one-line changes, the seven and others of the same code and of the refusals in ``natep/prim/ring.py`` and ``benches/prims/pelgrom.py``, each failed a test of ``tests/test_own_checks.py`` when applied to a copy of the working tree between commits b5e5109 and eb1fafd. The first of the seven (min for max) already failed ``tests/test_device_benches.py`` there. The refusal of a ring tie outside the cell could not be reached from a cell folder, because the met1 check before it failed first, so the two checks were swapped (``natep/prim/ring.py``).
   * - DR33, ring far larger than the device
     - A ring clears the whole cell box and sits in a well of its own, so a ringed pfet_w1_f2 takes 44.80 um² against 8.39 um² for the kit's generator.
     - low
     - An n+ ring that shares the enclosed PMOS's well, and a ring that hugs the drawn devices.
     - DRC and LVS of every ringed cell, and the areas in the primitives' datasheet
     - Open. The matched layouts are a later work item.
   * - DR34, trip budget without the resistors and the PNP at 125 C
     - The budget left out the core resistors' ratio and took the PNP's delta-VBE at 27 C, so the 3-sigma trip at ss 125 C reached 35.3 mV against 30 mV.
     - medium
     - The comparator at most 0.55 mV input-referred, the PNP 2.1 mV and the resistor ratios 5.0 mV at VDD, with own rows on the PNP pair and the core's resistor ratio.
     - Those rows, and the monitor's 16-sample trip row against the budget's hand sum
     - Partly closed. The pnp_r8 rows at 27 and 125 C stand in ``signoff/prims.toml`` (DR27). The resistor ratio row and the trip row come with the monitor.
   * - DR35, PNP density floor gating nothing in the monitor
     - A core biased like the review's stand-in runs its E8 units at 0.0073 uA/um² at ss -40 C with high resistors, and every row of the monitor's issue passed.
     - medium
     - An own gating row of the monitor at 0.0215 uA/um² or more at every corner and temperature.
     - That row in the monitor's configuration
     - Open. The brown-out monitor is not built yet. The primitive's bench holds 0.02 uA/um² (DR28).
   * - DR36, two cores past 60 minutes on the planned cuts
     - The NOC's sign-off, the monitor's benches and a halved pytest already come to about 124 core-minutes, over the 120 that two cores allow in 60 minutes.
     - medium
     - Every issue that adds benches times ``taskset -c 0,1 make test``, and the README states the 2-core time with its figures.
     - The 2-core time in the README
     - Partly closed. pytest's CPU time with its children fell from 2,070 s and 1,830 s (two runs, 1339 tests, commit b5e5109) to 875 s (1502 tests, commit 8c3735a). ``taskset -c 4,5 make test`` at commit 8c3735a took 135 min 22 s, the NOC's spec 7,978 s of it, while ``taskset -c 0-3 make test`` (62 min 42 s), a pytest run and at the end ``.ci/run`` used the other six cores, so 2 cores stay over the specification's 60 minutes, as the README says. The NOC's jitter runs were not cut.
   * - DR37, DR29's second library mixing three changes
     - The kit's other library also reads the resistor 3.4% lower at 27 C and uses other MOS cards, so a run beside the sign-off's does not isolate the coefficient.
     - low
     - Changes from 27 C compared within each library, ss built from the ss MOS file and the high-resistor file.
     - That run, in the monitor's datasheet
     - Open. The brown-out monitor is not built yet.
   * - DR38, total-capacitance rows padded without balancing the couplings
     - A pad of met1 on DA balances the totals while the cross couplings that carry the kickback stay unequal.
     - low
     - Rows on the coupling pairs too, and no metal on a net that serves no connection.
     - Those rows, and a test whose netlist balances the totals with a pad but not the couplings
     - Open. The matched layouts are a later work item.
   * - Power-up with EN held low
     - Both phases rise with a ramping supply, because EN gates only the NAND3 inputs and no reset holds the chains and drivers.
     - high
     - Not chosen yet.
     - hold_phases, with the monitor
     - Open. The NOC fails it.
