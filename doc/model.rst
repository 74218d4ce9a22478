Phase-domain model and spectrum analysis
========================================

The phase-domain model predicts the pair's SNDR from the two tuning curves that the tuning bench measures on the extracted ``vco_core``. It and the spectrum analysis are product code in ``terraphase.model`` and ``terraphase.spectrum``. The tuning bench's post runs the model after every run, so that ``signoff run`` judges the rows sndr_model at every corner and sndr_mismatch over five samples. This note covers the analysis, the model, the checks on both and the study of the number of phases and the sine amplitude.

Spectrum analysis
-----------------

The analysis follows the architecture's definitions (section Specification).

- The code's mean is removed before a periodic Hann window and a real FFT.
- The band runs from bin 1 to 1 MHz, bins 1 to 10 of a 1024-point record at 100 MHz. The signal's three bins are signal, and every other bin of the band is noise and distortion.
- SFDR is the signal over the largest other group in the band, a harmonic's three bins or a single bin.
- Harmonics 2 to 5 are reported by power and by a phasor that carries their sign against the signal.
- The shaping figure is the noise from 5 to 25 MHz over that from 1 to 5 MHz, with the signal and harmonics 2 to 5 removed.
- The Schreier figure is SNDR + 10 log10(BW / P).
- The noise slope is fitted between 1 and 10 MHz on long records averaged over start phases.

For the slope we cut the averaged spectrum into 20 bands of equal width in log frequency and take the median of each band. A quantizer's error on a sine holds discrete tones, and a mean follows them. On the extracted tt curves at a 90 mV sine, the band means gave 16.0 dB per decade and the medians 19.4 dB per decade. A tone planted in white first-order noise moves the median fit by under 1 dB (a test).

Model
-----

Each half's tuning curve is a cubic least-squares fit through its 11 measured points. The model drives the P half with common_mode + a sin and the N half with common_mode - a sin, the sine at bin 3 of a 1024-point record (293 kHz). It integrates each half's frequency over the input with the trapezoid rule at 8 points per clock period, counts floor(2 N phase) at each clock edge and takes the first difference, so each half's code is the number of ring edges in the last period. The pair's code is the P count minus the N count. The two halves start from independent uniform phases, 300 pairs of them from a fixed seed (20261220), and the model SNDR is the 1st percentile of the 300 SNDRs. A curve that reaches 0 or fs/2 stops the model, because a 1-bit counter per phase then fails. Beside the 1st percentile the tuning bench's post prints the median of the 300 SNDRs (``model_median_db``) and each curve's mean over the sine (``sine_mean_a_mhz``, ``sine_mean_b_mhz``), the ring frequency that the sndr bench's counts give, so that the sndr note can set its runs beside the model.

Checks
------

The tests in ``tests/test_spectrum.py`` and ``tests/test_model.py`` hold these cases.

.. list-table::
   :header-rows: 1

   * - case
     - expected
     - result
   * - ideal pair, 65536-point record, four start phases
     - 10 log10(A^2 / 2) + 56.6 dB within 1 dB, A = 4 N df / fs
     - passes
   * - white, first-order and second-order noise
     - only first order inside 15 to 27 dB, white near 7 dB and first order near 21 dB
     - passes
   * - offset added to a bin-3 sine
     - SNDR unchanged
     - passes
   * - noise power doubled in a copy of the code
     - SNDR 3.01 dB lower
     - passes
   * - third harmonic of either sign
     - equal power, opposite phasor
     - passes
   * - two spurs, larger one first or second
     - SFDR from the larger
     - passes
   * - curve scaled by two
     - signal 6 dB higher
     - passes
   * - ring at 49.9 and at 50.1 MHz
     - the second stops the model
     - passes
   * - ideal pair off fs/4 (24.37, 25.3 and 26.1 MHz)
     - noise slope 20 dB per decade within 1 dB
     - passes
   * - ideal pair at exactly fs/4
     - noise slope 20 dB per decade within 1 dB
     - listed miss: the ideal quantizer then leaves almost no noise between its tones, and the floor's slope reads near 0
   * - missing, garbled or short curve file
     - the model stops with the file named
     - passes

``.ci/run`` runs the model check after ``signoff run``. On the extracted tt curves it prints the noise slope and fails outside 19 to 21 dB per decade. On the tt curves of that run it reads 20.74 dB per decade.

Results
-------

These are the model's figures on the curves of the ``signoff run`` of commit 3db9fb0, whose design later commits kept until the frequency trim, at the 80 mV sine and N = 8. We ran ``python3 -m terraphase.model`` on each run folder's curves.data.

