# echelon-eye

Echelon-eye is a 10-bit, 500 kS/s SAR ADC hard macro on IHP SG13G2, the diagnostics converter of an optical-transceiver chip. It digitises received optical power, laser bias current and die temperature from a 1.2 V supply (1.08 V to 1.32 V) over -40 C to 85 C, with a 1.6 Vpp differential full scale. The clock (16 MHz) and the references (1.0 V and 0.2 V) come from outside the macro.

The comparator is an eye-opening VCO comparator. An NMOS input pair on the DAC top plates, in weak inversion with diode loads, sets the currents of two five-stage ring VCOs: each side's diode load is mirrored into the PMOS starve device of every stage of its ring, and a copy of it into an NMOS diode that starves every pull-down, so both edges of every stage follow the input. The bias stays on between trials, and each ring has its own RUN buffer. The rings race into a flip-flop phase detector with a deliberate dead zone. Each detector flop is held in reset until its own ring's first falling tap edge, so the first edge that can decide is the second rising one, fourteen stage delays after RUN, which sees nearly the offset of the loops. Its data is the other ring's late flag, high while that ring's tap is low or while that ring has not yet armed, so a lead of more than half a loop still names the leading ring. A small input keeps both rings running, so the phase lead grows with the loop count while the jitter grows only with its square root, until the detector fires or the loop counter forces a decision. A forced decision is taken from a mutex into which the taps of both rings race, so it names the ring that led the last loop and sits at the detector's balance. Around it are bootstrap-free CMOS sampling switches, two binary cap_cmim arrays with conventional switching, a 6-bit capacitive offset trim whose bits are pins, and SystemVerilog SAR logic with the loop counter. The comparator (vco_core with the input pair, bias and both rings, and vco_decide with the decision logic) is drawn; every other block is a schematic.

## Block diagram

```
 VINP ─[dac_switch x11]─┬─ cdac (P) ─ TOPP ─┬─[top_switch]─ VCMC ─ vcm_divider
                        │   trim_dac ───────┤
 VREFP, VREFN ──────────┤                   ├── vco_comparator: vco_core + vco_decide (drawn) ── DONE, DEC, LOOP
                        │   trim_dac ───────┤          ▲ EN, FORCE
 VINN ─[dac_switch x11]─┴─ cdac (N) ─ TOPN ─┴─[top_switch]       │
        ▲ SAMPLE, B[9:0]        ▲ TOPRST, TRIM[5:0]     echelon_eye_logic: sar_logic + loop_counter
 CLK, RST_N, TRIM[5:0], TRIM_SEARCH ─────────────────▶ DOUT[9:0], READY, LATE
```

## Results

The figures below were read from one `.ci/run` in a clean clone at commit 984aa61, with an empty HOME and shared/ beside the clone, which ended `SIGNOFF PASS` for both configurations (exit 0) after 58 minutes on 8 cores. Its circuits are those of the run at 817b165 (drawn vco_decide, armed detector with late flags), and every figure equals that run's to its printed digits except offset_after_trim, which is now taken from the rings' lead (see below), and the rows of the short comparator bench, which are new. Every transistor bench simulates the extracted vco_core and vco_decide (capacitance only) with the schematics of the other blocks. Offsets come from 12 fixed-seed mismatch samples at each corner and the model's rows from 8. The noise figures are estimates from .noise, since ngspice transient is noiseless. signoff/pending holds only ci_time, which no configuration judges.

