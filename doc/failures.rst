Design failures
===============

Each entry gives the symptom, its cause and the fix, in the order met.

Front end
---------

Subcircuit size parameter missing
   The xschem netlist of dac_switch had no size parameter on its .subckt line,
   because xschem 3.4.7 writes no template parameters for the top cell. The
   schematic now carries ``.param size=1`` in a code block inside the
   subcircuit, and each instance overrides it.

N-side array could not reach its references
   With a PMOS alone to VREFP and an NMOS alone to VREFN, the negative array
   (whose instances swap VREFP and VREFN) could not pass 0.2 V through the
   PMOS or 1.0 V through the NMOS at 1.08 V. Both reference switches were
   made transmission gates. Later the negative array was wired to the true
   references with its code inverted (cdac_inverted), and the switch went
   back to single devices, 14 transistors in place of 22.

Bit capacitances off by up to 5 %
   The first cdac_char read 2.82 fF for bit 0 and a 0.52 % bit-9 error,
   because the top-plate current spikes were integrated over too few
   timepoints. The bench now reads each bit from a 1 kHz AC current, which is
   exact for the kit's MIM model with no voltage coefficient.

Trim bench took four minutes
   trim_step took 3 min 46 s with 2048 repeated units as its load. Each
   cap_cmim carries a 55 mohm series resistor, so a transient over thousands
   of units needs many more solver iterations. The bench load is now one
   992-unit MIM and a 32-unit repeated group per side, and runs in 9 s.

Tracking peak missed
   The first switch_tau on a 0.1 V grid, with a 1 um input gate, missed a
   17.2 ns peak near 0.55 V at slow_cold (HD3 estimated near -71 dBc). The
   bench now steps 50 mV (17 levels) and the input gate is 2 um, which gives
   11.0 ns.

Comparator
----------

Comparator bench did not finish
   With ``.tran 20p`` the step was capped at 20 ps and the bench passed ten
   minutes. The bench now gives 2 ns and lets the error control set the
   step, which moved the first decision time by 6 ps.

Forced decision after four loops instead of eight
   The adc_bridge in front of the loop counter had two thresholds, so each
   LOOP edge passed through the unknown state and Icarus counted it twice.
   The bridge now has one threshold at VDD/2, and the d_cosim output delay
   is 50 ps instead of its 1 ns default.

Memory from the previous enable
   Turning the bias off at DONE, to save power, left the nodes between the
   starving and switching PMOS floating, so they kept the last decision. A
   0 V enable after +0.2 V started with a 245 ps lead of the P ring, about
   4 mV at the input. The bias now stays on until EN falls, and the same
   case shows 1.2 ps against 1.0 ps without the large input before it.

Ring too slow at slow_cold
   The balanced period was 8.1 ns at slow_cold against 8 ns planned. The
   reference resistor went from 40 um to 38 um long, which gives 7.85 ns at
   slow_cold and 2.61 ns at fast_hot.

Two loop counters in one compiled file
   ``make cosim`` compiled every module of rtl/ into each d_cosim file, so
   counter_cosim.vvp had two top-level modules and d_cosim took whichever
   Icarus listed first. The rule now names the top with -s.

Logic
-----

EN one cycle late
   The first logic bench run showed EN a cycle late in every slot and LATE
   set wrongly. The odd and even test in EN's rising-edge decode was
   inverted, and was corrected in sar_logic.

Synthesised outputs without drivers
   Yosys check -assert reported every output as used but undriven after
   mapping, because the kit cells' pin directions were unknown. The script
   reads the Liberty with read_liberty -lib before the check.

Kit cell models unusable in Icarus
   The kit's cell Verilog uses ifnone with an edge-sensitive path, which
   Icarus rejects. Without the specify blocks every output was unknown,
   because the flops read their inputs through delayed_* nets that only the
   specify block drives. The gate-level test strips the specify blocks and
   renames the delayed nets in a temporary copy.

Reset bench hung
   A planted bug that left EN unknown hung the reset bench on wait(en) until
   the pytest time-out. The bench has a 20 us watchdog in simulated time.

Converter
---------

Operating point of the whole converter failed
   The convert bench stopped with 'Transient op failed, timestep too small'
   and NaN on most nodes. The top plates and trim plates reach only gates and
   capacitors at DC, so the matrix is singular. The configuration sets
   rshunt=1e12 (1 pA per volt to ground, under 1 uV of droop over a
   conversion).

Whole-converter transient too slow
   The first convert run had simulated under 2 us after 17 CPU minutes. The
   load time of about 700 PSP transistors dominates (8 ms a Newton
   iteration), and the XSPICE bridges silently cut trtol to 1. ``set
   xtrtol=7`` and a 5 ns largest step cut the time for 400 ns from 48 s to
   29 s.

