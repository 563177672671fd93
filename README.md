# echelon-eye

Echelon-eye is a 10-bit, 500 kS/s SAR ADC hard macro on IHP SG13G2, the diagnostics converter of an optical-transceiver chip. It digitises received optical power, laser bias current and die temperature from a 1.2 V supply (1.08 V to 1.32 V) over -40 C to 85 C, with a 1.6 Vpp differential full scale. The clock (16 MHz) and the references (1.0 V and 0.2 V) come from outside the macro.

The comparator is an eye-opening VCO comparator. Two current-starved ring VCOs, starved by the drain currents of an NMOS input pair on the DAC top plates, race into a flip-flop phase detector with a deliberate dead zone. A small input keeps both rings running, so the phase lead grows with the loop count while the jitter grows only with its square root, until the detector fires or the loop counter forces a decision. A forced decision is taken from a mutex into which the taps of both rings race, so it names the ring that led the last loop and sits at the detector's balance. Around it are bootstrap-free CMOS sampling switches, two binary cap_cmim arrays with conventional switching, a 6-bit capacitive offset trim whose bits are pins, and SystemVerilog SAR logic with the loop counter.

## Block diagram

```
 VINP ─[dac_switch x11]─┬─ cdac (P) ─ TOPP ─┬─[top_switch]─ VCMC ─ vcm_divider
                        │   trim_dac ───────┤
 VREFP, VREFN ──────────┤                   ├── vco_comparator ── DONE, DEC, LOOP
                        │   trim_dac ───────┤          ▲ EN, FORCE
 VINN ─[dac_switch x11]─┴─ cdac (N) ─ TOPN ─┴─[top_switch]       │
        ▲ SAMPLE, B[9:0]        ▲ TOPRST, TRIM[5:0]     echelon_eye_logic: sar_logic + loop_counter
 CLK, RST_N, TRIM[5:0], TRIM_SEARCH ─────────────────▶ DOUT[9:0], READY, LATE
```

## Results

Figures come from the schematics, since no block is drawn yet. They were read from one `.ci/run` in a clean clone at commit 008deb5, with an empty HOME, which ended `SIGNOFF OPEN` (exit 0) after 62 minutes on 8 cores (318 CPU minutes). The commits after it change only documents, the label of one schematic and the listing of signoff/pending at the end of CI. Offsets come from 12 fixed-seed mismatch samples at each corner. Rows marked pending are on `signoff/pending` with their reasons.

| Row | Limit | Figure | Run | From |
|---|---|---|---|---|
| conversion_typical: 8 DC levels at typ, TRIM 32 | at most 2 LSB | 0 LSB (all eight codes exact, no LATE) | convert, typ | schematic |
| static_after_trim: 8 DC levels after trim, every corner | at most 2 LSB | 0 LSB at typ and slow_cold, 1 LSB at fast_hot (code 5 for 4); trim code 32 at each corner, no LATE | static | schematic (the row asks for the extracted comparator) |
| comparator_time: longest decision incl. forced | at most 120 ns | 26.1 / 40.3 / 70.2 ns (fast_hot / typ / slow_cold) | comparator | schematic (the row asks for the extracted core) |
| comparator_correct: wrong or later than 90 ns | 0 | 0 at every corner, +-0.39 mV included | comparator | schematic (the row asks for the extracted core) |
| offset_before_trim | within +-40 mV | -8.6 to +10.0 mV at typ, -7.3 to +10.0 mV at slow_cold, -10.0 to +8.6 mV at fast_hot | offset | schematic |
| offset_after_trim | at most 1 mV | at most 1.0 mV at every corner (upper bound, see below) | offset | schematic |
| sndr, -0.5 dBFS sine | at least 56 dB | not built | model | pending |
| inl with cap_cmim mismatch | within +-1 LSB | not built | model | pending |
| power at typ, 500 kS/s | at most 150 uW | 46.3 uW (VDD 42.2, VREFP 4.5, VREFN -0.5) | power, typ | schematic, synthesised logic on transistors |
| model_agreement | at most 1 LSB | not built | static | pending |
| logic_bench, logic_reset | 0 | not built as sign-off benches | logic | pending |
| logic setup and hold slack, route violations | at least 0 ns, 0 | not built | flow | pending |
| sndr_stretch, mean_loops (stretch) | 59 dB, 3 loops | not built | model | printed only |

