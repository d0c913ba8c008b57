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
ngspice run and reading step, from ``build/lib/sab_char_cost.txt`` of the CI run of
commit c683578 on a clean clone with 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - sab_cml_buf_x1 (7 by 9)
     - sab_ef_x2 (13 by 17)
     - sab_bias_ref
   * - tt
     - 16.2 s
     - 33.1 s
     - 0.2 s
   * - ss
     - 19.5 s
     - 47.6 s
     - 0.2 s
   * - sf
     - 19.2 s
     - 39.4 s
     - 0.4 s

With the main process's 0.7 s the total is 176.6 CPU-seconds, or 29.4 s (0.49 CPU-minute) for
each logic cell and corner with sab_bias_ref's share included. The same report of the run
pinned to two cores gives 157.7 s in all, or 26.3 s. GNU ``time -v`` on ``make -B lib`` in a
working tree on 8 cores gave 169.9 s of user and 8.9 s of system time, 29.8 s for each logic
cell and corner, in 33.6 s of wall time. The first characteriser took about 5 CPU-minutes for
each logic cell and corner.

The hot corners cost more because every operating point at 125 C takes gmin stepping, about
0.1 CPU-second, where tt converges directly. The edges of one load therefore share one
transient, 100 ns apart, which leaves one operating point for each load and deck.

3. CI stages
============

The table below gives the wall and CPU time (user plus system) that ``.ci/run`` printed for each
stage of the CI run of commit c683578 on a clean clone with an empty HOME, once on 8 cores and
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
     - 8.2 s
     - 11.1 s
     - 8.1 s
     - 9.5 s
     - 1 min
   * - extract and characterise
     - 27.9 s
     - 183.4 s
     - 83.5 s
     - 163.4 s
     - 36 CPU-min
   * - signoff run, faults included
     - 107.0 s
     - 523.6 s
     - 276.9 s
     - 531.7 s
     - 42 CPU-min
   * - tests
     - 86.1 s
     - 153.6 s
     - 96.4 s
     - 111.5 s
     - 2 min
   * - block place and route
     - none
     - none
     - none
     - none
     - 6 min
   * - whole CI run
     - 3 min 49 s
     - 14.5 CPU-min
     - 7 min 45 s
     - 13.6 CPU-min
     - 48 min wall on 2 cores

The first run of the three cells took 12 min 42 s of wall time and 42.6 CPU-minutes on 8 cores,
and 24 min 34 s pinned to two cores, of which characterisation took 19 min 23 s.