Offset read from the input pair disagreed with the decisions
   The first offset bench took the offset from the input pair's drain
   voltages at two inputs. On one typical mismatch sample it gave -7.2 mV
   before trim and -3.9 mV after, while the trim search and the whole
   comparator's decisions at +-1 mV placed the threshold within a step of
   the code found. The mirrors and the rings add their own mismatch, which
   the pair alone does not show. Both figures now come from the comparator's
   decisions.

Comparator stopped the front-end run with 'timestep too small'
   With ``set xtrtol=7`` the offset bench stopped near the start of a ring
   run with a step of 2.5e-21 s. The same deck ran through with xtrtol at 1,
   2 or 3, so the configuration sets 3.

Static levels stopped with 'timestep too small'
   The static levels run at typ, with xtrtol at 3, stopped at 1.99 us in the
   trial of bit 2 of the first level, 0.5 LSB from balance. Both rings had
   started in lockstep and their taps rose within a picosecond of each other.
   Each arbiter flop (a kit dfrbp_1) then sampled the other ring's tap as its
   own clock rose, both went metastable together, and Newton failed at every
   step down to 6e-21 s. The deck, cut at 2.1 us, ran through with the data
   of both arbiter flops tied low. The two flops were replaced by a mutex
   (see the next entry), and the cut deck then ran through as well.

   The first trim search at slow_cold with the mutex then stopped the same
   way at code 31, at 229 ns, on the first falling edge of the fourth stage
   of both rings, before any tap had risen. Any small change got past that
   point: gmin at 1e-10, xtrtol at 1 or 2, trap integration, and, as
   diagnoses only, the mutex replaced by two inverters or the detector
   flops' data tied low. No single node was at fault, so the configuration
   sets gmin to 1e-10 and keeps xtrtol at 3. With and without it the
   comparator bench printed the same decision_ns and errors at the three
   corners, and the same decisions. One decision time moved: -0.39 mV at
   slow_cold took 62.2 ns without gmin and 54.5 ns with it, against 54.4 ns
   for +0.39 mV, so near the dead zone the timing of a single trial depends
   on the solver by several nanoseconds.

Forced decisions biased toward one ring
   With NMAX 8 on the comparator alone, -0.39 mV was forced at typ and
   decided 1, and at slow_cold -0.098 mV gave 1. The forced decision came
   from one flop clocked by the P ring's tap and sampling the N ring's tap,
   so its setup time moved the forced threshold off the detector's balance
   by 0.1 mV to more than 0.39 mV, depending on the corner. The arbiter is
   now a mutex of two cross-coupled NAND gates into which both taps race,
   with matched loads on both grants. A flop takes the grant once a loop,
   clocked by LOOP through six inverters, so the mutex has settled while
   both taps are still high. DEC takes the arbiter only while the forced
   flag is set. Bench comparator now also enables at +0.39 and -0.39 mV.
   In the clean-clone CI run at commit 008deb5 (schematic) both were decided
   correctly: forced at typ (40.3 ns) and fast_hot (26.1 ns), and by the
   detector at slow_cold (54.5 ns).

Static levels without the compiled logic
   In the first clean-clone run the static levels deck reached the d_cosim
   model as ``$root/build/cosim/logic_cosim.vvp``, because the rig that it
   includes was read by ngspice, not by the bench, and ngspice lowers the
   case of sim_args. The bench now reads the project's own includes itself
   and links the compiled logic beside the deck.

Operating point of the front end at ss and 27 C
   With the trim search moved to the tester's 1.2 V and 27 C, every search
   deck of the slow_cold offset samples stopped with 'Transient op failed,
   timestep too small', every node at NaN. The same deck passed at ss and 0,
   60 or -40 C, and failed at 25, 26.9, 27 and 27.01 C and at 1.08 V, with
   and without mismatch printing. More iterations (itl1, itl6), more gmin
   and source steps, or a smaller gmin did not help, because the first
   direct Newton solve already leaves NaN behind. The configuration now sets
   noopiter, so the operating point starts with gmin stepping, which
   converged at once. Accuracy options are unchanged.

Offset drift after a production trim
   With the search at 1.2 V and 27 C and the check at the corner, both
   slow_cold samples tried left 1.25 and 1.35 mV (limit 1 mV), and one of
   two fast_hot samples 1.15 mV, while the typ samples left 0.35 and
   0.55 mV. For slow_cold sample 1 at its trim code (34, ss models, same
   draws) the flip point moved from 0.75..0.85 mV at 27 C and 1.2 V to
   1.25..1.35 mV at -40 C and 1.08 V. Kit cells without mismatch gave
   0.65..0.75 to 1.25..1.35 mV, so the decision logic is not the cause.
   Three designs were tried on that sample with the same draws (schematic).
   The first is the one above. The second had a wider input pair (4 um,
   four fingers) and loads and starve devices at 2 um length, to lower the
   load mismatch referred through gm: -1.15..-1.05 to -0.55..-0.45 mV, no
   better. The third had ring inverters at 0.6/0.26 um (NMOS) and 1/0.26 um
   (PMOS) in place of 0.3/0.13 and 1/0.13 um, since the falling edges are
   not starved and the minimum pull-downs match worst: 1.15..1.25 mV at both
   conditions, with the slowest forced decision at 58.1 ns at slow_cold.
   Through the whole offset bench, though, three slow_cold samples of the
   third design left 0.15, 1.45 and 0.35 mV, so the drift has more than one
   source and that change was not kept. The row stays open at slow_cold and
   fast_hot. Setting mm_ok=0 on single devices cannot split a sample's
   offset: it skips their draws and shifts the draws of every later device,
   which makes another sample.

