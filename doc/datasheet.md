# vibmatrixclock datasheet

vibmatrixclock is a clock generator for SKY130 that multiplies a 50 MHz reference by N = 6 to 12 and gives 300 to 600 MHz (500 MHz at N = 10) from 1.8 V ±5 % over -40 to 125 °C. It is a bang-bang digital PLL in two parts that you place side by side. The analog core `vmc_pll` holds the oscillator, the divider, the phase detector and the bias. The logic `vmc_ctrl` is synthesisable SystemVerilog for sky130_fd_sc_hd, clocked by the reference, and it starts the core, calibrates it and closes the loop.

The oscillator is a five-stage ring. Each stage carries a main inverter and eight tri-state inverters, and the 5 by 8 matrix of these is enabled by Sel[i,j] = X_i AND Y_j, so the thermometer codes `x` and `y` set how many are on. A band of switched MOS capacitors sets the range, and a fine bank of small switched capacitors (about 0.33 fF a unit) carries both paths of the loop filter. A StrongARM detector compares the divided clock with the reference once a cycle, and the logic turns each early or late decision into a new fine code.

```
 ref 50 MHz --> vmc_bbpd --early--> vmc_ctrl (clk = ref)
                  ^                   | band x y fine_ib fine_it fine_p fine_k n
                  | div               v
              vmc_div <-- vmc_outbuf <-- vmc_dco: vmc_header + 5 x vmc_stage
                             |                         ^ vbp
                             +--> clk_out          vmc_bias
```

## Pins

### Analog core `vmc_pll`

