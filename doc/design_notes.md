# Design notes

These notes keep each design failure met while the blocks were built and the loop was first closed, with its cause and its fix. Figures name the run that made them. Unless a note says otherwise, they come from the schematic (transistors of the kit with junction areas and estimated wire loads) at tt.

## Closing the loop

The loop was closed in three steps, each at tt.

1. Logic alone in ngspice. The logic ran through `d_cosim` with an `adc_bridge` on its inputs, a `dac_bridge` on its outputs and kit buffers on a few lines, against a pulse pattern on `early`. The codes moved at the second rising edge after a decision was registered, as D = 2 requires.
2. Behavioural ring and divider, transistor detector. The ring follows the period law fitted from open-loop runs of the transistor ring at that corner, its phase is integrated as a deviation from the nominal frequency, and the divider is shaped from the same phase. The detector (`vmc_bbpd`) and the logic are real. This is the settling run of the `loop` bench.
3. Every analog block as transistors. The whole core (`vmc_pll`) with every control line behind a kit buffer and the logic in closed loop, started in lock for ten reference cycles. This is the transistor run of the `loop` bench.

The full transistor loop was not run for 70 reference cycles, because of its CPU time (below), so the swap of one block at a time past step 2 was not made as separate runs.

## CPU time of the transistor loop

The open-loop core at one code (about 750 transistors, no control buffers) took about 21 ms of CPU a time point at tt with a 10 ps step, with about 3.2 Newton iterations a point, and 40 s of set-up for the kit's models. The whole transistor loop (about 1,150 transistors with the 95 kit buffers on the control lines, and the logic through `d_cosim`) took 30 CPU minutes for its first 260 ns at tt, before anything else was added to it. That is about 2.7 CPU hours for the 70 reference cycles of a full run, so the `loop` bench takes the specification's two-run route: the settling run with a behavioural ring and divider fitted at that corner, and ten reference cycles on transistors alone. The bench prints its own estimate (`transistor_loop_cpu_min`) from the analysis time of its ten-cycle run. Each figure the bench prints says which run made it.

With the ring started with one edge in flight and the divider's flops set (see the failures below), the operating points need no gmin stepping at tt and ss_hot, and at ff_cold they converge by gmin stepping (once by source stepping), and a whole `loop` run at tt (`signoff sim signoff/pll.toml loop --corner tt` on this version, on the 8-core development machine while two other `loop` runs shared it) took 29.6 minutes of wall time and 47.6 CPU minutes: four calibration runs of the ring with the codes held on the buffers (22 ns each, 1.5 to 1.7 minutes), two preset runs with the logic holding the code (36 ns, about 3 minutes each), then the settling run (260 reference cycles, 16.6 minutes) beside the ten-cycle transistor run (20.1 minutes). The bench now runs at every corner.

## CI time

CI may run on a machine with only two cores, where a run over 120 minutes does not land, so the whole `.ci/run` is held to 1.3 times the run of the main before each change on two cores. Both were run side by side from clean clones with an empty HOME on the 8-core development machine, each under `time taskset -c` on two cores of its own (0 and 1 for this version, 2 and 3 for the one before), with the older version started 90 s later so that the two package installs did not meet.

| Version | Commit | Wall time | CPU time (user and sys) | Verdict |
|---|---|---|---|---|
| main before the drawn stage | 526806d | 76.8 min | 140.3 min | SIGNOFF OPEN for `pll` and `stage`, exit 0 |
| this version | 956e346 | 87.4 min | 164.0 min | SIGNOFF OPEN for `pll` (faults 3 of 3), SIGNOFF PASS for `stage`, exit 0 |

The ratio is 1.14 in wall time and 1.17 in CPU time. The machine ran slower during this pair than during a first one, made about 90 minutes earlier with this version at commit a2f8cea, which took 72.3 minutes and 135.6 CPU minutes against 66.5 and 122.2 and ended SIGNOFF FAIL for `pll` on the group-width fault alone (see the failures below). The drawn stage makes every bench that holds the ring slower, and the KLU solver in the ring decks wins back part of it (see Drawn stage). In the previous change the pair fbb697d and 3703320 took 64.1 and 62.6 minutes.

For the crossing runs, the datasheet and the flow script (commit 63e2482) the timed pair was not run, because the session ran out of time for two runs of about 90 minutes each. What was run instead is one whole `.ci/run` of 63e2482 on a clean clone with an empty HOME, not pinned, on the 8-core development machine while another job used up to four of its cores: 23.2 minutes of wall time and 112 CPU minutes, exit 0, SIGNOFF OPEN for `pll` (spec 25 of 30, every failure on `signoff/pending`, faults 3 of 3) and SIGNOFF PASS for `stage`, with the same figures as the timed run of 956e346. That change leaves `.ci/run`, `signoff/pll.toml`, `signoff/stage.toml`, every bench and every circuit as they were at bd4245f, and adds only tests (575 against 537 in `make test`, 70.5 seconds for all 575 in that run). The flow is kept out of CI for now (see Logic flow in the README), because it alone takes 21 to 24 minutes on two cores while its setup fails.

For the line drivers, D = 3 and the 2-unit kick the pair was run side by side from clean clones with an empty HOME on the 8-core development machine, this version (commit bd2ed19) under `time taskset -c 0,1` and the main before it (commit 69d01fb) under `time taskset -c 2,3`, started 90 s later. The machine was shared: during the first 30 minutes one more process ran now and then on the other cores, and the rest of the time they were idle but for document edits and a 5-second model run.

| Version | Commit | Wall time | CPU time (user and sys) | Verdict |
|---|---|---|---|---|
| main before the line drivers | 69d01fb | 81.0 min | 152.0 min | SIGNOFF OPEN for `pll`, SIGNOFF PASS for `stage`, exit 0 |
| this version | bd2ed19 | 101.0 min | 187.1 min | SIGNOFF OPEN for `pll` (spec 28 of 32, every failure on `signoff/pending`, faults 3 of 3), SIGNOFF PASS for `stage` (with its layout fault caught), exit 0 |

The spec group alone took 79.5 minutes against 66.0, because the `carry` bench is new (about 6 CPU minutes) and the `loop` bench at ff_cold takes longer with the drivers in its decks. The ratio is 1.25 in wall time and 1.23 in CPU time, within the 1.3 that each change may take. The wall time of this version is 1.0 minute over the 100 minutes that leave a margin under CI's 120, so the next change must win time back before it adds any.

The group-width fault (`tests/faults/stage_group_width.patch`) is judged on the `kick` bench's `carry_step_units_corners` instead of the `model` bench's `drift_headroom`, which made it rerun the `model` bench at three corners. With the patch planted in a copy of commit 0436909 and `make gds` run there, the `kick` bench (`signoff sim` at each corner, extracted stage) read a carry step of -124.03, -122.09 and -125.69 units at tt, ss_hot and ff_cold against -3 to 1.5, in 30 to 38 s a corner on one core. In `signoff run signoff/pll.toml --only faults` of commit c07f5c4 the fault's copy, build and three `kick` runs took 115 s on one core and failed the row at every corner. That run was stopped before its clean `spec` group ended, because without the `spec` results of a whole run `--only faults` first runs the whole `spec` group on a clean copy.

For the registered datapaths, the flow bench, the logic's own power, the div pin's load and the counter's first count, the pair was run side by side from clean clones with an empty HOME on the 8-core development machine, this version (commit d85c20c) under `time taskset -c 0,1` and the main before it (commit b1d0622) under `time taskset -c 2,3`, started 90 s later. The other four cores were idle but for document edits and a short check of the fault patches.