Bisection step stopped at lockstep ring edges
   With the extracted core, one slow_cold offset sample stopped in the last
   step of the flip-point bisection (0.1875 mV, 28 ns after EN) with
   'timestep too small'. The bisection runs toward the input at which both
   rings are in lockstep, which is where Newton failed before (see the
   static stop above). The same deck 1 uV higher ran through and decided 0.
   A second sample stopped the same way. A front-end deck that stops this
   way is now run again up to three times, 1 uV higher, 1 uV lower and 2 uV
   higher, which is far below the 0.1 mV resolution, and the log says so; a
   stop on every nudge fails the bench.

Convert at 45 % duty stopped on the schematic core
   The convert bench at slow_cold with the clock at 45 % duty stopped at
   6.24 us, in the fourth level, with 'timestep too small', on the schematic
   core without wire loads. The cause was not traced. The same run with the
   extracted core converted every level exactly, and the schematic core is no
   longer simulated by any bench.

Rings pulled into lock near balance
   An attempt to aim the after-trim bisection from the rings' time lead,
   interpolated between two inputs, missed the flip point by 0.14 mV, so
   the offset bench keeps its plain bisection. The two decks behind it were
   one fast_hot sample (1.32 V, 85 C, extracted core, trim code 29) at 0 and
   -0.8 mV, with the taps saved. At 0 mV the lead of ring P grew from 17 to
   87 ps over eight loops, while at -0.8 mV it stayed at -23 to -31 ps from
   the second loop to the eighth. The flip point lies at -0.44 to -0.50 mV,
   so at -0.8 mV the rings run locked at a fixed phase and the lead stops
   growing with the loop count. Their coupling through the shared supply,
   bias and tail pulls them together, which is one cause of the small lead
   a loop at fast_hot (see the offset drift above), and a forced decision
   there is taken on the locked phase. The coupling is not removed yet.

Model bench stopped on a slow sample
   In the first 8-sample model run at slow_cold one sample stopped with
   'the free rings gave fewer than 9 edges': its rings needed more than the
   75 ns of the free run for NMAX + 1 edges. The free run at +2 mV now runs
   once more, half as long again, when it has too few edges, and the run at
   -2 mV stops a quarter past that run's edge NMAX + 1.

Dead-zone trials too short
   Trials of 9 ns for the dead-zone search gave a detector that fired at some
   leads and not at larger ones at slow_cold. The cause was not traced. The
   trials are 12 ns again, and a non-monotonic result fails the bench.

Planted array fault ran the trim off its range
   The first planted fault for the model built bit 8 from 128 units. That
   also unbalances the first trial by 128 LSB, so the model's trim search ran
   off its range and the bench printed no INL or SNDR at all. The fault now
   swaps the plates of bits 7 and 8, which keeps the total, and the model's
   own check reports 16 dB SNDR and 128 LSB INL.

Comparator core, second design
------------------------------

The designs below were tried on the schematic core (no wires) in one
transient deck that is not part of the tree: the core and vco_decide with
kit cells, the model bench's inputs (DAC capacitance through 300 ohm at
0.7 VDD), the header that signoff writes for a corner and mismatch sample
(sample N is seed N), RUN from a kit nor2 of ENB alone so that the rings run
free, and a differential input of +2 and -2 mV for 60 to 140 ns. From the
rising tap edges it gives the lead of the first edge, the lead gained a loop
over the first eight loops, the loop period, and the two offsets of the
model bench (first edge and loops). ring_off below is their difference in
magnitude, the figure of the ring_offset row. The first core in the same
deck gave 0.001, 13.5 and 2.96 mV on typ samples 0 (nominal), 1 and 2, with
16.6 ps a loop per mV (0.65 % a mV) and a loop of 2.57 ns.

