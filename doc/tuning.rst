Tuning curve and corner spread
==============================

This note holds the measured tuning of ``vco_core``, the start of the datasheet. It covers the tuning bench, the figures at the five locked corners, under mismatch and at the crossings, and the study that sized the control network and the input range from them. Figure definitions follow the architecture's section Specification.

Design
------

.. list-table:: Tuning-related parameters of designs/vco_adc.toml
   :header-rows: 1

   * - parameter
     - value
   * - R1, from vin
     - 6 unit segments, 37.4 kOhm at typ (kit model)
   * - R2, into vctl
     - 7 unit segments, 43.6 kOhm at typ, returned to vdd
   * - full-scale input of one half
     - 0.375 to 0.575 V (0.475 V common mode, 0.1 V either side)
   * - decoupling capacitor
     - W 3 um, L 2 um, unchanged from the core note

With R1 at six segments the pole of the decoupling capacitor with R1 alone lies at 46.0 MHz at tt and 41.2 MHz at wcs and 125 C, by the hand figure of the core note with the kit model's segment resistance and the 92.5 fF bound. The smaller network shrinks the core to 1345.1 um2 in the ``signoff run`` below.

Tuning bench
------------

``benches/tuning.sp`` holds two extracted ``vco_core`` instances, each on its own supply and input source, with 10 fF on every buffered phase for a sampler input. Every node starts at 0 V, and the supply and the input ramp up together in 1 ns. The input then holds the lowest level for 300 ns of start-up allowance and steps through the 11 levels of the full-scale range, 1 ns per step. Each plateau lasts 20 ns of settling plus 3.6 periods of a frequency guess that runs from 13 to 19 MHz, below the slowest corner. A second run starts from the stopped pattern, with the supply up from t = 0, vctl at its value on the first plateau and each stage's outputs equal. The deck writes both waveforms into its run folder.

The post script ``python3 -m terraphase.tuning`` reads them and prints, for each instance:

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - fmin_mhz, fmid_mhz, fmax_mhz
     - frequency at the lowest, middle and highest plateau
   * - error_pct
     - largest distance of the 11 points from their least-squares line, in percent of fmax - fmin
   * - start_ns
     - the worse of the two starts, from the supply at 90% to the end of the third full period
   * - curves.data
     - both tuning curves, for the phase-domain model

A plateau's frequency is the mean over the most whole periods that either the rising or the falling zero crossings of p0 - n0 give after 20 ns of settling, and fewer than three whole periods fail the run. A full period is one whose differential swing reaches half the settled swing. A missing file, a garbled line, a missing column, a plateau count other than 11, a falling curve and a ring that never makes three full periods all fail the run. The tests in ``tests/test_tuning.py`` cover each of these, a quadratic curve against its hand error and the worse of two starts in both orders.

Simulator settings
~~~~~~~~~~~~~~~~~~

The time step is held at 200 ps. We chose it from the run folder of ``signoff sim signoff/vco_adc.toml tuning --corner tt --samples 0`` on the first try of the design (R1 and R2 at 6 and 7 segments, input 0.35 to 0.55 V), run there at 500 ps and then rerun outside signoff with the step limit of its deck changed:

.. list-table::
   :header-rows: 1

   * - step limit
     - fmin (MHz)
     - fmax (MHz)
     - error (%)
     - one run, two instances (s)
   * - 100 ps
     - 23.848
     - 29.571
     - 0.400
     - 250
   * - 200 ps
     - 23.850
     - 29.573
     - 0.402
     - 143
   * - 500 ps
     - 23.852
     - 29.580
     - 0.352
     - 123

The frequencies agree to 0.03% at all three, but the error moves by 0.05 points at 500 ps, so we keep 200 ps. In that ``signoff run``, one run took 119 to 163 s of one core, 136 s on average, about 2.3 core-minutes against a target of 1. The two instances, which the mismatch rows need, double the cost, and the plateaus are as long as the slowest corner needs at every corner. In probes of the core alone, not kept, reltol from 1e-3 to 1e-5 left the frequency at a 1 ns step limit unchanged and 0.6% high, and a 5 ns limit with trtol at 1 stopped the ring. The step limit, not the truncation error control, sets the accuracy here.

