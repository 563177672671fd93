Crossing corners and clock duty
===============================

The sign-off corners pair slow transistors with the low supply, cold and the
slow passives (slow_cold), and fast transistors with the high supply, hot and
the fast passives (fast_hot). The specification's ranges also allow the
crossings below. Each block's shortest bench is run once at them, outside CI,
with ``make crossings``. The corners are held in ``bench/crossings.toml``,
which includes the sign-off configuration and adds them, so CI, which runs
every configuration in ``signoff/``, never takes them into its rows.

Corners
-------

====================  =======  =======  ======  =========================
Corner                Process  VDD      Temp    Passives (res, cap, hbt)
====================  =======  =======  ======  =========================
ss_hot                ss       1.08 V   85 C    wcs, as at slow_cold
ff_low_supply         ff       1.08 V   85 C    bcs, as at fast_hot
ss_bcs                ss       1.08 V   -40 C   bcs, slow_cold crossed
ff_wcs                ff       1.32 V   85 C    wcs, fast_hot crossed
====================  =======  =======  ======  =========================

The last two keep the supply and temperature of the sign-off corner whose
transistors they use and cross only the passives. The references stay at
1.0 V and 0.2 V at every crossing.

Benches
-------

=========================  ===========  =======================================
Block                      Bench        Rows held
=========================  ===========  =======================================
vco_comparator             comparator   comparator_time, comparator_correct
capacitor arrays (cdac)    cdac_char    dac_binary
sampling switches          switch_tau   tracking_tau
trim_dac                   trim_step    trim_step_low, trim_step_high
front end as a whole       offset       offset_before_trim, offset_after_trim
=========================  ===========  =======================================

The front end is run through the offset bench, because it takes every block
of the front end (both arrays with their switches, the top-plate switches,
the divider, the trim and the comparator with its loop counter) through the
trim search and then locates the flip point with the code found, in about ten
minutes. The static bench takes about 40 minutes a corner. ``signoff sim``
takes either no mismatch samples or at least two, so the offset bench runs on
two samples at each crossing. The same two samples are also drawn on the
other benches, and no row judges those runs, so they are not reported here.

Run
---

One run of ``make crossings`` on 23 December 2026 (by the machine clock), on
commit b086074 with the tree as it stood then, in which the offset bench
already ran its trim search at the tester's 1.2 V and 27 C (the production
trim) and checked the flip point at the corner's own supply and temperature.
Every figure is from the schematics, since no block was drawn in that run.
The run took 36 minutes on three cores.

Results
-------

==========  =============  =================================================  ===================  ====================
Bench       Corner         Figure                                             Row limit            Met
==========  =============  =================================================  ===================  ====================
comparator  ss_hot         decision 33.97 ns, 0 errors                        120 ns, 0 errors     yes
comparator  ff_low_supply  decision 18.85 ns, 0 errors                        120 ns, 0 errors     yes
comparator  ss_bcs         decision 34.39 ns, 0 errors                        120 ns, 0 errors     yes
comparator  ff_wcs         decision 25.07 ns, 0 errors                        120 ns, 0 errors     yes
cdac_char   ss_hot         msb_error -0.0005 %                                +-0.1 %              yes
cdac_char   ff_low_supply  msb_error -0.0408 %                                +-0.1 %              yes
cdac_char   ss_bcs         msb_error -0.0000 %                                +-0.1 %              yes
cdac_char   ff_wcs         msb_error -0.0002 %                                +-0.1 %              yes
switch_tau  ss_hot         tau_max 6.81 ns                                    50 ns                yes
switch_tau  ff_low_supply  tau_max 2.98 ns                                    50 ns                yes
switch_tau  ss_bcs         tau_max 9.26 ns                                    50 ns                yes
switch_tau  ff_wcs         tau_max 2.53 ns                                    50 ns                yes
trim_step   ss_hot         s 1.3262 mV                                        1.29 to 1.55 mV      yes
trim_step   ff_low_supply  s 1.3279 mV                                        1.29 to 1.55 mV      yes
trim_step   ss_bcs         s 1.3279 mV                                        1.29 to 1.55 mV      yes
trim_step   ff_wcs         s 1.3263 mV                                        1.29 to 1.55 mV      yes
offset      ss_hot         before -3.33 and +2.00 mV, after 2.32 and 2.81 mV  +-40 mV, 1 mV after  before yes, after no
offset      ff_low_supply  before -4.66 and +3.33 mV, after 1.65 and 2.67 mV  +-40 mV, 1 mV after  before yes, after no
offset      ss_bcs         before -4.66 and +4.66 mV, after 0.75 and 2.53 mV  +-40 mV, 1 mV after  before yes, after no
offset      ff_wcs         before -4.66 and +2.00 mV, after 0.15 and 0.75 mV  +-40 mV, 1 mV after  yes
==========  =============  =================================================  ===================  ====================

