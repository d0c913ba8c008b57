# sable-pair

sable-pair is a library of SiGe HBT current-mode logic (CML) cells for the IHP SG13G2 process.
Its cells are meant for dividers, retiming latches and clock buffers that sit beside VCOs and
LNAs. A CML cell steers a constant tail current between two load resistors, so its supply
current stays nearly flat while it switches, where a CMOS flip-flop draws spikes.

Every cell is generated from Tcl recipes that run in Magic with the kit's technology files. The
npn13G2 comes from the kit's KLayout PCell and the rppd resistors from Magic's device generator.
Checks and assembly use KLayout's Python API.

## 1. Set-up

The two commands below run on a fresh machine from the repository root. The first installs what
the build needs and builds the library, the second extracts the cells and runs the tests.

```
make setup cells
make setup test
```

The machine must provide Magic, KLayout, ngspice, the `signoff` command and the IHP SG13G2 kit
under `$PDK_ROOT` (`/opt/pdk` by default). `make setup` installs the Debian and Python packages and stops with a
message when one of these tools is missing.

## 2. Sign-off

The library needs the installed `signoff` command, which judges the built cells against the
kit's DRC and LVS decks and the locked specification `signoff/sab.limits.toml`:

```
make signoff
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed, with its reason, in `signoff/pending`, and no release is cut while that
file holds a row.

## 3. Make targets

The stages of the build are listed below.

| Target | What it does |
|---|---|
| cells | builds every cell: GDS in build/gds, LEF in build/lef |
| lef | the LEF views only |
| extract | builds the cells and writes build/extracted/NAME.spice with `signoff extract` |
| lib | characterises the extracted cells into build/lib/sab_CORNER.lib, with the CPU cost of each cell and corner in build/lib/sab_char_cost.txt, and writes the L2 levels to build/lib/sab_l2_levels.txt |
| views | copies the built LEF and Liberty views to the committed lef/ and lib/ |
| verilog | writes the Verilog models' specify delays from the committed tt Liberty |
| check | the library's own template and ring checks on the built cells |
| test | extracts, then runs the tcltest suites on JOBS workers, ending in a line `N passed, M failed` |
| signoff | `signoff run signoff/sab.toml` on the built cells |
| clean | removes build/ |

## 4. Cells

The cells drawn so far are listed below. The rest of the plan is listed in `signoff/pending`.

| Cell | Function | Ports | Size |
|---|---|---|---|
| sab_bias_ref | VB for the tail units from IREF | IREF VB VCC VEE | 46 sites, 22.08 x 26.46 um |
| sab_cml_buf_x1 | Y = A, one 0.8 mA tail unit, filtered loads | A A_N Y Y_N VB VCC VEE | 57 sites, 27.36 x 26.46 um |
| sab_ef_x2 | Y = A at level L2, for loads outside the library | A A_N Y Y_N VB VCC VEE | 80 sites, 38.40 x 26.46 um |
| sab_cml_latch_x1 | D latch, transparent while CK is high | D D_N CK CK_N Q Q_N VB VCC VEE | 199 sites, 95.52 x 26.46 um |

IREF must be 800 uA from a current source on VCC whose output stops at VCC, and it must be up
whenever VCC is. A diode-connected cascode over the reference keeps every device of
sab_bias_ref within the 1.5 V collector-emitter limit while VCC ramps up with such a source (row
power_up_vce). With IREF off and VCC up, every tail is off with its base at VEE and sees about
2.4 V, which is still open (`signoff/pending`, review:case3_iref_off).

Each logic cell draws its load current through a supply filter of its own. An rsil runs from
VCC to a local node VCCL that feeds the loads, and a cmim between Metal5 and TopMetal1 over the
whole cell holds VCCL to VEE. The rsil is sized at res_wcs and 125 C, so that its drop stays
within 40 mV and Y high within the L1 window. The cells reserve Metal5, TopVia1 and TopMetal1
(`tech/template.tcl`), and their LEF views obstruct those layers, so a block routes on Metal1 to
Metal4.

sab_ef_x2 is the library's driver towards loads outside it, rated for 50 fF on each leg. Each
output is an npn13G2 follower (Nx = 2) over a sink of one 0.8 mA tail unit, so the outputs sit
one VBE below the inputs, at level L2. The sink current is chosen so that it slews the rated
load faster than a 20 ps L1 edge (at least 750 uA), because a falling follower that cuts off
breaks the balance of the two followers' currents. The followers draw through a branch of
their own: two 300 ohm rppd in parallel from VCC to VCCF, which drop 0.24 V at typ, and a
30 by 22.68 um cmim over the cell.

sab_cml_latch_x1 stacks a data pair and a hold pair over a clock pair, over one tail unit.
The clock reaches the clock pair through two npn13G2 followers (Nx = 2) inside the cell, each on a
340 uA sink, and the followers draw through a branch of their own (VCCF) with a 30 by 22.68 um
cmim, apart from the load branch (VCCL) and its own cmim. Every device stands in one row, so
the latch keeps the template's 26.46 um height. The two-level tail has no series collector
resistor and keeps at least 0.33 V collector-emitter at 2.375 V and -40 C at every corner
(own row latch_x1_tail_vce).

An L2 output must never drive a library input, because a second level shift saturates the
lower tail of the cell behind it. `python3 check/levels.py NETLIST` reads a structural SPICE
netlist through KLayout's netlist reader or a Verilog netlist through Yosys, takes the port
directions from `cells/NAME/NAME.v`, and fails when an sab_ef_x2 output reaches any input of a
library cell (VB included), through hierarchy, `assign` and renamed ports. The first line of a
SPICE netlist is its title unless it starts with `*`. A netlist also fails when a reader refuses
it or warns about it, when it uses `.include`, or when it defines its own copy of a library
cell. The check does not follow a net through a kit device or a block outside the library
(listed in `tests/misses.txt`).

## 5. Supply current

The table below gives the peak-to-peak supply current over one settled 1 GHz period with 20 ps
input edges, from the spec check of `signoff run signoff/sab.toml` on the extracted netlists.
sab_cml_buf_x1 drives one sab_cml_buf_x1 input plus 5 fF on each output, and sab_ef_x2 its
rated 50 fF on each output. The specification allows 10 %, with a stretch goal of 3 %.

| Corner | sab_cml_buf_x1, share | sab_cml_buf_x1, peak to peak | sab_ef_x2, share | sab_ef_x2, peak to peak |
|---|---|---|---|---|
| tt | 5.48 % | 44.1 uA | 1.37 % | 22.0 uA |
| ss | 3.50 % | 28.1 uA | 1.30 % | 20.8 uA |
| sf | 4.82 % | 38.9 uA | 1.65 % | 26.4 uA |

sab_cml_latch_x1 is clocked at 1 GHz with its D toggled 250 ps after each falling CK, so Q
toggles at each rising CK, and it drives one sab_cml_buf_x1 input plus 5 fF on each output. Its
figures are taken over each 2 ns period of that pattern after the first 2 ns, from the spec
check of `signoff run signoff/sab.toml --only spec` on commit bc72740.

| Corner | sab_cml_latch_x1, share | sab_cml_latch_x1, peak to peak | supply current |
|---|---|---|---|
| tt | 4.12 % | 62.5 uA | 1519 uA |
| ss | 3.14 % | 48.0 uA | 1535 uA |
| sf | 4.22 % | 65.6 uA | 1558 uA |

With the inputs then driven at VCC and VCC - 0.30 V, the buffer's bench gave 34.2 % (273 uA)
at tt without its filter, and the follower's bench gave 26.6 % (428 uA) at tt with its filter
shrunk to a 2 by 0.5 um rppd (100 ohm) and a 3 by 3 um
cmim, on the schematic (`signoff sim signoff/sab.toml sab_ef_x2 --schematic`).

## 6. Characterisation

`char/char.tcl` characterises each cell on the netlist that `signoff extract` writes, at each
corner of the specification, and writes `build/lib/sab_tt.lib`, `sab_ss.lib` and `sab_sf.lib`
with `build/lib/sab_char.txt`, all from one table model in memory. It reads the corners, the
`levels` and the VB fixture from `signoff/sab.toml`, so the cell is driven and loaded exactly as
the sign-off checks drive it. Each ngspice run has one thread and a folder of its own under
build/char, and `make lib JOBS=N` sets the number of runs at once. The worker that runs a deck
also reads its results, so the main process only gathers them.

Delay and transition are measured by ngspice's `meas` and no waveform is written. All edges of
one load share a transient, 100 ns apart, because every operating point at 125 C takes gmin
stepping (about 0.1 CPU-second), and by then the HBTs' self-heating has settled: an edge 100 ns
after the last lay within 0.003 ps of one from its own operating point. Each edge is measured in
a window that ends once the outputs have settled to within e^-6 of the swing, with the
thresholds taken from the output's level before the edge and at the end of the window. Both
legs of a pair switch together with straight edges between the L1 levels. Delay is taken from
the input's 50 % point between its levels to the output's 50 % point of its own swing, and
transition from 20 to 80 % of that swing.

Each cell takes the coarsest grid of a stated set whose interpolation holds, checked at the
centre of every cell of the grid against the arcs check's allowance of 5 % or 2 ps. The set is
given below.

| Grid | Input transitions, ns | Loads, pF |
|---|---|---|
| 7x9 | 0.004 0.012 0.027 0.06 0.13 0.28 0.5 | 0.002 0.007 0.015 0.03 0.05 0.1 0.22 0.5 1.0 |
| 13x17 | the 7x9 values and the halfway points between them | the 7x9 values and the halfway points between them |

The centres of the 7x9 cells are points of the 13x17 grid, so a cell that needs the denser grid
has already paid for part of it. A 13x17 grid whose centres still fail stops the
characterisation. sab_cml_buf_x1 takes 7x9 at every corner. sab_ef_x2 takes 13x17, because its
falling edge turns from following the input to slewing the load along a line across the grid
(2.34 of the allowance at 7x9 at tt, 0.87 at 13x17, in `make lib`). sab_cml_latch_x1 has two
sources of tables, D to Q with CK held high and CK to Q from the rising CK, and each takes its
own grid: its D tables take 13x17 at every corner, because their falling transition dips at
about 20 ps of input transition, and its CK tables take 7x9 at tt and sf and 13x17 at ss.

The energy table is 3 by 3 (0.004, 0.012 and 0.5 ns; 2 fF, 50 fF and 1 pF), from longer runs in
which the filters settle too. For a constant-current cell the energy by the check's definition is
linear in the load and barely moves with the input transition, and the arcs check passes its
energy items at every corner on this table. The searches for max_capacitance and the highest
rate start from a bracket read off the tables, widen it where it proves wrong, and close it in
two rounds of three points to about 1 %. `make lib` writes `build/lib/sab_char_cost.txt`, which
is not committed, with the CPU seconds of every run and reading step for each cell and corner.
The other figures are defined as below.

| Figure | Definition |
|---|---|
| capacitance of A, A_N | charge delivered by the input's source over the edge, less its standing current, over the 300 mV swing, at 12 ps and 2 fF |
| capacitance of VB | charge through a 10 mV step in series with the fixture's VB, beyond the current that the pin's conductance carries, over 2 ns and the pin's change, mean of a step up and a step down |
| capacitance of IREF | imaginary part of the pin's admittance at 1 GHz over 2 pi times 1 GHz, with 800 uA fed from ground and VB open |
| leakage_power | VCC times the VCC current at the operating point of each input state |
| internal_power | VCC times the charge that VCC delivers over the edge, less the standing current, less CV2/2 at the full VCC for each switching output, shared between the two outputs |
| max_capacitance | the largest load on each leg at which Y - Y_N still swings 500 mV peak to peak at 1 GHz with 20 ps input edges, at most the 1 pF end of the tables |
| setup, hold of D and D_N | against the falling CK, on a 2 by 2 grid of D and CK transitions (12 and 130 ps) at the least load of the tables: setup is the latest D edge at which Q - Q_N still crosses zero within 10 % past the D to Q delay, hold the earliest at which no output that should stand moves by 40 % of its swing; each is found by a search to within 1 ps or 2 % of its value, whichever is larger, and a search that never finds a passing point stops the run |
| latch states | every deck of sab_cml_latch_x1 starts from its operating point with CK high, where it has one; a holding state is reached in the transient by closing CK and then moving D |

A CML cell draws a constant current, so its supply delivers almost no charge on an edge. A
power tool still books CV2/2 at the full supply for every output edge, and the negative
internal power of each output takes that back. The VB fixture draws from its own copy of VCC,
because one sab_bias_ref feeds up to 32 tail units and its power belongs to none of them.

sab_bias_ref is in the Liberty files as a `dont_use` cell with no arc. Its IREF is fed 800 uA
from ground, so that its leakage_power is the cell's own VCC current, and VB is an output with
no function. IREF is a biased diode node inside a feedback loop, and its admittance falls with
frequency. An AC sweep on the extracted netlist at tt, made while choosing the measure and not
kept, gave 18.6 fF at 100 MHz and 3.6 fF at 1 GHz, and a 10 mV step gave a charge of the wrong
sign, so IREF is stated at the rated 1 GHz.
The highest rate of sab_ef_x2 is searched with its rated 50 fF on each output, never with a
library input.

Every input, in the benches and in `levels`, is driven with a 1 at VCC - 0.05 V and a 0 at
VCC - 0.35 V, as an L1 output at its lowest allowed 1 would drive it. The L1 output window runs from
a highest 0 of VCC - 0.30 V to a lowest 1 of VCC - 0.05 V. `char/l2_levels.tcl`, part of
`make lib`, derives the L2 window from it and the follower's VBE at tt, ss and sf: its lowest 1
is VCC - 0.05 V less the largest VBE and its highest 0 is VCC - 0.30 V less the smallest, each
with 10 mV kept and rounded out to 10 mV, which gives VCC - 0.90 V and VCC - 1.05 V. It fails
when `tech/template.tcl` or `signoff/sab.toml` states another window, or when the extracted
sab_ef_x2 behind the extracted sab_cml_buf_x1 lands outside it at any of the three corners. It
writes those levels, with the levels at every point of the box, to `lib/sab_l2_levels.txt`
for the datasheet. The window holds at the three corners only, because VBE moves by about
150 mV over the box.

The committed views in lib/ are copies made by `make views`, and the `[[rebuilt]]` check of
`signoff` compares them with a fresh characterisation. The specify delays of each Verilog
model are the tt table entries at a 12 ps input transition and a 15 fF load, or 50 fF for the
L2 outputs of sab_ef_x2, the datasheet points in the Makefile, and `make verilog` writes them.
It reads the committed Liberty with the PyPI package `liberty-parser` in a child process, which
fails on any warning, and it fails on a model whose cell the Liberty does not hold.
