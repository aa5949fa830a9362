# norma-sizer

Norma is a double-balanced Gilbert downconversion mixer on SKY130 at 1.8 V. A cross-coupled pMOS negative-impedance cell between the two tail nodes of the switching quad cancels part of the switch flicker leakage and of the IM3 product, and a bias block keeps that cell on target over temperature and supply. The repository holds the circuits, their layouts drawn by our own Magic scripts, the ngspice benches, and the sizing tool `tclsh norma.tcl`, which computes the cancellation conditions from the kit's devices and turns them into device counts. The design is described in `doc/design.md`, and the open items are listed in `signoff/pending`.

Build every netlist and layout from `design/sizes.tcl` into `build/`:

    make

The schematic netlists in `netlist/` are typed by `design/netlist.tcl` and committed, with `netlist/bench_sizes.spice`, the unit counts that the benches and the bias stand-ins in `benches/standins.sp` scale by. Until `norma_bias` exists, the top `norma_mixer` has the bias nodes as pins, and every bench drives them from those stand-ins. After a change of sizes, copy `build/netlist/*.spice` over them, since the sign-off fails while the two differ.

Run our tests, then the whole sign-off, then print the open items:

    make test

## Tools

The project needs ngspice, Magic, netgen, KLayout, Tcl 8.6, gnuplot and the sky130A kit under `$PDK_ROOT`. It also needs `signoff`, the project's sign-off command, which judges DRC, LVS, extraction and every row of the specification on the extracted netlists. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Sizing tool

| Command | Work |
| --- | --- |
| `tclsh norma.tcl op -corners "tt ss" -temps "-40 27 125" -vdd "1.6 1.8"` | operating point of the core and the Yneg cell at each corner, temperature, supply and LO state, one ngspice process a corner (`NORMA_JOBS` side by side, default the core count); prints a table a corner, the worst headroom figures and writes `build/op/op.csv` (`-csv FILE` elsewhere, with the run folders beside it) |
| `tclsh norma.tcl yneg -goal im3 -flo 0.9e9` | the Yneg target of (18) (`-goal flicker`: (9), with `-alpha`) from the `op` figures at `-corner`, `-temp` and `-vdd` (default tt, 27 C, 1.8 V), inverted through the plain form and the nodal form with the wiring of the extracted cell (`-extracted FILE`, default `build/extracted/norma_yneg.spice`, or `none`); prints the M4, Cs and M5 counts and the current beside the present ones, and both forms' Y_dm. `-current` holds the Yneg current (mA a side). With `-goal flicker` it then searches the leakage null of the sized cell (`-null-cell present`: of the present one) on the schematic top with the `leak` bench, from the current of (9), or from the cell's current at the stand-ins' reference where (9) is out of the cell's reach, and under `-null-cap` of the M3 current (default 0.75), in `-null-rounds` rounds (default 2) of `NORMA_JOBS` runs side by side, and prints both currents, their ratio and the reduction at each. `-null none` skips the search, and `-null grid` runs it at the nominal point and the four supply and temperature vertices of every corner into `build/yneg/null_table.csv`. `-alpha steering` takes the rise and fall fraction from the switch pair's own figures at each condition |
| `tclsh norma.tcl tile yneg` | builds the layouts, then runs DRC, LVS and extraction |
| `tclsh norma.tcl bench leak -corners "tt ss"` | runs one bench through `signoff sim` at the given corners (`-schematic 1` for the schematic). `bench iip3` then also runs the two-tone deck on the schematic top at each tone power of `-levels` (default -50 to -20 dBm in 5 dB steps, `none` to skip) at each corner and `-temps` (default 27 C) at 1.8 V, and writes the table and a plot of fundamental and third-order product against input power to `build/bench/iip3_sweep/` with gnuplot |

`tclsh norma.tcl help` lists the commands, and `-h` after a command prints its usage. Lists can be typed as in the table or with braces, as `-corners {tt ss}`, in Tcl's manner. The commands `mc` and `views` are not built yet. `yneg` runs `op` at its condition when `build/op/op.csv` is missing, older than the sizes or without that condition. The extracted netlist comes from `signoff extract signoff/norma_mixer.toml norma_yneg`.

`tclsh benches/op_benchmark.tcl` times `op` over the five corners and three temperatures against one ngspice process a condition that loads `.lib sky130.lib.spice`.