Rings starved through their rail
   Each ring ran between VDD and the drain of its input device, so that the
   ring current was the pair current with no mirror. With 0.5/0.26 um PMOS
   and 0.3/0.26 um NMOS stages the gain was 0.15 % a mV at typ, because the
   ring needed about 0.7 V across it to draw the pair's 5 uA and left the
   input device 13 mV above the tail, in triode. Stages at 4/0.26 and
   2/0.26 um left 160 mV, but their low level then sat at the drain (0.5 to
   0.7 V), which kit-level tap inverters did not resolve. With a PMOS tap
   into a current load the first edge gained only 4.9 ps a mV against 120 a
   loop, because the drain node starts from its park level and settles over
   loops, and the first edge and the loops saw offsets up to 14 mV apart.
   The rail-starved ring was dropped.

Mirror-starved rings out of headroom at fast_hot
   Both edges of every stage starved (PMOS starve devices mirror the diode
   load of their side, NMOS starve devices mirror an NMOS diode fed by a
   PMOS copy), no bleed, the bias always on, a 6 by 6 um cap_cmim on each
   mirror gate, and the pair at 20/0.5 um in four fingers. At typ this gave
   1.8 % a mV, a 4.0 ns loop and ring_off 0.006, 1.10 and 1.15 mV on samples
   0 to 2. At fast_hot, with 4/2 um loads, the pair's drain sat only 60 mV
   above its tail, and the gain fell to 0.47 to 0.59 % a mV. Loads and
   starve PMOS at 8/1 um left 200 mV at every corner, and the gain held at
   2.0 to 2.4 % a mV at typ, 1.5 to 1.9 at fast_hot.

Lead a loop still growing after six loops
   With 8/1 um PMOS and 2/2 um NMOS starve devices, and three tap inverters
   so that the first rising tap edge follows nine stage delays, ring_off
   reached 1.6 mV at typ (sample 2). At +2 mV the lead gained a loop was
   1 ps in the second loop and 45 ps in the eleventh, and the period
   drifted from 4.0 to 4.47 ns: the five starve gates on each mirror node (about 400 fF on
   the PMOS side) on a 5 uA diode settle over several nanoseconds after the
   kick of the rings' start, so the first edge and the first loops see
   another offset than the later ones. Starve devices at 4/0.5 um (PMOS) and
   1/1 um (NMOS) made the lead a loop steady from the first loop (66.9 to
   69.5 ps), with ring_off 0.14 to 1.04 mV over four typ samples, but an
   8.0 ns loop. Twice the current (tail four reference units, pair 40/0.5 um
   in eight fingers, loads and starve PMOS 8/0.5 um, NMOS 2/1 um) kept the
   settling and brought the loop to 3.7 ns.

   That last design is the candidate. In the same deck it gives:

   .. list-table::
      :header-rows: 1

      * - corner
        - samples
        - loop (ns)
        - lead a loop (% per mV)
        - ring_off (mV)
      * - typ
        - 1 to 8
        - 3.60 to 3.88
        - 1.62 to 1.74
        - 0.07 to 0.61
      * - slow_cold
        - 1 to 8
        - 5.25 to 5.88
        - 2.09 to 2.24
        - 0.12 to 0.77
      * - fast_hot
        - 1 to 8
        - 2.80 to 2.95
        - 1.34 to 1.43
        - 0.07 to 0.61

   On the nominal core the lead gained a loop at +0.1 and -0.1 mV is 0.94
   and 0.95 of the gain at 2 mV scaled to 0.1 mV at typ, 0.91 and 0.92 at
   slow_cold and 0.98 and 1.02 at fast_hot (the first core's schematic: 1.14
   and 1.44, 0.97 and 1.00, 0.68 and 1.04). With vco_decide unchanged and
   FORCE 43, 55 and 25 ns after EN (typ, slow_cold, fast_hot), +-0.78 mV is
   decided at 15.4, 17.5 and 11.8 ns, +-0.39 mV at 26.4, 33.9 and 20.3 ns,
   and +-0.1 mV is forced with the right sign at every corner. The
   candidate then went into the tree as xschem/vco_core.sch and
   layout/vco_core.py.

Large inputs decided with the wrong sign
   The comparator bench on the candidate's schematic at typ decided every
   enable at +-0.1, +-0.2 and +-0.375 V with the wrong sign (12 errors),
   while every small input was right. With the pair fully steered, one side
   carries no current and both starve devices of that ring are off, so the
   ring stops. The third tap inverter left that ring's tap high while it
   waits, and the detector and the forced mutex read a tap that is high as
   an edge that has arrived, so the stopped ring looked ahead. PT and NT now
   come from the second tap inverter and PTB and NTB from the third, so a
   waiting ring's tap is low and a stopped ring never looks ahead (bench
   comparator at typ on the schematic: 0 errors, the large inputs decided
   1.9 ns after EN). The first rising tap edge now follows four stage delays
   and two inverters instead of nine stage delays and three, so the first
   edge sees less of the settled bias than before: ring_off on typ samples
   1 and 2 (model bench, schematic) rose from 0.59 and 0.55 mV to 0.96 and
   0.53 mV.