| Row | Limit | Figure | Run | From |
|---|---|---|---|---|
| conversion_typical: 8 DC levels at typ, TRIM 32 | at most 2 LSB | 0 LSB (all eight codes exact, no LATE) | convert, typ | extracted comparator |
| static_after_trim: 8 DC levels after the production trim, every corner | at most 2 LSB | 0 LSB at typ and slow_cold, 1 LSB at fast_hot (the lowest level, 5 for 4); trim code 32 at every corner; no LATE | static | extracted comparator |
| comparator_time: longest decision incl. forced | at most 120 ns | 26.7 / 36.0 / 55.5 ns (fast_hot / typ / slow_cold) | comparator | extracted comparator |
| comparator_correct: wrong or later than 90 ns | 0 | 0 at every corner, 31 enables each | comparator | extracted comparator |
| offset_before_trim | within +-40 mV | -4.655 to +4.655 mV | offset | extracted comparator |
| offset_after_trim | at most 1 mV | 0.589 mV at typ, 0.813 mV at slow_cold, 0.725 mV at fast_hot (worst of 12 samples, lead at the forced loop; the bisected bracket's far edge gave 0.7 / 0.9 / 0.8 mV at 817b165) | offset | extracted comparator |
| sndr: -0.5 dBFS coherent sine | at least 56 dB | worst of 8 samples 60.67 dB at typ, 60.60 at slow_cold, 60.59 at fast_hot | model | model |
| inl | within +-1 LSB | 0.35 / 0.31 / 0.38 LSB worst at typ / slow_cold / fast_hot | model | model |
| power at typ, 500 kS/s | at most 150 uW | 97.7 uW (VDD 91.1, VREFP 7.1, VREFN -0.5), first whole conversion period after reset | power, typ | extracted comparator, synthesised logic on transistors |
| model_agreement: model against transistors on the 8 levels | within +-1 LSB | 0 LSB at typ and slow_cold, 1 LSB at fast_hot (model without its noise estimate, as the transient has none) | static | model and extracted comparator |
| logic_bench, logic_reset | 0 | 0 failures of 104 checks, 0 unknown outputs | logic | RTL and model |
| logic setup and hold slack, route violations | at least 0 ns, 0 | 0.867 ns, 0.123 ns, 0 | flow | routed logic |
| sndr_stretch, mean_loops (stretch) | 59 dB, 3 loops | 60.59 dB worst, met at every corner; 14.3 to 18.3 loops, missed at every corner | model | printed only |

The project's own rows, from the same run:

| Row | Limit | Figure | Run |
|---|---|---|---|
| ring_offset: offset a loop less offset of the armed edge | at most 1 mV | 0.09 to 0.68 mV at typ, 0.001 to 0.57 at slow_cold, 0.08 to 0.76 at fast_hot | model |
| forced_threshold: nominal core, bisected to 0.02 mV | within +-0.1 mV | 0.023 mV at every corner | threshold |
| lead_growth: lead gained a loop at 0.1 mV against the free rings' | at least 0.5 | 0.754 / 0.754 / 0.743 (typ / slow_cold / fast_hot) | threshold |
| comparator_noise_one_loop | at most 0.5 mV | 0.145 / 0.181 / 0.200 mV (slow_cold / typ / fast_hot) | noise |
| comparator_noise_nmax | at most 0.2 mV | 0.057 / 0.070 / 0.077 mV (slow_cold / typ / fast_hot) | noise |
| static_late: static levels ending with LATE | 0 | 0 at every corner | static |
| convert_late: converted levels ending with LATE | 0 | 0 at typ | convert |
| dac_binary: bit 9 against bits 0 to 8 plus the dummy | within +-0.1 % | -0.0002 % worst (fast_hot) | cdac_char |
| tracking_tau: largest tracking time constant over 0.2 V to 1.0 V | at most 50 ns | 11.0 ns at slow_cold, 3.6 ns at typ, 2.1 ns at fast_hot | switch_tau |
| trim_step_low, trim_step_high: trim step from code 0 to 63 | 1.29 to 1.55 mV | 1.326 to 1.328 mV | trim_step |
| comparator_short_correct: seven enables, wrong or later than 90 ns | 0 | 0 at every corner | comparator_short |
| vco_comparator: core_decision_time, core_errors (short bench) | 120 ns, 0 | 26.68 / 36.02 / 55.51 ns, 0 errors at every corner (the 31-enable bench gave 26.68 / 36.03 / 55.51 ns at 8cd6c2f) | vco_comparator.toml |

All four planted faults were caught in that run: the decision gate wired to the N-side detector flop (tests/faults/vco_decide_swapped_flop.patch) fails comparator_short_correct (6 wrong decisions of 7 at every corner), a ring stage left unwired in the layout script (tests/faults/vco_core_open_stage.patch, which opens stage 2 of both rings, since they are one cell) fails lvs, the SAR register keeping a rejected trial bit (tests/faults/sar_keeps_trial_bit.patch) fails logic_bench, and bits 7 and 8 swapped in the array (tests/faults/cdac_bits_swapped.patch) fail the model's rows in `make check-model`, its own check.

The threshold bench runs the nominal extracted core with the rings free at 0.1 mV either side of the forced threshold and at 2 mV. Its lead a loop per millivolt, over the loop period, is held within a factor of 1.7 over the corners:

| Corner | Loop (ns) | Lead a loop (ps per mV) | Lead over loop (% per mV) | FORCE after EN (ns) |
|---|---|---|---|---|
| slow_cold | 7.28 | 175.8 | 2.41 | 55.1 |
| typ | 4.72 | 84.2 | 1.78 | 35.8 |
| fast_hot | 3.50 | 50.3 | 1.44 | 26.5 |

![lead against loop count](doc/plots/lead_loops.png)

The plot shows the lead of ring P at each loop from that run, 0.1 mV above and below the forced threshold. It grows by a steady step every loop on both sides at every corner, so the rings do not pull into lock near balance. The step is larger above the threshold than below it (lead_growth 1.25 and 0.75 at typ), because the forced threshold (0.023 mV) lies about 0.025 mV above the balance of the loops (-0.0025 mV at typ).

The offset before trim is the code that the search finds at 1.2 V and 27 C, times the nominal step, so it is known to one step (1.33 mV). After trim, the flip point is taken at the corner's own supply and temperature from one front-end deck of two cycles, at -0.7 and +0.7 mV, in which the rings run past DONE until the loop counter raises FORCE (a copy of the RUN gate takes FORCE in place of DONE, and the counter's DONE input is held low). The flip point is where the lead of ring P at LOOP edge NMAX, the loop of a forced decision, crosses zero, interpolated linearly between the two inputs, and after_mv is its magnitude. A zero outside the two inputs takes a second deck 0.1 mV either side of the point extrapolated from the first. Every sample of the offset bench is within 1 mV after trim at every corner. The drift of the offset from 1.2 V and 27 C to the corners is not measured apart.

Until the CI run at 817b165 the flip point was bisected on the decisions to 0.1 mV, six decks a sample, and after_mv was the far edge of the bracket. `make offset-compare` still runs that bisection beside the lead (`signoff sim ... offset --at bisect=1`, 4 samples a corner), and `scripts/offset_table.py` tabulates both. Its run on commit f4ea304 (extracted comparator) gave:

| Corner | Sample | Trim code | Bisected bracket (mV) | Bisected after_mv | Lead flip (mV) | Lead after_mv | Lead decks (s) | Bisection decks (s) |
|---|---|---|---|---|---|---|---|---|
| typ | 1 | 32 | -0.3 to -0.2 | 0.3 | -0.3058 | 0.3058 | 1 (76) | 6 (140) |
| typ | 2 | 31 | +0.5 to +0.6 | 0.6 | +0.5325 | 0.5325 | 1 (73) | 6 (147) |
| typ | 3 | 31 | -0.2 to -0.1 | 0.2 | -0.1398 | 0.1398 | 1 (74) | 6 (142) |
| typ | 4 | 31 | -0.2 to -0.1 | 0.2 | -0.1902 | 0.1902 | 1 (69) | 6 (165) |
| slow_cold | 1 | 32 | -0.3 to -0.2 | 0.3 | -0.3170 | 0.3170 | 1 (75) | 6 (170) |
| slow_cold | 2 | 32 | -0.7 to -0.6 | 0.7 | -0.7144 | 0.7144 | 2 (145) | 6 (176) |
| slow_cold | 3 | 31 | +0.1 to +0.2 | 0.2 | +0.1054 | 0.1054 | 1 (84) | 6 (170) |
| slow_cold | 4 | 31 | -0.2 to -0.1 | 0.2 | -0.1860 | 0.1860 | 1 (78) | 6 (179) |
| fast_hot | 1 | 32 | -0.6 to -0.5 | 0.6 | -0.6074 | 0.6074 | 1 (78) | 6 (182) |
| fast_hot | 2 | 31 | +0.4 to +0.5 | 0.5 | +0.4108 | 0.4108 | 1 (76) | 6 (153) |
| fast_hot | 3 | 31 | -0.6 to -0.5 | 0.6 | -0.5481 | 0.5481 | 1 (73) | 6 (151) |
| fast_hot | 4 | 31 | -0.2 to -0.1 | 0.2 | -0.2138 | 0.2138 | 1 (72) | 6 (149) |

The trim codes and brackets are those of the earlier runs. Seven lead flips lie inside their brackets, and five lie 0.002 to 0.017 mV below a negative bracket. The lead's zero is not exactly the decisions' flip, for two reasons. A forced decision needs ring P a little ahead at LOOP edge NMAX to decide 1, so the decisions flip 0.02 to 0.045 mV above the lead's zero (sample 1 at each corner, swept in steps of 0.01 mV), as the nominal core's forced decision flips 0.025 mV above the loops' balance in the threshold bench. And on the front end the lead grows faster within about 0.1 mV of its zero than further out, so a line through inputs at +-0.7 mV lands 0.035 mV below to 0.015 mV above the zero found from inputs within 0.2 mV. A negative flip therefore reads slightly high and a positive one up to about 0.07 mV low against the decisions, so after_mv is no longer an upper bound as the bracket's far edge was. The lead decks took 974 s of ngspice's analysis time for the 12 samples against 1,924 s for the bisection decks of the same run (elapsed time, three runs side by side).

The ring_offset row is met on every sample at every corner. Each stage edge carries its own starve device's mismatch, so the first rising tap edge, which follows four stage delays and two inverters from RUN, saw another offset than the loops (up to 2.6 mV in the CI run at 058f49a). Each detector flop is now held in reset until its own ring's first falling tap edge, so the first edge that can decide is the second rising one, which averages fourteen stage edges. A detector armed that way alone decided trials of some tens of mV with the wrong sign, because the lead at the second edge can then exceed half a loop and the flop then reads the other ring's previous edge. Its data is therefore the other ring's late flag, a NAND of that ring's tap and its arming flop, so a ring that finds the other not yet armed fires for itself (doc/failures.rst, comparator core). Both the armed edge and the late flag are drawn in vco_decide.

The noise estimate adds the input pair's noise over the bandwidth of one loop (or NMAX loops) to each ring's timing jitter per loop, referred to the input through the measured lead. Both figures meet their budget at every corner with a margin of at least 2.5.

| Power at typ | uW | Part |
|---|---|---|
| VDD | 91.1 | |
| VREFP | 7.1 | |
| VREFN | -0.5 | |
| total | 97.7 | power bench, first whole conversion period after reset |
| comparator bias, always on | 52.9 | VDD 48.1 and VREFP 4.7 uW, an operating point of the extracted core alone with RUN low, run outside the benches on an earlier tree and not repeated on this one |
| the rest | 44.8 | rings while running, decision logic, DAC and trim switching, divider, logic |

The comparator's bias alone takes 54 % of the total, against a total of 46.2 uW with the first core. The total rose from 93.1 uW in the CI run at 134aa9d, with the armed detector, its late flags and the wider dead zone; the parts of that rise were not measured apart. Its bias now stays on between trials, so the mirror gates and their decaps are settled when the rings start, and the pair runs at twice the earlier current (four reference units of about 4.7 uA in the tail), with a copy of each side into the NMOS diode that starves the pull-downs. The whole stays 52 uW under the 150 uW limit.

The comparator enables at +-0.2, +-0.4 and +-0.75 V, each followed once by +-0.78 mV of the same sign and once of the opposite sign, then at 0 V (forced), at +-0.39 mV, and at +-24 and +-36 mV, where the lead at the armed edge passes half a loop at some corner. The slowest decision is forced, 55.5 ns after EN at slow_cold, which leaves 35.1 ns of the 90.6 ns slot at 55 % duty. +-0.39 mV takes 16.0 / 17.1 / 26.5 ns and +-24 mV 4.9 / 6.6 / 9.8 ns (fast_hot / typ / slow_cold). On a copy with each late flag's arming input tied high, the bench at typ decided +24 and -24 mV with the wrong sign (a `signoff sim` run on the schematic vco_decide, outside CI). The tracking distortion of the bootstrap-free switch was estimated at about -79 dBc HD3 for the 30.6 kHz tone at slow_cold, by a short calculation from the switch_tau curve outside the benches, not from a transient.

### CI time

