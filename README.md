# gazelle-rail

A sizing tool in Tcl for analog blocks, proven on a capacitor-less LDO with a voltage
subtractor stage (NMOS input pair, unity feedback). The regulator is the NMOS-input
design of Design and Comparison of Two High Power-Supply Rejection Capacitor-less
Low-Dropout Regulators Using a Voltage Subtractor Stage (Section IV), drawn on two kits:

| Kit | Input | Output | Load | Output capacitance |
|---|---|---|---|---|
| SKY130 | 1.7 V to 1.98 V | 1.5 V | 0.5 mA to 10 mA | up to 100 pF |
| SG13G2 | 1.2 V to 1.32 V | 1.0 V | 0.5 mA to 10 mA | up to 100 pF |

The arrangement is the same on both kits but for one device: on SG13G2 a PMOS cascode
(M15) sits between the drain of the stage-2 input M11 and the M12 diode, so that M11
stays in saturation when the diode's voltage falls to 0.1 V at 125 C. SKY130 does not
need it and does not draw it (doc/t11_headroom.md).

Both kits draw a helper diode beside M14 in the pass cell: M14A, copies of the M14
stack with gate and drain on the MP gate, fed from vin through M14C, stacks of pbias-gated
units, so the pass cell has a pbias port. At light load M14C is in triode and the helper
adds its conductance to M14's, which is only the load over K there; at full load M14C
caps it near a few uA, which M13 sinks too. The sizer takes M14C's units from the
quiescent budget and the copies from a short screen at the worst light-load points
(doc/stability_study.md, review rows W0 and W1).

## Commands

    make          # tables, sizes, netlists, layouts and operating points of both kits, into build/
    make test     # tcltest suite, then the sign-off runs of both kits, then the open items

`bash .ci/run` installs the Debian packages the project uses and calls both with an
empty HOME. Other targets:

| Target | Does |
|---|---|
| `make tables` | gm/ID, intrinsic-gain and current-density tables of both kits and every corner, and tables swept in VDS (the pfet at the least length on every corner, both kinds at every length at tt), into build/tables/ |
| `make sizes` | `bin/size_ldo` for both kits at once into build/KIT/params.tcl, each report in build/KIT/size_ldo.log; budgets listed in design/KIT.unmet print as known misses |
| `tclsh bin/size_ldo --kit KIT --jobs 8` | sizes one kit and writes its parameter file design/KIT.params.tcl, to be committed |
| `make layouts` | the SKY130 cells into build/gds/, and the pass cell's coarse network (build/pex/ldo_pass_sky130.spice) with Magic's whole network beside it |
| `tclsh bin/flow_time FILE` | the wall time of each stage and the ngspice seconds per phase, kit and bench of the last runs in build/, with the projection to 2 cores (doc/flow_time.md) |
| `make schematics` | types out the schematics and symbols in xschem/ from the parameter files (`xschem/draw.tcl`), to be committed |
| `make op` | closed-loop operating point of both regulators on every corner and the small-signal benches at tt, written to doc/operating_point.md |
| `make halved-mp` | the SKY130 regulator with MP halved, on every corner (review case R3), into build/study/halved_mp/ |
| `tclsh bin/size_ldo --kit KIT --set ib2=2.5e-6 --report FILE --work DIR` | a sizing study with choices changed, as recorded in doc/sizing.md; its parameter file goes to build/KIT/study.params.tcl |
| `make mirror` | the mirror study of the drawn pass device, rewriting doc/pass_device.md |
| `make mismatch` | the mismatch tables in tables/KIT/mismatch.txt (committed, not run by CI) |
| `make stability` | the compensation searches of the last sizing runs (build/KIT/stability.txt), written to doc/stability_psr.md |
| `tclsh bin/compensation_table KIT` | the per-corner figures of the compensation from the last sign-off run of one kit (both margins with their crossovers, clearance, ringing, PSR, Iq), as quoted in doc/stability_study.md |
| `signoff sim signoff/ldo_KIT.toml BENCH --corner tt --schematic` | one testbench at one corner, while designing |

