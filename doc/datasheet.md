# Echelon-eye datasheet

Echelon-eye is a 10-bit, 500 kS/s successive-approximation ADC hard macro on IHP SG13G2. It is the diagnostics converter of an optical-transceiver chip and digitises received optical power, laser bias current and die temperature. The input is fully differential with a 1.6 Vpp full scale, the macro runs from one 1.2 V supply, and the clock and references come from outside.

The comparator is an eye-opening VCO comparator. The DAC top plates drive an NMOS input pair whose drain currents, mirrored, starve both edges of every stage of two five-stage ring VCOs. The rings race into a flip-flop phase detector that has a deliberate dead zone, so a small input keeps both rings running while their phase difference grows with every loop. Each detector flop is armed by its own ring's first falling edge and reads the other ring's late flag, so the first edge that can decide is the second, and a lead of more than half a loop still names the leading ring. The detector fires once the lead exceeds the dead zone, and after NMAX = 8 loops a mutex arbiter forces the decision. The comparator's offset is cancelled by a 6-bit capacitive trim whose bits are pins, set once on the tester.

## Block diagram

```
 VINP ─[dac_switch x11]─┬─ cdac (P) ─ TOPP ─┬─[top_switch]─ VCMC ─ vcm_divider
                        │   trim_dac ───────┤
 VREFP, VREFN ──────────┤                   ├── vco_comparator ── DONE, DEC, LOOP
                        │   trim_dac ───────┤          ▲ EN, FORCE
 VINN ─[dac_switch x11]─┴─ cdac (N) ─ TOPN ─┴─[top_switch]       │
        ▲ SAMPLE, B[9:0]        ▲ TOPRST, TRIM[5:0]     sar_logic + loop_counter
 CLK, RST_N, TRIM[5:0], TRIM_SEARCH ─────────────────▶ DOUT[9:0], READY, LATE
```

| Block | Function |
|---|---|
| dac_switch | bottom-plate switch of one bit: transmission gate to the input while sampling, then to VREFP or VREFN |
| cdac | one binary array of repeated 1.35 um cap_cmim units (2^k units for bit k, plus a dummy unit) |
| top_switch | holds a top plate at VCMC while TOPRST is high (bottom-plate sampling) |
| vcm_divider | VCMC at about 0.7 VDD from a resistor divider, off in reset |
| trim_dac | 6-bit trim arrays on both top plates, switched in opposite directions when SAMPLE falls |
| vco_comparator | input pair, bias and both rings (vco_core), detector with its arming flops and late flags, arbiter and loop logic (vco_decide), both drawn |
| sar_logic, loop_counter | sequencer, SAR and output registers, LATE flag, loop counter with FORCE at NMAX |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | core supply of the analog blocks and the logic |
| VREFP, VREFN | reference | DAC references |
| VINP, VINN | analog input | differential input, common mode (VREFP + VREFN) / 2 |
| CLK | input | conversion clock, 32 cycles a conversion |
| RST_N | input | active low, asynchronous assertion and synchronous release; holds the converter idle with the rings stopped and the divider off |
| TRIM[5:0] | input, static | comparator offset trim, shift (TRIM - 31.5) x s |
| TRIM_SEARCH | input, static | test mode of the trim search, adds s/2 to the shift |
| DOUT[9:0] | output | result, offset binary; 512 is the first code above zero input |
| READY | output | high for one CLK cycle after every conversion |
| LATE | output | some trial of the last conversion ended without a decision |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| VREFP | | 1.0 | | V |
| VREFN | | 0.2 | | V |
| Input common mode | | 0.6 | | V |
| Differential full scale | | 1.6 | | Vpp |
| CLK frequency | | 16 | | MHz |
| CLK duty | 45 | 50 | 55 | % |
| Sample rate | | 500 | | kS/s |
| LSB | | 1.5625 | | mV |

The references are driven by the bench through 5 ohm, and the inputs through 50 ohm, in every simulation below.

## Timing

The sequencer counts CLK cycles 0 to 31. The input is tracked from the rising edge that starts cycle 30 until TOPRST falls at the falling edge in cycle 9, which is the sampling instant (720 ns of tracking). SAMPLE falls 31 ns later, at the rising edge of cycle 10, and the bottom plates and trim plates move to their first trial levels. Cycles 10 to 29 hold ten trial slots of two cycles (125 ns). The DAC takes the trial code at a slot's first rising edge, EN rises at the next falling edge, and the decision is taken and EN falls at the slot's closing rising edge, 94 ns after EN at 50 % duty (90.6 ns at 55 %). A trial without a decision by then is taken as 0 and sets LATE. DOUT, LATE and READY are updated at the rising edge that starts cycle 30.

```
cycle      29 | 30 | 31 | 0 ...  8 |  9 | 10 | 11 | 12 | 13 ... 28 | 29 | 30
CLK       _/‾\_/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_
TOPRST    ______/‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾\______________________________/‾‾
SAMPLE    ______/‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾\____________________________/‾‾
EN        ______________________________________/‾‾‾\___/‾‾‾\_ ... ‾\_____
DOUT      ======X================================================= ... ==X===
READY     ______/‾‾\______________________________________________ ... _/‾‾\_
```

## Trim

The trim shift is (TRIM - 31.5) x s with s = 1.33 mV, which covers +-42 mV. The code is found on the tester at 1.2 V and 27 C by a binary search on the first decision of a conversion (DOUT[9]) with VINP shorted to VINN at 0.6 V and TRIM_SEARCH high. Each step takes the majority of an odd number of conversions, 7 for the comparator's largest noise estimate at NMAX loops (0.08 mV), and a search takes six steps (seven at code 0 or 1). TRIM[5:0] is changed only after READY. The README's section on the trim gives the procedure, the tester-log format and its reader (`python3 -m echelon.tester LOG`), and doc/trim_procedure.rst the derivation of the vote count.

