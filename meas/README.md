# Measurement package

The package `neebal::meas` reads the raw files that ngspice writes, reduces their waveforms to the figures that the benches report, and lists the devices of a flattened netlist. It is plain Tcl 8.6 with no other dependency, and it is loaded with `package require neebal::meas 1.0` once `meas/` is on `auto_path` or in `TCLLIBPATH`.

## Raw files

`raw::read` accepts the binary and the ASCII form, as written by the `write` command or by `ngspice -b -r`, with any number of plots in one file. Binary values are little-endian doubles, two per value in a complex plot. Each plot is returned as a dict.

| Key | Content |
|---|---|
| title | the `Title:` line |
| plotname | for example `Transient Analysis`, `AC Analysis`, `Operating Point` |
| complex | 1 for a complex plot, else 0 |
| names | vector names exactly as written, scale first |
| data | dict from name to list of values |

In a complex plot every vector is a list of `{re im}` pairs, the frequency scale included, because that is how ngspice writes it. `raw::real` returns the real parts. Note that vectors written as `tran1.v(x)` keep the name ngspice gives them (`v(tran1.v(x))`), whereas `write FILE tran1.all ac1.all` keeps the plain names.

The reader never returns partial data. A missing file, an unknown header line, a missing or malformed `No. Variables:`, `No. Points:` or `Flags:` header, a variable list that does not match its count, a point count that does not match the data, a point out of order, a non-numeric ASCII value, or a NaN or infinity in a binary block is an error whose message starts with `raw:` and gives the file and, where it applies, the line.

| Command | Result |
|---|---|
| `raw::read PATH` | list of plots |
| `raw::plot PLOTS GLOB` | first plot whose plotname matches GLOB, without case |
| `raw::vector PLOT NAME` | values of NAME, compared without case |
| `raw::real VALUES` | real parts of a list of pairs or numbers |

## Measurements

Every measurement checks its arguments and fails with a message starting with `measure:`. Abscissas must be non-decreasing. Repeated points, which ngspice writes at some breakpoints, are allowed.

| Command | Result |
|---|---|
| `measure::mean T Y T0 T1` | trapezoid mean of Y over [T0,T1], with Y interpolated at both edges |
| `measure::amplitude T Y FREQ T0 T1` | peak amplitude of the FREQ component of Y |
| `measure::maximum LIST`, `measure::minimum LIST` | largest or smallest value |
| `measure::worst LIST max\|min` | `{index value}` of the largest or smallest value, first index on a tie |
| `measure::value_at X Y X0` | Y at X0, interpolated linearly |
| `measure::magnitude_at F H F0` | \|H\| at F0, interpolated linearly in log frequency |
| `measure::db20 X` | 20 log10(X), an error for X <= 0 |
| `measure::crossing X Y LEVEL ?rising\|falling\|either?` | first X where Y crosses LEVEL, interpolated, `either` by default |

A window or a point may overshoot the samples by 1e-9 of their span and is then clamped to them. Anything further out is an error.

`measure::amplitude` keeps the largest whole number of periods that starts at T0 and fits in the window. It resamples Y linearly onto a uniform grid with as many points per period as the samples have, at least 64 and at most 4096, and takes a single-bin DFT, so the offset and the harmonics do not contribute. Linear interpolation lowers the amplitude of a sine by about (2πh/T)²/12 for a time step h and period T. A maximum transient step of T/100 keeps that error near 0.03%.

## Netlists

The netlist reader lists the devices of a deck as ngspice flattens them, so that a bench can ask ngspice for their node voltages by name.

| Command | Result |
|---|---|
| `netlist::read PATH` | logical lines of the deck and every file it includes |
| `netlist::devices LINES MODELS` | `{path {node ...}}` for every X instance of a subcircuit in MODELS |
| `netlist::ports LINES NAME` | ports of the first top-level definition of subcircuit NAME, in lower case |

`netlist::read` follows ngspice's reading rules. The first line of the deck is its title and is dropped, unless it is an `.include`, which ngspice reads all the same. Comment lines, blank lines, `.title` lines and inline comments are dropped, and `+` lines are joined to the line before them. An inline comment starts at `;` or `//`, or at a `$` after a blank or a comma. Inside `.control` a `$` starts a comment only when a blank follows it, because `$name` is a variable there. Lines after `.end` are kept, because ngspice reads them too.

