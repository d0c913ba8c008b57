============================
sable-pair CML cells, SG13G2
============================

1. Description
==============

sable-pair is a library of current-mode logic cells in the SiGe HBTs of IHP SG13G2. Each logic
cell steers a constant tail current of 0.8 mA between two rppd loads, so its supply current stays
nearly flat while it switches. The cells are meant for dividers, retiming latches and clock
buffers beside VCOs and LNAs. Every signal is a differential pair at level L1, high near VCC
and low 300 mV below it, and every cell has VCC, VEE and the tail bias VB.

The cells drawn in this release are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ports
     - Size
     - Area
   * - sab_bias_ref
     - VB for up to 32 tail units from IREF
     - IREF VB VCC VEE
     - 46 sites, 22.08 x 26.46 um
     - 584.24 um2
   * - sab_cml_buf_x1
     - Y = A, Y_N = A_N
     - A A_N Y Y_N VB VCC VEE
     - 57 sites, 27.36 x 26.46 um
     - 723.95 um2
   * - sab_ef_x2
     - Y = A, Y_N = A_N at level L2, for loads outside the library
     - A A_N Y Y_N VB VCC VEE
     - 80 sites, 38.40 x 26.46 um
     - 1016.06 um2
   * - sab_cml_latch_x1
     - Q = D, Q_N = D_N while CK is high, held while CK is low
     - D D_N CK CK_N Q Q_N VB VCC VEE
     - 199 sites, 95.52 x 26.46 um
     - 2527.46 um2

The outputs of sab_ef_x2 sit one VBE below its inputs, at level L2, and must never drive a
library input, because a second level shift saturates the lower tail of the cell behind it.
The library's own level check (``check/levels.py``) finds such a connection in a structural
netlist.

2. Operating conditions
=======================

The cells are characterised and signed off at the three corners below. The third corner gives
the least swing, because a hot, slow HBT meets low load resistance there.

.. list-table::
   :header-rows: 1

   * - Corner
     - HBT
     - Resistors
     - VCC
     - Temperature
   * - tt
     - hbt_typ
     - res_typ
     - 2.50 V
     - 25 C
   * - ss
     - hbt_wcs
     - res_wcs
     - 2.375 V
     - 125 C
   * - sf
     - hbt_wcs
     - res_bcs
     - 2.375 V
     - 125 C

The safe operating area rows also hold over VCC of 2.375 to 2.625 V and -40 to 125 C at each
corner. VEE and the substrate are at 0 V.

IREF must be 800 uA from a current source on VCC whose output stops at VCC, and it must be up
whenever VCC is. One sab_bias_ref feeds up to 32 tail units on VB. With IREF off and VCC up,
every tail is off with its base at VEE and sees about 2.4 V collector-emitter, which is above
the 1.5 V limit of the npn13G2, so that state must not be held.

3. Bench conditions
===================

Every figure of a logic cell is taken with the drive and load below. A slower edge or a lighter
load is never used.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Input
     - differential, a 1 at VCC - 0.05 V and a 0 at VCC - 0.35 V (an L1 output at its lowest
       allowed 1), linear edges of 20 ps or a fifth of the period, whichever is shorter
   * - Rate
     - 1 GHz; for sab_cml_latch_x1 1 GHz of CK, with D toggled 250 ps after each falling CK
   * - Load of each L1 output leg
     - the input of one sab_cml_buf_x1 plus 5 fF of wire
   * - Load of each L2 output leg (sab_ef_x2)
     - 50 fF to VEE, the rated external load
   * - Delay and transition
     - input 50 % between its levels to output 50 % of its own swing, transition from 20 to 80 %
   * - Datasheet point of Liberty and Verilog
     - 12 ps input transition (20 to 80 % of a 20 ps linear edge) and 15 fF on each L1 leg or
       50 fF on each L2 leg

The 15 fF of the datasheet point covers one sab_cml_buf_x1 input plus 5 fF at every corner, the
heaviest being 14.69 fF at ss.

4. Summary
==========

The table below gives each drawn cell at its worst corner, and the tail current over the
corners. The swing, tail current and supply
current come from the spec check of ``signoff run signoff/sab.toml`` on the extracted netlists.
The delay comes from the characterisation of ``make lib`` at the datasheet point, and the
highest rate from the search of ``make lib`` at the rated load.