.. list-table:: Model SNDR, 1st percentile over 300 start phases
   :header-rows: 1

   * - run
     - model SNDR (dB)
     - noise slope (dB per decade)
   * - tt
     - 48.3
     - 20.7
   * - ss_cold
     - 42.5
     - 20.3
   * - ss_hot
     - 47.2
     - 20.8
   * - ff_cold
     - 44.0
     - 20.4
   * - ff_hot
     - 40.8
     - 19.5
   * - tt, samples 1 to 5
     - 47.5, 43.9, 48.3, 47.9, 40.4
     - 19.7 to 20.8

Both rows miss the 54 dB limit by 6 to 14 dB, and both stand in the open items with these figures.

Study
-----

``make study`` (``terraphase.study``) sweeps N over 8, 10, 12, 16, 20 and 24 and the sine amplitude over 10 to 100 mV in 10 mV steps, at the five corners. A different N here keeps the measured curves, that is a ring redesigned to the same frequencies. The plot ``doc/model_sndr.png``, written by the same command, shows tt.

.. image:: model_sndr.png

.. list-table:: Amplitude of peak model SNDR at tt, and the worst corner there
   :header-rows: 1

   * - N
     - amplitude (mV)
     - tt (dB)
     - worst corner (dB)
   * - 8
     - 80
     - 48.3
     - ff_hot, 40.8
   * - 10
     - 80
     - 51.8
     - ss_cold, 43.5
   * - 12
     - 80
     - 48.0
     - ss_hot, 44.6
   * - 16
     - 100
     - 52.3
     - ff_hot, 50.7
   * - 20
     - 80
     - 55.0
     - ss_hot, 51.0
   * - 24
     - 90
     - 55.0
     - ss_hot, 51.9

The sweep took 104 s on one core, on the curves of the same run.

The model SNDR moves by several dB between neighbouring amplitudes, and 90 mV is a dip for every N. At this swing the quantization error of a 1024-point record is far from white, and its pattern depends on where the sine takes the two rings. The full-form 8192-point record and the mismatch between halves will smooth this, but the 1st percentile over 300 start phases is what the rows judge.

We set the sine amplitude to 80 mV, the peak at tt for N = 8, and kept N at 8. No N up to 24 reaches 55 dB at every corner, and each step in N costs transistors in the sndr bench and CI time. The gap is the frequency swing. The tuning note puts the tt span at 5.69 MHz, a swing of about 2.3 MHz at 80 mV, against the 10 to 13 MHz that the architecture's budget assumed. The design work goes into a ring that bends less, so that the range can widen, before N grows.

The trimmed design
------------------

The frequency trim and the swing study (tuning note) replaced the first design's network and input range. The full scale is now 0.785 to 0.975 V, so the 80 mV sine spans 84% of the half-range, and the tt span is 12.8 MHz. The ``signoff run`` on the sources of commit c7b5a12 gave a model SNDR at N = 8 of 49.04 dB at tt, 54.21 dB at ss_cold, 51.45 dB at ss_hot, 50.38 dB at ff_cold and 49.56 dB at ff_hot, and 48.99 to 51.85 dB over the five mismatch samples, against the 54 dB rows. We did not run ``make study`` on these curves, so the sine amplitude stays at 80 mV and the choice of N and of the amplitude is the next build step. The model check of ``.ci/run`` read 19.73 dB per decade on the tt curves of that run, inside 19 to 21.

The spread table
----------------

Review finding 18 asks that N and the span be chosen on a table in which each half's centre is drawn over its expected spread, because one corner's 1st percentile moves by 2 to 3 dB with the centre alone. ``terraphase.spread`` builds that table for one corner's pair of curves. Each half's curve is scaled by one plus the sum of three draws: a landing error uniform within half the corner's trim step, a mismatch term of 0.3% sigma, and a load error uniform within 0.5%, the residual of the tuning bench's load against the half. For each of twelve draws, at the sine and one 10 mV step either side, the model runs its 300 start phases, and the table keeps the worst 1st percentile and the worst median of those 36 cells. Scaling multiplies the cubic fit's coefficients, which is exact, and a draw that takes a curve past fs/2 or under 0 within the sine's reach stops the table with the draw and the half named. The seed is fixed (20261221). ``make sizing`` prints the table at N = 8, 12 and 16 for each reported candidate and for the design, about 80 s of one core per candidate.

``tests/test_spread.py`` holds a draw within its bounds, a zero spread against the model's own figure, the same table twice from the same seed, the worst as the minimum over the cells, and a draw past fs/2 that fails. The tuning note's swing study gives the tables of its candidates.

The sine amplitude is now 95 mV, the same 84% of the half-range on the full scale of 0.775 to 1.000 V. We did not run ``make study`` on the new curves to move it to the peak at tt.
