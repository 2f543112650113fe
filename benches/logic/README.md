# Logic bench

The logic bench runs `vmc_ctrl` in Icarus under cocotb and closes its loop around the model's ring, divider and detector (`model/plant.py`). The ring follows the period law of a corner, the divider's rising and falling edges are driven on `clk_div` at the model's times, and the detector samples the level of div at each rising edge of `clk_ref` and drives its decision on `early` 0.2 ns after the falling edge, as the retime flop does. The logic's codes reach the ring at the rising edge of its output flops, so a decision moves the codes three reference cycles after the edge that sampled it (D = 3). Every case runs without noise, and every seed is fixed.

You run it with `.venv/bin/python benches/logic_bench.py`, or through the sign-off as the `logic` bench (`signoff sim signoff/pll.toml logic`). It takes about 2 minutes on one core. It prints each failed check as it happens, one line for each case, and then the two figures of the sign-off:

| Figure | Meaning |
|---|---|
| `failures` | failed checks over every case below |
| `reset_unknown_outputs` | output bits of `vmc_ctrl`, `reg_rdata` included, found unknown at any check of the reset test |

A compile error, a simulator that stops, a case that reports no counts or a reset test without its summary line makes the bench exit with 1. A case that raises an exception counts as one more failed check.

## Ring laws

The laws come from `model/corners.json`, the fits of the ring at tt, ss_hot and ff_cold. Until that file exists, the bench reads the stand-in in `tests/cases/ring_law_standin.json`, and its output names the file it used. Every cold start writes the band scale table of the tt law through the bus during the start-up wait, because the product carries the tt fit in its reset values at every corner.

The fitted ss_hot law runs about 3 % fast at the fastest code against the osc bench, and at N = 12 that code sets the margin toward faster codes. The two top cases therefore slow the law until its fastest code runs where the ring's own top lies on transistors at ss_hot, 653.2 MHz on the osc bench and 656.1 MHz on the stage bench in the timed CI run of commit d85c20c.

The plant's ring follows the fine codes only, so the bench builds a new ring whenever `band`, `x`, `y` or `n` change, placed so that the divider keeps its phase within its cycle. The ring stops while `en_bias` or `en_ring` is low.

## Cases

A cold start holds reset for four cycles, releases it on a falling edge, writes the scale table and the ratio during the bias and ring waits, and runs 2000 reference cycles (40 us) from the release. A lock passes when every check below holds.

| Check of a lock | Bound |
|---|---|
| start-up of a cold start | `en_bias` at the first edge after the release, `en_ring` at least 43 ns later (the slowest bias start), the first band window at least 0.8 us after `en_ring` (the top of the header one-shot's range) |
| fine preset of a cold start | on the ring within `BIAS_CYCLES` plus `RING_CYCLES` plus 383 cycles of the release, both waits read from the logic, which allows 3 cycles to start, four band windows and three code windows at their longest handshake of W + 8 cycles, three code decisions and one edge through the output flops |
| lock time, from the release (or the disturbance) to the last setting of `locked` | at most 15 us |
| `locked` | held from its first setting to the end, no `cal_fail`, no `lost` in a cold start |
| locked code | `x` = 11111, `y` a thermometer of 4 to 8 columns, `n` as written |
| headroom toward faster codes, from the law: T(code) / T(fine_i = 0) - 1 | at least 8 % |
| reserve toward slower codes, from the law: T(fine_i = 8191) / T(code) - 1 | at least the search's own reserve, its `RESERVE` parameter in 1/1024 of the period, read from the logic |
| final gear over the last 100 cycles | gear 3, `fine_p` at 64, `fine_k` toggling |
| time error over the last 100 cycles | within 20 ps |

| Case | Corners | What it checks |
|---|---|---|
| cold start, N = 6 to 12 | tt, ss_hot, ff_cold | a lock |
| cold start at the ring's top on transistors, N = 12 | ss_hot | a lock in each of 8 starts with the ring's divider started at 8 phases spread over its cycle, around the ss_hot law slowed until its fastest code (band 0, x = 5, y = 8, fine_i = 0) runs at 652, 653.2 or 656 MHz; prints the longest lock time and the least headroom |
| cold start at the ring's top on transistors, N = 6 to 11 | ss_hot | a lock at each ratio around the ss_hot law slowed until its fastest code runs at 653.2 MHz |
| 0.1 % step | tt, ss_hot, ff_cold | the ring 0.1 % fast in lock: `locked` held, no search, no loss, back in the final gear and inside the settled band (the band before the step plus four kicks) before the end; prints the peak time error and the recovery time |
| 2 % step | tt, ss_hot, ff_cold | the ring 2 % fast in lock: loss declared by a count outside 127 to 129 (not by fine_i at an end), `locked` cleared, the search run again, then a lock, with `lost` still set |
| ratio write in lock | tt | a write of N = 8: `locked` cleared, the search run again, a lock at N = 8 with `lost` clear |
| reset during the search | tt | reset asserted in the code search: enables, flags, codes and search state at their reset values while it is held, then the start-up sequence and the search from the band search, and a lock |
| unreachable ratio | ss_hot | the ring slowed until its fastest code runs at 550 MHz, N = 12: `cal_fail`, never `locked`, codes frozen to the end of the run, then a write of N = 8 clears `cal_fail` and locks |
| detector stuck at 0, at 1 | tt | `cal_fail` and never `locked`, with no restart after it |
| illegal ratio in lock | tt | writes of 13, 5, 0, 0x1A and 0xFFFF to `N`: each refused with `ERROR`, `N` still 10, `ERROR` cleared by a write of 1, the loop locked throughout |
| register tables | tt | reset values, every preset and table word written and read back with its unused bits at 0, refused `GEAR` and `SCALE` words, unlisted addresses read 0 |

A failing case stays in the bench and is counted.

## Reset test

`tb_reset.sv` is a plain Icarus testbench. It drives reset low from an unknown level with no clock running, checks every output bit twice, runs three clocks in reset, releases reset on a falling edge, and checks again after one and three clocks, after a read of `STATUS` and once the ring is enabled.

## Cold starts for the model bench

`model/coldstart.py` runs the same cold start for the model bench. `cold_starts(law, runs)` takes a list of ratios and start errors and runs them in one simulation, and `sweep(law)` runs every ratio 6 to 12 with both signs of a 1.5 % start error. The start error moves the ring's frequency at the edge where the search's fine preset reaches the ring, because the W = 64 count can leave up to about 1.5 % in either sign. Each `ColdStart` holds the lock time in us, the final codes, `fine_i`, the status bits and the headroom and reserve in % from the law. A run that ends unlocked or in `cal_fail` returns its reason in `failure` and an infinite lock time, and never raises. `python model/coldstart.py CORNER` prints a sweep.

## Tracking run for the logic's power

`activity_run.py` runs the cold start at tt with N = 10 for 2000 reference cycles, as the cold start case does, and writes every value that the loop drives on the logic's inputs with its time, and every output port at each rising edge of `clk_ref`. The `flow` bench (`flow/activity.py`) checks that the last 500 cycles are locked in the final gear, replays the writes on the routed netlist of `vmc_ctrl` with the kit's cell models in Icarus, dumps that window to a VCD in `build/flow/activity/`, and reads it into OpenSTA for the logic's power at tt. The run fails when any output of the routed netlist differs from the RTL at any edge up to the end of the window.
