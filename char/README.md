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
| `--out` | | writes `CORNER/regcells_CORNER.lib`, `CORNER/regcells_CORNER.seeds` and `CORNER/char.log` here |
| `--seeds` | none | seed file of the constraint searches, `char/seeds/regcells_CORNER.seeds` in the Makefile |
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
| `kind` | `combinational`, `sequential`, `tap` or `filler` |
| `area` | area in um2, checked against `size` when both are given |
| `size` | width and height in um |
| `footprint` | Liberty `cell_footprint` |
| `pin NAME DIRECTION ?options?` | `input` or `output`, with `-function` (Liberty syntax) and `-max_capacitance` (pF) on outputs and `-max_transition` (ns) on inputs |
| `ff STATE INVERTED ?options?` | the storage of a sequential cell, with `-next_state`, `-clocked_on` and `-clear` as in Liberty's `ff` group |
| `arc KIND -from PIN ?-to PIN? ?options?` | one arc, measured by `arcs/KIND.tcl` |

Pins are listed in the order of the subckt ports, which end with VDD and VSS. Tap and filler cells have no pins and are not simulated.

An input's slew index ends at its `-max_transition`, which must be one of the index values given below, because a table must reach it without extrapolation. Inputs without the option use the whole index.

### Sequential cells

A sequential cell holds one `ff`, and its outputs are functions of the state names (`IQ`, `IQN`). The clock must be a single input pin, captured on its rising edge, and the flip-flop must have a clear, because every run is prepared from one. The multiplexed flip-flop's description shows the arc kinds:

```
kind sequential
pin D0 input
pin D1 input
pin S input
pin CLK input -max_transition 0.6408
pin RESET_B input
pin Q output -function "IQ" -max_capacitance 0.3

ff IQ IQN -next_state "(S&D1)|(!S&D0)" -clocked_on "CLK" -clear "!RESET_B"

arc rising_edge -from CLK -to Q
arc clear -from RESET_B -to Q
arc hidden -from D0
arc constraint -from D0
arc recovery -from RESET_B
arc width -from CLK
```

| arc kind | Liberty groups |
|---|---|
| `rising_edge` | timing (`rising_edge`) and internal power from the clock to an output |
| `clear` | timing (`clear`) and internal power from the clear to an output, one edge only |
| `hidden` | internal power of an input that does not move an output, one group per stored state, and its capacitance |
| `constraint` | setup (`setup_rising`) and hold (`hold_rising`) of a data input against the clock |
| `recovery` | recovery (`recovery_rising`) and removal (`removal_rising`) of the clear against the clock |
| `width` | least high and low time of the clock, or least active time of the clear (`min_pulse_width`) |

Every input needs a `hidden` arc or another arc that measures its capacitance.

## Measurements

Every delay and slew table uses the kit's 7 by 7 index of input slew and load, with the slew axis cut at the input's `-max_transition`. The input is a straight ramp from an ideal source, and because the index gives the 20-80% time, the whole ramp lasts slew/0.6. For a combinational arc, one deck covers one side state and input edge. Its control block steps through the slews, altering the input's ramp, and for each slew through the seven loads, each in a transient of its own that stops once that load has settled. The deck thus starts ngspice and loads the models once for 49 transients. A combinational transient steps by at most 10 ps, and by at most a tenth of the input ramp where that is shorter, except from 108 fF up, where the output moves far slower than a fast ramp and the step is 10 ps at every slew. The combinational cells of commit 9918330, characterised at tt, ss and ff, moved no entry by more than 1% or 0.5 ps against the libraries of 435f9ad, which stepped by a tenth of the ramp there. The table entries are as follows.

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

## Flip-flop measurements

A flip-flop's clock and clear arcs are measured in edge trains. One deck covers one input slew, with a transient for each load, and each transient steps through every case of the arc in turn, so each case costs one edge rather than a whole run with its own preparation. The timing of a train follows its load, so each later transient alters every input's waveform and the load. Each transient starts with the clear asserted and releases it at 0.2 ns. Each case's measured window runs from its edge until the output has settled with the deck's load (3 ns plus 40 ns per pF after the input ramp), and the next case starts after that window. Edges of the preparation, data edges and the clock fall after a window use the first index slew.

