# Time of the flow

CI's limit is 120 minutes, and a later machine may have 2 cores where this one has
8. The gate is the projected 2-core time: the serial wall time plus the summed
ngspice CPU time over 2, at most 100 minutes (review row W2). `make test` writes the
tables below to build/flow/flow_time.md (`tclsh bin/flow_time`), and `.ci/run` adds
its own wall time and prints them.

## The run

A clean clone of commit 0954419 (a change of documents only, on the flow of 2b5dfc6)
with an empty HOME, `bash .ci/run`, on this machine's 8 cores, on 2026-12-26, with
nothing else of ours running. It passed.

CI wall time: 1,164 s (19.4 minutes).

| Stage | Wall time (s) | Exit status |
|---|---|---|
| tables | 15 | 0 |
| sizing_sky130 | 445 | 0 |
| sizing_ihp | 549 | 0 |
| coarse_network | 41 | 0 |
| op | 7 | 0 |
| unit_tests | 213 | 0 |
| signoff_sky130 | 164 | 0 |
| signoff_ihp | 164 | 0 |
| all stages | 1,596 | |

The two sizing stages run at once, so the stages add up to more than the wall time.

## ngspice seconds

The sizer's runs give their CPU seconds (the shell's `times` around each run). The
sign-off's runs give the time from the deck's to the log's last change, in whole
seconds: each is a single-threaded run, so its wall time is its CPU time where the
machine is not over-subscribed. "The other steps" of the sizing hold the helper's
screen (24 loop-gain runs a kit) and its mirror rows.

| Phase | Kit | Bench or step | Runs | ngspice seconds | Largest run (s) |
|---|---|---|---|---|---|
| layout | sky130 | coarse network | 2 | 28 | 25.7 |
| op | ihp | closed-loop operating point | 16 | 21 | 2.4 |
| op | sky130 | closed-loop operating point | 16 | 19 | 1.6 |
| sign-off | ihp | dropout | 5 | 6 | 2.0 |
| sign-off | ihp | iq | 10 | 19 | 3.0 |
| sign-off | ihp | linereg | 5 | 8 | 3.0 |
| sign-off | ihp | loadreg | 5 | 12 | 4.0 |
| sign-off | ihp | loadstep | 5 | 185 | 38.0 |
| sign-off | ihp | loopgain | 40 | 827 | 31.0 |
| sign-off | ihp | noise | 10 | 17 | 3.0 |
| sign-off | ihp | offset | 40 | 50 | 2.0 |
| sign-off | ihp | psr | 5 | 10 | 3.0 |
| sign-off | ihp | startup | 10 | 54 | 7.0 |
| sign-off | sky130 | dropout | 5 | 12 | 3.0 |
| sign-off | sky130 | iq | 10 | 22 | 3.0 |
| sign-off | sky130 | linereg | 5 | 13 | 4.0 |
| sign-off | sky130 | loadreg | 5 | 12 | 3.0 |
| sign-off | sky130 | loadstep | 5 | 101 | 22.0 |
| sign-off | sky130 | loopgain | 40 | 905 | 31.0 |
| sign-off | sky130 | noise | 10 | 12 | 2.0 |
| sign-off | sky130 | offset | 40 | 99 | 4.0 |
| sign-off | sky130 | psr | 5 | 7 | 2.0 |
| sign-off | sky130 | startup | 10 | 35 | 4.0 |
| sizing | ihp | search, PSR | 230 | 335 | 2.8 |
| sizing | ihp | search, loop gain with load steps | 20 | 404 | 29.4 |
| sizing | ihp | search, loop gain | 270 | 1,295 | 10.4 |
| sizing | ihp | the other steps | 73 | 137 | 5.5 |
| sizing | sky130 | search, PSR | 185 | 249 | 2.1 |
| sizing | sky130 | search, loop gain with load steps | 20 | 276 | 17.3 |
| sizing | sky130 | search, loop gain | 250 | 944 | 6.4 |
| sizing | sky130 | the other steps | 82 | 120 | 4.9 |
| tables | ihp | sweeps | 100 | 12 | 0.2 |
| tables | sky130 | sweeps | 76 | 6 | 0.4 |
| unit tests | - | every case | 94 | 263 | 112.8 |
| all | | | | 6,514 | |

Projected time on 2 cores: 1,164 s of wall time plus 6,514 s of ngspice over 2, 73.7
minutes, within the 100. It is an upper bound, since the wall time already holds the
ngspice runs once, spread over the cores.