The whole run at 984aa61 took 57 minutes 49 seconds on 8 cores and used 414 CPU-minutes (user 24,733 s and system 118 s of `.ci/run` and every process under it, from `/usr/bin/time`), against 92 minutes and 643 CPU-minutes at 817b165. On a machine with 2 cores the same work would take at least 207 minutes, past the 120 minutes at which a run does not land, and the target of 30 minutes on 8 cores and 200 CPU-minutes is not met, so ci_time stays in signoff/pending.

| Bench | Runs at 984aa61 | CPU-minutes at 984aa61 | 817b165 (elapsed minutes) |
|---|---|---|---|
| static | 3 corners, a search, four 4.4 us decks of two levels side by side, and the model on the eight levels | 128 | 187 |
| offset | 36 samples, each a search of six or seven decks and one or two lead decks | about 102 | 228 |
| model | 24 runs (8 samples a corner), each a characterisation and three model runs | 49 | 74 |
| convert | 1, four 4.4 us decks of two levels side by side | about 38 | 62 |
| power | 1, 2.6 us with the synthesised logic on transistors | 25 | 36 |
| threshold | 3 corners | 15 | 21 |
| comparator | 3 corners, 31 enables | 11 | 18.5 |
| noise | 3 corners | 10 | 13 |
| comparator_short | 3 corners, 7 enables | 3 | new |
| swapped-flop fault | comparator_short at 3 corners | 3 | about 30 (the 31-enable bench) |
| flow, logic, cdac_char, switch_tau, trim_step | 1, 1 and 9 | about 2 | about 2 |
| the rest | build, pytest, vco_comparator.toml (DRC, LVS, extraction, comparator_short at 3 corners, layout fault), the logic and array faults | about 28 | |

The CPU time of each process was read from /proc every 2 s from minute 20 of the run to its end; a process gone before then is not in that record. The static, model, power, threshold, comparator, noise and short-bench figures are read that way, and the static bench's six search decks a corner are added at 0.35 CPU-minutes each. For the convert bench, which ended at minute 23, the CPU-minutes are its decks' elapsed time (91.4 minutes) times the ratio of CPU to elapsed time of the static bench's level decks, which ran beside them (116.2 of 280.0 minutes). For the offset bench, 191 of its 256 decks were read (76.3 CPU-minutes), and the other 65 are counted at the same mean. The rest is the remainder of the whole. The column for 817b165 holds ngspice's elapsed time summed over a bench's decks, as the README of that run gave it, which counts time spent waiting for a core.

What changed, each with its figures before and after on the same corner and sample. Every run simulates the extracted comparator with the other blocks as schematics. The deck figures come from runs outside CI on this machine: the conversion pair as two ngspice decks side by side, the offset figures from `make offset-compare`'s command on commit f4ea304, and the comparator decks from `signoff sim` on the long bench at 8cd6c2f and the short bench at 726af4d; the deck times of CI are those of the run at 984aa61.

| Change | Before | After |
|---|---|---|
| static levels in four decks of two from reset, side by side, in place of one 16.4 us deck | one deck of about 55 minutes a corner | decks of about 23 minutes on the clock each in CI; codes, trim codes, LATE and the model's codes the same at every corner |
| convert levels in four decks of two in place of two of four | two decks of about 31 minutes | decks of about 23 minutes on the clock each in CI; all eight codes exact, as before |
| no bench buffer on CLK in the converter rig, whose clock reaches only the logic's bridge | one conversion at typ (code 4, nominal, from reset, 2.4 us): 294 CPU-s, 9,898 accepted and 3,700 rejected timepoints, 50,840 Newton iterations | 258 CPU-s, 8,316 and 3,098 timepoints, 42,462 iterations, the same code (both decks run side by side with `.options acct`) |
| offset after trim from the rings' lead in one or two decks in place of a six-deck bisection | 12 samples: 1,924 s of bisection decks | 974 s of lead decks (table under Results) |
| short comparator bench for the swapped-flop fault and vco_comparator.toml | 244 to 322 s of ngspice analysis time a corner (31 enables) | 61 to 76 s a corner (7 enables), the same decision_ns to 0.01 ns |

The longest single run is now the power bench's 2.6 us transient with the logic on transistors (40 minutes on the clock in CI, 25 CPU-minutes). NMAX = 4 was tried and taken back out, because lead_growth fell to 0.43 at slow_cold (doc/failures.rst, section CI time). A looser tolerance moved the offsets and stopped the convert and comparator transients, so every bench keeps reltol at 1e-4.

## Comparator layout

The comparator is two leaf cells. vco_core holds the rhigh reference with the bias diode, the tail, the input pair, the diode loads with their copies into the nmos diodes, the four MIM decaps, one RUN buffer a ring, and both five-stage rings (both edges starved) with their three-inverter taps. It is drawn by `layout/vco_core.py`, a KLayout script that places the kit's PCells and draws every wire by coordinate, and `make` writes build/gds/vco_core.gds from it. vco_decide holds the dead-zone delays, the detector flops with their arming flops and late flags, the mutex arbiter, and the loop and done logic, all kit cells. It is drawn by `layout/vco_decide.py`, which places the kit's standard cells from sg13g2_stdcell.gds and wires them by coordinate on Metal2 and Metal3, and `make` writes build/gds/vco_decide.gds from it. spice/vco_comparator.spice joins the two.