| Version | Commit | Wall time | CPU time (user and sys) | Verdict |
|---|---|---|---|---|
| main before the flow bench | b1d0622 | 106.8 min | 198.3 min | SIGNOFF OPEN for `pll` (spec 28 of 32, every failure on `signoff/pending`, faults 3 of 3 in 1066 s), SIGNOFF PASS for `stage`, exit 0 |
| this version | d85c20c | 118.7 min | 233.1 min | SIGNOFF OPEN for `pll` (spec 32 of 33, the one failure `carry_loss` on `signoff/pending`, goals 1 of 1, faults 3 of 3), SIGNOFF PASS for `stage`, exit 0 |

The ratio is 1.11 in wall time and 1.18 in CPU time, within 1.3. The faults group fell from about 18 minutes to 100 s with the group-width fault on the `kick` bench, and the `flow` bench added 57.1 CPU minutes. It started 70 minutes into the spec group, after the rows of the locked limits that come before it, and took 46.2 minutes there, sharing its two cores with the `kick` and `carry` benches. The wall time of this version is 18.7 minutes over the 100 minutes that leave a margin under CI's 120, so the next change must win time back, first in the flow's detailed routing (16 minutes alone on two cores). The main before ran 5.8 minutes longer here than in its own timed pair, because both clones ran together on a machine with more load.

For the search's rule in band 0 and the logic bench's top cases, the pair was run side by side from clean clones with an empty HOME on the 8-core development machine, this version (commit 004e161) under `time taskset -c 0,1` and the main before it (commit 2c046af) under `time taskset -c 2,3`, started 90 s later. For their first 34 minutes a `make loop` of this version ran on cores 6 and 7 (exit 0, every row it prints met). The other cores were idle but for document edits.

| Version | Commit | Wall time | CPU time (user and sys) | Verdict |
|---|---|---|---|---|
| main before the band-0 rule | 2c046af | 240.7 min | 349.1 min | SIGNOFF FAIL for `pll` (spec 27 of 33: the `flow` bench had not finished within its 90 minutes, which left its four rows and the goal without a figure, and the `carry` bench at tt had not finished within its 10 minutes; faults 3 of 3 in 252 s), SIGNOFF PASS for `stage`, exit 1 |
| this version | 004e161 | 232.1 min | 449.9 min | SIGNOFF OPEN for `pll` (spec 32 of 33, the one failure `carry_loss` on `signoff/pending`, goals 1 of 1, faults 3 of 3 in 216 s), SIGNOFF PASS for `stage`, exit 0 |

Both runs took about twice the wall time of the pair of commit d85c20c, and this version repeated every figure of that run but those of the logic's flow and, at ff_cold, the `model` bench's bandwidth (4.37 against 4.34 MHz) and random jitter (1.689 against 1.68 ps), so the machine ran about twice as slowly as then. The change at ff_cold was not traced: the search's new rule acts only in band 0, and the N = 10 start there locks in band 6, but the folder of the main's run was removed before its model figures were read. The ratio is 0.96 in wall time. In CPU time it is 1.29, but that compares a whole run with one whose `flow` and `carry` benches were stopped at their limits, so it does not measure this change. The top cases add 30 cold starts, about 1.5 CPU minutes, to the `logic` bench and to its fault. In this version the `flow` bench took 76.4 of its 90 minutes, and its detailed routing cleared its violations in four passes, where the main before needed six. On a machine this slow two cores are far from enough: the whole run takes about four hours against CI's 120 minutes.

For the documents' drive of `ref`, the deterministic jitter and spur rows at a carry of fine_i and the dropped logic budget, a change to the README and the datasheet alone, the pair was run side by side from clean clones with an empty HOME on the 8-core development machine, this version (commit fcb75f5) under `time taskset -c 0,1` and the main before it (commit c14dff4) under `time taskset -c 2,3`, started 90 s later. The other cores were idle but for document edits.

| Version | Commit | Wall time | CPU time (user and sys) | Verdict |
|---|---|---|---|---|
| main before the documents' change | c14dff4 | 205.6 min | 401.9 min | SIGNOFF OPEN for `pll` (spec 32 of 33, the one failure `carry_loss` on `signoff/pending`, goals 1 of 1, faults 3 of 3 in 186 s), SIGNOFF PASS for `stage`, exit 0 |
| this version | fcb75f5 | 203.5 min | 397.5 min | SIGNOFF OPEN for `pll` (spec 32 of 33, the one failure `carry_loss` on `signoff/pending`, goals 1 of 1, faults 3 of 3 in 178 s), SIGNOFF PASS for `stage`, exit 0 |

The ratio is 0.99 in wall time and in CPU time, as a change to the documents alone should give, and in both reports the worst figure of every row, and the goal `power_with_logic_mw` of 15.402 mW, match the figures that the datasheet gives from the timed run of commit 004e161 (the per-corner figures were not compared). On this machine two cores still take about three and a half hours against CI's 120 minutes.

## Failures and fixes