Power transient stopped at a clock edge
   The power bench at typ on the drawn second core stopped with 'timestep
   too small' at 2.135 us (trouble with node vrefp), at the clock edge that
   ends the first conversion. A copy of the deck with 1 ns for the largest
   step and the top plates, references, comparator bias, ring nodes and
   RUN saved ran past that edge: the last trial had been decided 23 ns
   earlier, the rings were stopped, and no analog node moved at the edge,
   only the synthesised logic switched. With 5 ns steps through the quiet
   part of the slot, the step falls from 5 ns to the clock's 200 ps edge at
   once. No circuit cause was found. The deck now takes at most 1 ns a step
   (93.1 uW at typ, `signoff sim` on this tree), which costs about half again
   the simulation time; the tolerances are unchanged.

First ring edge after four stage delays
   On the drawn core, with PT from the second tap inverter, a `signoff sim`
   run of the model bench (two samples a corner, extracted core) gave
   ring_offset 0.80 and 1.38 mV at typ, 0.86 and 1.10 at slow_cold and
   0.77 and 1.59 at fast_hot (samples 1 and 2), and the CI run at 058f49a
   0.05 to 2.62 mV over 8 samples a corner, 11 of 24 over 1 mV. The first edge now follows
   four stage delays and two inverters from RUN, and over that half loop
   the start-up, not the steady starve current, sets much of each ring's
   delay, so its offset differs from the loops'. The lead a loop itself is
   steady from the first loop (lead_growth 0.90 to 0.91, threshold bench).

   Each stage edge carries the mismatch of its own starve device, so an
   edge that follows four stage delays averages four of them while a loop
   averages all ten. The free-run waveforms that the model bench wrote in
   that CI run, read with the bench's own edge finder (free_rings), give for
   each sample the offset of every rising tap edge:
   against the loops' offset, the first edge lies 0.05 to 2.62 mV away, the
   second 0.00 to 0.75 mV and the third 0.00 to 0.43 mV. With the first
   stage held high by its NAND with RUN, a node that waits low rises first
   after two or four stage delays, so a later first edge needs memory.

Armed detector decided mid-size trials with the wrong sign
   Each detector flop was held in reset by a kit flop of its own ring
   (sg13g2_dfrbp_1, clocked by an inverter of the ring's tap, reset by
   EN), which let it go at the ring's first falling tap edge, so the
   first edge that could decide was the second rising one, fourteen
   stage delays from RUN. On the comparator bench (extracted vco_core
   and vco_decide) every decision was right at the three corners, the
   large inputs taking 5.0 ns at typ instead of 2.1 ns. In the CI run at
   f83ee0f the model bench gave ring_offset 0.0006 to 0.76 mV over the
   24 samples, every one within 1 mV, and offset_after_trim stayed
   within 0.9 mV, but the same run failed conversion_typical (22 LSB),
   static_after_trim (16 to 28 LSB) and model_agreement: at typ the
   level of code 300 converted to 322 and that of 575 to 554, each from
   one wrong trial with some 20 to 30 mV at the comparator. On the
   comparator alone (the model bench's comparator rig, nominal models at
   typ, one run an input, outside CI) the armed detector decided +25 and
   -25 mV with the wrong sign after two loops (9.6 ns), and +-5, +-15
   and +-40 mV right, while the unarmed detector of this tree decided
   all eight right at the first edge (2.5 to 2.9 ns). The likely cause,
   from the measured gains and not traced node by node: at the second
   edge the lead is then about 3 ns, more than half a loop, so the
   leading ring's detector reads the other ring's tap while that ring is
   still high from its first edge and stays quiet, and the lagging
   ring's detector then reads the leading tap low between two of its
   edges and fires for the wrong ring. The comparator bench has no input
   between 0.78 mV and 100 mV, where this happens. The noise bench also
   stopped at slow_cold ('plus_pt_10 out of interval'), most likely
   because the narrower dead zone of the drawn vco_decide let its 0.05 mV test input
   decide before edge NMAX + 2. The tree went back to the unarmed
   schematic of vco_decide, and the armed detector and the drawing below
   are kept on the branch armed-drawn. Open: an armed detector that
   cannot wrap, for example one in which a ring that has not yet armed
   counts as late, and a comparator bench with inputs of a few tens of
   mV.

Late flag in place of the other ring's complement
   The detector of the entry above was kept, and each detector flop now
   takes as its data the other ring's late flag in place of that ring's
   complement: a kit NAND of the other ring's tap and its arming flop's
   output, high while that tap is low or while that ring has not yet
   armed. A ring whose armed edge leads by more than half a loop then
   finds the other ring not yet armed and fires for itself, so the lead
   cannot wrap. On the model bench's comparator rig at typ (schematic
   vco_decide, the headers of mismatch sample 1, one run an input, outside
   CI) every decision from +-2 to +-300 mV was right, +-25 mV in 6.3 ns.
   The comparator bench gained four enables at +-24 and +-36 mV, inside
   the band where the earlier detector wraps at some corner. On a copy
   with each flag's arming input tied high, which is the earlier
   detector, the bench at typ decided +24 and -24 mV wrong (2 errors),
   and 0 with the flag. With the schematic vco_decide the model bench
   gave ring_offset 0.09 to 0.68 mV at typ, 0.003 to 0.57 at slow_cold and
   0.06 to 0.76 at fast_hot (8 samples each), and the static bench at typ
   converted all eight levels exactly, with model_code_diff_lsb 0
   (`signoff sim` runs, outside CI).

