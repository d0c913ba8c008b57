=====================================
sable-pair design review: dispositions
=====================================

1. Scope
========

The plan of the library was examined for faults in ordinary operation, at its limits and mode
changes, and in its budgets. Each finding below is listed with its failing case, its severity,
the fix taken into the design, and the test or run that covers it. Where the part is not built
yet, the table names the test that will cover it and the row of ``signoff/pending`` that holds
it. Figures marked schematic come from ngspice runs of the cells' schematics with the kit's
models, made while sizing them; those decks are not kept in the repository. All other figures
come from the ``spec`` check of ``signoff run signoff/sab.toml`` on the extracted netlists.

2. Findings of the first review
===============================

The twelve findings of the first review are dispositioned in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - One-level tails, follower sinks and the beta helper reach 1.64 to 1.74 V collector-emitter
       at 2.625 V and 125 C. The two-level tail is forward biased 0.48 to 0.58 V base-collector at
       2.375 V and -40 C.
     - serious
     - A series collector rppd of about 0.3 V drop in every one-level tail (1.18 um, 375 ohm in
       sab_cml_buf_x1) and in the helper (2.70 um). The base-collector limit applies to switching
       and follower devices only.
     - ``spec`` rows buf_x1_vce and bias_ref_vce over the box: 1.362 V and 1.382 V at most on
       the extracted netlists. The follower sinks of sab_ef_x2 carry the same 1.18 um rppd:
       row ef_x2_vce 1.397 V at most (sf, 125 C, 2.625 V). Two-level tails: pending with
       sab_cml_latch_x1 (``sab:spec:latch_x1_*``).
   * - 2
     - The AND's bypass device sits at two VBE (1.73 V at 25 C). The reference device of a
       beta-helper bias sits near two VBE (1.62 V at -40 C).
     - serious
     - Reference collector rppd of 2.15 um (about 0.5 V drop). The AND's dummy upper device is
       part of its recipe.
     - ``spec`` row bias_ref_vce: 1.382 V at sf, -40 C, 2.375 V. AND: ``sab:spec:and2_x1_*``.
   * - 3
     - The two-latch divider's DC point is metastable, so its phase after power-up follows
       numerical noise.
     - serious
     - ``start`` in the configuration of the divider, the flip-flop and the demonstrator, and the
       same state in their Verilog and benches.
     - ``logic`` at every corner, pending with the divider (``sab:spec:div2_x1_*``).
   * - 4
     - A characteriser that writes the committed views in place makes ``[[rebuilt]]`` compare a
       file with itself.
     - serious
     - Views are written to build/ and copied to lef/ by ``make views``. ``[[rebuilt]]`` compares
       lef/ with build/lef/.
     - ``rebuilt`` on the LEF views. The Liberty delay fault waits for Liberty
       (``plan:fault:liberty_delay_2pct``).
   * - 5
     - A 100 uA reference at a lower current density than the tails gives 239 to 246 mV swing at
       125 C with res_bcs.
     - serious
     - The reference is one tail unit drawn by the same procedure as the tails (Nx = 1,
       0.70 um degeneration, 0.8 mA). Third corner sf.
     - ``spec`` rows buf_x1_swing and buf_x1_swing_box at sf: 555 mV and 558 mV least on the
       extracted netlists. bias_ref_tail over the box.
   * - 6
     - 1.00 um Metal1 rails carry 1.24 mA/um in the demonstrator fed from its end caps.
     - serious
     - Rails 2.00 um wide. Straps at a pitch that keeps rails within 1 mA/um.
     - Own rail-current check, not written yet (``plan:check:rail_current``).
   * - 7
     - sab_ef_x2 driving a library input saturates that input's lower tail.
     - moderate
     - The follower output is level L2 and drives only loads outside the library.
     - Own level check ``check/levels.py`` with the suite levels.test: sab_ef_x2 into an
       sab_cml_buf_x1 input fails in SPICE and Verilog, through an ``assign``, through an own
       subcircuit's port, on the Y_N leg and into VB. A follower reaching an input through a
       series rppd passes, and is a listed miss (levels-series-resistor). The case with
       sab_cml_div2_x1 CK waits for the divider's port model, and the demonstrator's and the
       block's netlists for those parts (``plan:demo:sab_demo``, ``plan:block:sab_block``).
   * - 8
     - A VCC rail across the whole width over a contacted ptap1 side segment shorts VCC to VEE.
     - moderate
     - The outer ring's side contacts keep 0.30 um from the VCC rails. Rings are painted by
       src/rails.tcl.
     - ``drc`` and ``lvs`` of both cells, ``abutment``, and the template check's case with a
       contact under a VCC rail.
   * - 9
     - Fill cells of a few sites cannot hold two rings, and bbox_per_layer cannot see a narrow
       ring.
     - moderate
     - Fills and end caps hold a ptap1 body and rails only. Ring and rail widths are checked with
       Region operations.
     - Template check cases: a one-site fill passes, a ring 5 nm narrower fails, a rail moved
       5 nm fails, a ring with a gap fails.
   * - 10
     - toggle_ghz at 400 mV allowed a swing below the library's least.
     - moderate
     - toggle_ghz requires 500 mV differential swing.
     - Divider bench, not written yet (``sab:spec:div2_x1_*``).
   * - 11
     - A 250 mV wide L2 window cannot hold at both tt and ss.
     - moderate
     - L2 window vdd - 1.05 to vdd - 0.85, since replaced by the derived window of finding 24.
     - ``logic`` on sab_ef_x2 at tt, ss and sf with the L2 window. With the inputs then driven
       at VCC and VCC - 0.30 V, the soa bench put the highest 1 at vdd - 0.839 at tt, 25 C, and
       the lowest 0 at vdd - 1.061 at ss, 125 C (``signoff sim`` on the extracted netlist).
   * - 12
     - The Liberty energy of a constant-current cell is a residual against about 1 pJ of static
       energy.
     - moderate
     - Energy is characterised by the tool's own definition. If it cannot match, the items stay
       pending with a 'tool:' reason and idd_pp_pct stands in.
     - ``arcs``, pending until Liberty exists (``sab:arcs``).

