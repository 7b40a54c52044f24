Production trim
===============

Every part is trimmed once, by the production tester, through the test mode. The tester
reads VREF and VCTAT at the test pin at two temperatures and at several trim codes, and
``production/trim.py`` fits the slopes and chooses the code at which VREF's slope over
temperature is closest to zero. The tester then writes that code into the part's trim
pins (or whatever stores them on the chip).

VREF is VCTAT plus the two PTAT voltages, and only the second PTAT stage depends on the
code. Its slope follows the log of D1's units, eight base units plus ``code`` trim units,
so over 0 to 70 C

    slope(code) = s0 + k * ln((8 + code)/8) + l * code

with s0 the VREF slope at code 0 and k the slope of one e-fold of D1. The last term is
the junction leakage of the on trim units, which rises steeply towards 70 C (each on
unit moves VREF by about 0.07 mV at 70 C, doc/failures.rst). Fitted to the end-point
slopes of all 64 codes in each of the trim bench's 51 runs of the CI run of commit
e5bad43, k is 95.5 to 96.7 uV/C, l is 0.66 to 1.55 uV/C and the law is within
0.52 uV/C at every code. The leakage term is small, but a fit without it from codes 0
and 63 lands two to four codes under the best code in every one of those runs. So the
fit takes the leakage term whenever three or more codes are read, and the standard
sequence reads twelve.

Test sequence
-------------

The part sits at the tester's first temperature (0 C), soaked, with the temperature read
at the part. The tester writes the first code, raises test_en with probe_sel 1 (VCTAT),
reads VCTAT, changes to probe 0 (VREF) and reads VREF. At each further code it writes the
code and reads the two probes in the opposite order, so every code costs one code change
and one probe change. The same is repeated at the second temperature (70 C) with the
codes in reverse order, and the part leaves test mode. ``python3 -m production.trim
--sequence`` prints the steps.

=============================  ===================================================
Setting                        Value
=============================  ===================================================
Temperatures                   0 C and 70 C, at least 20 C apart
Codes (``SEQUENCE_CODES``)     0, 4, 8, 12, 16, 20, 24, 28, 32, 40, 48 and 63
Wait after a probe change      5 ms, and after raising test_en
Wait after a code change       10 ms
=============================  ===================================================

The waits come from two benches. Entering test mode or changing the probe kicks the slow
VCTAT and VPTAT1 nodes, and the ``testmode`` bench reads VREF within 0.3 mV of its level
1 ms after any such change (doc/test_path.rst), so 5 ms leaves it well below the reading
error. A code change moves VREF by up to 79 mV into its 10 pF and switches trim units
whose gates sit on VPTAT1. The ``trimstep`` bench steps the trim pins of the whole
circuit from code 63 to 0 and back, with test mode off, and reads VREF against its
settled level:

======  =========  ================  =================
Corner  Step (mV)  Error at 5 ms     Error at 10 ms
======  =========  ================  =================
tt      65.6       26 uV             1.1 uV
slow    59.8       183 uV            1.0 uV
fast    78.6       11 uV             0.8 uV
======  =========  ================  =================

These are from the ``trimstep`` bench in the clean-clone CI run of commit 91b99ce, with
the extracted core. The project row ``trim_code_settle`` holds the 10 ms error to
50 uV, a tenth of the tester's reading error. The down step from code 63 is the slower
one at every corner.

Readings and the fit
--------------------

The tester writes one CSV row for each code at each temperature:

=========  ======  ===========================================================
Column     Unit    Contents
=========  ======  ===========================================================
temp_c     C       the part's temperature, read at the part
code               the trim code, a whole number from 0 to 63
vref       V       the test pin with probe_sel 0
vctat      V       the test pin with probe_sel 1
vptat1     V       optional, the test pin with probe_sel 2
=========  ======  ===========================================================

For example, codes 0 and 24 of the full-grid tt curve of the CI run of 91b99ce
(``make trim-full-runs``, extracted core) read::

    temp_c,code,vref,vctat
    0.0,0,0.708588,0.368698
    0.0,24,0.746678,0.368698
    70.0,24,0.750619,0.280018
    70.0,0,0.701444,0.280018

``python3 -m production.trim READINGS.csv`` prints the chosen code, and ``--verbose``
adds the fitted slopes. The exit status is 0 for a code, 1 for readings that are refused
(with the reason on stderr) and 2 when the zero-slope code lies outside 0 to 63, in which
case the end code is printed and the tester should judge the part on its box coefficient.

The fit solves VCTAT = a + m (T - T0) and VREF - VCTAT = b(code) + p(code) (T - T0)
together by least squares, with p(code) = p0 + k ln((8 + code)/8) from two codes and
p(code) = p0 + k ln((8 + code)/8) + l code from three on. T0 is the mean temperature and
b(code) is free at each code. The CTAT slope m comes from VCTAT alone, so the PTAT slope
p0 is kept apart from it, and VREF's slope at a code is m + p(code). Readings beyond two
temperatures or beyond the codes that the law needs are averaged by the fit. Note that
an error in the temperature readings scales every code's slope alike, so it barely moves
the zero crossing, while an error in the voltages moves it directly.

Readings that no working part can give are refused with ``TrimError`` before anything is
fitted:

- a missing column, cell or file, a value that is not a number, NaN or infinite, an extra
  field, or a code that is not a whole number from 0 to 63,
- VCTAT not below VREF (and VPTAT1 not between them where it is read), which is what
  swapped probes give,