Every block worked at every crossing. Each comparator decision was taken and
correct, the arrays, switches and trim met their rows, and every trim search
ended inside the range. The comparator's forced decisions took the longest,
at the slow crossings (about 34 ns), well inside the 90.6 ns window at 55 %
duty.

The front end misses offset_after_trim at three crossings. The offset before
trim stayed within -4.7 to +4.7 mV, and the trim search found codes 28 to 35
at 1.2 V and 27 C, but with those codes the flip point at the crossing lay
up to 2.8 mV from zero:

===============  ======  ====  ===========  ======================
Corner           Sample  Code  Before trim  Flip point bracket
===============  ======  ====  ===========  ======================
ss_hot           1       34    -3.33 mV     +2.25 to +2.32 mV
ss_hot           2       30    +2.00 mV     -2.81 to -2.74 mV
ff_low_supply    1       35    -4.66 mV     +1.55 to +1.65 mV
ff_low_supply    2       29    +3.33 mV     -2.67 to -2.60 mV
ss_bcs           1       35    -4.66 mV     +0.65 to +0.75 mV
ss_bcs           2       28    +4.66 mV     +2.46 to +2.53 mV
ff_wcs           1       35    -4.66 mV     +0.05 to +0.15 mV
ff_wcs           2       30    +2.00 mV     -0.75 to -0.65 mV
===============  ======  ====  ===========  ======================

The search is designed to leave at most half a step (0.67 mV) at the
tester's 1.2 V and 27 C, so most of the residue is the drift of the offset between those
conditions and the crossing's supply and temperature. It is largest where both
move (1.08 V and 85 C). The flip point was not located at 1.2 V and 27 C in
this run, so the split between the search's residue and the drift is not
measured.

The ff_low_supply bit-9 error of -0.041 % meets its row but is about a
hundred times that of the other crossings, and its cause has
not been looked into.

Run on the drawn comparator
---------------------------

A second run of the same benches at the same crossings, two samples each,
was made on 25 December 2026 on commit 76619e7, whose circuits are those of
the CI run at 817b165: the extracted vco_core and vco_decide with the armed
detector and its late flags, capacitance only (``signoff sim
bench/crossings.toml comparator cdac_char switch_tau trim_step offset
--corner ss_hot,ff_low_supply,ss_bcs,ff_wcs --samples 2 -j 8``, the command
of ``make crossings`` on eight cores). Every row was met at every crossing.