One band cell holds a ring with its RUN buffer, its diode load, copy and nmos diode, its two decaps (over the rows, on Metal5 and TopMetal1) and its own VDD and VSS rails. It is placed above the axis for ring P and mirrored below it for ring N, so the two rings are the same wiring. The rails of the bands and the pair's own substrate rails meet only on the Metal3 buses at the left edge, which carry the VDD, VSS and RUN pins. The input pair lies on the axis between the bands: 16 fingers of 5/0.5 um in the order ABBABAAB ABBABAAB (common centroid), each B finger an A finger turned by 180 degrees, so that the row turned about its centre swaps INP with INN and dp with dn; dp and dn each rise on Metal3 at the centre into their band. The tail (four 1/1 um devices) and the bias diode sit right of the pair on the axis, and the rhigh resistor runs up the right edge.

![vco_core layout](doc/vco_core_layout.png)

| Item | Figure |
|---|---|
| area | 1795 um2, 38.5 x 46.6 um (budget 2,500 um2) |
| DRC (kit KLayout deck, one thread) | no violation |
| LVS (Magic and Netgen) | 79 devices and 10 ports match |
| extracted wiring, capacitance only | 152.4 fF in all |
| ring nodes, ring P / ring N | 0.14 to 3.28 fF a node, equal to within 0.005 fF |
| dp / dn | 28.240 / 28.244 fF (0.012 %) |

vco_decide is five abutted rows of kit cells that share their rails, and the kit's cells carry their own well and substrate ties under the rails. From the bottom, the rows hold the arming clock inverters, the dead-zone inverters and delay cells with the detector clock gates, the grant buffers and the mutex gates, then the two detector flops with xdone and xdec between them, then the late-flag gates near the outer edges with the capture delay, xenb and xrun, then the arbiter and forced flops, and at the top the two arming flops. The P half lies left of the vertical axis and the N half is its mirror image, cell for cell and wire for wire, with xloop, xdone and xdec on the axis. Wires leave the pins vertically on Metal2 and run horizontally on Metal3. The VDD and VSS straps are on Metal2 outside both ends of the rows.

Where a shared cell or the schematic treats the twins differently, the wiring is evened out as extracted. gp and gn cross at the axis with gp stepping over gn on a middle track, so both are the same length. Each late flag is made in its own ring's half and crosses to the other half's detector D on three Metal3 tracks, nlate stepping over plate, with the swap at x = 4.8 um, clear of the grant hop and the EN drop. Each arming flop is clocked by an inverter of its own ring's tap in the bottom row, whose output carries the long wire up the outer edge. Open Metal3 on wn and on qn stands in for the arbiter's D pin on wp and xdec's B1 pin on qp.

![vco_decide layout](doc/vco_decide_layout.png)

| Item | Figure |
|---|---|
| area | 729 um2, 37.2 x 19.6 um |
| DRC (kit KLayout deck, one thread) | no violation |
| LVS (Magic and Netgen) | 304 devices and 11 ports match |
| extracted wiring, capacitance only | 190.8 fF in all |

| Twin nets | P (fF) | N (fF) |
|---|---|---|
| PT / NT | 5.329 | 5.326 |
| armclkp / armclkn | 3.709 | 3.718 |
| armp / armn | 5.996 | 5.996 |
| plate / nlate | 7.528 | 7.490 |
| pz1 / nz1 | 1.088 | 1.088 |
| pz2 / nz2 | 1.058 | 1.058 |
| pz3 / nz3 | 1.240 | 1.241 |
| pz4 / nz4 | 1.398 | 1.399 |
| pclk / nclk | 2.440 | 2.439 |
| qp / qn | 3.403 | 3.397 |
| qpb / qnb | 0.623 | 0.621 |
| gp / gn | 4.245 | 4.254 |
| wp / wn | 3.803 | 3.819 |

The area, DRC, LVS and wiring figures come from `signoff run signoff/vco_comparator.toml --only drc,lvs,pex -j 2` on this drawing. Each twin figure is the sum of every capacitance on the net in the vco_decide netlist extracted by that run, to ground and to other nets, and so includes the Metal1 and poly of the kit's pins. plate / nlate is the widest pair, at 0.51 %.

Every bench of signoff/echelon_eye.toml simulates the extracted vco_core and vco_decide in place of their schematics, and neither schematic carries estimated wire loads. signoff/vco_comparator.toml, of kind analog, checks DRC, LVS and extraction of both cells and holds the short comparator bench (bench/comparator_short.sp) on them to 120 ns and 0 errors. That bench runs seven of the long bench's enables on the same rig (bench/include/comparator.sp): +-0.75 V, each followed by 0.78 mV of the other sign, +0.75 V followed by +0.78 mV, and 0 V (forced). The planted swapped-flop fault changes the schematic and the drawing alike, so that LVS still matches and the short bench sees the wrong decisions.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 V to 1.32 V) | core supply of the analog blocks and the logic |
| VREFP, VREFN | reference | 1.0 V and 0.2 V | DAC references (0.8 V span) |
| VINP, VINN | analog input | 0.6 V common mode, 0.8 Vpp each | full scale 1.6 Vpp differential, 1 LSB = 1.5625 mV |
| CLK | input | 16 MHz, 50 % +- 5 % duty | 32 cycles a conversion |
| RST_N | input | active low | asynchronous assertion, release after two CLK edges; holds the converter idle with the rings stopped and the divider off |
| TRIM[5:0] | input | static | comparator offset trim, shift (TRIM - 31.5) x s, s = 1.33 mV |
| TRIM_SEARCH | input | static | test mode of the trim search, adds s/2 to the shift |
| DOUT[9:0] | output | | result, offset binary (512 is the first code above zero input) |
| READY | output | | high for one CLK cycle after every conversion |
| LATE | output | | a trial of the last conversion ended without a decision |

## Timing

