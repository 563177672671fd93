# echelon-eye

Echelon-eye is a 10-bit, 500 kS/s SAR ADC hard macro on IHP SG13G2, the diagnostics converter of an optical-transceiver chip. It digitises received optical power, laser bias current and die temperature from a 1.2 V supply (1.08 V to 1.32 V) over -40 C to 85 C, with a 1.6 Vpp differential full scale. The clock (16 MHz) and the references (1.0 V and 0.2 V) come from outside the macro.

The comparator is an eye-opening VCO comparator. Two current-starved ring VCOs, starved by the drain currents of an NMOS input pair on the DAC top plates, race into a flip-flop phase detector with a deliberate dead zone. A small input keeps both rings running, so the phase lead grows with the loop count while the jitter grows only with its square root, until the detector fires or the loop counter forces a decision. A forced decision is taken from a mutex into which the taps of both rings race, so it names the ring that led the last loop and sits at the detector's balance. Around it are bootstrap-free CMOS sampling switches, two binary cap_cmim arrays with conventional switching, a 6-bit capacitive offset trim whose bits are pins, and SystemVerilog SAR logic with the loop counter. The comparator core (input pair, bias and both rings) is drawn; every other block is a schematic.

## Block diagram

```
 VINP ─[dac_switch x11]─┬─ cdac (P) ─ TOPP ─┬─[top_switch]─ VCMC ─ vcm_divider
                        │   trim_dac ───────┤
 VREFP, VREFN ──────────┤                   ├── vco_comparator: vco_core (drawn) + vco_decide ── DONE, DEC, LOOP
                        │   trim_dac ───────┤          ▲ EN, FORCE
 VINN ─[dac_switch x11]─┴─ cdac (N) ─ TOPN ─┴─[top_switch]       │
        ▲ SAMPLE, B[9:0]        ▲ TOPRST, TRIM[5:0]     echelon_eye_logic: sar_logic + loop_counter
 CLK, RST_N, TRIM[5:0], TRIM_SEARCH ─────────────────▶ DOUT[9:0], READY, LATE
```

## Results

The figures below were read from one `.ci/run` in a clean clone at commit 0f5455d, with an empty HOME, which ended `SIGNOFF OPEN` for both configurations (exit 0) after 85 minutes on 8 cores. The commits after it change documents, the no-colon rows of signoff/pending, the way a command bench takes a run's `--at` value of a template parameter (which only `make duty` uses), and the form of the loop that runs a stopped front-end deck again (same behaviour, checked by pytest only). Every bench simulates the extracted vco_core (capacitance only) with the schematics of the other blocks. Offsets come from 12 fixed-seed mismatch samples at each corner. The noise figures are estimates from .noise, since ngspice transient is noiseless. Rows marked open are in `signoff/pending` with their reasons.

| Row | Limit | Figure | Run | From |
|---|---|---|---|---|
| conversion_typical: 8 DC levels at typ, TRIM 32 | at most 2 LSB | 0 LSB (all eight codes exact, no LATE) | convert, typ | extracted core |
| static_after_trim: 8 DC levels after the production trim, every corner | at most 2 LSB | 0 LSB at every corner; trim code 32 at typ and slow_cold, 31 at fast_hot; no LATE | static | extracted core |
| comparator_time: longest decision incl. forced | at most 120 ns | 21.7 / 32.7 / 56.0 ns (fast_hot / typ / slow_cold) | comparator | extracted core |
| comparator_correct: wrong or later than 90 ns | 0 | 0 at every corner, 27 enables each | comparator | extracted core |
| offset_before_trim | within +-40 mV | -10.0 to +7.3 mV at typ and fast_hot, -10.0 to +8.6 mV at slow_cold | offset | extracted core |
| offset_after_trim (open) | at most 1 mV | 0.69 mV at typ; 1.06 mV at slow_cold (1 of 12 samples over); 1.25 mV at fast_hot (4 of 12 over) | offset | extracted core |
| power at typ, 500 kS/s | at most 150 uW | 45.5 uW (VDD 41.4, VREFP 4.5, VREFN -0.5) | power, typ | extracted core, synthesised logic on transistors |
| sndr, inl, model_agreement (open) | 56 dB, 1 LSB, 1 LSB | not built | model, static | |
| logic_bench, logic_reset (open) | 0 | not built as sign-off benches | logic | |
| logic setup and hold slack, route violations (open) | at least 0 ns, 0 | not built | flow | |
| sndr_stretch, mean_loops (stretch) | 59 dB, 3 loops | not built | model | printed only |

The project's own rows, from the same run:

| Row | Limit | Figure | Run |
|---|---|---|---|
| static_late: static levels ending with LATE | 0 | 0 at every corner | static |
| convert_late: converted levels ending with LATE | 0 | 0 at typ | convert |
| dac_binary: bit 9 against bits 0 to 8 plus the dummy | within +-0.1 % | -0.0002 % worst (fast_hot) | cdac_char |
| tracking_tau: largest tracking time constant over 0.2 V to 1.0 V | at most 50 ns | 11.0 ns at slow_cold, 3.6 ns at typ, 2.1 ns at fast_hot | switch_tau |
| trim_step_low, trim_step_high: trim step from code 0 to 63 | 1.29 to 1.55 mV | 1.326 to 1.328 mV | trim_step |
| comparator_noise_one_loop (open) | at most 0.5 mV | 0.31 / 0.57 / 1.37 mV (slow_cold / typ / fast_hot) | noise |
| comparator_noise_nmax (open) | at most 0.2 mV | 0.13 / 0.22 / 0.50 mV (slow_cold / typ / fast_hot) | noise |
| vco_comparator: core_decision_time, core_errors (open, vco_decide not drawn) | 120 ns, 0 | 56.0 ns at slow_cold, 0 errors, in the items /schematic | vco_comparator.toml |

Both planted faults were caught in that run: the decision gate wired to the N-side detector flop (tests/faults/vco_decide_swapped_flop.patch) fails comparator_correct, and a ring stage left unwired in the layout script (tests/faults/vco_core_open_stage.patch) fails lvs.

The offset before trim is the code that the search finds at 1.2 V and 27 C, times the nominal step, so it is known to one step (1.33 mV). After trim, the flip point of the first decision is bisected to 0.0625 mV at the corner's own supply and temperature, and after_mv is the largest offset that the bracket allows. At typ, where the search and the check share their conditions, every sample is within half a step and the bisection's resolution. At slow_cold and fast_hot the offset drifts between the search and the check, and 5 of the 24 samples there leave more than 1 mV. The rings' lead falls from 63 ps a loop per millivolt at slow_cold to 4 ps at fast_hot, so a timing mismatch between the rings is referred to the input very differently at each corner. doc/failures.rst records the three designs tried against the drift. Three of the 36 samples had a bisection step stop at lockstep ring edges, and each ran through 1 uV higher.

The noise estimate adds the input pair's noise over the bandwidth of one loop (or NMAX loops) to each ring's timing jitter per loop, referred to the input through the measured lead. Both figures miss their budget at typ and fast_hot, and the miss at fast_hot comes from the same small lead.

The comparator enables at +-0.2, +-0.4 and +-0.75 V, each followed once by +-0.78 mV of the same sign and once of the opposite sign, then at 0 V (forced) and at +-0.39 mV. The slowest decision is forced, 56.0 ns after EN at slow_cold, which leaves 34.6 ns of the 90.6 ns slot at 55 % duty. The tracking distortion of the bootstrap-free switch was estimated at about -79 dBc HD3 for the 30.6 kHz tone at slow_cold, by a short calculation from the switch_tau curve outside the benches, not from a transient.

### CI time

The benches of the run above, with the time each took on one core while the others ran beside it (ngspice's own elapsed time, summed over a bench's decks, or the time of its run folder):

| Bench | Runs | Minutes |
|---|---|---|
| offset | 36 samples, each a search of six or seven decks and a bisection of eight | 181 |
| static | 3 corners, a search and one 16.4 us transient each | 144 |
| power | 1, 4.6 us with the synthesised logic on transistors | 35 |
| convert | 1, 16.4 us | 43 |
| comparator | 3 corners, 3.4 us each | 17 |
| noise | 3 corners | 7.6 |
| cdac_char, switch_tau, trim_step | 9 | under 1 |
| planted circuit fault, comparator | 3 corners | 3.8 (wall) |
| vco_comparator.toml: DRC, LVS, extraction | one thread | 5.3 |
| vco_comparator.toml: comparator on the extracted core | 3 corners, two threads | 9.1 |

The whole run took 85 minutes, against the 60 minutes asked and the 30 aimed at, and it is listed as ci_time in signoff/pending. The power bench starts only once every offset sample has started, about 46 minutes into the run, and then ends it. The offset bench is the largest share: each decision is a deck of its own, and the bisection added eight decks to each sample.

## Comparator core layout

The comparator is two leaf cells. vco_core holds the input pair, the bias, the tail, the diode loads with their bleed and park devices, and both five-stage current-starved rings with their tap buffers. It is drawn by `layout/vco_core.py`, a KLayout script that places the kit's PCells and draws every wire by coordinate, and `make` writes build/gds/vco_core.gds from it. vco_decide (dead-zone delays, detector flops, mutex arbiter, loop and done logic, all kit cells) stays schematic, and spice/vco_comparator.spice joins the two.