`.include` (or any keyword starting with `.inc`) takes a file name that may be quoted, and a relative name is resolved from the folder of the including file. Note that ngspice tries its working folder first, so a deck should not hold a file of the same name in both places. A `.lib` with a file and a section calls a model library, and a `.lib` with one name opens a section that ends at `.endl`. Neither is read, so the kit's models stay out of the listing.

`netlist::devices` compares every name without case. The subcircuit of an X instance is the last word before its parameters, which start at `params:` or at the first `key=value` (blanks around `=` are allowed). An instance of a subcircuit in MODELS is listed and not expanded. Any other X instance is expanded through its definition, which is looked up first among the definitions nested in the enclosing subcircuits and then at the top level. ngspice keeps the first of two definitions with one name, and so does the reader.

| Node in the deck | Name returned |
|---|---|
| `0` or `gnd`, at any level | `0` |
| a node named in `.global` | the node, in lower case |
| a top-level net | the net, in lower case |
| a port of instance `x1` | the parent's net connected to that port |
| an internal net of `x1` inside `xa` | `xa.x1.net` |

An X instance must name a subcircuit that is defined in the deck, one of MODELS, or one of the kit devices in the variable `netlist::primitives` (MOS, resistors, capacitors and diodes, whose definitions sit in the skipped `.lib` sections). Kit devices are not listed. The kit's HBTs are left out of `netlist::primitives`, so that a deck with an HBT type that the caller did not name fails instead of dropping it from the listing.

Every error message starts with `netlist:`. A missing deck or include file, a file that includes itself, a continuation with no line before it, a `.lib` section without `.endl`, a `.subckt` without `.ends` or the reverse, an instance with no subcircuit, an unknown subcircuit, a node count that differs from the port count, and a subcircuit that contains itself are errors. The error gives the file and line where the reader knows them, and otherwise the instance path and the subcircuit.

The tests hold the reader's node names against those of an ngspice operating point of `tests/cases/netlist_top.sp`, which wraps a plain npn in a subcircuit `npnwrap` and calls it from a stand-in model library the way the kit's libraries are called.

## Flow reports

The package `neebal::flow`, in the same folder, reads the reports of the OpenROAD flow that `benches/flow.tcl` runs. It is loaded with `package require neebal::flow 1.0`. Every error message starts with `flow:`, and a missing file, a missing or repeated section, a path without its type, corner or slack, and a value that is not a number are errors.

| Command | Result |
|---|---|
| `flow::slack PATH max\|min` | worst slack over every path of the section `finish report_checks -path_delay max` (or `min`) of a `6_finish.rpt` |
| `flow::corners PATH` | corners of the section `finish report_power`, in order |
| `flow::power PATH CORNER` | total power of CORNER in watts, from the `Total` row of that section |
| `flow::violations PATH` | entries of the detailed router's violation report (`5_route_drc.rpt`), 0 for an empty file |
| `flow::derate PATH` | `{early late}` factors of the design-wide `set_timing_derate` lines of a written SDC |

report_checks lists the worst path of each path group over all corners, so the least of its slacks is the worst of the session. Every line of the violation report must belong to an entry of a `violation type:`, a `srcs:` and a `bbox =` line.

## Wiring

`wiring.tcl`, in the same package, sums the wire resistors of a flat netlist that Magic extracted with resistance (`parasitics = "rc"`). Every error message starts with `wiring:`. A resistor line that is not a name, two nodes and a plain positive number of ohms, an end that no resistor reaches, and two ends that no path of resistors joins are errors.

| Command | Result |
|---|---|
| `wiring::resistors LINES` | `{node node ohms}` for every R line |
| `wiring::between RESISTORS FROM TO` | resistance between two nodes through those resistors alone, by nodal analysis |
| `wiring::terminations LINES PORTS` | for each port, `{port emitter inner outer}` of the one rppd that joins a piece of the port (PORT or PORT__...) to a piece of a net that npn13G2 emitters share |

`layout/wiring.tcl` prints, for OUTP and OUTN of the extracted output stage, the resistance from the emitters' node to the back-termination and from the back-termination to the port's label, and `make wiring` extracts the stage first.

## Tests

The tests are run from the repository root with `tclsh tests/all.tcl`. It runs every `tests/*.test` file in its own process, prints each file's result and ends with the line `N passed, N failed`. It exits with 1 when a test fails, is skipped, or a file cannot be loaded. ngspice must be on `PATH`, because the raw files are made at test time from the decks in `tests/cases/`, and without it those tests fail. Temporary files are written under `TMPDIR` (or `/tmp`) and removed afterwards.