The sequencer counts CLK cycles 0 to 31. The input is tracked from the rising edge that starts cycle 30 until TOPRST falls at the falling edge in cycle 9, which is the sampling instant. SAMPLE falls 31 ns later. Cycles 10 to 29 hold ten trial slots of two cycles. The DAC takes the trial code at the first rising edge of a slot, EN rises at the next falling edge, and the decision is taken at the closing rising edge, 94 ns after EN at 50 % duty. A trial without DONE by then is taken as 0 and sets LATE. DOUT, LATE and READY are updated at the rising edge that starts cycle 30.

## Trim

The comparator offset is cancelled by the 6-bit trim, whose shift is (TRIM - 31.5) x s with s = 1.33 mV. The code is found on the tester at 1.2 V and 27 C by a binary search on the first decision of a conversion (DOUT[9]), with VINP shorted to VINN at the 0.6 V common mode and TRIM_SEARCH high. TRIM_SEARCH adds s/2, so the lowest code whose first decision is 1 is the code nearest to zero offset in normal operation. The static and offset benches do the same in simulation: the search runs at 1.2 V and 27 C with the corner's process and the sample's mismatch draws, and the check runs at the corner's own supply and temperature with the code found. The offset bench prints the input pair's threshold draws of its first search deck and fails when any later deck of the sample draws differently.

1. Power the macro at 1.2 V, apply CLK at 16 MHz and the references, and release RST_N.
2. Short VINP to VINN at 0.6 V and set TRIM_SEARCH high. Set LOW to 0 and HIGH to 64.
3. Set TRIM[5:0] to (LOW + HIGH) / 2, rounded down, run the step's conversions (the vote count below), and log one record for each. The step's decision is the majority of DOUT[9].
4. If the decision is 1, set HIGH to the code, else set LOW to the code plus one. Repeat from step 3 while LOW is below HIGH.
5. Read the log with `python3 -m echelon.tester LOG`, which prints `trim_code = N` and exits 0, or names the fault and exits 1.
6. Write the code to TRIM[5:0] and set TRIM_SEARCH low.

A search takes six steps, or seven when it ends at code 0 or 1. LOW at 0 or 64 means that the offset lies beyond the trim range, and the part fails. TRIM[5:0] is changed only after READY.

### Tester log

The log is ASCII text. Its first line is `echelon-eye trim log 1`, where the last word is the format version, and every other line is one conversion, as six whole numbers separated by white space:

| Field | Values | Meaning |
|---|---|---|
| step | 0 to 6 | search step, counted from 0 |
| vote | 0 to n-1 | conversion within the step, counted from 0 |
| trim | 0 to 63 | TRIM[5:0] during the conversion |
| trim_search | 1 | TRIM_SEARCH during the conversion |
| decision | 0 or 1 | DOUT[9] of the conversion |
| late | 0 | LATE of the conversion |

The reader replays the search on the logged decisions, so each step must be at the code that the decisions before it ask for. It rejects, with the line number, an empty log, another header or version, a record with a field missing, extra or not a whole number, a value out of its range, TRIM_SEARCH low or LATE set (a late trial may carry a default 0), a gap in the steps or votes, a code that changes within a step, a step with an even number of records, and steps after the end of the search or a log that ends before it. A sound log of a part beyond the range raises `TrimOutOfRange`. doc/trim_procedure.rst has an example log and the derivation of the vote count.

### Vote count and the search error

A step whose threshold lies within a margin m = s/8 of the offset may go either way and then moves the result by at most one code, leaving at most s/2 + m = 0.83 mV. Every other step must go the right way, so the vote count is the smallest odd n for which the majority of n conversions at the margin is wrong with a probability of at most 1e-5 (`echelon.tester.vote_count`). A search step near its threshold is decided after NMAX loops, so sigma is the comparator's NMAX noise estimate, which the noise bench gives as 0.058, 0.071 and 0.078 mV at slow_cold, typ and fast_hot on the extracted core (an estimate from .noise, see Results). The procedure takes the largest, rounded up to 0.08 mV: 7 conversions a step and at most 0.1 ms a search. The search error that remains is s/2 + s/8 = 0.83 mV. This leaves 0.17 mV of the 1 mV limit of offset_after_trim for the error of the s/2 shift of TRIM_SEARCH and for the drift from 1.2 V and 27 C to the operating corner. The drift is not bounded to that, so a part whose search ended on a step decided within the margin can exceed 1 mV at a corner. The offset bench measures the sum with a noiseless search on its samples at every corner (see Results).

## Model

echelon_eye_model (rtl/model, one module a file) is a real-number SystemVerilog model of echelon_eye_analog that runs with the real echelon_eye_logic in Icarus. Its pins are those of the macro, with VINP and VINN as reals in volts, plus the loop count of the last conversion. It reads its parameters from a text file named by `+params=FILE` and stops on a missing, unknown, repeated or garbled entry.

| Part | Equation |
|---|---|
| sampler (sampler_model) | first-order tracking, dV/dt = (VIN - V) / tau(VIN), with tau from a table of 17 input levels a side; held when TOPRST falls |
| arrays (cdac_model) | bit k is 2^k units plus one dummy unit, each unit drawn once per sample as C_k / 2^k x (1 + sigma x N(0,1)); the top plate moves by the charge of the bottom plates' steps over the whole top-plate capacitance, the array plus the rest (c_top) |
| trim | shift (TRIM - 31.5) x s, plus s/2 with TRIM_SEARCH high |
| comparator (vco_comparator_model) | armed edge (the second): lead_1 = g_1 (v + v_os1 + n_1); every later loop: lead_k = lead_k-1 + g (v + v_os + n_k); the detector fires when the lead passes the dead zone, and at NMAX the loop counter forces the sign of the last lead; LOOP edges follow the loop period, DONE follows the decision delay |