.. list-table::
   :header-rows: 1

   * - Cell
     - Differential swing
     - Tail current
     - Delay A to Y
     - Highest rate at 500 mV
     - Supply current, peak to peak
     - Area
   * - sab_cml_buf_x1
     - 560 mV (sf)
     - 803.3 to 805.3 uA
     - 7.37 ps (ss, fall)
     - 21.3 GHz (sf)
     - 5.48 % and 44.1 uA (tt)
     - 723.95 um2
   * - sab_ef_x2
     - 599.9 mV (ss)
     - 1595.6 to 1602.5 uA, both sinks
     - 5.94 ps (ss, fall, 50 fF)
     - 23.7 GHz (ss, sf, 50 fF)
     - 1.65 % and 26.4 uA (sf)
     - 1016.06 um2
   * - sab_cml_latch_x1
     - 549.8 mV (sf)
     - 1518.8 to 1558.4 uA, tail and both clock sinks
     - 15.13 ps D to Q (ss, rise); 24.17 ps CK to Q (ss, fall)
     - 17.1 GHz of CK (sf)
     - 4.22 % and 65.6 uA (sf)
     - 2527.46 um2
   * - sab_bias_ref
     - no logic
     - 797.3 to 809.8 uA in one tail unit over the box
     - no logic
     - no logic
     - not measured
     - 584.24 um2

5. sab_cml_buf_x1
=================

5.1 Switching
-------------

The figures below come from the spec check of ``signoff run signoff/sab.toml`` at each corner,
with the bench of section 3. The supply current is the peak to peak of the VCC current over one
settled period, as a share of its mean and in uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential swing
     - Tail current
     - Supply current, share
     - Supply current, uA
   * - tt
     - 616 mV
     - 805.1 uA
     - 5.48 %
     - 44.1 uA
   * - ss
     - 661 mV
     - 803.3 uA
     - 3.50 %
     - 28.1 uA
   * - sf
     - 560 mV
     - 805.3 uA
     - 4.82 %
     - 38.9 uA

The specification allows 10 % of supply-current deviation, with a stretch goal of 3 % that is
not met. Without the cell's supply filter the same bench gave 34.2 % (273 uA) at tt, with the
inputs then driven at VCC and VCC - 0.30 V.

5.2 Timing
----------

The figures below are the Liberty entries of ``make lib`` at the datasheet point (12 ps input
transition, 15 fF on each leg). A to Y and A_N to Y_N differ by 0.02 ps at most. The highest
rate is the largest input rate at which Y - Y_N still swings 500 mV peak to peak with the
rated load of section 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, Y rising
     - Delay, Y falling
     - Transition, rising
     - Transition, falling
     - Highest rate at 500 mV
   * - tt
     - 5.78 ps
     - 6.23 ps
     - 12.32 ps
     - 7.22 ps
     - 27.1 GHz
   * - ss
     - 6.94 ps
     - 7.37 ps
     - 13.71 ps
     - 8.44 ps
     - 25.3 GHz
   * - sf
     - 6.07 ps
     - 6.67 ps
     - 12.54 ps
     - 7.40 ps
     - 21.3 GHz

A rising output is slower, because the load resistor charges it, while the tail current
discharges a falling one. The Verilog model carries the tt delays of A to Y (5.780 and
6.230 ps) and A_N to Y_N (5.760 and 6.220 ps).

5.3 Pins and power
------------------

The input capacitance, standing power and largest load below come from ``make lib``. The
capacitance of A and A_N is the charge of a full 300 mV input edge, which includes the base
charge of the switching pair. The standing power is the same in either input state within
0.1 uW.

.. list-table::
   :header-rows: 1

   * - Corner
     - A
     - A_N
     - VB
     - Standing power
     - max_capacitance
   * - tt
     - 8.13 fF
     - 8.20 fF
     - 10.15 fF
     - 2009.9 uW
     - 562 fF
   * - ss
     - 9.62 fF
     - 9.69 fF
     - 11.13 fF
     - 1899.5 uW
     - 598 fF
   * - sf
     - 9.14 fF
     - 9.22 fF
     - 11.13 fF
     - 1904.1 uW
     - 489 fF

max_capacitance is the largest load on each leg at which the cell still swings 500 mV at 1 GHz.
The internal power in Liberty is negative and equal to minus CV2/2 at the full VCC for each
output edge within 0.05 fJ, so a power tool that books CV2/2 for every output edge gets back the
flat supply current.

5.4 Safe operating area
-----------------------