Results at the locked corners
-----------------------------

These are the figures of ``signoff run signoff/vco_adc.toml`` on the sources of commit 3db9fb0, under ``taskset -c 0,1``, at the 200 ps step limit. Its spec check took 706 s of wall time for the ten runs. ``.ci/run`` on a clean clone of the same commit gave the same figures. Both instances gave the same figures at each corner, as they should without mismatch.

.. list-table:: Tuning of the extracted vco_core
   :header-rows: 1

   * - corner
     - fmin (MHz)
     - fmid (MHz)
     - fmax (MHz)
     - error (%)
     - start (ns)
   * - tt
     - 24.58
     - 27.46
     - 30.27
     - 0.402
     - 139.0
   * - ss_cold
     - 14.90
     - 17.82
     - 20.69
     - 0.296
     - 225.1
   * - ss_hot
     - 20.15
     - 22.55
     - 24.88
     - 0.395
     - 181.7
   * - ff_cold
     - 32.78
     - 36.10
     - 39.32
     - 0.412
     - 103.2
   * - ff_hot
     - 36.57
     - 39.14
     - 41.64
     - 0.451
     - 98.2
   * - row
     - at least 5
     - 22.5 to 27.5 at tt (stretch)
     - at most 45
     - at most 0.75
     - at most 300

.. list-table:: Five mismatch samples at tt, instance a / instance b
   :header-rows: 1

   * - sample
     - fmin (MHz)
     - fmax (MHz)
     - error (%)
     - start (ns)
   * - 1
     - 24.53 / 24.54
     - 30.21 / 30.22
     - 0.399 / 0.401
     - 141.1 / 138.9
   * - 2
     - 24.63 / 24.45
     - 30.30 / 30.12
     - 0.399 / 0.399
     - 149.4 / 155.1
   * - 3
     - 24.61 / 24.67
     - 30.28 / 30.35
     - 0.400 / 0.402
     - 147.1 / 148.4
   * - 4
     - 24.53 / 24.58
     - 30.21 / 30.27
     - 0.399 / 0.403
     - 138.1 / 147.9
   * - 5
     - 24.57 / 24.37
     - 30.23 / 30.08
     - 0.398 / 0.400
     - 156.8 / 149.7

Every row of the bench is met. The binding figures are the start at ss_cold (75 ns from the row), fmax at ff_hot (3.4 MHz from it) and the error at ff_hot (0.30 points from it). Mismatch moves fmin and fmax by under 1% and the error by under 0.005 points. A run of the same samples at the 500 ps step limit had shown errors up to 0.56%, which was the step limit and not mismatch.

The worse start is the one from the stopped pattern at tt, ss_cold and ff_cold, and the one from 0 V at ss_hot and ff_hot. At ss_cold the two take 203.4 and 225.0 ns. Three periods at fmin take 201 ns there, so the ring leaves the stopped pattern and reaches half its swing in about 24 ns.

Crossings
---------

The architecture asks for the tuning bench at the crossings that the ranges allow before the corners count as closed. We ran ``make corner-tuning`` at six of them, on the netlists that the ``signoff run`` above extracted. Each is one run of the same deck and post script.

.. list-table:: Tuning at the crossings, outside CI
   :header-rows: 1

   * - process, temperature, resistors, supply
     - fmin (MHz)
     - fmid (MHz)
     - fmax (MHz)
     - error (%)
     - start (ns)
   * - ff, 125 C, bcs, 1.08 V
     - 31.01
     - 33.76
     - 36.42
     - 0.481
     - 115.5
   * - ss, -40 C, wcs, 1.32 V
     - 20.86
     - 23.66
     - 26.41
     - 0.333
     - 163.8
   * - ss, -40 C, bcs, 1.08 V
     - 16.80
     - 20.14
     - 23.40
     - 0.310
     - 199.9
   * - ss, 125 C, bcs, 1.08 V
     - 22.19
     - 24.87
     - 27.48
     - 0.398
     - 164.8
   * - ff, -40 C, wcs, 1.32 V
     - 29.05
     - 31.99
     - 34.85
     - 0.395
     - 116.5
   * - ff, 125 C, wcs, 1.32 V
     - 33.17
     - 35.48
     - 37.74
     - 0.439
     - 108.5