The rings are drawn by one function placed twice, so ring N is a translated copy of ring P, stage beside stage, with its load, bleed, park device and tap buffers. RUN enters each band from the left, so the two rings see the same wiring. The input pair is drawn as two 1 um fingers a side in A B B A order between shorted dummies, with the mirror and the tail in the same band, and the rhigh reference resistor runs along the bottom.

![vco_core layout](doc/vco_core_layout.png)

| Item | Figure |
|---|---|
| area | 1010 um2 (budget 2,500 um2) |
| DRC (kit KLayout deck, one thread) | no violation |
| LVS (Magic and Netgen) | 60 devices and 12 ports match |
| extracted wiring, capacitance only | 65.5 fF in all |
| ring nodes, ring P / ring N | 1.03 to 2.39 fF a node, equal to about 0.01 fF |
| dp / dn | 10.2 / 10.0 fF |

Every bench of signoff/echelon_eye.toml simulates the extracted vco_core in place of its schematic, and the schematic carries no estimated wire loads for it. signoff/vco_comparator.toml, of kind analog, checks DRC, LVS and extraction of the drawn core and holds the comparator bench on it to 120 ns and 0 errors. Its two rows stay open in signoff/pending because vco_decide is not drawn, and their items core_decision_time/schematic and core_errors/schematic hold the figures, simulated with the extracted vco_core beside the schematic vco_decide.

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

A step whose threshold lies within a margin m = s/8 of the offset may go either way and then moves the result by at most one code, leaving at most s/2 + m = 0.83 mV. Every other step must go the right way, so the vote count is the smallest odd n for which the majority of n conversions at the margin is wrong with a probability of at most 1e-5 (`echelon.tester.vote_count`). A search step near its threshold is decided after NMAX loops, so sigma is the comparator's NMAX noise estimate: 0.22 mV at typ and 0.50 mV at fast_hot, from the noise bench on the extracted core (an estimate from .noise, see Results). The tester works at 27 C, where a fast part lies between the two, so the procedure takes sigma = 0.5 mV: 259 conversions a step and at most 3.6 ms a search (51 a step would do at typ). The search error that remains is s/2 + s/8 = 0.83 mV, which leaves 0.17 mV of the 1 mV after-trim budget for the drift from 1.2 V and 27 C to the operating corner. The offset bench shows more drift than that at some samples and corners, so offset_after_trim is open.

## Crossings and clock duty

Each block's shortest bench was run once outside CI (`make crossings`) at four crossings of the sign-off corners: ss at 85 C, ff at 1.08 V and 85 C, and ss and ff with the opposite passive corners. The corners are in bench/crossings.toml, outside signoff/, so CI never takes them. The run was on commit b086074 with the schematic comparator core, two mismatch samples for the offset bench. The comparator (18.9 to 34.4 ns, no error), the arrays, the sampling switches and the trim met their rows at every crossing. offset_after_trim missed at three crossings, with up to 2.8 mV at ss and 85 C, which is the drift of the offset between the search at 1.2 V and 27 C and the crossing. doc/crossings.rst has the table.

The convert bench at slow_cold converted the eight levels exactly with the clock at 55 % duty (schematic core) and at 45 % duty (extracted core). The static bench, with its trim search, has not been run at either duty.

## Use

The tools come with the machine image: ngspice 45, xschem, KLayout with its Python module, Magic, Netgen, Icarus Verilog, Yosys, and the IHP SG13G2 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command, which runs the benches at every corner, checks the drawn core's DRC, LVS and extraction, and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Every item that is not met or not built yet stands in `signoff/pending`, so a run of this tree is meant to end `SIGNOFF OPEN`, which is not a sign-off.

Convert the eight DC levels at the typical corner on transistors, printing each level's code and its error against the ideal code:

    make setup demo

Set up and pass the tests (the Python and RTL tests, then `signoff run` on each configuration in `signoff/`, side by side):

    make setup test

`make crossings` and `make duty` are the runs outside CI. All the Python packages named by the specification (numpy, scipy) are served, and none is replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: dac_switch, top_switch, vcm_divider, trim_dac, vco_core, vco_decide |
| spice/ | cdac (one side), vco_comparator, echelon_eye_analog, echelon_eye |
| layout/ | the KLayout script of vco_core and the script of its picture |
| rtl/ | sar_logic, loop_counter, echelon_eye_logic (the synthesised top), d_cosim wrappers |
| bench/ | ngspice decks of the benches, the rigs they include, the noise decks and the crossing corners |
| echelon/ | trim search, tester-log reader, command benches (static, offset, noise), gate-netlist writer |
| scripts/ | Yosys synthesis script |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest and Icarus tests, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design review, design failures, trim procedure, crossings, layout picture |
