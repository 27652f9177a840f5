# KLayout runs that share a temporary folder

`make -j5 model-parameters` once stopped with make's "Error 2". The five model runs share the prerequisite `layout`, and with the GDS files out of date make builds the core, the DAC and the output stage at once, in three KLayout runs. On start-up the kit's PCell library preprocesses the modules that hold `#ifdef` lines (ntap1, ptap1, bondpad and others) into `$TMPDIR/<module>_pre.py`, loads each and deletes it. Two runs that share TMPDIR then delete each other's files, and the loser prints `FileNotFoundError: [Errno 2]`, registers no SG13_dev library, and its layout script stops at its first device with no GDS written. Make reports that recipe as "Error 1" and exits with status 2. Any other KLayout run on the machine that loads the kit's library from the same TMPDIR can break a build in the same way, including one that runs alone.

Every KLayout run in `mk/layout.mk` now gets its own folder from `mktemp -d` as TMPDIR, removed when the run ends.

The race was reproduced in scratch copies of the repository with one shared TMPDIR: two copies each ran `make -B -j3 layout` side by side, five times. With the old recipes 2 of the 10 makes exited with status 2, each after the error above (once on the output stage, once on the DAC). With the new recipes all 10 ended with status 0.

After the change, `make -j5 model-parameters` on commit f869cbf, with `layout/draw.py` touched so that make built all three GDS files side by side first, ended with status 0 in 169 s of wall time and 10.2 CPU-minutes. Every corner's model testbench reached its last figure and met its rows. The plants it wrote differ from those of commit 8933fbb only in `input_offset_a` and `input_offset_low_a`, by 8 pA at most (ss_hot), because the offset testbench has since swept in 1 uA steps, whose null agrees with that of 0.1 uA steps to 0.0001 uA. The new plants are kept.