The unit's sigma is 0.74 %, from the kit's cap_cmim mismatch model (1 % for 1 um2, falling with the square root of the area), because the process specification's section on the MIM capacitor names its matching coefficient without a value. The noise n_k is drawn for every loop from the comparator's noise estimate (from .noise, see Results) with a fixed seed, and is an estimate.

The model bench (`python3 -m echelon.model`) takes every parameter from block simulations at the run's corner and sample, through the run's header and netlist, with the extracted vco_core and vco_decide: each bit's capacitance and the rest of the top plate (AC, with the kit's capacitor mismatch left out, since the model draws its own units), the tracking time constant at 17 levels a side, the trim step, the rings' lead and period from free runs at +-2 mV, the dead zone from vco_decide driven by an arming pulse and then edge pairs, the armed-edge and forced decision delays, and the noise estimate of echelon/noise.py. The comparator's offset comes from the bench's own comparator instance, whose mismatch draws are not those of the offset bench's front end, so it is an approximation. The ring transients run at reltol 1e-3, which moved the lead by 0.2 % and the balance by 0.13 mV on one typ sample. The model has no coupling between the rings. On the second core the transistors' lead also grows by the same step every loop near balance (lead_growth, see Results), so the two agree there. The bench writes model.params into its run folder, searches the trim code on the model as the tester does, converts a coherent sine (251 cycles in 4096 samples at -0.5 dBFS) and a ramp of 16 points an LSB, and prints sndr_db, inl_lsb, dnl_lsb, mean_loops and the parameters. One run takes about 2 CPU-minutes in CI. The static bench runs the same model on its eight levels with the transistors' trim code and prints model_code_diff_lsb.

The CI run at 817b165 (see Results) gave, over 8 samples at each corner:

| Corner | sndr_db | inl_lsb | dnl_lsb | mean_loops | ring_offset_mv |
|---|---|---|---|---|---|
| typ | 60.67 to 61.31 | 0.18 to 0.35 | 0.19 to 0.44 | 16.2 to 17.2 | 0.09 to 0.68 |
| slow_cold | 60.60 to 61.17 | 0.19 to 0.31 | 0.13 to 0.38 | 14.7 to 15.6 | 0.001 to 0.57 |
| fast_hot | 60.59 to 61.23 | 0.18 to 0.38 | 0.19 to 0.38 | 14.3 to 18.3 | 0.08 to 0.76 |

### Model against transistors

`make comparator-table` runs the comparator on transistors (extracted vco_core and vco_decide, the loop counter through d_cosim, one ngspice run an input) and on the model with the same corner's nominal parameters and no noise, at typ without mismatch. Times run from the rise of EN to DONE, and a decision before either ring closes a loop counts 0 loops. The table comes from `scripts/comparator_table.py` on a run of that target on commit 817b165.

| Input (mV) | Transistors (ns) | Loops | Decision | Model (ns) | Loops | Decision |
|---|---|---|---|---|---|---|
| 0 | 36.14 | 8 | 0 | 35.95 | 8 | 1 |
| 0.39 | 21.93 | 5 | 1 | 17.09 | 4 | 1 |
| -0.39 | 21.92 | 5 | 0 | 21.81 | 5 | 0 |
| 0.78 | 12.44 | 3 | 1 | 12.37 | 3 | 1 |
| -0.78 | 12.43 | 3 | 0 | 12.37 | 3 | 0 |
| 2 | 7.65 | 2 | 1 | 7.65 | 2 | 1 |
| -2 | 7.64 | 2 | 0 | 7.65 | 2 | 0 |
| 10 | 7.25 | 1 | 1 | 7.65 | 1 | 1 |
| -10 | 7.24 | 1 | 0 | 7.65 | 1 | 0 |
| 200 | 5.37 | 0 | 1 | 8.13 | 1 | 1 |
| -200 | 5.36 | 0 | 0 | 8.13 | 1 | 0 |

Every decision away from zero has the same sign on both, and from -10 to +10 mV the loop counts agree within one loop. At zero input both are forced after eight loops, the transistors deciding 0 and the model 1; zero lies within 0.03 mV of the nominal forced threshold (threshold bench), where either sign is correct. The model decides +0.39 mV one loop earlier than -0.39 mV and than the transistors; its characterised offsets are +0.004 mV at the armed edge and +0.003 mV a loop. At +-200 mV the leading ring's armed edge finds the other ring not yet armed and decides at 5.4 ns, before the slower ring closes a loop, while the model takes the armed-edge decision delay measured at 20 mV (7.65 ns) and lets the loop close first, so it decides 2.8 ns later with one loop.

## Logic

sar_logic and loop_counter are joined in echelon_eye_logic, which is synthesised to kit cells for the transistor netlist (power bench) and simulated through d_cosim in the other converter benches. Two command benches check it in Icarus, and a third takes it through the kit's stock OpenROAD flow.

| Bench | What it runs | Figures |
|---|---|---|
| logic | bench/logic/tb_logic_model.sv around the real-number model on its nominal parameters (rtl/model/nominal.params, no mismatch, offset or noise): the eight DC levels and six more, READY after every conversion, a reset in the middle of a conversion, and the same model with rings starved to a 1000 ns loop, which must set LATE at mid-scale and clear it at full scale; then bench/logic/tb_logic_reset.sv, which counts every output bit left X or Z after reset | failures, reset_unknown_outputs |
| flow | scripts/flow (config.mk, constraint.sdc and two track scripts) through $FLOW_HOME's Makefile for ihp-sg13g2, CLK at 62.5 ns and LOOP as its own 2.5 ns clock, CORNERS slow and fast with a 5 % derate on cells and nets | setup_slack_ns, hold_slack_ns, route_violations |

