# Comparator offset from the latch

The first cut of the comparator had a 4 um by 1 um tail transistor. With the clock at VCC it let the input pair run in strong inversion, so the pair had little time to build up a difference before the cross-coupled NMOS (XM4, XM5) turned on. Their threshold mismatch then reached the input almost unreduced. A copy of the cell with a 10 mV source in series with one latch NMOS gate moved the input threshold by 2.5 mV, and the offset at the pins came out near 1.5 mV sigma over 20 mismatch samples at tt (two of which stopped early on a time-step failure), with single samples beyond 4 mV.

The tail was made weak (1 um by 10 um). The pair now integrates in weak inversion, where its gain before the latch engages is highest, and the same 10 mV on a latch gate moves the threshold by 0.4 mV. The input pair itself (640 um2 a side) is then the main term. The cost is decision time: at 2 mV the comparator decides in 70 to 112 ns across the five corners, against the 200 ns allowed.

All figures below are from the schematic, with 20 fixed-seed mismatch samples at tt (`benches/blocks/comparator_offset.sp`).

| Tail W by L | Threshold shift for 10 mV on one latch NMOS | Input common mode | Offset sigma at the pins |
|---|---|---|---|
| 4 um by 1 um | 2.5 mV | 1.3 V | about 1.5 mV |
| 1 um by 10 um | 0.4 mV | 1.3 V | 0.36 mV |
| 1 um by 10 um | | 1.1 V | 0.33 mV |
| 1 um by 10 um | | 1.6 V | 0.43 mV |