`make test` ends by writing doc/results.md from the two sign-off runs (`bin/results_doc`) and build/flow/flow_time.md (`bin/flow_time`); every stage prints its wall time as it ends.

## Tools

The project needs, on PATH: tclsh 8.6, make, ngspice, xschem, Magic, netgen, KLayout
and `signoff`, with the kits under $PDK_ROOT (sky130A and ihp-sg13g2).

`signoff` is the project's sign-off. `signoff run signoff/ldo_sky130.toml` and
`signoff run signoff/ldo_ihp.toml` judge the layouts, netlists and specification rows,
and the last line of each is its verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, the open items, which CI prints on every run.

## Testbenches

The testbenches are xschem schematics in xschem/bench/, written once for both kits around
generic symbols whose cell names come from the netlister. `make netlists` types each out
as a plain ngspice deck per kit into build/bench/KIT/, and signoff/benches.toml names them
for both configurations. The sizer runs the same decks for its compensation search, the
loop-gain deck with `record=0`, which leaves out the load-step records. Every bench but
one holds the regulator whole (ldo_dut.sym) with vfb tied to vout. The load is the row's
current, scaled down to zero as vout falls from 0.2 V (as 3u^2 - 2u^3 of u = vout / 0.2 V,
without a kink), so that no operating-point search can pull vout below ground. The benches
that read an operating point at a load (dropout, offset, loadreg) take the loads of their
figures alone, each a direct operating point, on both kits. They once raised the load from
zero in a hundred steps, because on SG13G2 at ss_cold and 0.5 mA no direct point was found
(review row B2); with the helper diode that sweep lost its point on the way and the direct
points are found (row B11). In the HSPICE compatibility mode that the SKY130 kit sets,
ngspice starts every point of a dc sweep from a cold operating point anyway, so the sweep
had cost about 100 s a run there against about 3 s (row B10). The iq bench takes the
operating point directly on both kits.

Two simulator settings hold for every deck, in signoff/benches.toml for sign-off and in
sizer/kit.tcl for the sizer. No operating point is taken from a transient
(`optran 1 1 1 0 0 0`): when gmin and source stepping fail, ngspice would run a transient
and keep its last state as the operating point, which in an oscillating loop is a snapshot
and not a DC solution. Each kit runs in the compatibility mode of its own start-up file, as
sign-off runs it: hsa on SKY130, none on SG13G2.

Sign-off simulates a coarse network of the pass cell's layout (`extracted` in
signoff/ldo_sky130.toml). Magic's whole network holds 443 devices and about 19,000 to
25,000 resistors, and one loop-gain point on it took about 340 s. The layout target
extracts the GDS with Magic twice (layout/sky130/extract.tcl): once plainly, for the
capacitances, and once with its resistance network. Magic's resistance extraction adds a
capacitance to the substrate at each node of its network, about nine times the plain
extraction's on this cell, so the network takes the plain capacitances on the ports.
layout/coarse.tcl then joins the MP fingers in 21 groups of fingers that the wiring treats
alike (k-means on the voltage of each finger's source, drain and gate with every finger
drawing the same current) and reduces the wiring exactly onto the joined terminals, the
ports and the nodes of M14 and the helper, using ngspice for the linear solves. tests/pex.test holds the
coarse network to the whole one where the wiring acts: the spine drops at 10 mA within
10 % and the margin and crossover of the loop around MP at tt, 10 mA, 10 pF within 1
degree and 5 %; a copy with its resistances halved must fail. With the start-up leg of the bias
core as a stack (MS1, eight devices in series, off in the running state), seven inner
nodes are held by leakage alone, gmin stepping fails, and the point hangs on source
stepping; once Cm was drawn, some SG13G2 decks found no point with either solver. MS1 of
SG13G2 is therefore one unit, and gmin stepping converges (review rows B6 and B8); SKY130
keeps its stack, where source stepping finds the point.