3. Cases of the second review
=============================

The four cases of the second review were run at schematic level, at one corner where that
served, in the sizing runs of the first two cells, and case 3 again on the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 50

   * - #
     - Case
     - Disposition
     - Result and coverage
   * - 1
     - sab_ef_x2 passes the supply-flatness row unloaded and spikes under a real load.
     - fixed
     - Every bench states its load, input edge and rate in its comments. The buffer's bench
       drives a 1 GHz square wave with 20 ps edges into one sab_cml_buf_x1 input and 5 fF per
       leg, and the follower's bench the same drive into its rated 50 fF per leg. Row
       ef_x2_idd_pp gives 1.37, 1.29 and 1.64 % (21.9, 20.6 and 26.3 uA) at tt, ss and sf on
       the extracted netlist.
   * - 2
     - The beta helper exceeds 1.5 V when VB feeds few tails.
     - fixed
     - Held (schematic): 1.639 V at tt, 2.625 V, 125 C with VB feeding one tail and no bleed.
       A 9.80 um rppd bleed from VB to VEE (about 0.4 mA) now sets the helper's current, which
       gives 1.354 V with one tail and 1.303 V with 33 (schematic). The ``soa_sab_bias_ref``
       bench runs a lightly and a heavily loaded reference side by side over the box, 1.382 V
       at most on the extracted netlists.
   * - 3
     - With VCC on and IREF off, tails and the helper see more than 1.8 V collector-emitter.
     - still open
     - Held: 2.43 V on the tails and 2.625 V on the helper at 2.625 V, 125 C with the bleed
       holding VB at 0 V (schematic). Power-up with IREF from a source on VCC is met since the
       cascode (finding 16, row power_up_vce, 1.36 V at most). The IREF-off state is unchanged
       (``review:case3_iref_off``).
   * - 4
     - VEE drop across a block cuts tail current and swing.
     - not built yet
     - The bound on the VEE difference between sab_bias_ref and any tail belongs to the rail
       current check of the block (``review:case4_vee_drop``).

4. Findings of the second round
===============================