| Pin | Width | Direction | Function |
|---|---|---|---|
| `vdd`, `vss` | 1, 1 | supply | 1.8 V ±5 % and ground |
| `ref` | 1 | in | 50 MHz reference, full swing, with an edge as from a kit buf_2 through 100 ohm and no wire (about 30 ps, 10 to 90 %). The static phase error rows were measured with this drive. A slower edge moves the static phase error: 5 fF of wire on `ref` slows its rise to 67 ps and moves it by about 10 ps (schematic, runs of the `bbpd` deck made with commit 773476c and recorded in the deck's comment). |
| `clk_out` | 1 | out | output clock, from a tapered buffer on a ring node |
| `div` | 1 | out | divided clock, to `clk_div` of the logic |
| `early` | 1 | out | detector decision, to `early` of the logic, 1 when `div` led `ref` |
| `en_bias`, `en_ring` | 1, 1 | in | bias and ring enables |
| `n0` to `n3` | 4 | in | divider ratio, binary, `n0` is the LSB |
| `band0` to `band3` | 4 | in | band, binary |
| `x0` to `x4`, `y0` to `y7` | 5, 8 | in | matrix codes, thermometer |
| `fib0` to `fib6` | 7 | in | the 7 binary LSBs of fine_i |
| `fit0` to `fit62` | 63 | in | fine_i's thermometer groups of 128 units |
| `fp0` to `fp6` | 7 | in | proportional path, binary |
| `fk` | 1 | in | the 4-unit kick cell of the final gear |

Connect every control input to the logic output of the same name, bit for bit (`fine_ib[k]` to `fib`k, `fine_it[k]` to `fit`k, `fine_p[k]` to `fp`k, `fine_k` to `fk`). Each control input drives its line through the core's own driver, so you can connect the logic's outputs directly and the core settles every fine, proportional and kick line within about 0.5 ns of the logic's clock edge. Every code line leaves an output flop of the logic on the same edge of `clk_ref`. The fine lines also carry their own decoupling inside the stage, so the capacitance of the bank hardly depends on the driver.

### Logic `vmc_ctrl`

| Port | Width | Direction | Function |
|---|---|---|---|
| `clk_ref` | 1 | in | 50 MHz reference |
| `rst_n` | 1 | in | reset, asserted asynchronously, released synchronously to `clk_ref` |
| `early` | 1 | in | detector decision from the core |
| `clk_div` | 1 | in | divided clock from the core, clocks the frequency counter |
| `reg_en`, `reg_we` | 1, 1 | in | register strobe and write enable, synchronous to `clk_ref` |
| `reg_addr` | 6 | in | register word address |
| `reg_wdata` | 16 | in | write data |
| `reg_rdata` | 16 | out | read data, from the rising edge after the read strobe |
| `en_bias`, `en_ring` | 1, 1 | out | enables of the core |
| `band`, `x`, `y` | 4, 5, 8 | out | coarse codes |
| `fine_ib`, `fine_it` | 7, 63 | out | fine_i = fine_ib + 128 popcount(fine_it) |
| `fine_p`, `fine_k` | 7, 1 | out | proportional path and final-gear kick |
| `n` | 4 | out | divider ratio |
| `locked` | 1 | out | loop locked |
| `lost` | 1 | out | lock was lost since the last restart |
| `cal_fail` | 1 | out | calibration failed, the loop is stopped |

Every output comes from a flip-flop and takes a defined value as soon as `rst_n` is low, without a clock edge.

## Registers

The bus is synchronous to `clk_ref`. A write takes effect at the rising edge where `reg_en` and `reg_we` are both high. A read is strobed with `reg_en` high and `reg_we` low, and `reg_rdata` holds the word from the next rising edge until the next read. Addresses not listed read 0 and ignore writes, and unused bits read 0.

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0x00 | `CTRL` | rw | [0] `MANUAL`: skip the search and apply the preset codes and gear. [1] `HOLD`: freeze the loop filter and the lock rules. [2] `RESTART`: write 1 to restart, reads 0 | 0, 0 |
| 0x01 | `N` | rw | [3:0] divider ratio, 6 to 12 | 10 |
| 0x02 | `PRESET_BAND` | rw | [3:0] band | 8 |
| 0x03 | `PRESET_X` | rw | [4:0] x, thermometer | 0b11111 |
| 0x04 | `PRESET_Y` | rw | [7:0] y, thermometer | 0b00111111 |
| 0x05 | `PRESET_FINE_I` | rw | [12:0] fine_i | 4096 |
| 0x06 | `PRESET_GEAR` | rw | [1:0] gear | 0 |
| 0x08 to 0x0B | `GEAR0` to `GEAR3` | rw | [9:0] kick in 1/32768 of the period (no effect in `GEAR3`), [15:10] integral ratio in 1/256 of the kick, at most 32 | kicks 512, 64, 8, 1; ratios 16, 16, 16 and 32 |
| 0x0C to 0x0F | `BACKOFF0` to `BACKOFF3` | rw | [6:0] back-off run length of the gear (no effect in `BACKOFF0`) | 127, 48, 12, 32 |
| 0x10 to 0x17 | `SCALE0` to `SCALE7` | rw | [7:0] scale of band 2i, [15:8] scale of band 2i + 1, each 1 to 255 | the tt fit (24 in band 0 up to 63 in band 15) |
| 0x20 | `STATUS` | r, bit 3 w1c | [0] `LOCKED`, [1] `LOST`, [2] `CAL_FAIL`, [3] `ERROR`, [5:4] gear, [6] `en_bias`, [7] `en_ring`, [11:8] search state | 0 |
| 0x21 | `BAND_X` | r | [3:0] band, [12:8] x | |
| 0x22 | `Y` | r | [7:0] y | |
| 0x23 | `FINE_I` | r | [12:0] integral part of the accumulator (fine_i without the gear-0 kick) | |
| 0x24 | `FINE_P` | r | [6:0] fine_p, [8] fine_k | |
| 0x25 | `COUNT` | r | [8:0] last count of the frequency counter, 0 after a time-out | |

The reset values are parameters of `vmc_ctrl` (`RESET_N`, `RESET_BAND`, `GEAR_KICK`, `BAND_SCALE` and so on), and the table gives their defaults. A write of a legal ratio to `N` restarts the loop, exactly like `RESTART`. A write is refused, and `ERROR` is set, when `N` is outside 6 to 12, when a `GEAR` word holds an integral ratio above 32, or when a `SCALE` word holds a zero byte. A refused write changes nothing, and `ERROR` stays set until you write 1 to bit 3 of `STATUS`. A table or gear word written while the loop tracks drops the decisions of the write's cycle and the next one and acts from the third, and a scale written while a search window runs acts from the next window, so write them in hold or before a restart.

The scale of a band is round(1 / (1024 u)), where u is the fine unit's share of the period in that band. The reset table comes from the tt fit of the ring of extracted stages, and the logic uses it at every corner.

| Search state | Name | Meaning |
|---|---|---|
| 0 | `START` | waiting for the bias and ring waits |
| 1 | `BAND` | band search |
| 2 | `CODE` | code search, including a move to the next band |
| 4 | `PULL_IN` | tracking from the preset, not locked yet |
| 5 | `LOCKED` | tracking, `locked` set |
| 6 | `CAL_FAIL` | calibration failed, the loop is stopped |

## Start-up

Hold `rst_n` low while the supply and the reference come up, then release it. You can write the scale table and `N` during the start-up wait that follows, because the first band window uses them. Without writes the logic locks to 500 MHz (N = 10).

1. The logic sets `en_bias` at the first rising edge after the release and `en_ring` `BIAS_CYCLES` (8, 160 ns) later. It waits `RING_CYCLES` (48, 0.96 us) more while the header's start-up pulse ends and its gate settles.
2. Band search: with x = 5 and y = 6 a binary search over the four band bits, one window of 32 reference cycles a bit, counts divider edges and keeps the slowest band that runs at most about 6 % slow.
3. Code search: one to three windows of 64 cycles choose y from 4 to 8 so that the predicted lock point of fine_i keeps its margins, at least 8 % of the period in hand toward faster codes and about 2 % toward slower ones. When a margin is short the search looks once at the next band. Band 0 at y = 8 is the ring's fastest code, so the search keeps it whenever the ring reaches the target there, and the margin toward faster codes is then the range's own (8.9 % at 600 MHz at ss_hot, see Results).
4. Fine preset: fine_i is preset from the last count, which leaves the ring within one count (1.6 %) of its frequency.
5. Pull-in and lock: the loop filter runs from gear 0 to gear 3, each gear with a smaller kick, and `locked` is set when gear 3 indicates lock and the frequency count is within one of its target.

Lock from the reset release takes at most 14.0 us over every ratio and corner in the model (see Results), against 15 us allowed. The cold start plot under Plots shows one start at tt.

| Status | Meaning | What to do |
|---|---|---|
| `locked` | The loop is in final gear and on frequency. It stays set through gear back-offs. | Use `clk_out`. |
| `lost` | A frequency count more than one away from its target, or fine_i at an end of its range, cleared `locked`. The logic reruns the search from the band search with both enables on. | Wait for `locked` again. `lost` stays set until a restart or a reset, so you can see that it happened. |
| `cal_fail` | No band and y keep both margins (band 0 at y = 8 is kept whenever the ring reaches the target there), the preset fell outside fine_i's range, the accumulator rested at an end of fine_i for 64 cycles, or the loop did not lock within 2048 cycles of pull-in. The codes hold and the loop is stopped. | Check the ratio and the reference, then write `N` or set `RESTART`, or reset the logic. |
| `ERROR` | A register write was refused. | Correct the write, and clear the bit by writing 1 to bit 3 of `STATUS`. |

A ratio that the ring cannot reach at the corner ends in `cal_fail` within about 420 reference cycles, and so does a dead ring, because its counts read 0.

## Modes

### Normal

After reset the logic runs the start-up above and tracks. A step of 0.1 % of the ring's frequency in lock rides through without a search (model, every corner), and a step of 2 % is declared a loss of lock and searched again.

### Manual and hold

With `MANUAL` set, a restart skips the search. It applies `PRESET_BAND`, `PRESET_X`, `PRESET_Y`, `PRESET_FINE_I` and `PRESET_GEAR` and starts tracking at once with the same lock rules, and a loss of lock reloads the preset. `HOLD` stops the loop filter, the lock indication and the loss rules, and keeps every code at its value. The counter keeps running in hold, so `COUNT` reads the open-loop frequency every 134 cycles (128 per window). The search ignores `HOLD`.

### Spread spectrum

This version has no spread-spectrum mode. It is planned as a 0.5 % down-spread triangle at 31.25 kHz, selected through the register block.

## Results

Every analog block except the ring stage is simulated from its schematic (kit transistors with junction areas and estimated wire loads). The ring stage is drawn, and every bench that holds it simulates its extracted netlist. The Source column says whether a figure comes from the model, the schematic or the extracted layout, and the Run column names the run. Extracted layout means the ring stage's extracted netlist with the bench's other blocks as schematics. CI means the timed CI run of commit 004e161 (`.ci/run` on a clean clone pinned to two cores), with the ring at its fastest code from that run's `signoff run signoff/stage.toml`. Model figures come from the `model` bench, whose ring law is fitted at each corner to the ring of extracted stages. Limits are the specification's.

| Row | Limit | tt | ss_hot | ff_cold | Source | Run |
|---|---|---|---|---|---|---|
| ring at its fastest code | at least 600 MHz | 792.2 MHz | 656.1 MHz | 1008.5 MHz | extracted layout | CI, `stage` bench |
| lowest frequency | at most 300 MHz | 219.3 MHz | 182.1 MHz | 267.7 MHz | extracted layout | CI, `osc` bench |
| highest frequency | at least 600 MHz | 789.6 MHz | 653.2 MHz | 1006.4 MHz | extracted layout | CI, `osc` bench |
| band overlap | at least 8 % | 23.6 % | 26.2 % | 20.0 % | extracted layout | CI, `osc` bench |
| fine step | at most 0.1 % | 0.0066 % | 0.0045 % | 0.0041 % | extracted layout | CI, `osc` bench, band 0 |
| final-gear kick | 2 to 3.5 units | 2.17 | 2.17 | 2.19 | extracted layout | CI, `kick` bench |
| final-gear kick, 30 mismatch samples | 2 to 3.5 units, mean and 3 sigma | 2.11 to 2.26 |  |  | extracted layout | CI, `kick` bench |
| code-line settling to 90 % | at most 1 ns | 0.36 ns | 0.46 ns | 0.27 ns | extracted layout, schematic drivers | CI, `carry` bench |
| phase hit of a carry of fine_i | at most 0.93 ps | 9.66 ps (open) | 10.73 ps (open) | 7.79 ps (open) | extracted layout, schematic drivers | CI, `carry` bench |
| static phase error | within 40 ps | -0.50 ps | +1.52 ps | -3.42 ps | schematic | CI, `bbpd` bench, `ref` from a kit buf_2 through 100 ohm and no wire (about 30 ps rise) |
| static phase error, 30 mismatch samples | within 40 ps, mean and 3 sigma | -15.2 to +12.7 ps |  |  | schematic | CI, `bbpd` bench, `ref` from a kit buf_2 through 100 ohm and no wire (about 30 ps rise) |
| divider miscounts, ratios 5 to 12 | 0 | 0 | 0 | 0 | schematic, driven by the extracted ring | CI, `div` bench |
| divider duty error | at most 4 % | 0.64 % | 0.65 % | 0.40 % | schematic | CI, `div` bench |
| bias start, 1 us and 100 us ramps | starts | yes | yes | yes | schematic | CI, `bias` bench |
| lock on transistors | locks | yes | yes | yes | extracted layout in the transistor run, behavioural ring and divider in the settling run | CI, `loop` bench |
| deterministic jitter | under 30 ps | 14.3 ps | 19.7 ps | 11.6 ps | settling run: behavioural ring and divider fitted to the extracted ring, transistor detector, with the lock point away from a carry of fine_i | CI, `loop` bench |
| spur | under -30 dBc | -40.9 dBc | -38.1 dBc | -42.4 dBc | as deterministic jitter, with the lock point away from a carry of fine_i | CI, `loop` bench |
| power, without the logic | under 16 mW | 10.97 mW |  |  | extracted layout, with the core's line drivers | CI, `loop` bench, transistor run |
| power of the logic, own activity |  | 4.44 mW |  |  | routed logic with extracted parasitics, library's typical corner, gate-level replay of the logic bench's tracking run at N = 10 | CI, `flow` bench |
| power of the core and the logic | under 16 mW | 15.40 mW |  |  | sum of the two rows above | CI, goal `power_with_logic_mw` |
| model against transistors, phase step | at most 20 % | 3.4 % | 2.9 % | 1.5 % | model against extracted layout | CI, `loop` bench |
| period law error | at most 10 % | 2.70 % | 3.04 % | 2.63 % | model | CI, `model` bench |
| loop bandwidth | 2 to 5 MHz | 4.27 MHz | 4.48 MHz | 4.37 MHz | model | CI, `model` bench, final gear at N = 10, D = 3 |
| random jitter, an estimate | at most 12 ps | 1.69 ps | 2.05 ps | 1.69 ps | model | CI, `model` bench |
| lock time from cold start, N = 6 to 12 | at most 15 us | 14.0 us | 12.5 us | 13.3 us | model | CI, `model` bench |
| drift headroom | at least 8 % | 13.6 % | 12.0 % | 8.7 % | model | CI, `model` bench |
| drift headroom and lock time at N = 6 to 12, ring's top as on transistors | at least 8 %, at most 15 us |  | 8.87 %, 12.19 us |  | model, the ss_hot law slowed until its fastest code runs at the `osc` bench's 653.2 MHz | CI, `logic` bench, top cases |
| logic setup slack, 5 % derate | at least 0 ns | +0.63 ns, worst of the library's slow and fast corners | | | routed logic with extracted parasitics | CI, `flow` bench |
| logic hold slack, 5 % derate | at least 0 ns | +0.14 ns, worst of the slow and fast corners | | | routed logic with extracted parasitics | CI, `flow` bench |
| logic routing and antenna violations | 0 | 0 | | | routed logic | CI, `flow` bench |

The fitted ss_hot law runs about 3 % fast at the ring's fastest code, so the `model` bench's drift headroom at ss_hot (12.0 %) is larger than the ring gives. Slowed until that code runs at the `osc` bench's 653.2 MHz, the law leaves 8.87 % in hand at N = 12, in band 0 at y = 8, and every ratio locks within 12.19 us without a start error (the row after drift headroom). With the top at 652 and 656 MHz and the ring's divider started at eight phases, N = 12 keeps 8.67 to 9.35 % and locks within 12.63 us.

Rows marked open do not meet their limit yet. A carry of fine_i from its binary bits to the next 128-unit group moves the ring's phase by up to the figure above, because its two sides switch on two adjacent ring nodes. The deterministic jitter and spur rows hold with the lock point away from such a carry, because the settling run's behavioural ring has none. Where fine_i crosses a multiple of 128 as it moves in lock (the `FINE_I` register), the carry's phase hit (the carry row) adds to the limit cycle.

The plots below, except the matrix plot, come from the version before the core's line drivers and D = 3 (runs of commit bd4245f, kit buf_1 cells on the lines, D = 2, a 3-unit kick) and have not been drawn again.

## Deterministic jitter across the matrix

The limit cycle of the final gear moves the time error by two fine units a cycle with a loop delay of three cycles, so the deterministic jitter follows the unit's share of the period at the locked code. The table gives the model's peak-to-peak time error of the noiseless final gear at the 500 MHz code of each filled corner of the matrix, x columns by y rows, with the fine unit and the period at that code taken from the fitted law of the corner. These are model figures (the law fits of the extracted ring with the core's line drivers at commit a64dafe, in `model/corners.json`, and the logic's twin at D = 3), drawn by the matrix part of `scripts/plot_datasheet.py` on commit bd2ed19. The model's ring has no carry of fine_i, so these figures, like the deterministic jitter row, hold with the lock point away from a carry.

| x, y | tt | ss_hot | ff_cold |
|---|---|---|---|
| 5, 4 | 17.1 ps | 21.4 ps | 12.0 ps |
| 5, 5 | 15.9 ps | 22.1 ps | 11.7 ps |
| 5, 6 | 16.2 ps | 21.5 ps | 12.1 ps |
| 5, 7 | 15.9 ps | 20.1 ps | 11.8 ps |
| 5, 8 | 14.8 ps | 20.5 ps | 10.8 ps |
| 4, 4 | 17.5 ps | 22.0 ps | 12.9 ps |
| 4, 5 | 17.1 ps | 21.4 ps | 12.7 ps |
| 4, 6 | 16.9 ps | 20.9 ps | 12.4 ps |
| 4, 7 | 15.8 ps | 20.7 ps | 11.8 ps |
| 4, 8 | 15.4 ps | 21.4 ps | 12.1 ps |

The matrix's fitted beta is 0.028 at tt and ss_hot and 0.025 at ff_cold (`model/corners.json`), so the filled corner from y = 4 to y = 8 spans about 1.10 in period and one more y column shortens the period by about 2.4 %. Along x = 5 the period law and the jitter law keep the ring's jitter as a share of the period at sigma_TP / (10 tau_P sqrt(1 + 8 beta)), whatever y is. Filling the matrix therefore lowers the period, its jitter and its step together, and their ratio stays. The final gear's kick is a share of the period too, so the plot is flat within a corner. Its spread of 1 to 2 ps at a corner comes from the band that each code lands in, whose unit share differs by a few per cent, and from the sub-unit frequency residue of each code, which moves the limit cycle's shape. The corner matters far more than the position in the matrix. The search always uses x = 5, and the law reaches 500 MHz at x = 4 too, at every y and corner.

## Area

| Part | Area | Source |
|---|---|---|
| `vmc_stage` | 12176 um² | extracted layout, CI, `signoff/stage.toml` |
| ring core (five stages and the header) | about 0.067 mm² | estimate from five stages and about 5800 um² of the header's gate and resistor body area, without its wiring |
| `vmc_ctrl` | 0.220 mm² of core, 10148 cells | routed layout, the `flow` bench in the timed CI run of commit 004e161 (core at 40 % utilisation) |
| detector, divider, bias, output buffer | not yet measured | not drawn yet |

## Plots

The plots are drawn by `scripts/plot_datasheet.py` (`make plots`) from the run folders given to it, and the layout by `scripts/plot_layout.py` (`make layout-plot`).

![Band windows](tuning.png)

Each band's lock window at tt, ss_hot and ff_cold (extracted stage, `osc` runs at commit bd4245f).

![Cold start](cold_start.png)

A cold start at tt with N = 10, the logic's RTL in cocotb around the tt law fitted to the extracted ring (model, `scripts/coldstart_trace.py` at commit bd4245f): frequency error of the codes in force and time error against time, with the search phases and gears shaded.

![Phase noise](phase_noise.png)

Phase noise by source at tt, an estimate (model, `model` run at commit bd4245f, ring noise simulated on the extracted stage).

![Settling run](lock_transient.png)

The time error and fine_i in the `loop` bench's settling run at tt after a 20 ps phase step in final gear (behavioural ring and divider fitted to the ring of extracted stages, transistor detector, logic in `d_cosim`, run of commit bd4245f, which printed a deterministic jitter of 15.28 ps).

![Jitter across the matrix](matrix_jitter.png)

Deterministic jitter against the locked code's position in the matrix (model, D = 3 and the 2-unit kick, fitted laws of the extracted ring with the core's line drivers at commit a64dafe), with the loop bench's settling runs of the CI run of commit bd2ed19 marked as stars.

![Stage layout](stage_layout.png)

The layout of `vmc_stage`, drawn from the GDS that `make gds` writes.