The loop-gain bench joins the regulator's cells itself (bias, amplifier, stage-3 sink,
pass cell and Cc, as the top cell does) with a two-injection probe at each of three breaks,
and bin/loopgain reads what it writes. With the nested loops of the regulator no single
branch carries every loop, so the margin is read by successive loop closure: first the
loop around MP alone, broken in series with the MP drain with out2 held at AC ground, then
the rest with that loop closed, broken in series with the M13 drain. The phase-margin rows
judge the lesser margin; the break at vfb is printed beside it. The same run steps the
load by a tenth with the loop closed, with an edge of a quarter period and a time step of
a hundredth of a period at the fastest crossover (a twentieth read the ringing of a
second-order loop a third too high), and adds a record for a slower crossover and a longer
one where the phase comes within 45 degrees of -180 degrees below the crossover. The
records run with Gear integration, a charge tolerance of 1e-16 C and a truncation-error
factor (trtol) of 1: with the default tolerances the long SG13G2 records stopped on a time
step too small in the bias core.

| Bench | Analysis | Figures |
|---|---|---|
| iq | operating point at the row's current | iq_ua, the input current less the load, at the row's current |
| loopgain | six ac runs (three breaks, voltage and current injection; four with vfb=0, as the sizer runs it), then one or two load-step records | pm_deg (the lesser of the two breaks), phase_clearance_deg, ring_ratio and ring_hz (or ring_unsettled_mv), crossover_hz, gain_margin_db, dc_gain_db; pm_, crossover_, clearance_ and dc_gain_ of each break (mp, m13, vfb) |
| psr | ac on vin | psr_10_db, psr_10k_db, psr_100k_db |
| loadreg | direct operating points at 0.5 mA and 10 mA | load_reg_mv_per_ma, between 0.5 mA and 10 mA |
| dropout | direct operating points at half and full load, at the row's input | vout_error_pct |
| offset | direct operating points at half and full load, one mismatch sample a run | offset_mv, signed |
| startup | tran from the operating point at vin = 0 V, so every node starts discharged, and vin ramps to its value in 10 us | settle_error_pct at 100 us, vout_min_v, and vout_low_v and vout_high_v after the ramp |
| noise | noise at vout from 100 Hz to 100 kHz, each device's share integrated too | noise_uvrms; bin/noise adds noise_pair_uvrms, the input pair's share, and noise_devices_uvrms, the root-sum-square of every device |
| linereg | direct operating points at the kit's lowest and highest input (the limits file's corners, put in by bin/netlist) | line_reg_mv_per_v |
| loadstep | tran, the load from 0.5 mA to 10 mA in 1 us at 20 us and back at 100 us, 180 us in all | bin/loadstep: undershoot_mv, overshoot_mv, settle_up_us and settle_down_us (to within 1 %) |

The start_up row holds from that discharged start. After a brief interruption of the
input at the ss process, 1.7 V and -40 C, the SKY130 output is not within 1 % 100 us
after the input returns, because the bias core waits on leakage to start. This case
fails, and no bench runs it.

The phase clearance is the least distance of the loop phase from -180 degrees wherever the
gain is above 0 dB below the crossover. A loop that comes close there is conditionally
stable, and oscillates once its gain falls in an input ramp, a sag below the dropout input
or a sink at its limit. The ringing ratio is the greatest ratio of successive same-sign
peaks of the load step (0.055 for a second-order loop with 45 degrees). The ringing and
phase-clearance rows are binding rows of our own, in signoff/benches.toml.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | choices per kit (design/KIT.tcl) and the parameter files that the sizer writes from them (design/KIT.params.tcl), which the schematics and the layout scripts read |
| xschem/ | schematics and symbols typed out by draw.tcl, netlisted in the build through `tcleval()` attributes |
| layout/sky130/ | Magic Tcl scripts that draw the SKY130 cells into GDS |
| sizer/ | the Tcl package `sizer` |
| bin/ | command-line entries |
| signoff/ | sign-off configuration, the locked limits, the open items |
| tests/ | tcltest files, own inputs in tests/cases, known misses in tests/misses |
| doc/ | design notes and reports |