The largest collector-emitter voltage of any npn13G2 is 1.307 V (sf, 125 C, 2.625 V) and the
largest forward base-collector voltage of a switching device is 0.325 V (ss, 125 C, 2.625 V),
against limits of 1.5 V and 0.4 V. The least settled swing over the input states is 560 mV (sf,
125 C, 2.375 V). These come from the soa bench in the spec check of ``signoff run
signoff/sab.toml`` over the whole box.

6. sab_ef_x2
============

6.1 Switching
-------------

Each output is an npn13G2 follower (Nx = 2) over a sink of one 0.8 mA tail unit. 0.8 mA slews
the rated 50 fF over 300 mV faster than a 20 ps L1 edge, so the falling follower never cuts off
and the two followers' collector currents stay complementary. The followers draw through a
branch of their own, two 300 ohm rppd in parallel from VCC and a 30 by 22.68 um cmim over the
cell. The figures below come from the spec check of ``signoff run signoff/sab.toml`` on the
extracted netlist, with the rated load of section 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential swing
     - Current from VCC
     - Supply current, share
     - Supply current, uA
   * - tt
     - 599.9 mV
     - 1602.5 uA
     - 1.37 %
     - 22.0 uA
   * - ss
     - 599.9 mV
     - 1595.6 uA
     - 1.30 %
     - 20.8 uA
   * - sf
     - 599.9 mV
     - 1599.0 uA
     - 1.65 %
     - 26.4 uA

Both the 10 % row and the 3 % stretch goal are met at every corner.

6.2 Levels
----------

The outputs of sab_ef_x2 sit one VBE below its inputs, at level L2. The logic check judges them
at tt, ss and sf against the L2 window, which is the L1 output window less the follower's VBE.
The lowest 1 of the L2 window is VCC - 0.05 V less the largest VBE at the three corners, and its
highest 0 is VCC - 0.30 V less the smallest, each with 10 mV kept and rounded out to 10 mV. The
windows are given below.

.. list-table::
   :header-rows: 1

   * - Level
     - Highest 0
     - Lowest 1
   * - L1 (every output but sab_ef_x2)
     - VCC - 0.30 V
     - VCC - 0.05 V
   * - L2 (sab_ef_x2)
     - VCC - 1.05 V
     - VCC - 0.90 V

The follower's VBE, driven at the edges of the L1 window, is 838.4 mV (1) and 837.1 mV (0) at
tt, and 762.7 mV and 761.2 mV at ss and sf. Driven at the L1 input drive, as the logic check
drives it, its 1 at tt sits 11.6 mV inside the window. Behind sab_cml_buf_x1 the margins are
larger, because a real L1 1 sits 28 to 42 mV below VCC at the corners. The table below gives the follower's
levels behind the extracted sab_cml_buf_x1 (driven at the L1 input drive, 50 fF on each
output leg, DC) at the three corners, with what each keeps of the window.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1, below VCC
     - 0, below VCC
     - Kept, 1
     - Kept, 0
   * - tt, 2.50 V, 25 C
     - 866.4 mV
     - 1173.0 mV
     - 33.6 mV
     - 123.0 mV
   * - ss, 2.375 V, 125 C
     - 804.5 mV
     - 1134.4 mV
     - 95.5 mV
     - 84.4 mV
   * - sf, 2.375 V, 125 C
     - 796.0 mV
     - 1075.7 mV
     - 104.0 mV
     - 25.7 mV

VBE moves by about 150 mV from -40 C to 125 C, more than a window this narrow can take, so the
L2 window holds at the three corners only. Over the box the levels move with VBE, and a
receiver outside the library should take them from the table below (the same chain, at each
corner and each end of VCC and temperature).

.. list-table::
   :header-rows: 1

   * - Corner
     - VCC
     - Temperature
     - 1, below VCC
     - 0, below VCC
   * - tt
     - 2.375 V
     - -40 C
     - 913.5 mV
     - 1219.6 mV
   * - tt
     - 2.375 V
     - 125 C
     - 786.3 mV
     - 1092.5 mV
   * - tt
     - 2.625 V
     - -40 C
     - 914.0 mV
     - 1222.3 mV
   * - tt
     - 2.625 V
     - 125 C
     - 787.0 mV
     - 1095.4 mV
   * - ss
     - 2.375 V
     - -40 C
     - 925.8 mV
     - 1255.8 mV
   * - ss
     - 2.375 V
     - 125 C
     - 804.5 mV
     - 1134.4 mV
   * - ss
     - 2.625 V
     - -40 C
     - 926.2 mV
     - 1258.4 mV
   * - ss
     - 2.625 V
     - 125 C
     - 805.1 mV
     - 1137.2 mV
   * - sf
     - 2.375 V
     - -40 C
     - 920.7 mV
     - 1201.9 mV
   * - sf
     - 2.375 V
     - 125 C
     - 796.0 mV
     - 1075.7 mV
   * - sf
     - 2.625 V
     - -40 C
     - 921.1 mV
     - 1204.4 mV
   * - sf
     - 2.625 V
     - 125 C
     - 796.7 mV
     - 1078.5 mV

