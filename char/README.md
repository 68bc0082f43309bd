# Characteriser

The characteriser simulates each cell's extracted netlist in ngspice and writes one Liberty library per corner. A second script turns the typical library into Verilog models. Both run from the repository root with tclsh 8.6.

```
tclsh char/characterise.tcl --corner typ_1p20V_25C --netlists build/extracted --out build/lib regcells_inv_1 regcells_tap_1
tclsh char/verilog.tcl build/lib/typ_1p20V_25C/regcells_typ_1p20V_25C.lib build/verilog/regcells.v
tclsh tests/run.tcl
```

## Corners

| corner | models | VDD (V) | temperature (C) |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.2 | 25 |
| slow_1p08V_125C | mos_ss | 1.08 | 125 |
| fast_1p32V_m40C | mos_ff | 1.32 | -40 |

Only `cornerMOSlv.lib` is loaded from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`, because the netlists hold no other devices.

## Options

| option or variable | default | meaning |
|---|---|---|
| `--corner` | | corner name from the table above |
| `--netlists` | | folder with `CELL.spice` for every simulated cell |
| `--out` | | writes `CORNER/regcells_CORNER.lib` and `CORNER/char.log` here |
| `--cells` | `cells` | folder with the descriptions `CELL/CELL.char.tcl` |
| `--work` | `build/char` | run folder; each worker writes its decks and logs to `CORNER/wN` |
| `REGCELLS_JOBS` | number of cores | ngspice runs at once |
| `REGCELLS_NGSPICE` | `stdbuf -oL ngspice` | simulator command, which the tests replace |

## Cell descriptions

A description is a Tcl script that is read in a safe interpreter. The inverter's reads:

```
kind combinational
area 4.8384
size 1.44 3.36
footprint inv

pin A input
pin Y output -function "!A" -max_capacitance 0.3

arc combinational -from A -to Y
```

| command | meaning |
|---|---|
| `kind` | `combinational`, `tap` or `filler` |
| `area` | area in um2, checked against `size` when both are given |
| `size` | width and height in um |
| `footprint` | Liberty `cell_footprint` |
| `pin NAME DIRECTION ?options?` | `input` or `output`, with `-function` (Liberty syntax) and `-max_capacitance` (pF) on outputs |
| `arc KIND -from PIN -to PIN ?options?` | one arc, measured by `arcs/KIND.tcl` |

Pins are listed in the order of the subckt ports, which end with VDD and VSS. Tap and filler cells have no pins and are not simulated.

## Measurements

Every delay and slew table uses the kit's 7 by 7 index of input slew and load. The input is a straight ramp from an ideal source, and because the index gives the 20-80% time, the whole ramp lasts slew/0.6. One deck covers one input slew, and a control loop steps through the seven loads. The table entries are as follows.

| entry | measurement |
|---|---|
| `cell_rise`, `cell_fall` | 50% of the input to 50% of the output, worst side state |
| `rise_transition`, `fall_transition` | 20% to 80% of the output, worst side state |
| `rise_power`, `fall_power` | energy from VDD less its end current over the window, less C_load*VDD^2 on a rising output (pJ) |
| `rise_capacitance`, `fall_capacitance` | input charge over swing at the first slew and load |
| `leakage_power` | DC power from all sources for each input state, with `cell_leakage_power` as their mean |

Note that `fall_power` can be slightly negative at short input slews, because the input's coupling to VDD, through the PMOS gate among others, returns charge to the supply as the input rises.

The run stops with an error, and writes no new library, when ngspice reports an error or a failed measure, when a line of its output cannot be read, or when a value breaks a limit. The limits are given here.

| limit | value |
|---|---|
| delay and slew tables | positive, and rising along the load axis |
| output before the edge and at the end of the window | within 1% of VDD of its rail |
| output in each leakage state | within 10% of VDD of the rail that the function gives |
| leakage in each state | positive |

## Log

`char.log` has one line per deck and one summary line per cell with its transient count, deck count, CPU seconds (from the shell's `times`) and wall seconds.

## Verilog

`verilog.tcl` writes one module per cell. Path delays are `cell_rise` and `cell_fall` at 0.0186 ns input slew and 0.0234 pF load. Cells without pins become empty modules with an empty `specify` block.

## Adding an arc kind

An arc kind is a file `arcs/KIND.tcl` with the namespace `arcs::KIND` and two procedures. `jobs` returns the decks for one arc, and `collect` turns their results into Liberty groups and input capacitances. A job can carry a `next` command that is called with its results and returns more jobs, which a search (setup, hold, recovery or removal) can use. The contract is described at the top of `arcs.tcl`.
