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
the build needs and builds the library, the second runs the tests.

```
make setup cells
make setup test
```

The machine must provide Magic, KLayout, ngspice and the IHP SG13G2 kit under `$PDK_ROOT`
(`/opt/pdk` by default). `make setup` installs the Debian and Python packages and stops with a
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
| views | copies the built LEF views to the committed lef/ |
| check | the library's own template and ring checks on the built cells |
| test | the tcltest suites, ending in a line `N passed, M failed` |
| signoff | `signoff run signoff/sab.toml` on the built cells |
| clean | removes build/ |

## 4. Cells

The cells drawn so far are listed below. The rest of the plan is listed in `signoff/pending`.

| Cell | Function | Ports |
|---|---|---|
| sab_bias_ref | VB for the tail units from IREF (0.8 mA in) | IREF VB VCC VEE |
| sab_cml_buf_x1 | Y = A, one 0.8 mA tail unit | A A_N Y Y_N VB VCC VEE |

The collector-emitter limit of 1.5 V is met in steady operation only. With IREF off and VCC up
the tail devices carry no current and see nearly the full supply, and with IREF flowing while VCC
ramps up the reference device exceeds the limit (`signoff/pending`, row power_up_vce). No
power-up sequence is specified yet.
