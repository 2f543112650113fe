Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had no part in it and worked only from the specification and the plan. Each finding below was shown with a worked case. A second reading of the plan found cases 12 to 15, and each of them was checked against the design as it stands. The first closed loop on transistors was then reviewed as a whole (netlists, benches, the loop bench's script and the waveforms of a ``make loop`` run at tt), which found cases 16 to 20. The self-calibrating loop with its drawn stage and the logic's flow was reviewed in the same way, from a whole CI run pinned to two cores with its waveforms and cosim logs, which found cases 21 to 25. The fixes are in the plan and in the design. No limit was eased.

A test or run marked *later* belongs to a part that is not built yet. Its item stands in ``signoff/pending`` until it runs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Pull-in after the count search. About 2 % of frequency error is left, and a 4-unit gear-0 kick needs an integral step 5 to 80 times the kick to pull in within 2 us, which leaves no bounded limit cycle.
     - serious
     - Gear table of 64, 16, 4 and 1 units scaled by a per-band table of the unit's share of the period, with an integral step of at most 1/8 of the kick in every gear.
     - Logic testbench ``tb_loop_filter`` (gear table, step). Model ``lock_us`` at every corner, ratios 6 to 12, both signs (*later*).
   * - 2
     - Duty bias. A divider retimed to rising ring edges is high 3 of 7 ring periods at N = 7, so the detector reports early 43 % of the time while the loop slips and the integral path runs the wrong way.
     - serious
     - Divider duty within half a ring period of 50 % at every ratio, with a falling-edge half step at odd ratios.
     - ``div`` bench, rows ``divider_duty`` and ``divider_ratios`` at every corner. Model ``lock_us`` at N = 7, 9 and 11 with the measured duty (*later*).
   * - 3
     - Gear schedule. Halving a 4-unit kick three times leaves half a unit or nothing in the last gear, and a loop with only an integral path diverges.
     - serious
     - Per-gear table whose last row kicks by exactly one unit.
     - ``tb_loop_filter`` checks the final kick. Model cold start (*later*).
   * - 4
     - Lock test. With D = 2 a noiseless limit cycle holds each sign for 2D + 1 decisions or more, so a test of 8 sign changes in 32 cycles never fires and the loop stays in gear 0.
     - serious
     - Lock when no run of equal decisions is longer than half the gear's noiseless limit-cycle period plus two and fine_i has moved less than a gear-dependent bound. Both thresholds come from ``rtl/lock_thresholds.py``.
     - ``tb_lock`` on a noiseless sampled loop. The ``loop`` bench reads ``locked`` from the logic's own flag.
   * - 5
     - Transistor loop length. A 100 ps starting error needs 33 to 106 cycles at 1 to 3 ps a cycle, so 40 measured cycles would hold the slew, and a run long enough to settle takes 40 to 80 min a corner.
     - serious
     - Start in final gear at the codes measured at that corner with a 20 ps phase step. The CPU time was measured at tt and the two-run route is used (see the design notes).
     - ``loop`` bench at every corner: the settling run, the ten-cycle transistor run and its CPU estimate.
   * - 6
     - Range. Band 0 must give 648 MHz at ss_hot, so N = 6 at ff_cold needs 5.9 to 1 in period, and bands of 4 to 1 reach only 302 to 350 MHz.
     - serious
     - About 5.3 to 1 in node capacitance from the band and fine banks, and every band's window covers its step to the next band with 8 % to spare.
     - ``osc`` bench, rows ``tuning_low``, ``tuning_high`` and ``band_overlap`` at every corner.
   * - 7
     - Header in saturation. vring falls from 1.71 to 1.51 V as Y goes from 4 to 8, the filled corner spans 13 % instead of 24 % and the fitted beta halves.
     - serious
     - PMOS header in triode with about 0.15 V of drop and 34 pF of decoupling. The law is fitted with the header in place.
     - ``osc`` bench with the header in place. Model ``period_law`` at every corner (*later*).
   * - 8
     - Drift headroom. 8 % in hand plus the 6.1 % largest Y step plus one count at W = 64 needs 17.3 % of fine range.
     - moderate
     - fine_i of 13 bits with at least 18 % of range in band 15.
     - Model ``headroom_pct`` at ff_cold, N = 7 (*later*).
   * - 9
     - Bandwidth. With D = 1 the linearised bandwidth at ss_hot is 5.2 to 5.7 MHz.
     - moderate
     - D = 2.
     - ``tb_loop_filter`` checks D = 2. Model ``bandwidth_mhz`` at every corner (*later*).
   * - 10
     - Spread spectrum. A 0.5 % down-spread at N = 6 needs a ratio of 5.97, and leaving the mode at the bottom of the triangle leaves 0.5 % for the final gear.
     - moderate
     - Divider range 5 to 12, down-spread between N - 1 and N, entry and exit only at the zero-offset point.
     - ``div`` bench over ratios 5 to 12. Model run of the mode (*later*).
   * - 11
     - Oscillator sweep time. 64 codes at a 10 ps step take 12 to 44 min a corner.
     - moderate
     - Codes stepped inside one transient at 50 steps a cycle.
     - ``osc`` bench, and the CI wall time in the design notes.
   * - 12
     - Loss of lock goes unseen. A supply step that slows the ring faster than fine_i can follow makes the detector slip a cycle every 50 reference cycles, which never makes a run of 64 equal decisions, so ``locked`` stays high at the wrong frequency.
     - serious
     - The frequency counter keeps running in lock. ``locked`` needs its count within two of W, a count outside that declares loss of lock, and writing n reruns the search. This comes with the counter and band search.
     - Logic testbench with a slipping model loop, and a model run of a supply step (*later*).
   * - 13
     - Spread-spectrum slope. The triangle moves 0.000625 % a cycle, which is as fast as or faster than the final-gear integral path can follow in band 15, so the loop slips.
     - moderate
     - Feed the triangle's known slope into fine_i every cycle, scaled by the band's unit table, so the loop corrects only the gain error.
     - Model run of the mode in band 15 (*later*).
   * - 14
     - Reserve toward slower codes. A search that lands at the unfavourable end of fine_i leaves under 1 % toward slower codes, so a small drift drops lock.
     - moderate
     - The search will place fine_i so that a stated reserve remains on both sides after the matrix step and the count uncertainty.
     - Model check of both sides at every ratio (*later*).
   * - 15
     - Major carry of fine_p. A one-unit final kick alternates fine_p between 63 and 65 across its binary carry, where a 3 % error of the 64-unit bit cancels the kick.
     - serious
     - The final-gear kick has its own cell (``fine_k``) and fine_p is held at 64 in gear 3. The cell now holds six units and kicks three (case 16).
     - ``tb_loop_filter`` checks fine_p and fine_k in gear 3. The ``kick`` bench measures the kick and the carry of fine_i from its binary bits to a 128-unit group over 30 mismatch samples and at every corner (rows ``kick_units`` and ``carry_step_units``).
   * - 16
     - The final gear cannot hold lock. Iterated bit for bit as the logic ran it, a frequency step of only 5 fine units (0.016 % at tt, about a quarter of a millivolt of supply at 0.065 % per mV) made a run of 68 to 73 equal decisions, tripped the 64-decision loss-of-lock rule and restarted the search, with the time error at 49 to 57 ps at tt.
     - serious
     - Loss of lock comes only from the frequency counter or from fine_i at an end. Long runs of equal decisions move the filter back one gear instead, and the final gear kicks three units from a 6-unit ``fine_k`` cell with an integral step of 3/8 unit. The header also filters its gate, which lowers the supply's share of the ring's phase noise.
     - ``tb_track`` and the twin's ride-through test (0.1 % steps at three unit sizes, both signs, three limit-cycle phases). The logic bench's 0.1 % and 2 % steps. The model bench's step figures.
   * - 17
     - The preset run measured the ring's start, not its drift. The ring settles from its start with a time constant of about 4 ns and then holds its period within 0.15 ps, but the preset window began at 8 ns, so the transistor run started 6 to 7 units off and its time error ran away by up to 45 ps. The start came from control-buffer inputs held at half supply until the logic's outputs were defined, and from ring nodes started at vdd above vring.
     - serious
     - Hold every buffer input at its preset level until the logic drives it, start the ring and header nodes at their running values, and open the preset window and the first reference edge only after the ring has settled.
     - ``loop`` bench, transistor run: its peak-to-peak time error is printed as ``transistor_error_pp_ps`` beside the settling run's deterministic jitter.
   * - 18
     - The transistor run's sign check passes a stuck detector. When every judged decision has one sign, as in the drifting run of case 17, no decision can be found against its sign.
     - serious
     - Start on frequency so that decisions alternate, and fail a run whose decisions never change sign.
     - ``tests/test_loopcheck.py`` (a stuck detector fails). The logic bench's stuck-detector case.
   * - 19
     - CI does not fit a 2-core machine once the model, the logic bench, the faults and the mismatch run are added.
     - serious
     - Cheaper benches with no corner or sample dropped: the divider bench driven through the real output buffer instead of the whole ring, a longer settling-run step between reference edges, the loop preset from the ring fit, shorter ``osc`` windows. The whole CI is timed side by side with the version before it, each pinned to its own two cores.
     - ``time taskset -c`` of both versions' CI on clean clones, recorded in ``doc/design_notes.md``.
   * - 20
     - ``make loop`` ended in an error although the loop locked, because a figure was missing, and the bench stopped without the project's Python environment on PATH.
     - moderate
     - The bench command calls the project's environment itself, and the loop bench prints every figure.
     - ``make loop`` at tt.
   * - 21
     - The code lines' drivers set a delay of their own. Kit buf_1 cells lift a 0.64 pF group line to 90 % in 12.4 ns at tt and 16.4 ns at ss_hot while the binary bits fall within a few nanoseconds, so a step of fine_i from 4095 to 4096 loses 42 to 60 ps of time error, and a lock point beside a group boundary dithers across it.
     - serious
     - The analog core holds its own line drivers (``vmc_linedrv``), each sized to its extracted line load and to one common delay, so every fine, proportional and kick line settles to 90 % within about 0.5 ns at ss_hot, rising and falling. All code lines leave the logic's output flops on one edge. The carry still moves the clock by up to about 10 ps, because its two sides switch on two adjacent ring nodes. Study runs with both sides on one node, switched in a fixed window of the ring's phase, stayed within 0.45 ps at every corner, but that arrangement is not built, so the part stands as ``pll:spec:carry_loss`` with its three attempts in the design notes.
     - ``carry`` bench at every corner: settling by kind of line (row ``line_settling``) and the time error of the steps 4095 to 4096 and back and of the binary major carry (row ``carry_loss``).
   * - 22
     - The final gear's bandwidth follows the loop delay, not the kick, because the limit cycle sets most of the detector's spread. With D = 2 the model read 6.7 to 6.8 MHz at every corner.
     - serious
     - D = 3 from a register on every code output, a final-gear kick of 2 units from a 4-unit ``fine_k`` cell with the integral step at 1/8 of it, lock thresholds regenerated for the new delay, and the kick rows' bounds derived again (they tightened).
     - ``model`` bench, ``bandwidth_mhz`` at every corner. ``loop`` bench, ``dj_pp_ps`` and ``spur_dbc`` at every corner. Logic bench at D = 3. ``tests/test_kick_bounds.py``.
   * - 23
     - The logic computes its gear products and the search's prediction in one reference cycle, so setup misses by 23 ns at the library's slow corner, the flow is too slow for CI and its power rests on an assumed activity.
     - serious
     - Register the products that change only with the gear or the band, serialise the search's arithmetic, and take the logic's power from its own switching activity.
     - The kicks, integral steps and move limits of every gear and the search's band products are registered when the gear or band changes, and a write to a gear or scale register holds the filter for the two cycles the products need. ``tests/test_logic_trace.py`` holds every output of the logic cycle for cycle against a trace of the logic before the change. The ``flow`` bench in CI gives rows ``logic_setup_slack``, ``logic_hold_slack`` and ``logic_route_violations``, and the row ``logic_power`` with the goal ``power_with_logic_mw`` takes the logic's power from a gate-level replay of the logic bench's tracking run on the routed netlist.
   * - 24
     - ngspice drops the temperature coefficient of the kit's xhigh_po resistor from the combined model card, so the bias and header runs at -40 and 125 C miss the resistor's swing, and with it emulated the top of the range at ss, 1.71 V and -40 C falls to 576.7 MHz.
     - serious
     - Apply the kit's coefficient in every deck that holds the bias or the header, then widen the header and rebalance the band capacitance so the range holds with 3 % to spare at every crossing.
     - Not taken yet. In study runs the coefficient, restored by a resistor beside each body, and a 480 um header held the range with 3 % to spare at every corner and crossing, but the bottom of the range at ff_cold then left the search too little reserve at 300 MHz and the cold starts at N = 6 failed there (see the design notes). Stands as ``poly_tempco`` and ``crossing_ss_cold_high`` in ``signoff/pending``.
   * - 25
     - The matrix's fitted beta is about 0.028, not the 0.08 of the first sizing, so the filled corner spans 1.10 in period and a column moves the period by about 2.4 %. Along x = 5 the jitter's share of the period does not depend on y, and the final gear's deterministic jitter follows the kick's share of the period, so the datasheet's plot across the matrix is flat within a band.
     - moderate
     - The stage's comment gives the fitted beta (0.025 to 0.028), and the README's period control and the datasheet explain what the filled corner buys: the period, its jitter and its step fall together, and the spread in the plot comes from the band and the code's frequency residue.
     - ``model/corners.json`` against the stage's comment, the README's period control and the datasheet's matrix table, read when they were written.
   * - 26
     - With the ring's top at 652 to 656 MHz at ss_hot, N = 12 cold starts ended in ``cal_fail`` on band 0's margin toward faster codes.
     - serious
     - Band 0 keeps y = 8 whenever fine_i reaches the target.
     - Logic bench, top cases.