Benches that read the core's netlist
   On the drawn second core the model bench stopped with 'no starve
   transistor on tail' and the noise bench with 'measure plus_pt_7 out of
   interval', while both ran on the schematic. The extraction writes the
   turned pair fingers of the N side with drain and source swapped, so the
   N side's drain read as the tail. The noise bench's 0.2 mV test input let
   the extracted core's larger lead a loop pass the dead zone before edge
   NMAX + 2, and the detector stopped the rings. The core's devices are now
   oriented by their distance in channels from their rail before the stages
   are found, and the test input is 0.05 mV.

Decision logic drawing
----------------------

The entries below were met while vco_decide was drawn by a KLayout script,
layout/vco_decide.py, first on the branch armed-drawn and then in the tree.

Supplies on no port
   The first LVS of vco_decide put every NMOS body on an untied substrate
   net, the PMOS bodies on two well nets, and left the VDD and VSS ports
   empty. The Metal1 extensions from the rows to the supply straps started
   10 nm outside the row edge and never touched the kit's rails. They were
   made to overlap the rails by 0.1 um.

Vias off grid
   DRC found Via1, Via2, Metal2 and Metal3 off the 5 nm grid, with width
   and enclosure errors at the same places. The via centres had been taken
   from the LEF pin centres, which lie on a 2.5 nm grid. Every via spot was
   then chosen on the 5 nm grid.

DONE open at xdone
   After DONE's lower track moved up into the detector row, LVS found the
   output of xdone on a net of its own, because the Metal2 started at the
   new track and no longer covered the via on the pin below. The Metal2 was
   made to run from the pin's via to the upper track, with a Via2 on the
   lower one.

Twin nets apart
   As first drawn, gp and gn were 15 % apart in extracted capacitance, PT
   and NT 3.4 %, and wp/wn and qp/qn 15 and 14 %. gp ran beside DONE, and
   two cross-coupled nets cannot be exact mirror images where they cross
   the axis. DONE moved to the detector row, and each grant net runs on the
   upper track on its own side and on the lower one across the axis, one
   stepping over the other on a middle track so that both have the same
   length. With gn stepping, gp was 2.7 % low because LOOP rises beside the
   stepping net, so gp steps. xloop's A pin (PT) is larger than its B pin
   (NT), so the PT port lead is 0.97 um shorter. xarb's D loads only wp and
   xdec's B1 only qp, so wn and qn carry open Metal3 of 7.6 and 2.0 um,
   sized from the extraction. Every twin pair was then within 0.5 %.

Fault that the drawing hid
   Once vco_decide was simulated from its extraction, the swapped-flop
   fault, which changed only the schematic, would fail LVS and never reach
   a bench. On the branch the patch makes the same change in the layout
   script, and its build makes the GDS as well.

Arming clock on the detector data
   The first drawing of the arming flops clocked each from its own ring's
   complement, which it took from the other half's detector D and routed
   across the axis. That put 5.7 fF on PTB and NTB in place of 0.7 fF, and
   the model bench found no dead-zone edge between 0.020 and 0.300 ns. Each
   arming flop was then clocked by an inverter of its own ring's tap
   (xarmclkp, xarmclkn) in the bottom row, whose output carries the long
   wire to the top row, and PTB and NTB again went only to the detector D
   pins (0.732 fF each as extracted).

Dead zone narrower as extracted
   With the arming inverters drawn, the model bench at typ gave a dead zone
   of 0.04 and 0.03 ns on samples 1 and 2, against 0.08 ns on both with
   `--schematic`. The dead-zone deck of sample 1, run again by hand on the
   nominal models, gave 0.03 ns with the extracted vco_decide and 0.07 ns
   with its schematic. Removing every capacitance from the extracted
   netlist left P 0.05 and N 0.03 ns on sample 1, so the wiring does not
   set the difference. Setting the extracted devices back from pre_layout=0
   to the models' default of 1 gave 0.07 ns. The extraction writes
   pre_layout=0, which takes out the gate overlap that the models otherwise
   estimate, so the kit cells' flops and the dead-zone inverters switch
   faster than on the schematic. The comparator bench at typ then decides
   +-0.39 mV at the first armed edge (7.7 ns). The model takes the extracted
   dead zone, and no row is set on it. A wider dead zone (more delay before
   each detector clock) is left for the next drawing.