| arc | cases, of which timing takes the slowest and energy the mean |
|---|---|
| clock to output | every data state that stores the new level. Cases of both output edges take turns, so each edge captures a change from the level stored by the edge before. Where the next case would find its own level stored already, a capture from that case's prior state (one data pin flipped) comes first. The data moves 1 ns before the measured clock edge, the clock stays high until the window ends, and it is low for at least 3 ns before each measured edge, because after 1.5 ns the fall delay at ss was 5.5 ps shorter. For the multiplexed flip-flop these are four states for each edge, both select levels with both levels of the unselected input |
| clear | a one is stored with a clock pulse and cleared with the clock low, then stored again with the clock kept high and cleared |
| hidden | the pin moves away from its rest level, and back 3 ns after that ramp, with each stored level that it leaves alone. One deck covers one stored level and takes every slew in turn after a single preparation. A data pin first moves away and back once with a sharp edge, so each measured move follows one of its own rather than a clock pulse, which on D0 costs about 1.5 fJ more. Data pins move with the clock low, and the clock moves with data that stores the level already held |

## Constraints

Setup, hold, recovery and removal are searched on a 3 by 3 grid of the first, middle and last slew of the constrained pin and of the clock (0.0186, 0.3294 and 2.5074 ns against 0.0186, 0.174 and 0.6408 ns for the multiplexed flip-flop). A setup probe stores the old level with a clock pulse, and a hold probe stores the new level and then sets the old data up. The pin then moves to the new level with its 50% point x ps after the clock's, and judges the output once it has settled at the first index load: captured at the new level, kept at the old one, or disturbed, each within 10% of VDD.

A constraint is the point where CLK-to-Q has grown by 10%, not the capture boundary. The pulsed front end stays transparent for its whole evaluation window, so data that arrives late in it is still stored, but Q then follows by D-to-Q, several hundred ps after the table's CLK-to-Q. STA gives every arrival that meets setup and hold the table's CLK-to-Q, so a capture boundary would let it pass paths that lose their data. Each probe therefore also measures Q's last crossing of VDD/2, and a probe whose output reaches the aimed level more than 1.1 times the table's CLK-to-Q after the CLK 50% point ends late. The table entry is that of the output's edge at the probe's clock slew and first index load, which is why the constraint and recovery arcs run after the others, once the clock arcs are collected.

| group | value |
|---|---|
| `setup_rising` | the latest x at which the new level is captured within the push-out, negated, so an input that may change after the edge has a negative setup |
| `hold_rising` | the earliest x at which the old level is stored within the push-out |
| `recovery_rising` | the latest release of the clear at which the edge stores a one within the push-out, negated |
| `removal_rising` | the earliest release that the edge leaves alone, with Q within 10% of VDD of zero from the CLK 50% point on |
| `min_pulse_width` | the least width between 50% points: the clock high while storing either level and the clear active on a stored one with the clock low and high, each at the heaviest load with 50 ps edges; and the clock low, from a running clock whose high and low phases both last the width, with 18.6 ps edges and 1 fF, whose last of three edges must store each level with CLK-to-Q at most 5% over the table |

The pulse generator's delay chain recovers while the clock is low, and a clock that runs with short low phases makes each capture slow or lost, even where a single low pulse of that width works. The running clock toggles the data in the middle of each low phase, so each edge stores the level that the one before did not, and a probe whose last edge finds Q at its level already ends late. A clock with equal phases therefore needs a period of twice the greater width, which the datasheet gives as the shortest period.

For each edge of a data input, one side state is taken for each level that the edge can store, so a select pin has a case storing a one and one storing a zero, and each table holds the greatest value over its cases. Recovery and removal are two cases of one deck, each searched on its own.

The preparation of a case is simulated once. A state job runs it up to 0.1 ns after the stored level is ready and records every net of the subckt and the output there. A hold case sets its old data up at that time and records its own state 0.1 ns later, so it shares the state job of the setup case whose preparation is the start of its own: the multiplexed flip-flop has 8 state jobs for its 16 constraint cases. Each probe of the case then starts from those voltages as `.ic` lines, without `uic`, so the operating point holds every net at its stored voltage and the transient covers only what follows, with every time shifted by the capture. A probe fails the run when the output leaves the stored level between the operating point and its first ramp. With `uic` instead, a boundary moved by 3 ps or more. Recovery probes hold the clear from the start and need no stored state.

A search with a seed probes the seed's captured and missed x first. Where these bracket the boundary, the search ends with them. Otherwise it gallops from the seed in steps of the seed's tolerance, doubling each time. A search without a seed gallops from the kind's start value in steps of 8 ps or a tenth of the slower ramp, and the grid points of one row then run along the clock axis in turn, each started from the trend of the boundaries before it. Once the outcome flips, the bracket is halved until it is 2 ps or 2% of the boundary wide. A probe at 8 ns from the edge that still captures, or does not, a capture above a miss, or more than 30 probes stop the run. The probes of one case that are due at the same time share one ngspice run, each in a transient of its own, with the sources altered between them (`alter @vd1[pwl] = [ ... ]`), so the start-up and the model loading are paid once.