The run of 2b5dfc6 on 2026-12-25 ran the same flow with the same count of runs in every
row: 922 s of wall time, 5,169 s of ngspice, 58.4 minutes projected. Most rows took
about a quarter longer in this run (the sizing searches 1.23 to 1.44 times, the
sign-off's loop-gain runs 1.16 and 1.35 times) with no change to the flow, which
points to a slower machine that day. The figures of results.md and operating_point.md are the
same as in that run.

SKY130 sign-off ran on ngspice's KLU solver until 8bdf688, for Magic's whole network
of the pass cell, which it no longer simulates. In the run of 2b5dfc6, on the default solver, its 40
loop-gain runs took 668 s against 465 s in the run of 8bdf688 (897 s of wall time, 4,963 s of
ngspice, 56.3 minutes projected), and the noise bench no longer needs a solver of its
own (ngspice has no noise analysis with KLU). The figures of results.md moved only in
the ringing ratio with 10 pF at 10 mA (0.0078 to 0.0075 at ss_hot, 0.0057 to 0.0054 at
ff_hot) and in the last digit elsewhere.

In the run of 0187c66, which added the three benches, the projection was 57.9
minutes (927 s of wall time, 5,093 s of ngspice); the new benches cost 282 s of ngspice
in the sign-offs, 239 s of it the load steps (five records of 180 us a kit), and the
unit tests' second simulations of them about 44 s.

## The run of the helper diode

A clean clone of commit 52a9c05, `bash .ci/run` on 8 cores with nothing else running:
CI wall time 820 s (13.7 minutes), 4,659 s of ngspice, projected 52.5 minutes on 2
cores. Against the run of the CI repair below, the searches ran 185 and 230 PSR runs
(SKY130, SG13G2) against 240 and 235, and 250 and 270 loop-gain AC runs against 270 and
270, and the helper's screen added 24 runs a kit, so the search and the screen
together ran 0.90 times as many runs on SKY130 and 1.04 times on SG13G2 (review row W1
allows 1.5). Sign-off's loop-gain runs took 473 s and 692 s against 1,418 s and 1,435 s,
partly because nothing else ran beside that run. The offset, dropout and loadreg
benches take direct points on both kits since (review row B11): SG13G2's 40 offset
runs took 48 s against 387 s.

## The run of the CI repair

A clean clone of commit 338be26, `bash .ci/run` on 8 cores with two sizing runs of
other work and a layout build beside it: CI wall time 1,287 s (21.5 minutes),
7,226 s of ngspice, projected 81.7 minutes on 2 cores. Against the CI run at 800b5e5
(65 to 70 minutes on 8 cores), the SKY130 sign-off's loop-gain runs fell from 15,279 s
to 1,418 s, its offset runs from 3,388 s to 140 s, and its dropout and loadreg runs
from 490 s and 463 s to 29 s and 32 s.

## Where the two largest benches spend their time

The loop-gain bench is the largest of both sign-offs. One run holds eight operating
points (one for each of its six AC analyses of the two-injection breaks, one before
them, one for the load-step records), six AC sweeps and two or three transient
records. Single runs of the sign-off's own deck, outside CI on the tree of this change
with nothing else running, timed analysis by analysis from ngspice's own statistics:

| Kit | Point | Operating point (s) | Each AC with its operating point (s) | Records (s) | Whole analysis (s) |
|---|---|---|---|---|---|
| SKY130 | tt, 10 mA, 100 pF | 0.81 | 0.76 to 0.87 | 4.94, 3.96 | 14.9 |
| SKY130 | ff_cold, 0.5 mA, 100 pF | 1.55 | 1.24 to 1.68 | 5.58, 5.05, 1.63 | 22.3 |
| SG13G2 | ff_cold, 0.5 mA, 100 pF | 1.25 | 0.80 to 1.21 | 6.33, 6.21, 2.00 | 21.7 |
| SG13G2 | tt, 10 mA, 100 pF | | | 9.90, 6.50 | 21.8 |

The transient records take about half of each run, the AC analyses, nearly all of it
their operating points, about a third. The SKY130 model section is now cut to the
devices the project draws (sizer::kit::section_file), which brought the parse of each
SKY130 deck from 4.2 s to 1.6 s with the same loop-gain figures. The search's AC run
of SG13G2 takes 3.6 s, of which the parse is 0.37 s and each operating point about
0.65 s.

## What was cut, and what it changed

- The SKY130 offset, dropout and loadreg benches reached their point by a load sweep
  of 101 steps, and in ngspice's hsa mode, which the SKY130 models need, every step
  starts from a cold operating point by gmin stepping. In hsa mode the sweep now
  takes its two points only (half and full load, or the two row loads); SG13G2 keeps
  the sweep from zero load that review row B2 asked for (since dropped on both kits,
  row B11). The last point of the sweep
  equals a direct operating point to 10 digits, and at ss_cold the old and new
  benches gave the same offset (0.0038313 mV), dropout error (0.00011436 %) and load
  regulation (0.00063158 mV/mA). No row of results.md moved.
- The SKY130 sign-off simulates the coarse network of the pass cell's layout, 21
  groups of MP's fingers with the wiring reduced exactly onto their terminals,
  instead of Magic's whole network (443 devices, about 19,000 resistors). One
  loop-gain point took about 5 s on it against 138 s to 207 s on the whole network.
  tests/pex.test holds it to the whole network in CI (review row W3). In the run above,
  at tt, 10 mA and 10 pF, the whole network gave 94.66 degrees and 953.4 MHz for the loop around MP and
  the coarse one 94.50 degrees and 961.2 MHz; the spine drops at 10 mA were 3.765 mV
  and 3.759 mV (vin to the MP source net) and 3.809 mV and 3.796 mV (MP drain net to
  vout). Against the last sign-off on the whole network, the margins and clearances
  of results.md moved by at most 0.05 degrees, and the ringing ratio with 10 pF at
  10 mA moved from 0.0176 to 0.0196 at tt, 0.0132 to 0.0130 at ss_hot, 0.0104 to
  0.0103 at ff_hot and 0.0081 to 0.0091 at ff_cold; every ringing figure stays under
  the row's 0.055. signoff/pending gives the new greatest.
- The compensation searches skip the vfb break, whose figure they do not read (the
  loop-gain bench's `vfb` parameter, 1 in every sign-off run), run both kits at once,
  and print a line as each candidate finishes. They pick the same points: the params
  test reproduces both committed parameter files.
- Nothing of the sign-off was dropped or read more coarsely: every row, corner, load
  point, output capacitance and the 40 offset samples run as before.