## Performance

The figures below come from one CI run in a clean clone at commit 984aa61 on 25 December 2026, which ended SIGNOFF PASS for both configurations and printed the same figures as the run at 817b165 except the offset after trim, whose flip point is now taken from the rings' lead at the forced loop. Transistor figures simulate the extracted comparator (vco_core and vco_decide, capacitance only) with the schematics of every other block; model figures come from the real-number model on parameters that the model bench characterised from those blocks at the same corner and sample. Mismatch rows use fixed-seed samples (12 a corner for the offset, 8 for the model). Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 85 C).

| Row | Limit | At typ | Worst | Run | From |
|---|---|---|---|---|---|
| Static conversion after trim, 8 DC levels | +-2 LSB | 0 LSB | 1 LSB (fast_hot) | CI | transistors, extracted comparator |
| Conversion at typ, TRIM 32 | +-2 LSB | 0 LSB | | CI | transistors, extracted comparator |
| Comparator decision incl. forced, +-0.78 mV | 120 ns | 36.0 ns | 55.5 ns (slow_cold) | CI | transistors, extracted comparator |
| Comparator wrong or late decisions | 0 | 0 | 0 | CI | transistors, extracted comparator |
| Offset before trim | +-40 mV | -4.7 to +4.7 mV | -4.7 to +4.7 mV | CI | transistors, extracted comparator |
| Offset after trim | 1 mV | 0.59 mV | 0.81 mV (slow_cold) | CI, flip point from the rings' lead | transistors, extracted comparator |
| SNDR, -0.5 dBFS, 30.6 kHz | at least 56 dB | 60.67 dB | 60.59 dB (fast_hot) | CI | model |
| INL | +-1 LSB | 0.35 LSB | 0.38 LSB (fast_hot) | CI | model |
| DNL | | 0.44 LSB | 0.44 LSB (typ) | CI | model |
| Power at 500 kS/s, first conversion period after reset | 150 uW | 97.7 uW | | CI | transistors, synthesised logic |
| Model against transistors, 8 levels | +-1 LSB | 0 LSB | 1 LSB (fast_hot) | CI, model without its noise estimate | model and transistors |
| Logic bench failures | 0 | 0 of 104 checks | | CI | RTL and model |
| Unknown outputs after reset | 0 | 0 | | CI | RTL |
| Setup slack, slow and fast, 5 % derate | at least 0 | | 0.867 ns | CI | routed logic |
| Hold slack, slow and fast, 5 % derate | at least 0 | | 0.123 ns | CI | routed logic |
| Detailed-route violations | 0 | 0 | | CI | routed logic |
| Forced threshold, nominal comparator | +-0.1 mV | 0.023 mV | 0.023 mV | CI | transistors, extracted comparator |
| Lead growth near balance | at least 0.5 | 0.754 | 0.743 (fast_hot) | CI | transistors, extracted comparator |
| Armed-edge offset against the loops' | 1 mV | 0.68 mV | 0.76 mV (fast_hot) | CI | model bench, extracted comparator |
| SNDR, stretch | at least 59 dB | 60.67 dB | 60.59 dB | CI | model |
| Mean loops a conversion, stretch | at most 3 | 16.2 to 17.2 | 18.3 (fast_hot), missed | CI | model |

The comparator's input-referred noise is an estimate from .noise, because ngspice transient is noiseless. Over one loop it is 0.145, 0.181 and 0.200 mV rms at slow_cold, typ and fast_hot, and over eight loops 0.057, 0.070 and 0.077 mV, against budgets of 0.5 and 0.2 mV (CI, extracted comparator). The rings' lead a loop per millivolt, over the loop period, is 2.41, 1.78 and 1.44 % at slow_cold, typ and fast_hot, so the rings' gain moves by a factor of 1.7 over the corners.

Of the 97.7 uW at typ, the comparator's bias takes 52.9 uW, because it stays on between trials so that the rings start on settled mirrors (an operating point of the extracted core alone, outside the benches).

## Curves

The plots are made by `scripts/datasheet_plots.py` from the model bench's records at typ (sample 1) and the offset rows of the CI run at 817b165 (after trim, the far edge of each bisected bracket), and from `make comparator-table` on the same commit, and by `scripts/lead_plot.py` from the threshold bench of that CI run.

![model spectrum](plots/model_spectrum.png)

![model INL and DNL](plots/model_inl_dnl.png)

![comparator against input](plots/comparator_vs_input.png)

![offset over the samples](plots/offset_samples.png)

![lead against loop count at 0.1 mV](plots/lead_loops.png)

## Comparator layout

The comparator core (reference, bias, input pair, loads and mirrors, decaps, RUN buffers, both rings and their tap buffers) is drawn by `layout/vco_core.py` in 1795 um2 (38.5 x 46.6 um). Ring N is the mirrored copy of ring P, each with its own rails and RUN buffer, and the 16-finger input pair lies between them in common centroid, turned-copy symmetric, so that dp and dn extract at 28.240 and 28.244 fF. DRC (kit deck) is clean, LVS matches 79 devices and 10 ports, and the extracted wiring adds 152.4 fF.

![vco_core layout](vco_core_layout.png)

The decision logic (vco_decide: dead-zone delays, detector flops with their arming flops and late flags, mutex arbiter, loop and done logic) is drawn from the kit's standard cells by `layout/vco_decide.py` in 729 um2 (37.2 x 19.6 um), five rows with the N half the mirror image of the P half. DRC is clean, LVS matches 304 devices and 11 ports, the extracted wiring adds 190.8 fF, and every pair of twin nets extracts within 0.51 %.

![vco_decide layout](vco_decide_layout.png)