The seeds are the captured and missed x of every search of the last run. The characteriser writes them beside the library as `regcells_CORNER.seeds`, one Tcl list a line of cell, kind, pin, case, pin slew, clock slew, captured and missed x. `make views` copies them to `char/seeds/`, and sign-off's `rebuilt` check holds the committed file equal to the one just built. A seed file that is missing or cannot be read, or a seed of a search that the cell does not have, stops the run. A search that has no seed, as in a new cell, runs without one. The seed only places the first two probes, and every figure comes from this build's own runs.

Hidden-pin energies of a few fJ depend on the history of floating nodes. On the first drawn cell, a train with a clock pulse between slews moved them by up to 0.55 fJ against a deck of their own for each slew (the S fall with Q high at ss). The first move of D0 after a clock pulse, with Q low, cost 1.67 fJ at tt where a later move returned 0.37 fJ, and sign-off's runs see the later one.

A unit test compares one train with separate single-edge decks run with the former settings (reltol 1e-5, 10 ps steps, preparation for the heaviest load) on the extracted netlist at ss, and requires the delays to agree within 1% or 1 ps and the energies within 1%.

Leakage is measured for every input state with each stored level that the clear allows (48 states for the multiplexed flip-flop). One transient for each stored level and clock level stores the level and then steps through every input state of that group, holding each for 3 ns, at whose end it records every net of the subckt. An operating point with those voltages as `.nodeset` then gives the leakage, so the latches keep their state while floating nodes reach their DC level. The current at the end of the transient alone can be 50 times too high, because nodes that the last edges pushed below ground recover only through leakage. The `when` conditions name the output, for example `D0&!D1&!S&!CLK&RESET_B&Q`.

The longest transient step of the flip-flop's runs is 50 ps at every slew, because the step control resolves the edges. Every flip-flop deck runs with `method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17`, except the clock trains, which run with `chgtol=5e-17`, and combinational decks with a reltol of 1e-5. The clock trains of commit 8255d6b, at tt, ss and ff, moved no entry by more than 1% or 0.5 ps against the libraries of 435f9ad, which ran them with 1e-17 C. The probes and the other trains keep 1e-17 C.

## Log

`char.log` has one line per deck, one summary line per cell with its transient count, deck count, CPU seconds (from the shell's `times`) and wall seconds, and a last line with the corner's totals. A train counts as one transient, and a run of several probes as one for each probe. The summary also names the worst leakage state and, for a flip-flop, the slowest case of each clock and clear arc at the first table point and the probes and searches of each constraint arc.

CI holds the transients of each cell at each corner to the counts in `char/budget.tcl` (`tclsh char/budget.tcl build/lib/*/char.log`): 450 for the flip-flop, as the plan gives, and for every other cell the count of its fixed decks. A count by transients holds on a loaded machine, where the CPU time does not.

## Verilog

`verilog.tcl` writes one module per cell. Path delays are `cell_rise` and `cell_fall` at 0.0186 ns input slew and 0.0234 pF load. Cells without pins become empty modules with an empty `specify` block.

A cell with an `ff` group gets a state register, which an `always` block sets from `next_state` on the clock edge and clears while the clear is asserted. Its clock path names `next_state` as data source, as in `(posedge CLK => (Q : ...))`, and its clear path is `(negedge RESET_B => (Q : 1'b0))`. The clear has only a `cell_fall` table, so its entry is given as both delays. Setup, hold, recovery, removal and pulse widths become `$setuphold`, `$recrem` and `$width` checks with the entry at the first index point of both axes, and a violation makes the stored state unknown.

## Datasheet

`tclsh char/datasheet.tcl OUT.rst TT.lib SS.lib FF.lib` writes `doc/cells.rst` from the three libraries (`make datasheet`, and `make views` copies it). A figure that the libraries lack stops the script.

## Adding an arc kind

An arc kind is a file `arcs/KIND.tcl` with the namespace `arcs::KIND` and two procedures. `jobs` returns the decks for one arc, and `collect` turns their results into Liberty groups and input capacitances. A job can carry a `next` command that is called with its results and returns more jobs, which a search (setup, hold, recovery or removal) can use. The contract is described at the top of `arcs.tcl`.

For a flip-flop, `flop.tcl` gives the data states that store a level, the preparation ramps and the source lines. A constraint arc can build its trains from `arcs::rising_edge::train` with a shorter setup time, and step that time from `next` until the capture fails. A search must stop after a fixed number of steps.