- VCTAT outside 0.1 to 0.6 V, VREF outside 0.5 to 1.0 V, or a temperature outside -40 to
  125 C,
- the same code read twice at the same temperature, a code read at one temperature only
  or over less than 20 C, or fewer than two codes,
- a fitted VREF slope that does not rise with the code, or VREF at the top code not above
  VREF at the bottom one.

The 20 C minimum is there because two readings 20 C apart, each with 0.5 mV of error,
already leave about 35 uV/C of slope error, some seven codes near the middle of the trim.

Trim yield
----------

``make trim-yield`` runs the procedure on the core model (``model/fit.py``) over the
three corners, 300 mismatch draws each. The corners are the parameters that the
``model`` bench fitted to the extracted core, and the mismatch is the spread of the same
model fitted to each of the trim bench's 16 samples at that corner, taken as a
multivariate normal about the model fitted to the trim bench's own corner run. Both are
read from earlier runs (``TRIM_RUNS`` and ``MODEL_RUNS`` name the folders). The trim
bench solves whole curves only about the best code (doc/failures.rst), so ``make
trim-full-runs`` first solves every code at every temperature on the netlists of the trim
bench's 51 runs (``TRIM_BENCH_RUNS``), with ``python3 -m varve.trim_search --full``.
For each draw the tester's readings are taken from the model at 0 and 70 C with the
standard sequence, and each reading gets its error:

- VREF and VCTAT: normal, sigma 0.5 mV, independent for every reading,
- temperature: normal, sigma 0.5 C, once for each insertion.

The best code is the one with the lowest box coefficient over 0 to 70 C in 5 C steps,
and a draw is a miss when the chosen code's box coefficient is over the specification's
150 ppm/C, or when the chosen code is more than one code from the best.

The figures below are from ``make trim-yield`` on commit 91b99ce, with ``TRIM_RUNS``
made by ``make trim-full-runs`` from the trim bench's 51 netlists of the CI run of that
commit (extracted core, 16 samples a corner) and ``MODEL_RUNS`` set to the same CI run's
``model`` bench. Its zero-slope code was 12.1, 8.8 and 14.7 at tt, slow and fast. The
seed is 1.

======  =====  ======  ==================  ==================  ========  ==============
Corner  Draws  Misses  Box TC over 150     Code more than one  Worst TC  Worst distance
                       ppm/C               from the best       (ppm/C)   (codes)
======  =====  ======  ==================  ==================  ========  ==============
tt      300    68      0                   68                  25.9      3
slow    300    36      0                   36                  25.8      2
fast    300    81      0                   81                  32.1      3
======  =====  ======  ==================  ==================  ========  ==============

No draw comes near the specification's 150 ppm/C, and none is refused, but 185 of 900
draws miss the code by two or three. Part of that is the model and not the procedure.
With the reading error set to zero, 98 draws still miss (34 at tt, 0 at slow, 64 at
fast). The model's VREF error of about 0.5 mV is as large as the bow that is left at the
best code, so the model cannot place the best code to better than a code or two.

The same procedure was therefore run on the transistor curves of the same 51 runs as well
(``python3 -m varve.trim_yield RUNS --transistors --draws 10``, the same reading error,
ten sets of readings for each run), and with other code sets and errors for comparison.
Misses are draws with a code more than one from the best, since no run had a box
coefficient over 150 ppm/C. An error of none drops both the voltage and the temperature
error, takes one set of readings a run, and 0.1 mV keeps the 0.5 C. Every line is a run
of ``python3 -m varve.trim_yield`` on commit 91b99ce with the options named.

==================================  ===========  =========  =======  ========  ==============
Truth                               Codes        Error      Misses   Worst TC  Worst distance
==================================  ===========  =========  =======  ========  ==============
model                               standard     0.5 mV     185/900  32.1      3
model                               standard     none       98/900   28.5      2
model                               standard     0.1 mV     99/900   28.5      2
model                               0, 24, 63    0.5 mV     371/900  45.8      6
model                               0, 63        0.5 mV     726/900  54.9      8
transistor curves                   standard     0.5 mV     31/510   27.6      3
transistor curves                   standard     none       0/51     22.7      1
transistor curves                   0, 24, 63    0.5 mV     216/510  51.9      6
transistor curves                   0, 63        0.5 mV     408/510  53.6      6
transistor curves                   0, 63        none       48/51    40.8      4
==================================  ===========  =========  =======  ========  ==============

Three things follow. The log law alone, from codes 0 and 63, misses 48 of the 51
transistor runs even without reading error, which is why the leakage term is fitted.
With 0.5 mV of reading error the slope at one code is known only to about 10 uV/C, while
neighbouring codes near the best differ by about 5 uV/C, so the twelve codes of the
standard sequence are needed to average it down. Three codes miss about 40 % of the time.
The remaining misses on the transistor curves, 31 of 510, are two or three codes off and
cost at most 28 ppm/C. The code criterion is unmet on the model in 185 of 900 draws and
on the transistor curves in 31 of 510, and the box coefficient is met in every draw of
both.

The same study on commit b3455f1, before the start-up was redrawn (its mismatch samples
draw other values, because the extraction lists other devices), gave 169 of 900 misses
on the model and 20 of 510 on the transistor curves, and on commit 7f83535, with the
trim bench's runs of the CI run of e5bad43, before the first stage's D3 and D4 were
split, 250 of 900 and 37 of 510.