The second round examined the local supply filter, the bias current interface and the bench
conditions. Its seven findings are dispositioned in the table below. The figures come from
``signoff run signoff/sab.toml`` and ``signoff sim`` on the extracted netlists at tt, ss and sf,
unless a test is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - A 50 ohm rsil sized at tt rises 1.48 times at res_wcs and 125 C and puts Y high 58 mV
       below VCC at ss, outside the L1 window.
     - serious
     - The load-branch rsil is sized at res_wcs and 125 C for at most 40 mV at the tail
       current, which leaves 10 mV of the window. sab_cml_buf_x1 draws 1.50 by 6.14 um:
       34.1 ohm at tt, 50.0 ohm at res_wcs and 125 C.
     - ``logic`` of sab_cml_buf_x1 at tt, ss and sf with the L1 levels. The soa bench puts Y
       high at most 42.2 mV below VCC (ss, 125 C, 2.625 V) and the row buf_x1_vbc at 0.375 V.
       Tests sizing-7 (the 58.5 mV case is refused) and sizing-8 against hand calculations,
       and filter-1 against ngspice.
   * - 14
     - Followers that draw through the load-branch filter double its drop and push the latch
       past 0.4 V base-collector.
     - serious
     - The load branch carries the tail current only. The filter procedure takes the branch
       current, so a follower branch gets its own rsil and cmim.
     - The schematic of sab_cml_buf_x1 has the load branch alone. In sab_ef_x2 the followers
       draw from VCCF through two 300 ohm rppd and the cell's cmim. Row ef_x2_vbc gives
       0.259 V at most over the box (ss, -40 C, 2.625 V). The latch's follower branch comes
       with the latch (``sab:spec:latch_x1_*``).
   * - 15
     - sab_ef_x2 at its rated 50 fF per leg draws 84 % peak to peak bare and 27 % behind a
       load-branch sized filter.
     - serious
     - Both. Each sink carries 0.8 mA, one tail unit, which slews 50 fF over 300 mV faster
       than a 20 ps edge, so the falling follower never cuts off. The follower branch has
       150 ohm (two 300 ohm rppd in parallel, 0.24 V at typ) and a 30 by 22.68 um cmim.
     - Row ef_x2_idd_pp on the extracted netlist at the rated load: 1.37 % (tt), 1.29 % (ss)
       and 1.64 % (sf), which also meets the 3 % stretch row. With the filter shrunk to
       100 ohm and a 3 by 3 um cmim, the schematic gives 26.6 % at tt.
   * - 16
     - The reference reaches 1.65 V collector-emitter while VCC ramps with IREF from a source
       on VCC.
     - serious
     - A diode-connected npn13G2 cascode over the reference, base and collector on IREF, its
       emitter on the reference's collector. The reference's collector resistor is removed,
       because under the cascode its drop adds to the forward base-collector voltage (0.59 V
       with the former 626 ohm, 0.26 V with 250 ohm and 0.05 V without it, schematic).
     - Own row power_up_vce, VCC ramped with IREF from a source on VCC that stops at VCC,
       over the box: 0.93 to 1.36 V on the extracted netlists, the highest on a buffer's tail
       at the end of the ramp (sf, 125 C, 2.625 V). The former cell gave 1.61 to 1.88 V.
       bias_ref_vce 1.351 V at most, bias_ref_tail 798.3 to 811.0 uA.
   * - 17
     - A 1.0 pF MIM does not fit a 27 um cell with the Metal5 rules.
     - minor
     - The MIM fills what the edge spaces of the template leave: 25.56 by 22.68 um in the
       27.36 um cell, 873 fF typical and 786 fF at 0.9 of typical. Magic's generator draws
       30 um at most, so the 38.40 um sab_ef_x2 holds a 30 by 22.68 um MIM, centred.
     - ``drc`` of sab_cml_buf_x1 and sab_ef_x2 and the ``abutment`` rows (side by side in
       every flip and between rows).
   * - 18
     - A 20 ps edge is longer than the half period above 25 GHz.
     - minor
     - Edges are 20 ps or a fifth of the period, whichever is shorter.
     - The divider's toggle bench, not written yet (``sab:spec:div2_x1_*``).
   * - 19
     - An obstruction on the MIM layer is dropped by OpenROAD, because the kit's technology LEF
       has no such layer.
     - minor
     - The LEF obstructs Metal5, TopVia1 and TopMetal1 over the capacitor and names no MIM
       layer. The plates leave the supply pins, so a router sees VCC and VEE on Metal1 to
       Metal4 only.
     - ``lef`` of sab_cml_buf_x1 and tests lef-1 and lef-2. The routed block is not built
       yet (``sab:routed``).