Dead-zone search stopped on a metastable flop
   On the drawn vco_decide the model bench stopped at slow_cold on samples
   1 and 7 with 'the detector fires at some leads and not at larger ones':
   sample 1 fired at 0.08 ns, not at 0.10 and again from 0.12. A rerun of
   that deck with the flop nodes saved showed the P detector flop sampling
   NTB about 0.1 ns after it fell and resolving 0.6 to 0.9 ns after its
   clock, inside its own setup window. On the branch the search takes a
   band of mixed decisions no wider than 0.06 ns as that metastable band
   and the dead zone as the midpoint across it (0.09 ns on sample 1); a
   wider band still stops the bench.

Late flags across the axis
   Each late flag is made in its own ring's half and feeds the other half's
   detector, so plate and nlate cross the axis. With the two nets swapping
   tracks at the axis, plate extracted 7.8 % above nlate, because the
   Metal3 of forced runs under the lower track mostly on the N side. Swaps
   at x = 3.75 um put wn 6.9 % under wp beside its Metal2 hop, and swaps
   from 5.75 to 7.5 um shorted into the ENB jumper and the RUN pad. The
   tracks were lowered and the swap placed at x = 4.8 um, which left the
   pair within 0.51 %. Two step hops of 0.425 um then failed Metal2's
   minimum area (0.143 against 0.144 um2), and the tracks were spread to
   0.44 um apart.

No dead zone with the late flags drawn
   With the late flags drawn, the model bench stopped at typ on the nominal
   models with 'the detector decided 1 with ring N ahead by 0.020 ns'. The
   flag's NAND drives 7.5 fF of wire across the axis into the detector's D,
   so the data now arrives later than the three-inverter clock delay, and
   the extracted flops (pre_layout=0) are faster than on the schematic
   (Dead zone narrower as extracted, above). The dead-zone deck run by hand
   on that extraction, with a kit cell inserted ahead of each clock gate,
   gave a dead zone of 0.03 ns with sg13g2_buf_1 and 0.11 ns with
   sg13g2_dlygate4sd1_1. The schematic and the drawing took the delay cell
   (xdz4p, xdz4n). The comparator bench on the drawing then forced 0 V
   after eight loops again (36.0 ns at typ) and decided +-0.39 mV in
   17.1 to 17.3 ns.

Noise bench stopped at slow_cold
   In the CI run at f83ee0f the noise bench stopped at slow_cold with
   'plus_pt_10 out of interval'. Its rig stopped the rings at DONE, and
   with the narrower dead zone of that drawing the 0.05 mV test input
   decided before edge NMAX + 2. The rig's comparators now run their rings
   on a copy of the RUN gate that ignores DONE, as the model bench's
   comparator rig does, so every edge exists whatever the dead zone; the
   edges before DONE are those of the comparator itself.

CI time
-------

Looser tolerance moved the offsets
   reltol 1e-3 in place of the header's 1e-4 halved an offset deck, but on
   the offset bench at typ (extracted core, samples 1 to 4) the trim codes
   of samples 2 and 3 moved by one step (23 to 24, 38 to 37), and sample 3
   left 2.5 mV after trim against 0.5 mV at 1e-4 (CI at eab9670). The
   convert transient at typ stopped with 'timestep too small' at 5.86 us,
   and the comparator bench at typ at 1.59 us. Near balance the decision
   rests on the integration error of two rings running almost in step, so
   every bench keeps 1e-4.

Levels 5 to 8 from reset stopped at slow_cold
   Split into two decks of four levels, each from reset, the static bench at
   slow_cold (trim code 32) stopped in levels 5 to 8 at 5.49 us, in level 7
   (code 870), with 'timestep too small' and trouble at node vrefp. A rerun
   of that deck with the core's nodes saved stopped at the same 5.4922 us,
   12 ns after EN in the trial of bit 6, with the top plates 57 mV apart,
   just as the tap of ring P made its first edge and nothing on the arrays
   switched. The same levels convert in the one deck that runs from reset
   through all eight (CI at c3f8c45 and eab9670). The cause is not traced. The static
   bench kept its one deck of eight levels, and only the convert bench at
   typ ran two decks side by side, where every code was exact.

   That stop was on the first comparator core. With the drawn vco_decide and
   the armed detector, the static bench at slow_cold in four decks of two
   levels, each from reset, ran through (`signoff sim`, extracted
   comparator, trim code 32): every level exact, no LATE, and the model
   within 0 LSB, as in the one deck of the CI run at 817b165. Both the static
   and the convert bench now run decks of two levels side by side.

