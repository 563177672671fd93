Design review
=============

The plan was reviewed once before design work, by reading and arithmetic, and
a second set of cases was read against the plan later. Each finding below is
given with its severity, the change it caused and the run that covers it.
"Not built yet" means that the part or the run does not exist in this tree.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One cap_cmim per bit is not binary, because about 7 % of a 1.35 um
       unit is perimeter capacitance. The 512-unit square falls short of the
       lower bits plus the dummy, so codes go missing at major transitions.
     - blocker
     - Bit k is 2^k repeated unit instances and the dummy is one unit, with
       no m= anywhere. Trim bits are repeated trim units.
     - Bench cdac_char (bit 9 against bits 0 to 8 plus the dummy). Rows inl
       and sndr need the model, not built yet.
   * - R2
     - A search on decisions alone leaves up to one whole trim step, so a
       1.25 mV step fails the 1 mV row for about a fifth of the parts.
     - blocker
     - The shift is (TRIM - 31.5) x s with s near 1.33 mV, and the test input
       TRIM_SEARCH adds s/2, so the search ends at the nearest code. A flip
       that never comes, or comes at code 0, is reported as out of range.
     - tests/test_trim.py (+11.2 mV gives code 23, +-45 mV out of range,
       residual at most s/2 over the range). Bench trim_step. Row
       offset_after_trim.
   * - R3
     - A large input starves one ring completely. A detector clocked by the
       stopped ring never fires, its loop count never forces, and the trial
       is lost.
     - serious
     - Each detector flop is clocked by its own ring's delayed edge and
       samples the other ring. Both rings carry a bleed current, LOOP runs at
       the lagging ring's rate, and the counter clears while EN is low.
     - Bench comparator (+-0.2, +-0.4, +-0.75 V, each followed by
       +-0.78 mV). Levels 4 and 1019 of benches convert and static.
   * - R4
     - The bootstrap-free switch distorts the tracked sine near mid-rail at
       slow_cold, which a model with one time constant cannot see.
     - serious
     - HD3 below -62 dBc is budgeted at slow_cold. The model's sampler will
       take the time constant against input level from the switch sweep.
     - Bench switch_tau (nine levels). The model is not built yet.
   * - R5
     - The first plan needed about twice the CI time aimed at.
     - serious
     - Offset from the rings' time difference at two inputs, a front end with
       few switch instances, 12 offset and 8 model samples, short faults.
     - CI time recorded in the README.
   * - R6
     - A configuration of kind models runs no DRC or LVS for the drawn
       comparator.
     - serious
     - A second configuration of kind analog for the comparator core.
     - Not built yet (the core is not drawn).
   * - R7
     - The trim figures contradicted each other (0.625 mV per unit, +-20 mV
       range).
     - minor
     - Folded into R2: identical arrays on both top plates, each unit moving
       one side by the reference span, 0.85 of a DAC unit.
     - Bench trim_step (shift at codes 0, 31, 32, 63 and the search step).
   * - R8
     - The comparator window depends on the clock duty cycle (90.6 ns at
       55 %).
     - minor
     - CLK duty is 50 +- 5 % and the comparator is budgeted at 80 ns at
       slow_cold.
     - Bench comparator counts any decision later than 90 ns as an error.
       The duty-cycle run of the static bench is not done yet.
   * - R9
     - READY stalled on a steady input when it marked a changed code.
     - minor
     - READY pulses after every conversion.
     - tests/rtl bench (three conversions of one input give three pulses).

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim is searched again at every corner, so the drift of a part
       trimmed once at 27 C and 1.2 V is never seen. Ring mismatch referred
       to the input scales with temperature through gm/I.
     - serious
     - The search runs at 27 C and 1.2 V with the corner's process and the
       sample's draws, and after_mv and the static levels are taken at the
       corner's supply and temperature. The offset bench prints the input
       pair's threshold draws and fails when a check deck's draws differ
       from the search's.
     - Benches offset and static at every corner; the offset bench's
       samples meet offset_after_trim. The drift from the search condition
       to the corner is not measured apart and is not bounded by the trim
       budget (Trim procedure, section "Vote count and search error").
   * - S2
     - A comparator slower than its slot but faster than 120 ns passes every
       row, while the converter takes each late trial as 0 and sets LATE.
     - serious
     - The comparator bench counts any decision not done 90 ns after EN as
       an error. Static and convert count the levels whose conversion ends
       with LATE set.
     - Bench comparator (errors). Rows static_late (every corner) and
       convert_late (typ).
   * - S3
     - A binary search on single decisions is thrown off by comparator
       noise near a threshold, which a noiseless transient cannot show.
     - serious
     - Each search step can be decided by a majority of an odd number of
       conversions.
     - tests/test_trim.py (0.35 mV rms noise, 0.3 mV from a threshold,
       101 votes). The tester-log reader and the vote count from the noise
       estimate (echelon.tester, tests/test_tester.py, the trim procedure
       in the README).
   * - S4
     - An offset read from ring timing can differ from the threshold at
       which the whole comparator decides.
     - serious
     - The offset bench reads no node inside the comparator. After the search
       the flip point of the whole front end's first decision is bisected to
       0.1 mV with the code found, and after_mv is the largest offset that
       the bracket allows.
     - Bench offset (after_mv). A first cut that read the pair's drain
       voltages disagreed with the decisions by about 4 mV on one sample.
   * - S5
     - The 400 MHz loop counter sat outside the timed logic.
     - serious
     - sar_logic and loop_counter are one synthesised top
       (echelon_eye_logic), used by the transistor netlist. LOOP is to be
       constrained as a 2.5 ns clock in the flow.
     - The flow is not built yet.