The figures of this section come from the L2 level run of ``make lib`` on the extracted
netlists, written to ``lib/sab_l2_levels.txt``.

6.3 Timing
----------

The figures below are the Liberty entries of ``make lib`` at the datasheet point (12 ps input
transition, 50 fF on each leg). A_N to Y_N differs from A to Y by 0.01 ps at most. The highest
rate is the largest input rate at which Y - Y_N still swings 500 mV with 50 fF on each leg.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, Y rising
     - Delay, Y falling
     - Transition, rising
     - Transition, falling
     - Highest rate at 500 mV
   * - tt
     - 2.44 ps
     - 4.96 ps
     - 12.12 ps
     - 14.71 ps
     - 25.6 GHz
   * - ss
     - 3.15 ps
     - 5.94 ps
     - 12.25 ps
     - 15.67 ps
     - 23.7 GHz
   * - sf
     - 3.15 ps
     - 5.93 ps
     - 12.23 ps
     - 15.65 ps
     - 23.7 GHz

A rising output follows its input through the follower, while a falling one is discharged by
the sink, so the fall is slower. The Verilog model carries the tt delays of A to Y (2.440 and
4.960 ps) and A_N to Y_N (2.440 and 4.960 ps).

6.4 Pins and power
------------------

The input capacitance, standing power and largest load below come from ``make lib``. The
characterisation searches loads up to the 1 pF end of its tables, and sab_ef_x2 still swings
500 mV at 1 GHz there, so max_capacitance is that bound at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - A
     - A_N
     - VB
     - Standing power
     - max_capacitance
   * - tt
     - 4.65 fF
     - 4.65 fF
     - 19.20 fF
     - 4006.6 uW
     - 1000 fF
   * - ss
     - 5.29 fF
     - 5.29 fF
     - 21.21 fF
     - 3789.9 uW
     - 1000 fF
   * - sf
     - 5.23 fF
     - 5.23 fF
     - 21.04 fF
     - 3797.9 uW
     - 1000 fF

max_capacitance bounds the swing alone. The supply-current figures of section 6.1 hold at the
rated 50 fF on each leg, the only load at which the benches measure them. Above it the 0.8 mA
sink slews the load more slowly than the input edge moves, the falling follower cuts off, and the
supply-current deviation grows with the load, passing the specification's 10 % well below
max_capacitance.

6.5 Safe operating area
-----------------------

The largest collector-emitter voltage of any npn13G2 is 1.348 V (sf, 125 C, 2.625 V), on a
follower, and the largest forward base-collector voltage of a follower is 0.209 V (ss, -40 C,
2.625 V), against limits of 1.5 V and 0.4 V. The least settled swing over the input states is
596.4 mV (tt, 125 C, 2.625 V). These come from the soa bench in the spec check of ``signoff run
signoff/sab.toml`` over the whole box.

7. sab_cml_latch_x1
===================

7.1 Switching
-------------

A data pair and a hold pair are stacked over a clock pair, over one 0.8 mA tail unit. The
clock reaches the clock pair through two npn13G2 followers (Nx = 2) inside the cell, so the
clock pair sits one VBE below the upper pairs. The followers' sinks carry 340 uA each, and the
followers draw through a branch of their own, two 300 ohm rppd in parallel from VCC to VCCF and
a 30 by 22.68 um cmim. The load branch has its own rsil and cmim of the same size. Every device
stands in one row, so the cell keeps the 26.46 um height of the template. The latch is
transparent while CK is high and holds while CK is low.

The figures below come from the spec check of ``signoff run signoff/sab.toml`` on commit
bc72740, with CK at 1 GHz and D toggled 250 ps after each falling CK, so that Q toggles at
each rising CK. The supply current is the peak to peak of the VCC current over each 2 ns period
of that pattern after the first 2 ns, as a share of its mean and in uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential swing
     - Supply current, settled
     - Supply current, share
     - Supply current, uA
   * - tt
     - 607 mV
     - 1518.8 uA
     - 4.12 %
     - 62.5 uA
   * - ss
     - 651 mV
     - 1534.9 uA
     - 3.14 %
     - 48.0 uA
   * - sf
     - 550 mV
     - 1558.4 uA
     - 4.22 %
     - 65.6 uA