The supply current of sab_cml_buf_x1 with the filter is given below beside the bare cell of
the first landing. Both come from the bench of plan section 7 (1 GHz, 20 ps edges, one
sab_cml_buf_x1 input and 5 fF on each output), through the spec check of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bare, %
     - Bare, uA
     - Filtered, %
     - Filtered, uA
   * - tt
     - 34.2
     - 273
     - 5.46
     - 44.0
   * - ss
     - 30.7
     - 245
     - 3.44
     - 27.6
   * - sf
     - 33.3
     - 266
     - 4.75
     - 38.3

5. Findings of characterisation
===============================

Characterising sab_cml_buf_x1 against the ``arcs`` check raised the two findings below. The
figures come from ``signoff run signoff/sab.toml --only liberty,arcs`` on the extracted netlist
at tt, with a trial Liberty file, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - The VB fixture fed sab_bias_ref and its 800 uA IREF from the cell's own VCC, so the
       leakage that ``arcs`` re-simulates was 5.05 mW for a cell that draws 2.0 mW.
     - moderate
     - The fixture feeds the reference from a voltage-controlled copy of VCC, so the cell's
       VCC source carries the cell's current alone. VB and every bench are unchanged.
     - ``arcs`` leakage of sab_cml_buf_x1 at tt, ss and sf. ``logic`` is unchanged at every
       corner.
   * - 21
     - The ``arcs`` check takes transition energy as the supply charge less CV2/2 at the full
       VCC for each switching output. A CML output swings 300 mV, so the cell's energy by that
       definition is negative (-25.2 fJ for a rise and a fall at 2 fF, tt), and a positive
       internal power misses it by far more than the factor of 1.35.
     - moderate
     - Internal power is characterised by the check's own definition, shared between the two
       outputs. It is negative, and a power tool that adds CV2/2 at the full supply for each
       output edge then gets back the cell's flat current.
     - ``arcs`` energy of Y and Y_N at tt, ss and sf.

The characterisation of sab_bias_ref and sab_ef_x2 raised the two findings below. The figures
come from ``make lib`` and the test suite char_sim at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - The capacitance of a bias pin was the charge through a 10 mV step less the end
       current, over the pin's change. VB draws almost no more current after the step, but
       IREF is a diode node of 3 mS, so the current of its conductance before the step was
       counted as charge and IREF read 82.5 fF at tt.
     - moderate
     - The step measure takes off the current that the pin's conductance carries along its
       voltage, which moves VB of sab_cml_buf_x1 from 10.02 to 10.16 fF at tt. IREF then gave
       a charge of the wrong sign (-7.2 fF), because IREF sits in the reference's feedback
       loop and its admittance falls with frequency (18.6 fF at 100 MHz, 3.6 fF at 1 GHz in an
       AC sweep). IREF is stated from its admittance at the rated 1 GHz.
     - Tests char_sim-7.1 against a current-driven admittance at 1 GHz, char_sim-7.2 against
       a 1 mV sine at 1 GHz in the time domain (9 % lower), and wave-2.1 to wave-2.4 on known
       circuits with and without 3 mS.
   * - 23
     - With 7 input transitions and 9 loads, the falling edge of sab_ef_x2 lay up to 1.64
       times the allowance of 5 % or 2 ps off the tables' interpolation between points, along
       the line where the edge turns from following the input to slewing the load.
     - moderate
     - Each cell takes the coarsest grid of a stated set (7 by 9, or 13 by 17 with the points
       halfway between) whose cell centres pass the check. sab_ef_x2 takes 13 by 17.
     - The characteriser's own check at every cell centre, in ``make lib``: sab_ef_x2 at 2.34
       of the allowance on 7 by 9 and 0.87 on 13 by 17 (tt); grid-2.1 to grid-2.6.

6. Findings of the third round
==============================