Review of the first circuit
---------------------------

The schematic converter was read again once it converted at typical.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Forced decisions came from one flop clocked by one ring, so its setup
       time set the forced threshold (-0.39 mV decided 1 at typ, -0.098 mV
       at slow_cold). The trim search, which works on forced decisions,
       trimmed that bias and its drift.
     - serious
     - A mutex of two cross-coupled NAND gates, into which both taps race,
       with matched loads on both grants, sampled once a loop after LOOP
       rises.
     - Bench comparator at every corner (+0.39 and -0.39 mV, counted in
       errors). Both are forced at typ and fast_hot and decided by the
       detector at slow_cold.
   * - C2
     - The comparator bench follows each large input with a small one of the
       same sign, the easy case for memory.
     - minor
     - Small inputs of the opposite sign after each large one.
     - Bench comparator, 31 enables at every corner, on the extracted comparator.
   * - C3
     - The static levels at typ stopped with 'timestep too small' at 1.99 us.
     - serious
     - Both arbiter flops went metastable together at lockstep ring edges
       and were replaced (C1). A second stop in the trim search at
       slow_cold, at lockstep ring edges again, is passed with gmin at
       1e-10 (see the design failures).
     - Bench static at typ, slow_cold and fast_hot.
   * - C4
     - The forced decision takes 70 ns at slow_cold on the schematic, and
       extraction adds delay inside a 90.6 ns window.
     - serious
     - Keep 10 ns of margin after extraction. The drawn core is compact
       (1010 um2, 65.5 fF of wiring in all) and the two rings are translated
       copies, equal to about 0.01 fF a node.
     - signoff/vco_comparator.toml: the slowest decision on the extracted
       core is 56.0 ns at slow_cold, 34.6 ns inside the window.
   * - C5
     - A whole CI run takes far longer than the 30 minutes aimed at.
     - minor
     - Fewer devices where they do nothing. The dac_switch has 14
       transistors in place of 22 (a PMOS alone to VREFP and an NMOS alone
       to VREFN), since the negative array now takes the true references
       and the code through an inverter a bit. The configurations run side
       by side.
     - CI time in the README.