Dead-zone search in two passes moved the model
   A dead-zone search on the model bench that tried every third lead first
   and then the leads between them (14 trials in place of 30) gave the same
   figures on five of six runs. At slow_cold sample 1 the trial at 0.24 ns
   resolved slowly and flipped, which moved dead_zone_ns from 0.23 to 0.24,
   mean_loops from 7.779 to 8.073 and dnl_lsb from 0.375 to 0.500. The
   search keeps its 30 trials in order.

Offset decks ran past their read
   Every front-end deck of the offset and static benches ran its cycle to
   300 ns, while the decision is read at 295 ns. EN falls at 295.75 ns, and
   the detector and rings resetting there took about 100 of some 1,100
   timepoints of a deck. The after-trim bisection also started from
   +-1.6 mV, one step more than a flip inside +-0.8 mV needs. A deck now
   ends 0.5 ns after its last read, and the bisection starts from +-0.8 mV
   and widens to +-1.6 and +-8 mV, so every bracket lands on the same
   0.1 mV grid as before. On typ and fast_hot samples 1 to 3 (`signoff sim`,
   extracted core) the trim codes and after-trim brackets were the same as
   in the CI run at 058f49a, with 12 decks a sample in place of 13, and one
   search deck took 19.9 s alone on a core against 22.0 s. The clean-clone
   CI run at 134aa9d printed the same 239 figures as the run at 058f49a,
   with the offset bench at 129 CPU-minutes against 178 and the whole run
   at 51 minutes and 365 CPU-minutes against 64 and 462, part of which is
   the machine's load. It still misses 30 minutes and 200 CPU-minutes.

Whole run slower with the drawn decision logic
   The clean-clone CI run at 817b165 took 92 minutes on 8 cores and 643
   CPU-minutes, against 51 minutes and 365 at 134aa9d; every bench took 1.4
   to 3.1 times its earlier CPU time, and the static transient about 55
   minutes a corner against 33 to 34. For the first 11 minutes a 2-core
   offset run outside CI shared the machine. Between the two runs every
   transistor bench took the extracted vco_decide in place of its
   schematic, and with the armed detector and its wider dead zone the
   model's mean loop count rose from 3.3 to 11.3 to 14.3 to 18.3 a
   conversion, so the rings run longer in every trial. Neither cause was
   measured apart. Open.

Forced threshold off the loop balance with NMAX 4
   With the loop counter forcing after 4 loops in place of 8, a forced
   front-end deck at balance took 22.5 s against 40.3 s and a one-level
   convert deck at typ 341 s against 381 s, with the same code. The
   threshold bench at slow_cold then put the forced threshold at +0.055 mV
   and the loop balance at -0.002 mV, so 0.1 mV below the threshold the
   lead grew by only 0.43 of the free rings' gain, and lead_growth (at
   least 0.5) was missed. At typ and fast_hot it was 0.59 and 0.61, against
   0.75 and 0.74 with NMAX 8. The gap between threshold and balance behaves as a
   fixed lead at the forced decision, roughly 40 ps at slow_cold and 15 ps
   at typ on the nominal extracted core (an estimate from the threshold and
   the lead a loop), spread over NMAX loops, so half the loops about double
   it. The bisection ends on a grid of 0.016 mV, so each threshold is known
   to 0.008 mV and lead_growth to about 0.08. With NMAX 6 lead_growth was
   0.59 at slow_cold and 0.75 at typ, but a convert deck saved only 4 % of
   its Newton iterations. NMAX stays at 8 until that lead is found.

Smooth clock edge saved nothing
   A one-level convert deck at typ (code 450, nominal) spent about a third
   of its timepoints within 1.5 ns of a clock edge, 44 a clock edge. A
   clock from a smooth source (a tanh of a sine, 50 % duty, no
   breakpoints) in place of the pulse gave the same code with 58,155
   Newton iterations against 52,698, so the pulse's corners were not the
   cost. The same deck without the bench's clock buffer, the pulse driving
   the logic's bridge directly, took 44,315. CLK reaches only that bridge,
   so the converter rig now has no clock buffer (the power bench, whose
   logic is on transistors, keeps its own).

Whole run at 58 minutes, still over its budget
   The clean-clone CI run at 984aa61 took 58 minutes on 8 cores and 414
   CPU-minutes, against 92 minutes and 643 at 817b165, with every figure
   the same except offset_after_trim, now from the rings' lead. The static
   and convert levels ran in decks of two from reset side by side, the
   converter rig lost its clock buffer (a sixth of a conversion's Newton
   iterations), the after-trim offset took one or two lead decks in place
   of six bisection decks, and the swapped-flop fault and the analog
   configuration ran a seven-enable comparator bench. The 32 transistor
   conversions of the static and convert benches still take about 166
   CPU-minutes, the offset bench about 102 and the model about 49, so the
   run misses 30 minutes and 200 CPU-minutes, and on 2 cores it would take
   at least 207 minutes. A conversion costs its 900 MOS devices at every
   Newton iteration, and 41 % of its timepoints fall while the rings run.
   Open.
