Trim procedure
==============

The comparator offset is cancelled by the 6-bit trim DAC, whose shift is
(TRIM - 31.5) x s with s = 1.33 mV nominal. The code is found on the tester by
a binary search on the first decision of a conversion (DOUT[9]) with the
inputs shorted and TRIM_SEARCH high. TRIM_SEARCH adds s/2 to the shift, so the
lowest code whose first decision is 1 is the code nearest to zero offset in
normal operation, and the search leaves at most s/2 when every decision is
right. Each step is decided by the majority of an odd number of conversions,
because a step whose threshold lies close to the offset can be turned by the
comparator noise.

Procedure
---------

1. Power the macro at 1.2 V, apply CLK at 16 MHz and the references (1.0 V
   and 0.2 V), and release RST_N.
2. Short VINP to VINN at the 0.6 V common mode and set TRIM_SEARCH high.
3. Set LOW to 0 and HIGH to 64.
4. Set TRIM[5:0] to (LOW + HIGH) / 2, rounded down. Run the step's
   conversions (the vote count below) and log one record for each. The step's
   decision is the majority of DOUT[9].
5. If the decision is 1, set HIGH to the code, otherwise set LOW to the code
   plus one. Repeat from step 4 while LOW is below HIGH.
6. Read the log with ``python3 -m echelon.tester LOG``. It prints
   ``trim_code = N`` and exits 0, or names the fault and exits 1.
7. Write the code to TRIM[5:0] and set TRIM_SEARCH low.

The code found is LOW. A search takes six steps, or seven when it ends at code
0 or 1. LOW at 0 or 64 means that the offset lies beyond the trim range, and
the part fails. TRIM[5:0] is changed only between conversions, after READY.
The search bench applies each code in a transient of its own, so a change of
TRIM between two conversions was not simulated.

Log format
----------

The log is plain ASCII text. Its first line is the header
``echelon-eye trim log 1``, where the last word is the format version. Every
following line is one conversion, as six whole numbers separated by white
space, in the order of the table.

============  ==========  =====================================================
Field         Values      Meaning
============  ==========  =====================================================
step          0 to 6      search step, counted from 0
vote          0 to n-1    conversion within the step, counted from 0
trim          0 to 63     TRIM[5:0] during the conversion
trim_search   1           TRIM_SEARCH during the conversion
decision      0 or 1      DOUT[9] of the conversion, the first decision
late          0           LATE of the conversion
============  ==========  =====================================================

The reader replays the search on the logged decisions (``echelon.trim.search``
with ``echelon.trim.majority``), so each step must be at the code that the
decisions before it ask for. A log is rejected with its line number if it is
empty, has another header or version, is not ASCII, or holds no records. A
record is rejected if it has a field missing or too many, a field that is not
a whole number, a value out of its range, TRIM_SEARCH low or LATE set. A
conversion with LATE set may carry the default 0 of a trial that never
decided, so the part is searched again. The steps must follow each other from
0 without a gap, the votes of a step from 0 in order at one code, and every
step must have an odd number of records. Steps after the end of the search,
or a log that ends before it, are rejected as well. A sound log of a part
beyond the range raises ``TrimOutOfRange`` rather than a log error.

``echelon.tester.write_log(path, decide, votes)`` writes the log of a
simulated session, in which ``decide(code)`` gives the first decision of one
conversion.

Example
-------

The log below was written by a simulated session on the comparator model
``echelon.trim.ideal_comparator`` (offset +10.9 mV, s = 1.33 mV, noise of
0.35 mV rms from a generator seeded with 4) with three votes, not by a circuit
run. The threshold of code 23 lies 0.26 mV from the offset, and one of its
three conversions went the wrong way. The search ends at code 23, which leaves
-0.40 mV.

::

   echelon-eye trim log 1
   0 0 32 1 1 0
   0 1 32 1 1 0
   0 2 32 1 1 0
   1 0 16 1 0 0
   1 1 16 1 0 0
   1 2 16 1 0 0
   2 0 24 1 1 0
   2 1 24 1 1 0
   2 2 24 1 1 0
   3 0 20 1 0 0
   3 1 20 1 0 0
   3 2 20 1 0 0
   4 0 22 1 0 0
   4 1 22 1 0 0
   4 2 22 1 0 0
   5 0 23 1 1 0
   5 1 23 1 0 0
   5 2 23 1 1 0

Vote count and search error
---------------------------

A step whose threshold lies within a margin m of the offset may go either way.
Such a step moves the result by at most one code, and it then leaves at most
s/2 + m. Every step beyond the margin must go the right way, so the vote count
n is the smallest odd count for which the majority of n conversions at the
margin is wrong with a probability of at most 1e-5. A single conversion there
is wrong with probability Q(m/sigma), where sigma is the input-referred rms
noise of one decision. ``echelon.tester.vote_count(sigma, s)`` gives n with
m = s/8. A search visits at most seven steps, so at most 7e-5 of the searches
leave more than s/2 + m. The votes average only noise that is independent from
one conversion to the next, so drift and low-frequency noise are not reduced.

The count is given below for three values of sigma, with s = 1.33 mV and
m = 0.166 mV. A step near its threshold is decided after NMAX loops, so sigma
is the comparator's NMAX noise. The noise bench (an estimate from .noise, on
the extracted core, in the clean-clone run that the README names) gives 0.057 mV at slow_cold,
0.070 mV at typ and 0.077 mV at fast_hot. The procedure takes the largest,
rounded up to 0.08 mV, which also covers a fast part at 27 C. The search time
counts seven steps of n conversions at 2 us each.

=========  =========================  =====  ===============  ===========
sigma      one conversion wrong at m  n      step wrong at m  search time
=========  =========================  =====  ===============  ===========
0.08 mV    0.019                      7      4.2e-6           0.10 ms
0.2 mV     0.203                      43     6.7e-6           0.60 ms
0.5 mV     0.370                      259    9.8e-6           3.63 ms
=========  =========================  =====  ===============  ===========

The search error is s/2 + s/8 = 0.83 mV at s = 1.33 mV. The trim_step bench
of the clean-clone run gave s = 1.326 to 1.328 mV at every corner, from the
schematic. This leaves 0.17 mV of the 1 mV limit of offset_after_trim for
the error of the s/2 shift of TRIM_SEARCH and for the drift from the search
condition to the operating corner. The drift is not bounded to that, so a part
whose search ended on a step decided within the margin can exceed 1 mV at a
corner. The offset bench measures the sum with a noiseless search on its
samples at every corner. At the largest step that the trim_step rows allow (1.55 mV)
the search error becomes 0.97 mV, with n = 5 at 0.08 mV.

The figures of this section are arithmetic on the binomial and normal
distributions (``tests/test_tester.py`` checks them), and the bound on the
search error is checked by simulated sessions at 0.5 mV with seeded noise. No
circuit was simulated for them.