The third round of the plan's review raised the findings below. Their figures are the plan's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - Behind a drawn buffer the follower's 1 sits 866.5 mV below VCC at tt, outside the L2
       window, because every input is driven at exactly VCC.
     - serious
     - Every input is driven with a 1 at VCC - 0.05 V and a 0 at VCC - 0.35 V, the L1
       window's highest 0 is VCC - 0.30 V, and the L2 window (VCC - 1.05 V to VCC - 0.90 V)
       is the L1 window less the follower's largest and smallest VBE at tt, ss and sf, with
       10 mV kept at each end.
     - The L2 level run of ``make lib``, which fails unless the stated window is the derived
       one and the follower behind the extracted buffer lands inside it at tt, ss and sf
       (33.6 and 123.0 mV kept at tt, 25.7 mV at the 0 at sf); tests l2-1.1 to l2-5.3; the
       logic check of sab_ef_x2 at tt, ss and sf.
   * - 25
     - Two ringed latch layouts abutted under one boundary break the ring and template checks.
     - serious
     - The latch's core is one procedure that the divider calls twice. Not built yet.
     - The divider's pending rows.
   * - 26
     - The kept SPICE and Verilog readers accept what the level check must refuse.
     - serious
     - The level check reads SPICE with KLayout's ``NetlistSpiceReader`` in a child process and
       Verilog with Yosys, behind a front end that fails on any reader message, takes line 1
       as a title unless it starts with ``*``, reads every cell's ``.subckt`` first, flattens
       only the netlist's own circuits, reads the models with ``read_verilog -lib`` and
       ``hierarchy -check``, and compares each instance's pins with the cell's ports. It is
       299 lines, against 1,265 for the former check with its own readers.
     - levels.test, 49 cases: every former case keeps its verdict, the title-line miss is
       mended, and a case for each refusal fails (a reader warning, an unknown cell, a cell
       without a ``.subckt`` or a model, an unquoted include path with a hyphen, an own copy
       of a library cell, a model without VB, an extra or missing pin, a missing Yosys).
   * - 27
     - The characteriser cost about 5 CPU-minutes for each logic cell and corner, so the full
       release's CI would not fit 48 minutes on two cores.
     - moderate
     - Delay and transition by ``meas`` in windows that end once the outputs have settled, the
       edges of a load in one transient, a grid for each cell, a 3 by 3 energy table, and
       searches from a bracket read off the tables.
     - The cost report of ``make lib`` and the CI stage times, both in "sable-pair CI and
       characterisation cost", sections 2 and 3.

7. Findings of the drive and level repairs
==========================================

Driving every input as a real L1 output and reading netlists through KLayout and Yosys raised
the findings below. The figures come from ``signoff run signoff/sab.toml``, ``make lib`` and the
CI runs of commits 01d3fdc and aa29a67 on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 28
     - With the new drive, the operating point of the buffer's soa bench at sf, 125 C and
       2.375 V failed. The plain Newton start ran the HBTs' self-heating to NaN, and neither
       gmin nor source stepping recovered, so three rows gave no value.
     - serious
     - The DC benches start from gmin stepping (``.option noopiter``), as the characteriser's
       decks already did. The same deck then converges, with 560.2 mV of settled swing, the
       least of the box.
     - buf_x1_vce, buf_x1_vbc and buf_x1_swing_box at every box point.
   * - 29
     - With the new drive, dynamic gmin stepping fails in every characterisation deck of
       sab_cml_buf_x1 at tt and of sab_ef_x2 at ss, which fall back to true gmin stepping.
       The first timing deck of the buffer at tt takes 3.3 CPU-seconds, against 2.4 with the
       former drive and 2.2 with a plain Newton start, with the same results to six digits.
     - minor
     - None yet. Characterisation takes 214.2 CPU-seconds pinned to two cores (35.7 for each
       logic cell and corner), against 157.7 before, still inside the 45 of the budget.
     - The cost report of ``make lib`` in each CI run.
   * - 30
     - The level check through KLayout and Yosys starts three or four processes for each
       netlist, so levels.test takes 24 s where the former check took 0.5 s, and the tests
       stage grew to 148.5 s pinned to two cores, past its 2 minutes.
     - moderate
     - The suites run on JOBS workers, largest file first.
     - The tests stage of each CI run, in "sable-pair CI and characterisation cost",
       section 3.

8. Findings of the first latch
==============================