No crossing misses a row, and none is slower than ss_cold or faster than ff_hot. The ff crossing at 125 C and the low supply has the largest error of all runs, 0.481%. It stays 0.27 points under the row, so we did not lock it as a corner.

The sizing study predicted the same figures from the ring characteristics alone. For ff at 125 C, bcs and 1.08 V it gave 31.01, 33.76 and 36.42 MHz with 0.479% error, and for tt 24.58, 27.46 and 30.27 MHz with 0.399% error, within 0.01 MHz and 0.003 points of the bench. This is the second calculation behind the bench's figures.

Sizing study
------------

The figures of this section come from ``make characteristic`` and ``make sizing`` on the netlists that the ``signoff run`` of 3db9fb0's sources extracted.

The corner spread and the bend of the curve both come from the ring. At one ring current, 12 uA, the frequency spans 21.5 to 26.0 MHz over the five process and temperature pairs, about 9% either side of its middle, while vctl spans 0.39 V at ff and 125 C to 0.56 V at ss and -40 C. The input reaches the ring through R1 and R2, so that vctl spread becomes a current spread through R1 || R2. The ring's frequency also rises less than its current (about 2.4 MHz per uA at 3 uA and 1.6 at 27 uA), because the swing grows with vctl. A small R1 drives the ring more by voltage, where its frequency bends upwards with vctl. A large R1 drives it more by current, where it bends downwards. The network chooses between the two bends, and the input range then trades span against error.

``make characteristic`` runs the tuning deck with a wide input, -0.15 to 1.05 V, at the five process and temperature pairs on the extracted core, and records the ring current, vctl and frequency on each plateau. ``make sizing`` (``terraphase.sizing``) interpolates those characteristics, solves the network at every corner and crossing with the kit model's segment resistance, and scans R1, R2 and the input range on a 25 mV grid between 0.2 and 0.9 V. It keeps only designs with fmin at least 14 MHz and fmax at most 42.5 MHz at every corner and crossing. The 14 MHz leaves the startup row room for the ring to start before its three periods, and 42.5 MHz keeps 2.5 MHz from the fvco_max row.

.. list-table:: Widest tt span that the scan finds, with fmin and fmax in the window at every corner and crossing
   :header-rows: 1

   * - R2 return
     - worst error allowed (%)
     - input range at least (V)
     - tt span (MHz)
     - worst error (%)
     - R1 / R2 (segments)
     - input (V)
   * - vdd
     - 0.5
     - 0.2
     - 5.73
     - 0.495
     - 6 / 8
     - 0.475 to 0.675
   * - vdd
     - 0.5
     - 0.1
     - 7.49
     - 0.467
     - 2 / none
     - 0.625 to 0.725
   * - vdd
     - 0.6
     - 0.2
     - 6.94
     - 0.592
     - 5 / 10
     - 0.500 to 0.700
   * - vdd
     - 0.75
     - 0.2
     - 8.74
     - 0.750
     - 4 / 25
     - 0.650 to 0.850
   * - vss
     - 0.5
     - 0.2
     - none
     -
     -
     -
   * - vss
     - 0.6
     - 0.15
     - 8.20
     - 0.598
     - 3 / 21
     - 0.750 to 0.900
   * - vss
     - 0.75
     - 0.1
     - 9.64
     - 0.732
     - 3 / 40
     - 0.725 to 0.900

The error grows about in step with the span, by 0.06 to 0.09 points per MHz of tt span, whatever the network. No network on the grid reaches the 13 to 26 MHz swing that the architecture's SNDR budget assumed (section Budgets) while the curve stays inside the row. A tt span near 6 MHz at 0.5% is what the ring allows.


Decision
~~~~~~~~