Review of the drawn core and the model
--------------------------------------

The first drawn core and the model bench were read against the clean-clone CI
run at 014f135. The second core, which answers D1 to D4, is now the schematic
and the drawing, and the figures below come from the clean-clone run that the
README names, on its extracted core, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The offset of the first ring edge and that of the lead a loop differ
       by up to 16 mV at typ, 8 mV at slow_cold and 29 mV at fast_hot,
       against a first-edge window of 1.7 to 2.6 mV, so a trial near its
       threshold is decided at the first edge and the trim sets the edge of
       the dead zone.
     - blocker
     - Both edges of every stage starved by mirrors of the pair current,
       no bleed, the bias on through the conversion, the mirror gates on
       MIM decaps. The offsets of the first edge and the loops then
       differed by 0.05 to 2.62 mV (CI at 058f49a), because the first edge
       follows only four stage delays from RUN. Each detector flop is now
       armed by its own ring's first falling tap edge, so the first edge
       that can decide is the second, and takes the other ring's late flag
       as its data, so a lead past half a loop cannot wrap (design failures,
       comparator core). The offsets now differ by 0.001 to 0.76 mV over
       samples 1 to 8 at the three corners.
     - Row ring_offset (model bench, 8 samples at every corner), met;
       comparator bench enables at +-24 and +-36 mV for the wrap.
   * - D2
     - The lead a loop per mV falls from 79.6 ps at slow_cold to 5.7 ps at
       fast_hot, so the relative gain moves 4.5 times over the corners and
       the noise rows miss at fast_hot.
     - blocker
     - Pair in weak inversion (40/0.5 um in 16 fingers) with loads and
       starve devices long enough to leave about 200 mV between its drain
       and tail at every corner. The lead over the loop period is 2.41, 1.78 and 1.44 % per mV at slow_cold, typ and fast_hot, a factor of 1.7, and both noise rows are met at every corner (0.201 and 0.078 mV worst).
     - pct_per_mv of the threshold bench at every corner, rows
       comparator_noise_one_loop and comparator_noise_nmax.
   * - D3
     - Near balance the rings pull into lock on the extracted core at
       fast_hot.
     - serious
     - Separate mirror paths for each ring with decoupling on every mirror
       gate, one RUN driver per ring, and separate ring rails in the layout
       that meet only at the pins. lead_growth is 0.754, 0.754 and 0.743 at typ, slow_cold and fast_hot, so the rings gain a steady step every loop near balance.
     - Row lead_growth (threshold bench, nominal extracted core at every
       corner).
   * - D4
     - The nominal extracted core has a forced threshold of 0.2 to 0.4 mV at
       fast_hot.
     - serious
     - The pair lies between the two rings in common centroid, each finger
       of one side a turned copy of the other's, and dp and dn extract at
       28.240 and 28.244 fF. The forced threshold is 0.023 mV at every corner.
     - Row forced_threshold (threshold bench, bisected to 0.02 mV at every
       corner).
   * - D5
     - CI took 89 minutes.
     - serious
     - The locked rows start with the longest runs. With the second core and the threshold bench the whole run took 64 minutes on 8 cores and 462 CPU-minutes, still over the 30 minutes and 200 CPU-minutes aimed at.
     - ci_time in signoff/pending, CI time in the README.
   * - D6
     - A whole-converter run at slow_cold on eight levels other than the
       benches' stopped with 'timestep too small' at 10.27 us.
     - serious
     - Rings that do not run in lockstep near balance (D3). On the second
       core, eight levels apart from the benches' (37 to 986, with 511 and
       512) converted to the end of every deck at every corner, in decks of
       four from reset; the cause of the earlier stop on the first core was
       not traced further.
     - make corner-levels, codes in the README.
   * - D7
     - The model bench's free-run rig selects RUN with a behavioural switch
       between two blocks.
     - minor
     - Not changed yet.
     - Model bench.
