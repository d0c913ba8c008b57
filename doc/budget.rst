======================================
sable-pair CI and characterisation cost
======================================

1. Budget
=========

CI must end within 60 minutes on a machine of two cores as well as on eight, so the stages of
the full release of 10 logic cells must total at most 48 minutes on two cores. Characterisation
is allowed 0.75 CPU-minute for each combinational cell and corner and 2.25 for each sequential
cell and corner, with every liberty and arcs item still passing. The budget of each stage for
the full release is given in section 3 beside the measured run.

2. Characterisation
===================

The characteriser measures delay and transition with ngspice's ``meas`` in windows that end
once the outputs have settled, runs the edges of one load in one transient, takes a grid for
each cell from the set 7 by 9 and 13 by 17, takes energy from a 3 by 3 table, and starts its
searches from a bracket read off the tables. The table below gives the CPU seconds of every
ngspice run and reading step, from ``build/lib/sab_char_cost.txt`` of the CI run of commit
aa29a67 on a clean clone pinned to two cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - sab_cml_buf_x1 (7 by 9)
     - sab_ef_x2 (13 by 17)
     - sab_bias_ref
   * - tt
     - 30.7 s
     - 38.1 s
     - 0.3 s
   * - ss
     - 21.5 s
     - 56.3 s
     - 0.4 s
   * - sf
     - 22.1 s
     - 43.5 s
     - 0.3 s

With the main process's 1.1 s the total is 214.2 CPU-seconds, or 35.7 s (0.60 CPU-minute) for
each logic cell and corner with sab_bias_ref's share included. The same report of the run on
8 cores gives 215.2 s in all, or 35.9 s. The L2 level run of ``make lib`` adds about 9 CPU-seconds
for its 15 operating points. The first characteriser took about 5 CPU-minutes for each logic
cell and corner.

Every operating point starts from gmin stepping, because a plain Newton start can run the HBTs'
self-heating to NaN at 125 C. The edges of one load therefore share one transient, 100 ns apart,
which leaves one operating point for each load and deck. Since the inputs are driven with a 1 at
VCC - 0.05 V, dynamic gmin stepping fails in every deck of sab_cml_buf_x1 at tt and of sab_ef_x2
at ss, and true gmin stepping takes over there. Commit c683578, with the inputs at VCC and
VCC - 0.30 V, took 157.7 CPU-seconds pinned to two cores (26.3 for each logic cell and corner).
At tt a plain Newton start gives the same results to six digits in two thirds of the time, which
is not used yet.

3. CI stages
============

The table below gives the wall and CPU time (user plus system) that ``.ci/run`` printed for each
stage of the CI run of commit aa29a67 on a clean clone with an empty HOME, once on 8 cores and
once pinned to two cores (``taskset -c 0,1``). The budget column is that of the full release.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, wall
     - 8 cores, CPU
     - 2 cores, wall
     - 2 cores, CPU
     - Full release, budget
   * - install, build cells, own layout checks
     - 9.5 s
     - 12.3 s
     - 12.1 s
     - 14.1 s
     - 1 min
   * - extract and characterise
     - 36.5 s
     - 234.9 s
     - 120.6 s
     - 234.3 s
     - 36 CPU-min
   * - signoff run, faults included
     - 71.8 s
     - 408.7 s
     - 175.1 s
     - 343.6 s
     - 42 CPU-min
   * - tests
     - 78.9 s
     - 211.3 s
     - 91.0 s
     - 175.6 s
     - 2 min
   * - block place and route
     - none
     - none
     - none
     - none
     - 6 min
   * - whole CI run
     - 3 min 17 s
     - 14.5 CPU-min
     - 6 min 39 s
     - 12.8 CPU-min
     - 48 min wall on 2 cores

The tests run on as many workers as the machine has cores. Run one after another, the level
check's suite alone took 24 s through KLayout and Yosys, and the tests stage took 148.5 s
pinned to two cores (CI run of commit 01d3fdc). Commit c683578 took 3 min 49 s on 8 cores and
7 min 45 s pinned to two cores.

The first run of the three cells took 12 min 42 s of wall time and 42.6 CPU-minutes on 8 cores,
and 24 min 34 s pinned to two cores, of which characterisation took 19 min 23 s.