The specification allows 10 %, with a stretch goal of 3 % that is not met.

7.2 Timing
----------

The figures below are the Liberty entries of ``make lib`` at the datasheet point (12 ps input
transition, 15 fF on each leg). D to Q holds while CK is high, and CK to Q is taken from the
rising CK with D set before it. Setup and hold of D are against the falling CK, at 12 ps on D
and on CK, the larger of D rising and falling. Each constraint is found by a search on the
trial's outcome to within 1 ps or 2 % of its value, whichever is larger, and is then
simulated by the arcs check at 2 ps more and 30 % less. The highest rate is the largest CK rate
at which Q - Q_N still swings 500 mV with the rated load.

.. list-table::
   :header-rows: 1

   * - Corner
     - D to Q, rise, fall
     - CK to Q, rise, fall
     - Setup
     - Hold
     - Highest rate of CK
   * - tt
     - 13.07, 10.55 ps
     - 17.13, 20.08 ps
     - 5.89 ps
     - 7.18 ps
     - 22.8 GHz
   * - ss
     - 15.13, 12.30 ps
     - 20.90, 24.17 ps
     - 6.15 ps
     - 5.07 ps
     - 19.8 GHz
   * - sf
     - 13.19, 10.69 ps
     - 18.60, 22.04 ps
     - 4.74 ps
     - 7.65 ps
     - 17.1 GHz

D_N to Q_N and CK to Q_N lie within 0.35 ps of these. The Verilog model carries the tt
entries (D to Q 13.070 and 10.550 ps, CK to Q 17.130 and 20.080 ps, setup 5.890 ps and hold
7.180 ps).

7.3 Pins and power
------------------

The input capacitances, standing power and largest load below come from ``make lib``. The
standing power differs by under 9 uW between the states of D and CK.

.. list-table::
   :header-rows: 1

   * - Corner
     - D, D_N
     - CK, CK_N
     - VB
     - Standing power
     - max_capacitance
   * - tt
     - 8.06, 8.08 fF
     - 4.45, 4.53 fF
     - 28.18 fF
     - 3786.5 uW
     - 1000 fF, the end of the tables
   * - ss
     - 9.54, 9.57 fF
     - 5.05, 5.13 fF
     - 30.95 fF
     - 3620.0 uW
     - 1000 fF, the end of the tables
   * - sf
     - 9.06, 9.09 fF
     - 5.03, 5.11 fF
     - 30.97 fF
     - 3677.6 uW
     - 879 fF

7.4 Safe operating area
-----------------------

The soa bench sets six latches in every state of D and CK (transparent with D high and low,
and holding each stored Q against each D) and reads every npn13G2. Over the whole box, the
largest collector-emitter voltage is 1.317 V (sf, 125 C, 2.625 V) and the largest forward
base-collector voltage of a switching device or follower is 0.328 V (ss, -40 C, 2.625 V),
against limits of 1.5 V and 0.4 V. The least settled swing over the states is 547.6 mV (sf,
125 C, 2.375 V). The two-level tail keeps at least 0.335 V collector-emitter (ss, -40 C,
2.375 V), against the 0.33 V of the headroom budget. These come from the spec check of
``signoff run signoff/sab.toml`` on commit bc72740.

8. sab_bias_ref
===============

One tail unit biased from VB, with IREF of 800 uA and 32 tail units on VB, carries 797.3 to
809.8 uA over the corners and the box (spec check of ``signoff run signoff/sab.toml``). The
largest collector-emitter voltage in the cell is 1.351 V (tt, 125 C, 2.625 V), and 1.350 V is
the largest anywhere while VCC ramps up with IREF from a source on VCC (tt, 125 C, 2.625 V).
The cell has no logic. It is in the Liberty files as a ``dont_use`` cell with no arc, IREF an
input and VB an output. With IREF fed 800 uA and VB open, ``make lib`` gives the values below.

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF
     - Standing power
   * - tt
     - 3.58 fF
     - 1033.5 uW
   * - ss
     - 2.77 fF
     - 839.1 uW
   * - sf
     - 2.28 fF
     - 989.1 uW

IREF is a biased diode node inside the reference's feedback loop, and its admittance falls
with frequency (18.6 fF at 100 MHz and 3.6 fF at 1 GHz at tt, in an AC sweep that is not kept).
The capacitance above is that of its admittance at the rated 1 GHz.