| Block | What failed | Cause | Fix |
|---|---|---|---|
| `vmc_stage` | Band 0 reached only 589 MHz at tt with the fine bank off, against about 850 MHz needed for 648 MHz at ss_hot. | The main inverter (12/24 um) was too weak for the fixed load of the fine bank and the band switches, about 0.3 pF a node. | Main inverter and tri-state column doubled (24/48 um). Band 0 then ran at 934 MHz with an ideal 1.65 V supply. |
| `vmc_header` | The ring lost about 30 % of its speed once the header was in place. | The 160 um header had 0.29 V across it at the ring's current with vbp near 0.6 V. | Header widened to 320 um. |
| `vmc_header` | ngspice stopped with "could not find a valid modelname". | A 100 um by 50 um MOS capacitor has no bin in the kit, whose nfet_01v8 bins end at L = 20 um. | Two 100 um by 20 um devices, about 34 pF. |
| `vmc_bias` | The start-up held a 1.3 uA state at ss, 1.71 V, -40 C. | The injector ran from vbp into vbn, which stacks both diodes across vdd. | The injector now pulls vbp to vss. |
| `vmc_bias` | The start-up stayed on at ff_cold. | The sense device could not overcome the pull-up. | Sense device 2/0.15 and pull-up length 16 um. |
| logic wrapper | ngspice hung on a 102-bit `d_cosim` output. | The Icarus shim passes at most 32 bits a port. | The wrapper splits the outputs into four ports, declared from the top bit down, so the instance still lists them as one vector. |
| `loop` bench | The first preset code ran 23 units fast (500.44 MHz). | The fine slope was taken from codes 2048 and 3072 and extrapolated to 4523, and the ring's period is not linear in fine_i over that span. | The slope now spans 2048 to 6144, and the preset is refined by the secant until it is within two units. |
| `vmc_tspc_dff` | The flip-flop stuck at q = 0 at ss_hot. | An nfet keeper on y, gated by qb, fought the precharged y at each rising edge. | Keeper removed. A low y rises less than 0.1 V in 10 ns at ff and 125 C without it. |
| `vmc_div` | The divider failed above 1.8 GHz at tt. | The flop's 0.84 um output pfet drove about 20 fF, and the decoded terminal count sat in the load path. | Stronger flop output and a registered terminal count. The divider then worked to 2.1 GHz at tt and 2.8 GHz at ff_cold. |
| `vmc_bbpd` | An 87 ps static phase error at tt (26 to 89 ps over the corners). | With the comparator threshold at mid-rail the comparator commits late, and a late full-swing input overturns it. | Threshold at 0.7 vdd, and the data driver sized like the clock driver. The offset is now -3.3 to +1.3 ps at the three corners. |
| `vmc_bbpd` | Comparing div against its complement gave 83 ps. | The complement led by 60 ps, and with both inputs low the latch stayed unresolved near 0.8 V. | Compared against a fixed threshold instead. |
| `vmc_sa` | 4.7 ps of hysteresis between decisions. | The pair drains were not precharged, and the SR latch loaded the latch nodes directly. | Full precharge and an inverter-buffered NOR latch. The hysteresis is under 0.2 ps. |
| `osc` bench | The fastest code ran slower than the slowest. | The generated deck listed the control nets in the code table's order, not in the order of the `vmc_dco` ports, so band bits drove the matrix. | The generator reads the port order from `spice/vmc_dco.spice`. |
| `loop` bench | The settling run started 46 ps early instead of 20 ps late, and settled 28 ps off zero. | The behavioural ring integrated its deviation while the logic's outputs were still in their power-up state, and its divider edge (about 130 ps) was much slower than a TSPC edge, which the detector's 0.7 vdd threshold sees late. | The integrator is held until the reset is released, the divider edge is about 30 ps, and the limit cycle is judged about its mean since the static offset is a row of its own. |
| `vmc_stage` fine bank | The ring ran at 551 MHz in the transistor run at a code that gave 500 MHz in the open-loop run, where each control line came from an ideal rail through 100 ohm. | A fine unit's channel terminal is its control line, and a kit buffer's output impedance of a few kilohms lets the line follow the ring node through the varactor, so the bank's capacitance depends on what drives it. With buf_1 on every line the ring at band 4 ran at 550 MHz against 502 MHz with 100 ohm lines. | The loop measures its preset code in its own transistor deck, with the same kit buffers on the lines. In the stage, every fine line of 16 units or more now carries a MIM capacitor of about eight times its varactors (0.52 pF on each 128-unit group), drawn over them. In a ring deck made for this check (bias, header, ring and clock buffer at tt, band 5, x = 5, y = 6, lines through buf_1, 60 ns), fine_i 2048 to 6144 moved the ring from 537.1 to 496.6 MHz without the capacitors and from 518.2 to 454.2 MHz with them, 92 % of the 515.0 to 446.8 MHz that 100 ohm lines give; capacitors twice as large gave 96 %. |
| `loop` bench, `div` bench | Each calibration run of the loop's transistor deck took 4 to 8 minutes, about half of it in the operating point, and the `div` bench at ff_cold fell through gmin and source stepping into a pseudo-transient operating point that had not ended after 100 minutes (the first whole CI run stopped there). | Each TSPC flop holds y and q with keepers, so with its clock still the divider has two DC solutions a flop; without the divider the same deck converged at once. | The benches start the ring with one edge in flight (every ring node set) and the divider's flops in one consistent state with their clock high. The loop's calibration runs at tt then need no gmin stepping and take about 1.5 minutes, and the `div` deck at ff_cold converges after a short dynamic gmin step. |
| `loop` bench | The ring's period drifted by 60 ps over the first 100 ns of the transistor run. | The enables came from the logic, so the operating point had the bias off, and the 10 uA reference then slewed the header's 2 pF gate for about 200 ns. | The loop decks start from an operating point with the preset code on every control line and both enables high. |
| `vmc_header`, `vmc_bias` | With the enables high from the start, vring still rose by 60 mV and the ring's period fell by 10 % over the first 30 ns at band 0. | The header gate hung on the core's 10 uA diode, about 10 kohm, and the header's gate-drain capacitance coupled the ring's start onto it. | A 3.4 pF capacitor holds the header gate to vdd, and the bias drives vbp from a copy of its diode at six times the current (60 uA). vring then settles within a few nanoseconds. The bias draws about 81 uA at tt. |
| `loop` bench | In CI the calibration put 500 MHz at fine_i 7624 in band 4, and the preset there ran 469 units fast. | With kit buffers on the lines the fine bank's range is about half of what stiff drivers give (see the fine bank row), the band was chosen by truncation, and the code was extrapolated past the two measured codes. | The band is now rounded from codes at fine_i 4096, and it moves by one until the target lies between fine_i 1024 and 7168, inside the two measured codes. |
| `loop` bench | The preset code measured 500 MHz over one window and 505 MHz over a longer one, 490 units apart. | The ring at a fixed code still settles for tens of nanoseconds after the start, so the frequency depends on the window it is averaged over. The transistor run then starts off frequency, its decisions all take one sign, the kick cell never toggles, and a check of the ring's period with the kick on and off is undecided. | Every preset run now uses the same window and the closest code is kept. The transistor run checks the correction link by link (detector sign against the measured time error, code step against the decision, and the ring gain from the calibration runs), which holds whether or not the run starts exactly on frequency. The slow settling came with the start from one set ring node (see the row on the operating point). Started with one edge in flight, the ring deck of the fine bank row settled within 10 ns to 0.02 % of its final frequency, and the loop's preset runs now start on frequency. |
| `loop` bench | The settling run slipped a cycle after 52 reference cycles. | It started from the measured preset code, which ran 1 % fast, and the final gear follows at most about one unit of frequency error, so the integral path could not catch up. | The fitted law is anchored at the measured code, and the settling run starts at the code where that law gives 500 MHz. The transistor run keeps the measured code and reports its time error. |
| `loop` bench | The transistor run could not be aligned. | A 36 ns preset run holds only one rising divider edge, and the edge finder asked for two. | The edge finder takes a minimum count, and the alignment asks for one edge after 12 ns. |
| `osc`, `div` benches | In the first whole CI run the `osc` bench at every corner and the `div` bench at ff_cold stopped at signoff's 30-minute limit. | With kit buffers on its 95 control lines the `osc` deck took over 30 minutes, and the `div` deck at ff_cold never left its operating point (see the row on the operating point). | The `osc` deck drives its lines through 100 ohm each and runs in about 10 minutes a corner, the `div` deck at ff_cold in 18 minutes once its operating point converges, and the benches have 60 (`osc`), 100 (`div`) and 150 (`loop`, whose two runs share a CI machine with the other benches) minutes. |
| `loop` bench | With the fine lines decoupled, the settling run at tt reached its limit cycle by cycle 72 but set the lock flag only at cycle 128, so with 100 cycles to settle the flag was not held over the 60 measured cycles. | The 20 ps step is about 30 kicks of 0.66 ps at tt, and the slew with its overshoot takes about 70 cycles. The lock indicator judges fixed windows of 32 decisions, and the window ending at cycle 96 still held the overshoot's last run of 13 equal decisions. | The settling run has 200 cycles to settle and 60 to measure, so the run goes on until the step has settled and the indicator has seen it. With 160 cycles the flag came at cycle 160 at ff_cold, where the 20 ps step is 41 kicks of 0.49 ps, which left no margin. |
| `loop` bench | The transistor run started 461 ps off and drifted to 799 ps in ten cycles; its ring ran 2.3 % slow for the first 40 ns and then 0.04 % fast. | d_cosim's outputs are unknown for their first few hundred picoseconds, so the enables sat at half supply, the bias parked for a moment and then slewed for about 40 ns. Apart from that, the calibration runs used a 20 ps step and the transistor run 10 ps, which moved the ring by 0.04 % (about 12 units). | The enables' buffers take vdd directly, since the logic holds both enables at 1 until the sequencer is built, and the calibration runs use the transistor run's 10 ps step. |
| `div` bench | The first run with the divider's flops set gave no figures at ff_cold: ngspice reported an initial condition on a non-existent node for each flop's q, and signoff voids a run with such a line. | The initial conditions named the flops' port q, which ngspice knows only by the net it connects to (c0, c1, c2, r, tc, f). | The initial conditions name those nets, in the `div` deck and in the loop decks. |
| `div` bench | The first attempt at the ff_cold operating point started the enable low and raised it at 0.5 ns. In the ring deck of the fine bank row started the same way, vring stayed near 0.42 V for about 40 ns and the ring settled only after 50 ns, too late for the `div` deck's first ratio window; the `div` run itself was stopped before it ended. | Released from an all-equal state, the ring's five nodes move together and leave that state only slowly, and the bias's start-up takes tens of nanoseconds. | Dropped: the benches keep both enables high and set every ring node (the row on the operating point). |
| `vmc_stage`, logic | With the one-unit final-gear kick the loop model narrowed to under 1 MHz once the ring's random jitter reached a few ps. | One unit moves the time error by only 0.49 to 0.85 ps a cycle, so the bang-bang gain falls with the detector's sigma. | The `fine_k` cell holds six units and toggles either side of its mean, so the final gear kicks three units, with an integral step of 3/8 unit and a back-off after 32 equal decisions. |
| `kick` bench | Over 30 mismatch samples at tt the carry step of fine_i read 0.35 to 2.50 units (mean and 3 sigma), over the 1.5-unit bound. | The bound had been derived for the one-unit kick. | The bounds are derived again with gear 3 of the twin for the three-unit kick (-5.5 to 2.75 units), and the 30 samples of this version read 0.37 to 2.49 units. |
| `kick` bench | One of 30 mismatch samples at tt was refused because its nodes disagreed on the kick by 0.035 units, over the 0.03-unit check. | The time grids of the runs with the cell off and on part further the more their periods differ, and the cell's step is now three times larger. | Each step may spread by 3 % of itself, and by at least 0.03 units. |
| `kick` bench | At ff_cold the run with fine_i 128 and `fine_k` on put two of its ten edge lanes 0.4 to 0.9 units away from the others, so the node check refused the run and the corner rows had no value there. After the header gained its filter the ff_cold run was still refused, with the nodes 0.061 units apart on the carry where 0.059 was allowed, and so were 11 of 30 mismatch samples at ff_cold. | The truncation limit (trtol=50) still bound on the fast edges of ff_cold and cut a 20 ps step to about 17.4 ps a few times a run, at a different instant in each run, so the runs no longer shared one grid. The crossings were also placed on a straight line between two 20 ps points, which misplaces a fast edge by a share of a picosecond that changes as the edges of two runs slide against each other along the grid. | The deck sets trtol=1e4, so every step of every run is 20 ps, and each crossing is placed on a cubic through the four nearest points. The node check is unchanged. At ff_cold (`kick` at ff_cold on this version) the kick reads 3.177 and the carry 1.876 units, with the nodes within 0.009 and 0.006 units, and the same deck at a 5 ps step, run for this check, reads 3.177 and 1.871 units. Straight-line crossings of the 20 ps run read 3.136 and 1.838 units with the nodes within 0.027 and 0.026 units. Over the 30 samples the nodes now agree within 0.005 units at tt and 0.029 units at ff_cold, where the check allows at least 0.093 units for the kick and 0.03 units for the carry. A run still takes about 12 CPU seconds at tt and 18 at ff_cold. |
| `tb_search` | The next-band case at N = 8 (ring at 1.316) no longer looked at the next band, and the next-band case at N = 12 loaded its preset at cycle 419, one over the bound of 418. | The testbench ring counts the `fine_k` cell as six units, so every code runs about 0.02 % slower and the counts and handshakes fall differently. The bound was the worst case seen, not a derived one. | The N = 8 case runs its ring at 1.300, inside the window (1.298 to 1.302) where the search looks at the next band. The bound is derived from the windows at their longest handshake, 379 cycles after the bias wait. |
| `tb_search` | Run with a bias wait of 20 cycles and a ring wait of 60, two of the three next-band cases (N = 10 at 1.100, N = 12 at 1.632) no longer looked at the next band. They still locked with both margins. | These ring speeds put the band search's decision within one count of its threshold, and a count reads one more or one less with the divider's phase at the window, which moves with the time the ring has run before the first window. With waits of 20 and 36 cycles the N = 10 case alone missed. | None in the logic. The run with the default waits (8 and 48) keeps all three, and the run with waits of 20 and 60 lists the two as misses. |
| `vmc_stage` | Over 30 mismatch samples at tt the carry step of fine_i from 127 to 128 read 0.25 to 2.747 units (mean and 3 sigma, `kick` at tt), so `carry_step_units` was met by 0.003 units, and its mean sat at 1.45 units at tt and 1.88 at ff_cold where one unit is right. | A group drawn as one device 128 unit widths wide (53.76 um) holds about 128.45 units against the binary bits' 127, about half a unit too many. | Each group is 0.19 um narrower (53.57 um). The same bench on this version reads 1.01, 0.54 and 1.47 units at tt, ss_hot and ff_cold, and -0.19 to 2.33 units over the 30 samples at tt. |
| `vmc_div`, `bbpd` bench | In the transistor run of the `loop` bench the detector balanced with div 15 to 40 ps ahead of ref. With a copy of the divider's output stage on its div pin and both pins loaded as in `vmc_pll`, the `bbpd` deck read -26.7, -32.9 and -21.6 ps at tt, ss_hot and ff_cold (run by itself on the schematic). | The stage's last inverter (2/1 um) drove the detector's div chain, the logic's clock pin and 15 fF of wire with a 139 ps rise (10 to 90 %) at tt, against 30 ps on ref from a kit buffer. The detector's two input chains cancel only when their input edges match, and its 0.7 vdd threshold sees the slow edge late. | r and f each drive the output gate through an inverter of their own, the gate devices are two to four times wider, and a taper of 8/3 um and 16/5.5 um drives the pin with a 35 ps rise and a 27 ps fall at tt. The `bbpd` bench (`signoff sim signoff/pll.toml bbpd`, schematic) then read -0.5, 1.5 and -3.4 ps at tt, ss_hot and ff_cold, and its 30 mismatch samples -15.2 to 12.7, -21.3 to 22.6 and -13.1 to 5.5 ps (mean and 3 sigma). The `div` bench still counted every ratio from 5 to 12 at the three corners with a duty error of at most 0.65 %, and the divider drew 0.339 mW at tt against 0.310 mW before. |
| `noise` bench | The bench stopped at its first search of an ngspice log. | The deck runner returns a run record with the log inside it, and the bench searched the record. | The bench reads the record's log text. |
| noise estimate | The header's 2.9 Mohm filter resistor gave almost no noise in `.noise` (1.93 nV/sqrt(Hz) open-circuit where 219 nV/sqrt(Hz) is due). | The kit models a poly resistor's body as a voltage-dependent behavioural resistance between two small end resistors, and a behavioural source carries no noise. | The estimate places a noise source of the missing share of 4kT/R beside every kit resistor of the header and bias. At tt the body noise is 13.9 % of the header and bias noise into vring at 10 kHz and 37.9 % at 1 MHz (model bench at tt). A test checks the filtered 4kTR of the 2.9 Mohm and 7.6 pF low-pass against its closed form. |
| ring fit | Under the group-width fault the model bench gave no figure, because the ring fit refused its band 0 deck with 45 time steps in a measured cycle. | The deck's time step comes from a guess of the period, and the faulted ring ran far faster than the guess. | A deck with too few steps a cycle runs once more with a step scaled to what it took, and fails only if the second run is short too. |
| `vmc_linedrv` | With the first sizes the step of fine_i from 4096 to 4095 cost about 0.48 ps of time error at ss_hot, estimated from the line waveforms of a scratch run into five extracted stages. | Every falling line was the slower edge: the group line's mean delay was 284 ps falling against 234 to 241 ps for the rising fib5 and fib6. | The output and first-stage nMOS were widened (group 15 to 19.5 um). The estimate is now +0.21 and -0.25 ps for the two directions of the carry. |
| ring fit | With the core's line drivers in place of kit buffers, the first band 0 fit deck stopped at its first time step ("timestep too small" on a group line's source). | Not isolated. The deck started with the drivers' inner nodes left to the operating point and its line sources hung from the supply. | Every driver starts at its first level, as in the loop's decks, and the sources are referred to ground. The deck then ran. |
| ring fit | The next band 0 fit deck stopped at b0_y8_f0 with five of the six rising edges it needs inside its step. | The steps were timed from a guess of the schematic ring's law, which put that code at 1071 ps where the extracted ring ran at 1270 ps, past the 15 % margin. | The guess is the extracted ring's tt fit, within 3 % of every code that deck measured. |
| `loop` bench | With the three-unit kick in the logic, the loop no longer locked at tt: the settling run's time error spanned -18.9 to +14.5 ps over its last 60 cycles, the lock flag was never set, and dj_pp_ps read 33.4 ps. | The behavioural ring still weighed `fine_k` as the old two-unit cell, so the final gear kicked one unit instead of three. The settling code and the settled bound were still set for the one-unit kick. | `fine_k` weighs six units in the decks and in the code's unit count, the settling code takes the three units of the toggling cell's mean, and the bound is six kicks of three units (the twin's noiseless limit cycle stays within 4.3 kicks of its mean at tt). The settling run then locked at cycle 157 with 15.1 ps of dj. |
| `loop` bench | The model missed the transistor run's phase step by 219 % of the step at tt. | The twin registered a decision one edge before the run's first, so its first code change showed at edge k + 2 of the run's decision instead of k + 3. Its plant was anchored at the final gear's mean, three units faster than the held `fine_k` cell of the run's gear. The detector threshold that the run's own decisions give (-40 to -10 ps, from the div pin's slow edge) was not used. | The twin starts two edges before the edge in which the run's first code change shows, and takes the held cell's three units and the run's threshold. The error fell to 36 % at tt. |
| `loop` bench | The model still missed the phase step by 36 % at tt, growing by about 3.5 ps a cycle after the first kick. | The law's fine unit at the preset code was 7 % under the ring's own (0.00316 % against 0.00340 % between fine_i 4322 and 4689). | The unit now comes from two preset runs at least 64 units apart, and the model's law is anchored at it. The error is then 12.6 % at tt, 26.0 % at ss_hot and 6.4 % at ff_cold. |
| `loop` bench | A rising `fine_p` line took effect only about five ring cycles after the reference edge, so the first cycle of an upward kick of 120 units moved the time error by 70 ps against 88 ps in the next cycle. | Each line is driven by a kit `buf_1`, whose weak pMOS charges the line and the fine units' channels slowly. | Not modelled. It is most of the model's remaining error on the phase step. |
| `loop` bench | The control buffers saw 0 V on every line in the operating point and for about 10 ps after it, and the enable lines dipped by up to 17 mV. | `d_cosim` reads 0 on every output until its first values arrive. | Each logic output passes an XSPICE latch whose initial state is its preset level, opened 10 ps after the start. |
| `loop` bench | With the fine unit taken from the preset runs, the settling run at tt and ss_hot held the final gear's limit cycle but never set the lock flag, although the logic's lock indication fired every 32 cycles. | The logic's first frequency count after its reset read 126 at tt, outside 127 to 129, and the next count came after the run's 260 cycles. | The settling run now lasts 300 + 60 cycles, so the second count decides. The flag was then set at cycle 284 at tt and 280 at ss_hot. The short first count is left to the logic. |
| corner parameters | The band scale table and `model/corners.json` were generated from the model bench's ring fits at commit 22369b4, and the fine groups and the divider's output stage changed after that run. | The table was generated before the carry was trimmed, and was not generated again before the timed CI run. | Both files are now generated from the model bench's fits of the ring of extracted stages (commit ffa4575, `signoff sim signoff/pll.toml model` at the three corners), and the search's `Y_STEP` follows the new tt beta (24 instead of 23). |
| `vmc_stage` layout | The first decode row failed KLayout's nsdm.1 and psdm.1 and Magic's met1.6. | Each decode cell drew its own implant, 0.02 um from its neighbour's, and a 0.42 um device left a met1 strip of 0.067 um^2. | One implant over each decode row, and every met1 strip at least 0.37 um long. |
| `vmc_stage` layout | The decode's vss reached the stack's vss only through the substrate. | The decode row's vss bus had no metal path to the labelled vss bus. | A met3 strap at the right end joins the two buses, and later the band capacitors' row and the met4 sheet over the MIM tiles. |
| `vmc_stage` layout | Over 300 mcon and licon spacing errors, and licons of 0.165 and 0.175 um. | Contact rows were placed from unsnapped centres, and each edge was snapped on its own. | Every row starts on the 5 nm grid and every contact is snapped by its centre. |
| `vmc_stage` layout | LVS found `out` shorted to `vdd`. | The met2 riser that joins the fine bank's two gate straps crossed the bank's vdd line. | The riser runs left of the bank's first tap, and the vdd link from the decode reaches that tap on met1. |
| `vmc_stage` layout | LVS found every band capacitor's gate on vss. | The met1 links from the switches to the capacitors' risers crossed the met1 of the capacitor row's near tap. | That tap and the one beside the longest switch are contacted on li only; the row's other taps carry the metal. |
| `vmc_stage` layout | Magic's latch-up rule LU.2 failed in the middle of the capacitor row and at the foot of the 40 um switch. | A row of 15 capacitors 2.3 um apart put its middle fingers 17 um from the taps at its ends. | The row is split in two with a tap between, and a tap stands beside the longest switch. |
| `vmc_stage` layout | The MIM tiles' top plates were unconnected. | The met4 sheet over the tiles had no via down to vss. | The vss met3 strap rises beside the tiles and a via3 joins it to the sheet. |
| `stage` bench | At ss_hot the extracted ring gave no figure. | The bench timed ten cycles between 10 and 25 ns, and the extracted ring at ss_hot runs below the 667 MHz that this needs. | The transient runs to 35 ns. |
| `kick` bench | With the extracted stage 5 of 30 mismatch samples at tt gave no figure ("v(xdco.n4) has only 3 edges"). | The deck's run length (4.4 periods), running vring and node snapshot were those of the schematic ring in bands 4, 2 and 7, where the extracted ring ran 1.859 ns against 1.656 ns at tt in band 4 and needs other bands for 500 MHz. | The deck runs in bands 3, 0 and 6 with the extracted ring's period (1.711, 1.588 and 1.780 ns), vring and node snapshot, taken from a 40 ns run of the same deck. All 30 samples then gave figures. |
| search constants | With the corner parameters of the extracted ring, `test_search_constants_follow_the_fits` failed: `Y_STEP` was 23 where the tt beta asks for 24. | The constant is hand-kept beside the generated fits. | `Y_STEP` is 24, and `rtl/README.md` follows it. |
| `model` bench, fault `stage_group_width` | In the timed CI run of commit a2f8cea the fault was not caught. At tt and ss_hot it moved `drift_headroom` to 5.05 and 7.63 %, but at ff_cold the bench stopped with an error, which is no catch. | With the groups at half width the fitted law reaches 500 MHz at no code, and the ring fit and the bench treated that, and an N = 10 start without lock, as their own failure rather than the design's. | The ring fit reports an unreachable target and goes on, the cold starts give `headroom_pct` and `reserve_pct` at the codes where they ended, locked or not (a minimum over more starts), and the bench stops after the cold starts without an error when N = 10 found no code, so the figures that need that code are missing and their rows fail. |
| `loop` bench | With the extracted stage the model missed the transistor run's phase step by 79.0, 33.1 and 20.6 % of the step at tt, ss_hot and ff_cold (`signoff sim` at commit b9992c3), where the schematic stage gave 13.3, 27.0 and 10.9 %. | At tt the code change that reverses the step response showed only about 40 % of its effect at the next reference edge and the rest one edge later, while the model applies a change in full at the next edge. Why the extracted stage delays that change more is not established: it runs the 500 MHz code in another band, and it adds 10 to 29 fF of wiring to each of the decoupled lines fb4 to fb6 that `fine_p` drives. | Not mended. The row stays open with these figures. Modelling the measured delays of rising and falling lines apart is the third attempt and is not made. |
| `vmc_header`, ring at ss, 1.71 V, -40 C | In the crossing runs the fastest code ran at 585.0 MHz (`stage`) and 582.8 MHz (`osc`) against at least 600 MHz. | The ring is slower cold at ss and low supply, and the 320 um header drops 132 mV at 4.5 mA there. vring moves by only 6 mV from -40 to 125 C. | Not made yet. A 480 um header gave 627.6 MHz (`stage`) and 625.4 MHz (`osc`) there in diagnostic runs, but it lowers the bottom margin at ff_cold (291.8 against at most 300 MHz) and moves every ring figure. Listed as `crossing_ss_cold_high`. |
| crossing table | The table step stopped on the stage run ("the table's rows differ from the report's"). | signoff's spec table names each row by its `about` text. | The script looks rows up by their `about` text and checks the report's item names against the configured rows. |
| crossing table | The Source column called every cell of the `osc` bench extracted. | signoff's cell list heads each cell's file with a label line, and the first parse stopped at the first definition, while vmc_div's file defines vmc_tspc_dff first. | The parse follows the label lines, and each named cell must be defined in the list. |
| header and bias resistors | The xhigh_po bodies read the same at -40, 27 and 125 C. | The kit writes the body as a voltage-dependent resistance, so ngspice leaves out the card's tc1 and tc2. | None in the kit. The swing is listed under `poly_tempco`. |
| logic, stock flow | The first flow run of the logic missed setup by 23 ns at the slow corner (ss, 100 C, 1.60 V) and by 2.2 ns at tt. | The loop filter computes the band-scaled kick, the integral step, the accumulator with its clamp and the thermometer code in one reference cycle, and the search predicts the lock point from the count in one cycle. Registering the gear products alone moved the miss to the search (-22 ns) and the counter's control (-15.5 ns). | Not made yet. Both datapaths need pipelining. Listed as `logic_setup_slack`. |
| logic, stock flow | The flow took 24 minutes on two cores. | repair_timing works on every failing endpoint after the clock tree and after global routing, and detailed routing takes about 10 minutes. | Repairing only the worst 5 % of endpoints without the last-gasp pass (a trial, not committed) took 21 minutes with the same slack (-23.05 ns, hold +0.155 ns, 0 violations). With the registered datapaths setup closes, and the flow is the `flow` bench of CI. It still takes 23.3 minutes and 41.6 CPU minutes on two cores (`signoff sim signoff/pll.toml flow` of commit f5eb056), 16 of them in detailed routing, which starts from about 6000 violations and needs many iterations. Cores at 30 % and 33 % utilisation (study runs of commit d85c20c's flow, stopped in detailed routing) left about as many violations at the third iteration (3374 against 3441), so the utilisation stays at 40 %. |
| logic, registered products | With the gear-0 step and kick folded into one registered operand, every gear-0 case of the cycle trace moved fine_i by the wrong amount from its first decision (`tests/test_logic_trace.py`). | The operand was written as the kick times 64 plus the integral ratio, where the kick sits on the integer bits of fine_i and so counts 256 times. | The operand is the gear-0 step plus the kick shifted by eight bits, and every cycle of every case matches the trace of the logic before the change. |
| logic, registered products | With the filter's products registered, the flow's synthesis alone, timed in OpenSTA at the slow library without wires, still missed setup by 1.5 ns on the search's lock point. | At the end of a code window the search read the band's scale through the table's multiplexer, multiplied it with the count and added the search point, all in one cycle. | The search takes the scale at the edge that opens the window and registers the search point less 1024 s while the window runs, so the end of the window holds one product and one adder. The search's cycles are unchanged. |
| logic, stock flow | The setup miss of 23 ns at the slow corner (row above). | One combinational path from the band and gear to the code lines, and the search's prediction in one cycle. | The filter registers the kick, step and move limit of every gear and the sums that the accumulator needs, decodes fine_i's groups by comparison, and the search registers its band products while each window runs. Every output is cycle for cycle as before. The `make flow` run of commit 35c7942 reads +0.82 ns setup at the slow corner (+1.17 ns on `clk_div`) and +4.34 ns at the fast one, hold +0.13 ns, 0 routing and antenna violations, routed with extracted parasitics, at 10036 cells and 220371 um² of core. |
| flow reports | A clean detailed-route report read as missing. | The router writes an empty report when it finds no violation. | The parser accepts an empty report and checks it against the router's last violation count in its log. |
| flow padding | set_placement_padding stopped with DPL-0039. | `-masters` takes master names, not Liberty cell objects. | The padding script names the tie cell's master. |
| `vmc_stage`, `carry` bench | A step of fine_i from 4095 to 4096 or back, through the core's line drivers, moved the divider's clock by up to 9.4 ps at tt, 10.5 ps at ss_hot and 7.8 ps at ff_cold (`signoff sim` of the `carry` bench at commit 313f546, extracted stage), against one final-gear kick of 0.94 ps at ff_cold. The shift changed sign with the ring phase at which the lines switched. | Every line settled to 90 % within 0.50 ns, and in a study run at tt the same step on lines driven through 100 ohm moved the clock about as much, so the drivers' lag is not the cause. The falling binary lines draw charge from node n1 through their 127 units while group 31 pushes charge into n2 through its 128 units, and n1 and n2 are adjacent, inverted nodes, so the two shifts add. The major carry of the binary bits switches 127 and 128 units on one node and moved the clock by at most 1.76 ps. | Not met, listed as `carry_loss`. Three attempts are recorded. First, the drivers were matched in delay (figures above, 9.66, 10.74 and 7.79 ps in the timed CI run of bd2ed19). Second, in study runs of a copy of the carry deck at commit b1d0622 (extracted stage, one run a corner), the binary bits were moved onto the node of group 31 by swapping fine_i's and fine_p's binary lines at the ring's ports, so both sides of the carry sit on one node. The worst step then read 2.14, 3.13 and 1.33 ps at tt, ss_hot and ff_cold, and the large errors came from steps whose lines switched between 0.9 and 0.45 of a period after a clock edge. Third, the same runs read only at the steps whose lines switched between 0.58 and 0.86 of a period after a clock edge gave at most 0.32, 0.34 and 0.45 ps. At ff_cold the clock and the ring node disagreed by 0.33 ps on one step, so those figures were read with the bench's lane check relaxed. The third arrangement meets the row but is not built. It needs a copy of fine_i's binary bits on every stage, driven only on the stage of the next group (stage 1 would carry a second bank beside fine_p's), and a register at the ring that switches the code lines at a fixed ring phase once a reference cycle. |
| logic at D = 3 | With the output flops added (D = 3), the 2-unit kick and an integral ratio of 1/8 in every gear, the `model` bench at tt read a lock time of 15.15 us (commit a461775, model), and in the twin the worst start took 366 cycles from the preset to lock, 805 cycles after the latest preset that the search allows. | The longer delay stretches every gear's limit cycle. After each advance the transient left runs over the regenerated run limit, which restarted the lock window once in most gears. | Gears 0 to 2 take an integral ratio of 1/16 (gear 3 keeps 1/8 of its kick), the thresholds are regenerated for it and the gear-2 back-off is derived again (13). The twin's worst start now takes 304 cycles, and the `model` bench at tt reads 13.97 us (commit 483b147). |
| logic bench at D = 3 | The cold start at ss_hot with N = 12 ends in `cal_fail`: the code window in band 0 counts 60, where the version before counted 61, and with 60 no y keeps the widened margin toward faster codes. | The true count lies between 60 and 61, so the divider's phase at the window's start decides it, and the extra flop moves that phase. The start of the counter was tried without retiming and counted 60 as well. Band 0 is the fastest band, so the search has no band to look at next. The margin toward faster codes is widened by 14 % for the ff_cold unit, which is smaller than the table's, while at ss_hot the unit is about 9 % larger than the table's. | In band 0 the margin toward faster codes is no longer widened, because only a ring slower than the tt fit ends there. With the corner parameters generated again from the fits with the core's drivers, the case locks in band 0 at y = 8 with 12.05 % in hand and every case of the logic bench passes (`signoff sim signoff/pll.toml logic` at commit b461890). |
| `vmc_stage` fine_k cell | With the 4-unit cell (1.68 um) behind the core's drivers the kick read 2.036 units at tt and 1.969 units at 3 sigma over 30 mismatch samples (`signoff sim signoff/pll.toml kick` at commit 06a2173), under the kick rows' lower bound of 2. | The core's drivers hold the kick line stiffer than the kit buf_1 did, which read 2.15 units with the same cell, and the cell had no margin over the bound. | The device is 1.8 um wide, 0.12 um over four units, in the schematic and the drawing. The logic still kicks by `FINE_K_UNITS` = 2 in its arithmetic, so its integral step is about 1/8.8 of the measured kick. |
| `vmc_freq_counter` | The logic's first count after its reset could read one or two short of the 128 that every later window read. The `loop` bench's settling run saw 126 at tt before the counter's start was retimed with the codes, and a testbench of the wrapper that starts tracking like that run (Icarus, outside the benches) read 126 on that logic and 127 on the logic of commit 2d1d0a9 with the divider 20 ps behind the reference. | The settling run starts tracking two reference edges after the reset's release, while the gate's synchroniser in the divider domain was reset by the counter's own divider-domain reset, released two divider edges after `rst_n`. A gate that rose before that release was first sampled one or two divider edges late. A cold start is not affected, because the search starts long after the ring. | The gate's synchroniser is released by `rst_n` itself, which is safe because the gate stays low for at least a reference cycle after the release. `tb_counter` opens a window within two divider edges of the release at eight divider phases and needs exactly 128, where the counter before read 126 or 127. In the `loop` bench at tt (`signoff sim`, settling run) the first count read 128 before the change (commit 15c0bd4) and 129 after it (commit eef1441), and the lock flag was set at cycle 139 in both. The divider moves from 22 ps behind the reference to 2 ps ahead of it during that window, so 129 is the true count, and an Icarus replay of the run's own edges reads 128 on the counter before and 129 on this one. |
| logic power | The logic's power read 3.7 mW at tt with 0.1 toggles a cycle assumed on every net, and 24.9 mW with OpenSTA's default propagation from the inputs. A dump of the RTL over the tracking run's window annotated only the 148 port bits of the routed design's 27761 pins, and with the rest propagated by OpenSTA it read 15.0 mW (diagnostic run on the routed logic of the first flow run of this change). | An RTL dump names the ports and the RTL's registers, and neither the cells' pins nor the synthesised nets carry those names. | The `flow` bench replays the logic bench's tracking run on the routed netlist with the kit's cell models and reads that dump at tt, which annotates every pin but the three antenna diodes. |
| logic power, gate-level replay | The replay on the synthesised netlist with a 1 ns clock-to-Q on every flop gave band 8 where the RTL gave band 4, at edge 100 of the tracking run. | 825 of the divider's edges in the run fall less than 1 ns after a rising edge of the reference, 683 of them in lock, so a synchroniser can sample a value that the flop delay has moved. With a 1 ps delay the replay matched the RTL at every edge. | The flops take 1 ps, the models' resolution, and the bench compares every output of the routed netlist with the RTL at every edge up to the end of the dump, so a replay that parts from the RTL fails. |
| logic power, tracking run | A first activity run left its cocotb results file in `benches/logic/`. | The run folder was given as a relative path, and cocotb resolves it from the test folder. | The activity run resolves its folder before it starts. |
| `vmc_header`, `vmc_bias`, range | With the resistors' temperature coefficient applied (an R element beside each xhigh_po body with the combined card's tc1 = -1.47e-3 - 5e-7 Rs and tc2 = 2.7e-6, because ngspice drops them from the kit's behavioural body) the fastest code at ss, 1.71 V, -40 C fell to 576.5 MHz (`stage`, study run). A 480 um header then gave 622.4 MHz there, every row held at the four crossings, and the slowest band's window at ff_cold began at 289.3 MHz (`osc`), all in study runs with the extracted stage. With the corner parameters and band table generated from those fits (beta 0.032, 0.032 and 0.030, `Y_STEP` 27), the `model` bench's three cold starts at N = 6 at ff_cold ended in `cal_fail` in band 14, and `lock_time` read 40 us there. | 300 MHz then sits 3.4 % above the slowest code of band 15 at ff_cold, inside the reserve that the search keeps toward slower codes, so no band passes its margins. | Not taken. The header stays at 320 um and the coefficient is not applied, so `crossing_ss_cold_high` and `poly_tempco` stay open. The next attempt needs more band capacitance at the slow end (a redrawn band row) so that both ends keep the search's reserve, or a search that accepts a smaller reserve at the ends of the range. |
| logic, search in band 0 | With the ss_hot law slowed until its fastest code (band 0, y = 8, fine_i 0) runs at the top of the ring on transistors, 652 to 656 MHz (653.2 MHz on the `osc` bench), every cold start at N = 12 ended in `cal_fail`, 24 of 24 over eight ring phases (logic bench, commit 5f7922d). The fitted ss_hot law runs about 3 % fast at that code, so the `model` and `logic` benches never came near it. | The lock point of y = 8 lies 8.7 to 9.3 % from the top there, about 1500 to 1620 units. The search predicts it from the count at y = 6, which reads 58 or 59 by the ring's phase, in units of the tt table taken at fine_i 4096, and so put it 350 to 750 units under the band-0 margin of 82 table units. No faster band exists, so the search failed. | Band 0 at y = 8 is the ring's fastest code, so the search keeps it whenever its predicted lock point lies inside fine_i, goes to the confirming window at y = 8 and presets from its count. Every start then locks, within 12.63 us with 8.67 to 9.35 % in hand, and N = 6 to 11 at 653.2 MHz lock within 12.19 us (logic bench, commit 5488398). |

## Drawn stage

`scripts/draw_stage.py` draws `vmc_stage` with gdstk, and `make gds` writes `build/gds/vmc_stage.gds`, which is never committed. The floorplan puts the ring node's wiring first. The main inverter and the tri-state column sit in one block on the left, with the stack's N row, a gap for the input contacts and the stack's P row in the `vring` well, and the X AND Y decode above them in its own `vdd` well. The tri-state cells are mirrored in pairs about a shared output diffusion, and the series devices share a diffusion with a jog, so each device of the schematic is one finger there. Each decode cell's enable runs up from the stack as one poly line. The fine bank is spread under four columns of MIM tiles, and each line rises on met2 to the met3 plate of its own tile. The band switches and the capacitor row sit under the bank.

Fingers follow the gate resistance where the gate moves with the ring. The main inverter has four P fingers of 12 um, contacted at both ends, on a common gate with four N fingers of 6 um. Each 128-unit group is two fingers of 26.785 um between two poly bars on the ring node, strapped in li and met1, which gives about 0.7 kohm and 21 fF a finger (about 15 ps). Each band capacitor finger is 18 um by 2 um and contacted at both ends. The band switches are one finger each, because their gates are static. The stage extracts to 141 transistors against 111 in the schematic.

Every MIM capacitor now has its top plate on vss, so one met4 sheet covers all the tiles and each line's bottom plate is its own met3. The kit's model of the capacitor is a capacitance with the plate and via resistance in series, so the change leaves its value alone.

In the sign-off run of `signoff/stage.toml` at commit b9992c3 on the development machine, the stage covers 12176 um^2 and Magic extracts 1124 fF of wiring capacitance. Most of it lies between the met4 sheet and the met3 plates, in parallel with the MIM capacitors. The ring node carries 141.5 fF of it, summed from the `Cw` elements on `out` in that run's extracted netlist: 45.5 fF to `vdd` (mostly the fine bank's gate bars over its well), 26.9 fF to `vss`, 13.1 fF to `vring` and the rest to the band and fine lines. The schematic's estimate was 6 fF. The ring of five extracted stages with the header in place runs at 792.0, 655.9 and 1008.2 MHz at tt, ss_hot and ff_cold at its fastest code (`stage` bench), against at least 600 MHz.

The extracted stage has 141 transistors where the schematic has 111, so every bench that holds the ring takes longer. Pinned to one core each and run side by side (`signoff sim` of commit 889a76f at tt), the `osc` bench took 8.4 CPU minutes with the extracted stage and 4.7 with the schematic one. The ring decks of the `osc`, ring fit and `kick` benches therefore solve with KLU, as the `loop` bench's transistor decks already did. Run in the same way, the `osc` deck of commit 889a76f took 6.4 CPU minutes with KLU set in the configuration's options against 8.4 with the default solver, and printed the same figures. The `kick` bench's nominal run at tt took 23.7 s with KLU (commit e894f88) against 33.9 s without (commit de6a423), with the same figures. The `noise` runs keep the default solver, since KLU breaks `.noise`.

The ring's core, five stages and the header, is estimated at about 0.067 mm^2: 60880 um^2 of stages and about 5800 um^2 of the header's gate and resistor body area, with no allowance for its wiring.

## Loop bandwidth

The model bench reads the final gear's linearised bandwidth at N = 10 as 6.58, 6.89 and 6.68 MHz at tt, ss_hot and ff_cold (the sign-off run of commit 9e1dcbe, model fitted on the schematic), against the specification's 2 to 5 MHz, so `bandwidth_high` stays open with these figures. With the extracted stage the bench read 6.72, 6.75 and 6.23 MHz in a `signoff sim` run of commit d0029a9 and 6.70, 6.78 and 6.75 MHz in the timed CI run of commit 956e346, after the ring decks moved to KLU.

A bang-bang detector that sees a time error of spread sigma has a linearised gain of sqrt(2/pi)/sigma, so a kick that moves the time error by dt a reference cycle gives a loop gain of sqrt(2/pi) dt/sigma a cycle. In these runs the limit cycle sets most of sigma (3.7, 4.6 and 2.7 ps against 1.3 to 1.6 ps of random jitter), and the limit cycle grows with the kick, so the loop gain and the bandwidth hardly move with the kick. They are set by the loop delay. A lower bandwidth needs more random jitter than limit cycle at the detector, which the random jitter row pays for, or a longer delay. Three attempts are recorded:

1. One-unit kick from a 2-unit `fine_k` cell, the first loop's design. With the supply noise of the unfiltered header the model bench at tt gave 0.21 MHz and 202 ps of random jitter (the run before the header filter). In the sampled-loop study of the kick with the ring noise of the noise runs at the three corners and the supply part cut by 20 dB, it gave 3.9 to 4.8 MHz at tt and 3.1 to 6.1 MHz over the corners, and it fell under 2 MHz with less cut. A one-unit kick therefore sits on either side of both bounds, depending on the noise.
2. Three-unit kick with integral ratios of 1/8, 1/16 and 1/32 in the same study, supply part cut by 20 dB: 6.2 to 7.6 MHz over the corners. The design keeps the ratio of 1/8 (3/8 unit), which the model bench reads as above.
3. One more cycle of loop delay (D = 3) in the same study: 4.5 to 5.5 MHz over the corners, still over 5 MHz at some of them and with a wider limit cycle. The logic then kept D = 2, the delay of the plan at that time.
4. D = 3 by an output flop on every code line of the logic, with a 2-unit kick from a 4-unit `fine_k` cell, the final gear's integral step at 1/8 of the kick and gears 0 to 2 at 1/16 (see the failures above). The `model` bench read 4.40, 4.43 and 4.27 MHz at tt, ss_hot and ff_cold (`signoff sim` at commit a64dafe, extracted stage, with the band scale table of the fits before the core's line drivers) and 4.43 and 4.38 MHz at ss_hot and ff_cold with the table generated again (commits b461890 and 06a2173), so `bandwidth_high` is met. The limit cycle still holds most of the detector's spread (4.1, 5.4 and 3.2 ps against 1.8, 2.1 and 1.7 ps of random jitter).

## Lock at every corner, and what stays open

The `loop` bench locks at tt, ss_hot and ff_cold, the logic calibrates itself from a cold start in the `model` and `logic` benches, and the figures and their runs are in the README's results. These points stay open:

- The fine unit at the 500 MHz code reads 0.00234, 0.00311 and 0.00430 % of the period (bands 6, 3 and 0 at ff_cold, tt and ss_hot, `model` bench on the extracted stage), below the aim of 0.005 to 0.015 % in the architecture's period control. A node there carries an estimated 2.5 pF, most of it band capacitance, where the plan's band 0 has about 0.4 pF. The final gear therefore kicks more than one unit (two units at D = 3 in this version).
- The model applies every code change in full at the reference edge after the logic's output flop. It does not yet take each kind of line's settling from the `carry` bench, which measures 90 % within 0.5 ns at ss_hot (2.5 % of a reference cycle). This stands in `signoff/pending` as `model_line_settling`.
- A carry of fine_i from its binary bits to a group moves the ring's phase by up to about 10 ps (`carry` bench, see the failures above).
- The logic's flow, the spread-spectrum mode, the crossing runs and the datasheet are not built yet (`signoff/pending`).

With the header's filtered gate, the ring at a fixed code settles within about eight cycles (16 ns) of its start. In the `loop` runs of this version the two halves of each preset window differ by under 0.02 ps a period, and the transistor run's time error moves by the same amount every cycle, to within 0.3 ps, until the first code change. The drift of 0.02 % over the first 100 ns seen on the previous version is gone.

The phase step row (`phase_step_error_pct`) is the largest difference between the model's time error and the transistor run's, over the edges from the model's start to the end of the run, in per cent of the 78 ps step. The model is the corner's fitted law, anchored at the preset run's measured period and at the fine unit of the two preset runs, with the logic's twin in gear 1. It starts two edges before the edge in which the run's first code change shows, so the twin registers the decision of the same edge as the logic, and its detector threshold is the middle of the thresholds that explain every decision of the run. In the project's tests a run with twice or half the kick misses the model by over 170 %, and a run that acts one cycle later by 144 %. With the core's line drivers the rising and falling lines settle alike within 0.5 ns, and the row is met at every corner: 7.73 % at tt with D = 2 (`signoff sim` at commit 4d49fd8), and with D = 3 and the 2-unit kick 2.97 % at tt (commit b461890, after the band scale table was generated again), 9.45 % at ss_hot and 1.27 % at ff_cold (commit a64dafe, a run during which the table was generated again). That is the third recorded attempt. The figures below are from the kit buf_1 drivers. Behind kit buf_1 drivers the row was met at tt and ff_cold and missed at ss_hot, where the slow rising `fine_p` lines (see the failures above) leave about 20 ps at the run's last edges. In the sign-off run of commit 9e1dcbe it reads 13.3, 27.0 and 10.9 % at tt, ss_hot and ff_cold. With the extracted stage (`signoff sim` at commit b9992c3) it reads 79.0, 33.1 and 20.6 %. Two attempts are recorded in the failures above: the alignment of the first decision (219 to 36 % at tt) and the fine unit from the preset runs (12.7, 26.0 and 6.4 % before the divider's new output stage). Modelling the line's lag, measured from the run, is the third and is not made yet. As a check of that cause, the model's time-error sequences of that sign-off run were redrawn offline with each cycle's period change split between that cycle and the next, as a code delay of a share d of the reference cycle would split it. With d = 0.3 the error reads 15.5, 17.0 and 19.2 %, and with d = 0.5, about the rising line's lag, 31 to 32 % at every corner, because the falling lines act sooner. The model therefore needs the two edges' delays measured apart, and a single delay chosen to fit the answer is not used.
