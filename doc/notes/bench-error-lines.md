# Error lines in the command testbenches' logs

The calibration testbench looked for ngspice's error lines with the pattern `^\s*(Error|ERROR|Fatal)\b`. In a Tcl regular expression `\b` is a backspace, not a word boundary, so the pattern never matched, and a run whose log held an `Error:` line passed as long as its figures were printed. It was found when the first DAC deck of the model testbench logged `Error: &supply: no such variable` for every bit and still reached the figure check, which then failed on a missing figure. The pattern now ends in `\y`, Tcl's word boundary, and lives with the other shared procedures in `benches/bench.tcl`.

The logs of the calibration runs at tt and +60 uA on commit 10bc79e hold no error line, so the figures of the earlier runs do not depend on the mistake. The logs of the earlier full runs were not kept, and were not searched.