R2 returns to vdd. With vss, the input must sit above vctl by R1 times the whole ring current and the current that R2 draws, so no design on the grid with an R2 to vss starts its input below 0.6 V, and none with an input range of 0.2 V fits the window. An input that high leaves a driver on the 1.08 V supply of the slow corners little headroom. With vss the input source also carries the whole ring current, up to about 25 uA, where with vdd it carries a few uA either way. The supply term that vdd adds to the spread costs no span here, because the error and not the window limits the range.

We kept R1 at 6 segments and R2 at 7, with an input of 0.375 to 0.575 V. The study puts the worst error at 0.479% (ff at 125 C and 1.08 V, a crossing), the slowest fmin at 14.89 MHz (ss_cold) and the fastest fmax at 41.64 MHz (ff_hot). The 0.2 V range is the widest that keeps the error near 0.5% at every corner and crossing. We moved the range 25 mV above the 0.35 to 0.55 V of the first try to lift fmin at ss_cold from 14.2 to 14.9 MHz, because the first try's start from 0 V took 287 ns there, against the 300 ns row, in a ``signoff run`` of that first try (not committed) at the 500 ps step limit. That also puts fmid at tt at 27.46 MHz, just inside the 22.5 to 27.5 MHz of the fvco_mid stretch row.

The tt span of 5.69 MHz is far under the architecture's assumption. With N = 8 the ideal pair's SNDR then falls well short of the 54 dB rows. Scaling the architecture's 55.6 dB at a 10 MHz swing (section Budgets) to a 2.85 MHz swing gives about 45 dB, an estimate and not a model run. The phase-domain model finds no N up to 24 that closes the gap at every corner (model note), so the ring must bend less. The SNDR rows stay open.

Planted fault
-------------

The fault missized_degeneration (``tests/faults/missized_degeneration.patch``) draws R1 with two unit segments instead of six. Its [[fault]] entry expects the row tuning_error to fail. It is not caught, and the open item ``vco_adc:faults:missized_degeneration`` stands for it.

We looked for an R1 that the row would catch, by running the tuning bench on copies of the design with R1 changed and nothing else.

.. list-table:: tuning_error with R1 mis-sized, extracted core
   :header-rows: 1

   * - R1 (segments)
     - run
     - error (%)
     - other rows
   * - 6 (design)
     - ``signoff run``, five corners
     - 0.296 to 0.451
     - all met
   * - 1
     - the fault check of ``signoff run``, with the patch then at one segment
     - 0.350 (tt), 0.419 (ss_hot), 0.380 (ff_cold), 0.646 (ff_hot)
     - fmax 45.4 and 49.2 MHz at ff_cold and ff_hot. At ss_cold the ring made no three full periods after the supply in one of the two starts, so that run gave no value
   * - 2 (the patch)
     - the fault check of ``signoff run`` on 3db9fb0, and ``signoff sim`` at ss_cold
     - 0.472 (tt), 0.372 (ss_hot), 0.624 (ff_cold), 0.710 (ff_hot)
     - fmax 45.6 MHz at ff_hot. At ss_cold the ring took 749 ns to start from 0 V and made no three full periods in the 350 ns from the stopped pattern, so that run gave no value
   * - 3
     - ``signoff sim`` at ff_hot
     - 0.644
     - all met
   * - 12 (the other direction)
     - ``signoff sim``, five corners
     - 0.209 to 0.267
     - all met, tt span 3.0 MHz

A smaller R1 bends the curve more, up to 0.710% at ff_hot with two segments, and then less again with one, where the ring runs mostly from its control voltage. No count reaches the row. A larger R1 straightens the curve and shrinks the span, so the other direction is not caught either. The study's model had put R1 at one segment at 0.78% (ss_hot), which the bench did not bear out. We have not traced that difference. The model takes ring characteristics measured behind the design's R1 and R2, and one segment makes vctl's source about six times stiffer, which the model does not see.

The fault therefore stays a listed miss. A wrong R1 shows first in fmax at the fast corners and in the start at ss_cold, which the rows fvco_max and startup hold, but the specification names tuning_error for this fault.