Drawing, characterising and signing off sab_cml_latch_x1 raised the findings below. The figures
come from ``signoff run signoff/sab.toml`` and ``signoff extract`` on the latch of commit
bc72740, from ``make lib`` before and after commit af0a132, and from ngspice runs of its
schematic where marked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - With both clock followers on whole tail units (0.8 mA), the two-level tail kept
       0.343 V collector-emitter at 2.375 V and -40 C with the typical models, but 0.310 V
       with those of ss, below the 0.33 V of the headroom budget. The slow HBT adds about
       8 mV to each VBE and res_wcs adds 20 mV to the degeneration drop.
     - serious
     - The followers' sinks carry 340 uA on 0.5 um rppd (654 ohm of degeneration, 880 ohm
       in series), which lowers the followers' VBE. The tail then keeps 0.335 V at ss. A
       divider of two schematic latches divided at 20, 30 and 40 GHz at ss (125 C) with
       sinks of 0.8 mA and of 0.31 mA alike, with 543 and 538 mV of swing at 40 GHz.
     - Own row latch_x1_tail_vce at every corner and box point. As a hand check at tt,
       2.50 V less 0.05 V of drive, 0.818 V for a follower at 170 uA an emitter, 0.840 V for
       the clock pair at 400 uA an emitter (kit models, 25 C) and 0.20 V of degeneration
       leaves 0.592 V, against 0.602 V from the bench.
   * - 32
     - A holding latch has two stable points, and the DC operating point of the soa bench
       found the metastable one between them even with a ``.nodeset``: Q and Q_N both at
       vdd - 0.179 V at tt, so the hold pair's devices were never judged conducting.
     - moderate
     - The soa bench sets each holding instance up by a short transient (transparent with D
       at the stored value, CK falling at 1 ns, D moved at 1.5 ns) and reads the levels at
       4 ns. An instance that lost its state gives a swing near zero, which fails the swing
       row.
     - latch_x1_swing_box, 547.6 mV at its least (sf, 125 C, 2.375 V).
   * - 33
     - The clock pair's emitters were joined on Metal3 through Via2 cuts centred on the
       emitters' Metal2, at a y that fell half a 5 nm step off the grid. Magic dropped those
       three cuts without a message, and LVS found the tail and both clock emitters open.
     - minor
     - The common-emitter line is rounded to 0.01 um.
     - lvs of sab_cml_latch_x1.
   * - 34
     - The Metal2 head of a 0.5 um rppd is under the Metal2 area rule (M2.d, 0.144 um2),
       which the kit's DRC found on the followers' series resistors.
     - minor
     - A tail unit with resistors under 0.8 um wide takes the Metal2 pad of a 1 um head on the
       series resistor's lower head. The other cells keep their layout exactly (KLayout XOR of
       the GDS before and after is empty).
     - drc and abutment of sab_cml_latch_x1.

   * - 35
     - On the extracted latch the characterisation took 408.7 CPU-seconds for each corner, three
       times the 135 of the budget (``make lib`` on 8 cores). Its D to Q fall transition dips
       at about 20 ps of input transition (12.6 ps there, against 14.4 ps at 12 ps and 14.8 ps
       at 27 ps, at tt and 2 fF), which the 7 by 9 grid misses by 1.08 of the allowance, so
       every table of the cell took 13 by 17, and the clock tables cost twice the D tables a
       point.
     - serious
     - The clock tables take a grid of their own. They pass on 7 by 9 at tt and sf (0.79 and
       0.81 of the allowance) and miss it by 1.01 at ss. The latch then took 196.0, 349.9
       and 208.2 CPU-seconds at tt, ss and sf, 251.4 on average, still 1.9 times the budget.
       An intermediate grid for the D tables alone is not written yet.
     - The cost report of ``make lib`` in each CI run; char_latch.test cases 8.5 and 8.6 for
       the grid of each source; the row plan:budget:char_latch of ``signoff/pending`` until
       the budget is met.
   * - 36
     - With the extracted latch at ss, Q_N still stood 3.3 mV, over 1 % of its swing, from its
       settled level 112 ps after CK began to rise, and the characterisation stopped.
     - minor
     - The latch's timing windows after an edge take 200 ps of settling, against 25 ps for the
       buffer and 100 ps first set on the schematic.
     - ``make lib``, which fails on any trial that has not settled within 1 % of its swing.
   * - 37
     - The fault of the swapped data legs, judged by the whole logic check, ran that check
       twice on one worker (on the clean copy and on the patched one) and took 299 s of the
       faults check.
     - minor
     - The fault names one logic item, sab_cml_latch_x1/tt/liberty/Q, and the faults check
       then took 141 s.
     - The faults check of each CI run.
   * - 38
     - A loop of two extracted latches fails div2_x1_toggle at ss and sf. sab_ef_x2 meets
       ef_x2_idd_pp only near its rated 50 fF.
     - serious
     - Each is stated, in row sab:spec:div2_x1_* and in "sable-pair CML cells, SG13G2",
       section 6.4.
     - None yet for either.

9. Not examined
===============

No review examined the routed block's power grid beyond a small placement, or the CI time
budget beyond the measured runs.
