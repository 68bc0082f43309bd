# regcells

regcells is a register-file cell library for IHP SG13G2 blocks. Its central cell is a
pulsed hybrid flip-flop with a 2:1 multiplexer merged into its dynamic front end and an
asynchronous active-low reset, re-sized for 1.2 V `sg13_lv` devices. In a register file
it takes the place of the kit's `sg13g2_mux2_1` in front of `sg13g2_dfrbp_1`. Every cell
sits on the library's own 3.36 um template with a 0.48 um site, and ties come from a
tap cell that is also the row end cap. Each cell is drawn from an xschem schematic and
a Magic Tcl layout script, extracted by `signoff extract`, and characterised with
ngspice by the project's own Tcl characteriser.

This release holds the template, the flip-flop `regcells_mxdfr_1` with its clock,
clear, setup, hold, recovery, removal and pulse-width arcs, the read mux
`regcells_rmux2_1`, the gates `regcells_inv_1`, `regcells_buf_2`, `regcells_nand2_1` and `regcells_nor2_1`,
`regcells_tap_1` and `regcells_fill_1`, `_2` and `_4`. The write-enable latch
`regcells_wel_2` is drawn, extracted and placed in the pin access row, and its
`wel_select` bench runs in sign-off, but it has no Liberty or Verilog view yet,
because the characteriser does not handle latches. The other cells of the plan and
the register-file block are listed in `signoff/pending` until they are built.
`doc/cells.rst` gives the datasheet figures at tt, ss and ff, and sets each gate beside
the kit cell that it replaces.

| Cell | Function | Size (um) |
|---|---|---|
| `regcells_mxdfr_1` | Q takes (S ? D1 : D0) at CLK rise, Q = 0 while RESET_B is low | 18.72 by 3.36 |
| `regcells_wel_2` | Q follows D while GATE_N is low, holds while it is high | 6.24 by 3.36 |
| `regcells_rmux2_1` | X = S ? A1 : A0 | 4.80 by 3.36 |
| `regcells_inv_1` | Y = !A | 1.44 by 3.36 |
| `regcells_buf_2` | X = A, double drive | 2.40 by 3.36 |
| `regcells_nand2_1` | Y = !(A & B) | 1.92 by 3.36 |
| `regcells_nor2_1` | Y = !(A \| B) | 1.92 by 3.36 |
| `regcells_tap_1` | substrate and N-well ties, row end cap | 0.96 by 3.36 |
| `regcells_fill_1`, `_2`, `_4` | rails, N-well and pSD | 0.48, 0.96, 1.92 by 3.36 |

## Set-up

You need a machine with the SG13G2 kit under `$PDK_ROOT` and the tools named below.

```
make         # builds every cell and view on the kit under $PDK_ROOT
make test    # unit tests, full build, signoff run
```

`make` writes everything into `build/`, and it also routes one row of every row cell
with OpenROAD (`tech/pin_access.tcl`), which fails when the router cannot reach a
pin from a Metal2 track. It also measures the Metal1 and Metal2 space beside wide
lines in every cell and side-by-side pair (`tech/wide_space.py`), because the kit's
KLayout deck misses M1.e and Mn.e between two wide lines.

The committed views in `lib/`, `lef/` and `verilog/` must equal the rebuilt ones, and
`make views` copies the rebuilt ones over them. It also copies the seeds of the
constraint searches to `char/seeds/`, from which the next characterisation starts.

`make compare` runs the compare bench at tt, ss and ff and writes `doc/compare.rst`,
which sets the extracted flip-flop beside the kit's `sg13g2_mux2_1` with
`sg13g2_dfrbp_1` and with `sg13g2_dfrbpq_1`. The same bench runs inside `signoff run`.
Its rows on CLK-to-Q at tt and ss and on the held-bit energy at tt gate sign-off,
and its other rows are stretch rows that gate nothing.

CI runs `.ci/run`, which installs what it needs and calls `make test`, then prints the
open items, the characterisation and bench CPU minutes and the minutes of each stage. It
fails when a cell's transient count at a corner exceeds its count in `char/budget.tcl`,
because a count holds on a loaded machine where CPU minutes do not. CI
must pass on a machine with two cores within 110 minutes. To measure that figure, run the
whole CI on a clean clone pinned to two cores:

```
rm -rf ../ci-check && git clone -q . ../ci-check && cd ../ci-check
HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run
```

The characteriser and `make` take their worker count from `nproc`, which follows the
`taskset` mask.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, Liberty and arcs against ngspice, the specification's rows and goals |
| xschem | schematics and their netlists |
| Magic | layout from Tcl scripts, GDS and LEF |
| ngspice | characterisation and benches |
| KLayout | run by `signoff` for DRC, and by `make` for the wide-metal space |
| netgen | run by `signoff` for LVS |
| OpenROAD | the pin access run of the row cells |
| OpenSTA (`sta`) | the `chain` bench, which times a register chain with the committed Liberty |
| Tcl 8.6 with tcllib | the characteriser, the Liberty and Verilog writers, the unit tests |

`signoff` is a tool that the project needs and does not contain. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending` with its reason, which is the state of this release.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/CELL/` | schematic and symbol, Magic layout script, characterisation description |
| `tech/` | template numbers and drawing procedures, site LEF, LEF library writer |
| `char/` | characteriser, Liberty and Verilog writers |
| `benches/` | own ngspice benches of the specification's rows, sizing sweeps |
| `lib/`, `lef/`, `verilog/` | committed views |
| `signoff/` | sign-off configuration, locked limits, open items |
| `tests/` | unit tests, own cases, fixtures, planted faults |
| `doc/` | template, sizing, datasheet, comparison with the kit, design review |
