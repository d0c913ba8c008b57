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
each source of tables from the set 7 by 9 and 13 by 17, takes energy from a 3 by 3 table, and
starts its searches from a bracket read off the tables. The table below gives the CPU seconds
of every ngspice run and reading step, from ``build/lib/sab_char_cost.txt`` of the CI run of
commit 22581ea on a clean clone on 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - sab_cml_buf_x1 (7 by 9)
     - sab_ef_x2 (13 by 17)
     - sab_cml_latch_x1 (D, CK)
     - sab_bias_ref
   * - tt
     - 30.5 s
     - 39.6 s
     - 214.9 s (13 by 17, 7 by 9)
     - 0.4 s
   * - ss
     - 25.2 s
     - 64.2 s
     - 411.6 s (13 by 17, 13 by 17)
     - 0.4 s
   * - sf
     - 24.0 s
     - 48.6 s
     - 256.5 s (13 by 17, 7 by 9)
     - 0.4 s

With the main process's 2.9 s the total is 1119.2 CPU-seconds. The two combinational cells take
39.4 s (0.66 CPU-minute) for each cell and corner, inside the 0.75 of the budget. The latch
takes 294.4 s (4.9 CPU-minutes) for each corner, over twice the 2.25 of the budget for a
sequential cell, which the row plan:budget:char_latch of ``signoff/pending`` holds. Its D to Q
tables need the dense grid at every corner and its clock tables at ss (design review, finding
35), and a clock point costs about twice a D point, because every measured CK edge needs a
closing edge and a D edge before it. The CPU time of a run moves with the load on the machine:
``make lib`` of commit af0a132, run alone on 8 cores, gave 196.0, 349.9 and 208.2 s, and the CI
run of commit de51281 on 8 cores 158.8, 285.8 and 173.9 s (206.2 s a corner). Before the clock
tables took a grid of their own, the latch took 408.7 s a corner. The L2 level run of ``make
lib`` adds about 9 CPU-seconds for its 15 operating points. The first characteriser took about 5
CPU-minutes for each logic cell and corner.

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
stage of the CI runs on a clean clone with an empty HOME, of commit 22581ea on 8 cores and of
commit 487128b pinned to two cores (``taskset -c 0,1``), whose code differs only in sharing one
deck procedure. The budget column is that of the full release.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, wall
     - 8 cores, CPU
     - 2 cores, wall
     - 2 cores, CPU
     - Full release, budget
   * - install, build cells, own layout checks
     - 13.6 s
     - 17.5 s
     - 15.3 s
     - 17.7 s
     - 1 min
   * - extract and characterise
     - 186.5 s
     - 1145.3 s
     - 613.8 s
     - 1186.0 s
     - 36 CPU-min
   * - signoff run, faults included
     - 101.6 s
     - 642.5 s
     - 356.5 s
     - 683.5 s
     - 42 CPU-min
   * - tests
     - 79.6 s
     - 218.6 s
     - 109.1 s
     - 203.3 s
     - 2 min
   * - block place and route
     - none
     - none
     - none
     - none
     - 6 min
   * - whole CI run
     - 6 min 21 s
     - 33.7 CPU-min
     - 18 min 15 s
     - 34.8 CPU-min
     - 48 min wall on 2 cores

Pinned to two cores the whole run took 18 min 15 s, inside the 48 minutes of the full release
but with three of its ten logic cells. The extract and characterise stage took 19.8 CPU-minutes,
over half of the full release's 36, and the latch 303.1 CPU-seconds a corner in that run. The
latch more than doubled the characterisation (section 2). Its signoff adds the logic, arcs and
benches of a fourth cell and two faults. The faults check took 22 s in the 8-core run, and 141 s
in a run of ``signoff run signoff/sab.toml --only faults`` in the working tree.

Before the latch, commit aa29a67 took 3 min 17 s and 14.5 CPU-minutes on 8 cores and 6 min 39 s
pinned to two cores. The first run of the three cells took 12 min 42 s of wall time and 42.6
CPU-minutes on 8 cores, and 24 min 34 s pinned to two cores, of which characterisation took 19
min 23 s.