The flow's lvs target fails as installed, so the bench runs the default target, which ends at finish, and no LVS of the logic is made. The two crossings between CLK and LOOP are each bounded to one loop period with set_max_delay and have no hold check: EN clears the loop counter, and DONE and DEC reach the CLK registers only at a slot's closing edge.

The run `signoff sim signoff/echelon_eye.toml logic flow` on the tree of this section gave 104 checks with no failure, no unknown output after reset, 0.867 ns of setup slack, 0.123 ns of hold slack and no route violation. The routed logic has 220 cells (40 flip-flops) on 3,676 um2 of cell area in a 12,470 um2 core.

## Levels at every corner

`make corner-levels` converts eight levels apart from the benches' at TRIM 32 at every corner, with the convert bench's decks (now four decks of two levels side by side, each from reset, extracted comparator; two decks of four at the time of the run below). Its run on commit f1d1590, whose circuits are those of the CI run at 817b165 (drawn vco_decide with the armed detector), reached the end of every deck, each deck taking 24.5 to 27 minutes of one core, and gave the same codes as its earlier run on commit 15d97c0 with the unarmed detector:

| Level code | 37 | 222 | 389 | 511 | 512 | 641 | 813 | 986 |
|---|---|---|---|---|---|---|---|---|
| typ | 37 | 222 | 389 | 511 | 512 | 641 | 813 | 986 |
| slow_cold | 37 | 222 | 389 | 511 | 512 | 641 | 813 | 986 |
| fast_hot | 38 | 222 | 389 | 511 | 512 | 641 | 813 | 986 |

No conversion ended with LATE. At fast_hot the lowest level converts one code high, because TRIM 32 leaves that corner's offset untrimmed. The earlier stop with 'timestep too small' at slow_cold came from one deck of eight levels from reset on the first core, which this target does not run.

## Crossings and clock duty

Each block's shortest bench was run once outside CI (`make crossings`) at four crossings of the sign-off corners: ss at 85 C, ff at 1.08 V and 85 C, and ss and ff with the opposite passive corners. The corners are in bench/crossings.toml, outside signoff/, so CI never takes them. The run was on commit b086074 with the schematic comparator core, two mismatch samples for the offset bench. The comparator (18.9 to 34.4 ns, no error), the arrays, the sampling switches and the trim met their rows at every crossing. offset_after_trim missed at three crossings, with up to 2.8 mV at ss and 85 C, which is the drift of the offset between the search at 1.2 V and 27 C and the crossing. doc/crossings.rst has the table. A second run on commit 76619e7, with the drawn comparator of the CI run at 817b165 and two other samples (offsets within one trim step), met every row at every crossing, offset_after_trim within 0.8 mV and the comparator within 43.7 ns; those samples do not show by themselves that the drift is smaller.

`make duty` runs the static bench, with its production trim search, at slow_cold with the clock at 45 % and 55 % duty. Run on the extracted core at commit 9a2f64f, it converted the eight levels exactly at both duties with trim code 32 and no LATE. The convert bench at slow_cold had done the same earlier at both duties. Neither has been run on the second core.

## Use

The tools come with the machine image: ngspice 45, xschem, KLayout with its Python module, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command, which runs the benches at every corner, checks the drawn comparator's DRC, LVS and extraction, and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, and is not a sign-off. Every item that is not met or not built yet stands in that list. It now holds only ci_time, which no configuration judges, so both configurations ended `SIGNOFF PASS` in the run at 817b165 while the whole run still misses the specification's CI time (see CI time).

Convert the eight DC levels at the typical corner on transistors, printing each level's code and its error against the ideal code:

    make setup demo

The levels run in four decks of two side by side, and each deck's codes are printed as it ends. `make demo` on a clean clone of commit 6e1e268 took 8.4 minutes on an otherwise idle 8-core machine, build included, and 33 CPU-minutes; every code was exact.

Set up and pass the tests (the Python and RTL tests, then `signoff run` on each configuration in `signoff/`, side by side):

    make setup test

`make crossings`, `make duty`, `make comparator-table`, `make corner-levels`, `make offset-compare` and `make check-model` are the runs outside CI (the last also serves the planted array fault). `python3 scripts/lead_plot.py OUT.png RUNS` plots the rings' lead against loop count from the threshold bench's run folders. `python3 scripts/datasheet_plots.py doc/plots --model RUN --offsets VALUES --comparator TABLE` remakes the datasheet plots from their runs; it needs matplotlib, which `make setup` installs. All the Python packages named by the specification (numpy, scipy) are served, and none is replaced. doc/datasheet.md is the datasheet.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: dac_switch, top_switch, vcm_divider, trim_dac, vco_core, vco_decide |
| spice/ | cdac (one side), vco_comparator, echelon_eye_analog, echelon_eye |
| layout/ | the KLayout scripts of vco_core and vco_decide and the script of their pictures |
| rtl/ | sar_logic, loop_counter, echelon_eye_logic (the synthesised top), d_cosim wrappers, and the real-number model in rtl/model |
| bench/ | ngspice decks of the benches, the rigs they include, the noise and model decks, the logic testbenches and the crossing corners |
| echelon/ | trim search, tester-log reader, command benches (convert, static, offset, noise, model, logic, flow), measurements (SNDR, INL, DNL), the model's own check, gate-netlist writer |
| scripts/ | Yosys synthesis script, the OpenROAD flow configuration (scripts/flow), the comparator table and the datasheet plots |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest and Icarus tests, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet with its plots, design review, design failures, trim procedure, crossings, layout pictures |