The project's own rows, at every corner, from the same run:

| Row | Limit | Figure | Run |
|---|---|---|---|
| dac_binary: bit 9 against bits 0 to 8 plus the dummy | within +-0.1 % | -0.0002 % worst (fast_hot) | cdac_char |
| tracking_tau: largest tracking time constant over 0.2 V to 1.0 V | at most 50 ns | 11.0 ns at slow_cold, 3.6 ns at typ, 2.1 ns at fast_hot | switch_tau |
| trim_step_low, trim_step_high: trim step from code 0 to 63 | 1.29 to 1.55 mV | 1.326 to 1.328 mV | trim_step |

The offset before trim is the code that the trim search finds, times the nominal step, so it is known to one step (1.33 mV). After trim, the whole front end is enabled at +-0.33, +-1 and +-2 mV with the code found, and after_mv is the largest offset that the flip of its decision allows. Of the 36 samples, 19 gave 0.33 mV (the threshold lies within +-0.33 mV) and 17 gave 1.0 mV (it lies between 0.33 mV and 1 mV), which meets the row without telling how closely.

The comparator takes a forced decision from a mutex into which both ring taps race. Bench comparator enables at +0.39 and -0.39 mV after the large inputs: both were forced and correct at typ (40.3 ns) and fast_hot (26.1 ns), and decided by the detector at slow_cold (54.5 ns). The forced decision at 0 V takes 70.2 ns at slow_cold, against 90.6 ns to the end of the slot at 55 % clock duty.

The tracking distortion of the bootstrap-free switch was estimated at about -79 dBc HD3 for the 30.6 kHz tone at slow_cold, by a short calculation from the switch_tau curve outside the benches, not from a transient.

In the run above, the whole-converter transients took 38 minutes (convert, 16.4 us), 39 to 41 minutes (the three static levels runs, after a trim search of about 2 minutes) and 33 minutes (power, 4.6 us with the synthesised logic on transistors), each on one core while the other benches ran beside it. Power starts only after the 36 offset samples, 29 minutes into the run, so it ends the run. The whole run takes about twice the 30 minutes aimed at.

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

With the inputs shorted and TRIM_SEARCH high, the tester runs a binary search on the first decision of each conversion (`echelon.trim.search`), which ends at the code nearest to zero offset. Each step can be decided by a majority of an odd number of conversions. A flip that never comes, or comes at code 0, is reported as out of range. The code is then written to TRIM[5:0] with TRIM_SEARCH low.

## Use

The tools come with the machine image: ngspice 45, xschem, Icarus Verilog, Yosys, and the IHP SG13G2 PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command, which runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Every item that is not met or not built yet stands in `signoff/pending`, so a run of this tree is meant to end `SIGNOFF OPEN`, which is not a sign-off.

Convert the eight DC levels at the typical corner on transistors, printing each level's code and its error against the ideal code:

    make setup demo

Set up and pass the tests (the Python and RTL tests, then `signoff run` on each configuration in `signoff/`):

    make setup test

All the Python packages named by the specification (numpy, scipy) are served, and none is replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: dac_switch, top_switch, vcm_divider, trim_dac, vco_comparator |
| spice/ | cdac (one side), echelon_eye_analog, echelon_eye |
| rtl/ | sar_logic, loop_counter, echelon_eye_logic (the synthesised top), d_cosim wrappers |
| bench/ | ngspice decks of the benches and the rigs they include |
| echelon/ | trim search, command benches, gate-netlist writer |
| scripts/ | Yosys synthesis script |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest and Icarus tests, with their inputs in tests/cases |
| doc/ | design review and design failures |