==========  =============  ====================================================  ====================
Bench       Corner         Figure                                                Met
==========  =============  ====================================================  ====================
comparator  ss_hot         decision 43.66 ns, 0 errors                           yes
comparator  ff_low_supply  decision 26.95 ns, 0 errors                           yes
comparator  ss_bcs         decision 41.22 ns, 0 errors                           yes
comparator  ff_wcs         decision 37.02 ns, 0 errors                           yes
cdac_char   ss_hot         msb_error -0.0005 %                                   yes
cdac_char   ff_low_supply  msb_error -0.0400 %                                   yes
cdac_char   ss_bcs         msb_error -0.0000 %                                   yes
cdac_char   ff_wcs         msb_error -0.0002 %                                   yes
switch_tau  ss_hot         tau_max 6.81 ns                                       yes
switch_tau  ff_low_supply  tau_max 2.98 ns                                       yes
switch_tau  ss_bcs         tau_max 9.21 ns                                       yes
switch_tau  ff_wcs         tau_max 2.52 ns                                       yes
trim_step   ss_hot         s 1.3262 mV                                           yes
trim_step   ff_low_supply  s 1.3279 mV                                           yes
trim_step   ss_bcs         s 1.3279 mV                                           yes
trim_step   ff_wcs         s 1.3263 mV                                           yes
offset      ss_hot         before -0.67 and -0.67 mV, after 0.3 and 0.8 mV       yes
offset      ff_low_supply  before -0.67 and +0.67 mV, after 0.4 and 0.4 mV       yes
offset      ss_bcs         before -0.67 and +0.67 mV, after 0.6 and 0.4 mV       yes
offset      ff_wcs         before -0.67 and +0.67 mV, after 0.5 and 0.6 mV       yes
==========  =============  ====================================================  ====================

The two samples of this run drew offsets within one trim step of the
midpoint (codes 31 and 32), so they are not the samples of the first run,
and the smaller after-trim figures do not show on their own that the drift
between 27 C and the crossings is smaller now. The comparator's slowest
decision is forced at every crossing, 43.7 ns at ss_hot.

Clock duty
----------

The clock's duty may lie between 45 % and 55 %, and at 55 % the comparator
has 90.6 ns from EN to the capture edge. ``make duty`` runs the static bench
at slow_cold with the clock at 45 % and 55 % through ``signoff sim
signoff/echelon_eye.toml static --corner slow_cold --at duty=0.45,0.55``. The
clock source of the converter rig takes its high time from the parameter
``duty``, 0.5 unless a run sets it.

``make duty`` was run on 24 December 2026 in a clone of commit 9a2f64f,
with the extracted comparator core (capacitance only). The trim search ran
at 1.2 V and 27 C with the ss models, and the eight levels at 1.08 V and
-40 C with the code found. Both runs converted every level exactly.

======  ==============================  ======================================  =============  ===========  ==========
Duty    Run                             Codes of the eight levels               max_error_lsb  late_levels  Trim code
======  ==============================  ======================================  =============  ===========  ==========
45 %    9a2f64f, static, extracted      4, 150, 300, 450, 575, 700, 870, 1019   0              0            32
55 %    9a2f64f, static, extracted      4, 150, 300, 450, 575, 700, 870, 1019   0              0            32
======  ==============================  ======================================  =============  ===========  ==========

The target ended with a non-zero status because the static bench of that
commit printed no model_code_diff_lsb, whose row was not built then. Before
the static bench took the duty, the convert bench was run at both duties,
as below.

The convert bench (the whole converter on transistors, the same
eight DC levels, TRIM fixed at 32 and no trim search) was run at slow_cold
with ``--at duty=0.45`` and ``--at duty=0.55`` on 23 December 2026. The
first two runs took the tree of commit b086074 with the schematic core. The
45 % run stopped there and was run again on commit e1d4d7e with the layout
key of vco_core added (it was committed in 478d871), so that its benches took
the extracted comparator core (capacitance only).

======  =================================  ======================================  =============  ===========  ==========
Duty    Run                                Codes of the eight levels               max_error_lsb  late_levels  Trim code
======  =================================  ======================================  =============  ===========  ==========
55 %    b086074, schematic core            4, 150, 300, 450, 575, 700, 870, 1019   0              0            32 (fixed)
45 %    b086074, schematic core            stopped at 6.24 us                      none           none         32 (fixed)
45 %    e1d4d7e, extracted core            4, 150, 300, 450, 575, 700, 870, 1019   0              0            32 (fixed)
======  =================================  ======================================  =============  ===========  ==========

At both duties every code was exact and no conversion ended LATE. The first
45 % run stopped at 6.24 us, in the fourth level, with 'timestep too small',
which gives no figure.
