Tuning curve, frequency trim and corner spread
==============================================

This note holds the measured tuning of ``vco_core``, the start of the datasheet. It covers the frequency trim and its search, the tuning bench, the figures at the five locked corners, under mismatch and at the crossings, the start-up floor, and the swing study that sized the control network and the input range. Figure definitions follow the architecture's section Specification. The odd part of a curve, which the pair's differencing does not cancel (architecture, section Budgets: Linearity), is defined below with the bench's figures.

Design
------

.. list-table:: Tuning-related parameters of designs/vco_adc.toml
   :header-rows: 1

   * - parameter
     - value
   * - unit segment
     - rppd, W 0.5 um, L 1.5 um, 902 Ohm at typ (kit model)
   * - R1, from vin
     - 13 segments, 11.7 kOhm at typ
   * - R2, into vctl
     - 12 segments, 10.8 kOhm at typ, returned to vss through the trim bank
   * - trim bank
     - chains of 1, 2, 4, 8, 16 and 32 segments in series with R2, each shorted by an NMOS switch (W 40 um in 5 fingers) when its trim bit is high
   * - trim target
     - 27.0 MHz at mid-scale, 1.2 V and 27 C, window 3%
   * - full-scale input of one half
     - 0.785 to 0.975 V (0.88 V common mode, 0.095 V either side)

The code n takes n segments off the bank's 63, so R2 and the bank together run from 75 segments at code 0 to 12 segments at code 63, and the frequency falls as the code rises. The core note describes the bank's netlist, its switch and its layout.

Frequency trim
--------------

Placement
~~~~~~~~~

The trim removes the process and resistor spread of the free-running frequency, so that the window between the start-up floor and 42.5 MHz is spent on the input's swing and on the drift over supply and temperature. We compared three places for it with the sizing model (section Swing study) on the characteristics of the first design's core, each trimmed without steps so that the placement and not the step showed. The figures are the widest tt span that keeps every curve inside the window with every error at most 0.75% and every odd part at most 0.15%, on a coarse grid of R1, R2, input range (at most 1.0 V) and target.

.. list-table:: Placement of the trim, sizing model, trimmed without steps
   :header-rows: 1

   * - trimmed element
     - widest tt span (MHz)
     - spread of the error over the corners (points)
     - spread of the odd part (points)
   * - R2 alone
     - 15.85
     - 0.54
     - 0.11
   * - R1 alone
     - 15.80
     - 0.40
     - 0.14
   * - R1 and R2 together, in a fixed ratio
     - 13.47
     - 0.41
     - 0.12

R2 alone and R1 alone reach the same span, and scaling both together costs 2.4 MHz, because a fast part's larger resistors shrink its gain. R1 alone moves the gain with the code, and its trim spanned 2 to 1 in R1 on that grid, while R2 alone keeps the tt span within 11.9 to 13.2 MHz over codes 0 to 55 of the design (table Across the codes below). R1 would also need steps of about a third of a kOhm. We put the bank in R2. The shape still moves over the codes, because the R1 to R2 balance moves with R2.

The bank sits at R2's vss end, where the switches' sources are nearest vss, with its lowest bit next to vss. A series bank of whole segments steps most coarsely at the fast end, where R2 is smallest and carries most of the input's current. The first trimmed try, with a 2.5 um segment, R1 at 7 and R2 at 6 segments and five bits, stepped by 6.2 to 7.7% around the code of ff with bcs resistors, so the search could have landed up to 3.9% from its target. We shortened the unit segment to 1.5 um (902 Ohm) and added a sixth bit, which brings the largest step at a corner's trim point to 3.9% and the landing within 2%. The 12 um segment of the first design would have stepped by about 24% in that try.

Bits and step
~~~~~~~~~~~~~

We sized the bank on the sizing model's prediction of the code that each process and resistor corner chooses at 1.2 V and 27 C. The six bits span R2 and the bank from 12 to 75 segments. The model puts the chosen codes at 10 (ss, wcs), 24 (ss, bcs), 42 (tt, typ), 53 (ff, wcs) and 55 (ff, bcs), so eight codes stay free above the fastest and ten below the slowest for mismatch and for the model's error. The ``signoff run`` below chose 10, 42 and 55 at the locked corners and 41 or 42 in every mismatch sample, and the crossings chose 24 (ss, bcs) and 53 (ff, wcs). Every held code landed within 0.73% of the target (sample 5 at tt, -0.729%).

Search
~~~~~~

``benches/tuning.sp`` chooses each instance's code before it runs the staircase. It sets the supply to 1.2 V and the temperature to 27 C with ``alterparam vdd=1.2`` and ``option temp=27``, keeps the corner's process and resistor models, and holds the input at mid-scale. Each instance searches its own code in the same runs, so a mismatch sample keeps its devices throughout. The search is a successive approximation from the highest bit. Each run starts the ring from 0 V, waits 60 ns and times three periods, and a ring under 22 MHz makes no three periods in the run and reads 0 Hz. A bit stays set while the ring is not below the target. A seventh run measures whichever of the code and the code plus one the last bit left out, and the nearer of the two is held. The search therefore always takes seven runs of 242 ns, 1.69 us of simulated time against 2.85 us for the two starts and the staircase. Then the deck returns the supply to the corner's value with ``alterparam`` and ``reset``, which also restores the corner's temperature, and runs the starts and the staircase with the code held.

Two ngspice details shape the deck. ``reset`` brings back the deck's ``.temp``, so the search sets ``option temp=27`` after every reset. An ``option`` given in the control section also falls back to its default at ``reset``, so reltol 1e-4 is now a card of the deck. In the first design's deck it was set in the control section, so its start from the stopped pattern, which followed a reset, ran at the default reltol. We did not rerun those starts. The search itself now uses that fall-back. It sets reltol 1e-3, abstol 1e-10 and itl4 100 in the control section after each reset and a 500 ps step limit, the sndr bench's setting, while the starts and the staircase run at the card's reltol 1e-4 and 200 ps. At tt, ss_cold and ff_hot it chose the same codes as before, and the curves came out to the last printed digit (sndr note, section Trim search).

The deck writes every search run into ``search.data`` and the held codes into ``held.data``, and prints them as trim_a and trim_b. The post script checks that every code lies within the bank's range, that no measured code came nearer the target than the held one, and that the held code lies within ``control.trim.window_pct`` of the target, and fails the run otherwise with a message that names the parameter. A run in which no search measure found three periods (every code 0 Hz) still reaches the post script, because the bench lists those two measures as ``may_fail``, and the post script fails it on the window.

As the second calculation, ``benches/trim_sweep.sp`` measures the mid-scale frequency at 1.2 V and 27 C for all 64 codes on one instance, six periods from 150 ns. We ran it with ``make corner-trim_sweep NAME=sweep PROCESS=tt TEMP=27 RES=typ VDD=1.2 POST=`` on the netlists of the ``signoff run`` below. Its nearest code is 42 at 26.969 MHz, with 41 at 27.367 MHz and 43 at 26.556 MHz. The search of the ``signoff run`` at tt measured codes 32, 48, 40, 44, 42 and 41 at the sweep's frequencies within 0.2 kHz and held 42. On the 6-bit try with R1 at 11 segments the same comparison, run outside the Makefile on that try's netlists, agreed at tt (code 48) and at ss with wcs resistors (code 26). One sweep takes about 32 minutes of one core.

Tuning bench
------------

``benches/tuning.sp`` holds two extracted ``vco_core`` instances, each on its own supply, input and trim sources, with a capacitor on every buffered phase for a sampler input and its wire. It was 10 fF in every run of this note, and is 2.5 fF since the half note measured the extracted slice's input, which moved the codes and the curves (half note, section Load of the tuning bench). After the search, every node starts at 0 V, and the supply and the input ramp up together in 1 ns. The input then holds the lowest level for 300 ns of start-up allowance and steps through the 11 levels of the full-scale range, 1 ns per step. Each plateau lasts 20 ns of settling plus 3.6 periods of a frequency guess that runs from 13 to 30 MHz, below the slowest corner. A second run starts from the stopped pattern, with the supply up from t = 0, vctl at its value on the first plateau and each stage's outputs equal.

The post script ``python3 -m terraphase.tuning`` prints, for each instance:

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - trim_code, trim_mhz, trim_offset_pct
     - the held code, its frequency in the search, and its signed distance from the target in percent
   * - fmin_mhz, fmid_mhz, fmax_mhz
     - frequency at the lowest, middle and highest plateau
   * - error_pct
     - largest distance of the 11 points from their least-squares line, in percent of fmax - fmin
   * - odd_pct
     - the odd part of the curve about its middle point, (f(u) - f(-u)) / 2, and its largest distance from its own least-squares line through the middle, in percent of fmax - fmin
   * - start_ns
     - the worse of the two starts, from the supply at 90% to the end of the third full period
   * - curves.data
     - both tuning curves, for the phase-domain model

The rest of the analysis is unchanged from the first design. A missing or garbled file, a plateau count other than 11, a falling curve, a ring that never makes three full periods, a search of the wrong length, a code out of range, a held code that is not the nearest and a held code outside the window all fail the run. ``tests/test_tuning.py`` covers each of these, with cases just inside and just past the window, the nearest code with its neighbours in both orders, and the odd part of a pure quadratic (none), a pure cubic (against its hand value) and a curve with both.

The time step stays at 200 ps, as chosen for the first design. In the ``signoff run`` below the spec check's 20 runs (ten of this bench, ten of the readout bench) took 1056 s on the 8 cores. That run used 139 core-minutes of user time, and with ten readout runs at 3.7 core-minutes each, one tuning run with its search comes to about 6.8 core-minutes over the 15 tuning runs of the spec and fault checks. The search is 1.69 us of the deck's 4.54 us of simulated time, about a third. Two runs of the deck on the 6-bit try, side by side on the shared machine, took 435 s at tt and 449 s at ss_cold, the search 164 and 160 s of them. The first design's deck took 2.3 core-minutes.

Results at the locked corners
-----------------------------

These are the figures of ``signoff run signoff/vco_adc.toml`` on the sources of commit c7b5a12, at the 200 ps step limit. Both instances gave the same figures at each corner, as they should without mismatch.

.. list-table:: Tuning of the extracted, trimmed vco_core
   :header-rows: 1

   * - corner
     - code
     - search (MHz)
     - fmin (MHz)
     - fmid (MHz)
     - fmax (MHz)
     - error (%)
     - odd part (%)
     - start (ns)
   * - tt
     - 42
     - 26.97
     - 20.49
     - 26.97
     - 33.29
     - 0.388
     - 0.029
     - 162.4
   * - ss_cold
     - 10
     - 26.98
     - 18.50
     - 25.36
     - 32.03
     - 0.437
     - 0.026
     - 183.6
   * - ss_hot
     - 10
     - 26.98
     - 25.09
     - 30.45
     - 35.61
     - 0.564
     - 0.006
     - 147.9
   * - ff_cold
     - 55
     - 26.83
     - 16.02
     - 23.28
     - 30.54
     - 0.086
     - 0.077
     - 201.8
   * - ff_hot
     - 55
     - 26.83
     - 27.21
     - 32.71
     - 38.08
     - 0.400
     - 0.016
     - 128.3
   * - row
     -
     - within 3% of 27
     - at least 5
     - 22.5 to 27.5 at tt (stretch)
     - at most 45
     - at most 0.75
     - budget 0.15
     - at most 300

.. list-table:: Five mismatch samples at tt, instance a / instance b
   :header-rows: 1

   * - sample
     - code
     - fmin (MHz)
     - fmax (MHz)
     - error (%)
     - start (ns)
   * - 1
     - 42 / 42
     - 20.53 / 20.44
     - 33.34 / 33.15
     - 0.394 / 0.394
     - 160.0 / 164.4
   * - 2
     - 41 / 41
     - 20.70 / 20.71
     - 33.46 / 33.49
     - 0.405 / 0.404
     - 172.1 / 165.2
   * - 3
     - 42 / 42
     - 20.54 / 20.42
     - 33.31 / 33.15
     - 0.394 / 0.384
     - 182.0 / 172.1
   * - 4
     - 42 / 42
     - 20.55 / 20.42
     - 33.32 / 33.18
     - 0.390 / 0.388
     - 164.9 / 170.8
   * - 5
     - 42 / 42
     - 20.36 / 20.39
     - 33.09 / 33.11
     - 0.389 / 0.392
     - 189.6 / 173.2

Every tuning row is met. The tt span is 12.80 MHz. The binding figures are the error at ss_hot (0.19 points from the row), the start at ff_cold (98 ns from it) and fmax at ff_hot (6.9 MHz from it). The trim takes the spread of the free-running frequency at 1.2 V and 27 C down to the landing of 0.73% at most, and what remains at the locked corners is the drift over supply and temperature, fmid from 23.28 MHz (ff_cold) to 32.71 MHz (ff_hot). Mismatch moves the code by one at most, fmin and fmax by under 1% and the error by under 0.02 points.

The model SNDR at N = 8 is 49.0 to 54.2 dB at the locked corners and 49.0 to 51.9 dB over the mismatch samples, under the 54 dB rows, which stay open for the choice of N.

Start-up floor
--------------

The architecture's window budget took 13.5 MHz as the floor at the slowest corner until the start was measured (review finding 15). We ran the tuning deck at ss_cold with the lowest input moved down to place fmin near 11, 12 and 13 MHz, with ``make corner-tuning NAME=floor_13 PROCESS=ss TEMP=-40 RES=wcs VDD=1.08`` and sed edits of the lowest input, the plateau guess, the start-up allowance (600 ns, so that the first plateau holds three periods) and the search's input, which stays at the design's 0.88 V so that the code is the design's. The runs used the netlists of the ``signoff run`` above. Both instances gave the same figures.

.. list-table:: Start at ss_cold, code 10, extracted core
   :header-rows: 1

   * - lowest input (V)
     - fmin (MHz)
     - three periods (ns)
     - start from 0 V (ns)
     - start from the stopped pattern (ns)
   * - 0.680
     - 10.89
     - 275.6
     - 453.3
     - 300.5
   * - 0.694
     - 11.89
     - 252.4
     - 387.7
     - 276.1
   * - 0.708
     - 12.89
     - 232.7
     - 335.5
     - 255.5
   * - 0.785 (design, ``signoff run``)
     - 18.50
     - 162.2
     - 183.6
     - 181.4

The start from the stopped pattern leaves that pattern in 23 to 25 ns at all three frequencies, as the first design's did. The start from 0 V is the slow one. It spends 103 ns at 12.9 MHz and 178 ns at 10.9 MHz before its three full periods, so every one of the three misses the row, and 13.5 MHz would too. Interpolated between 12.9 and 18.5 MHz, the start from 0 V reaches 300 ns near 14 MHz.

Both starts are measured from the supply at 90% to the end of the third full period, a full period being one whose swing reaches half the settled swing. From 0 V every node of the ring first settles near half of vctl, where every inverter sits at its switching point, and at the cold corners the ring grows out of that point slowly. We read this from the node voltages of one run at ss_cold on the 6-bit try with R1 at 11 segments and the input from 0.75 V. The first period after that escape grows from small, and its swing can land near half the settled swing, so whether it counts as full moves the start by a whole period. The bench read 245.1 ns at ss_cold on the 2.5 um-segment try (fmin 16.3 MHz) and 306.5 ns on the 6-bit try (fmin 16.2 MHz), with the ring's zero crossings within 0.4 ns of each other in the two runs. The first period's swing read 0.501 and 0.499 of the settled swing.

We therefore sized the window so that the start stays under the row with margin for a period that does not count. A short deck of one extracted core of the design from 0 V put the ring's rising zero crossings at 15, 76, 131, 185, 239 and 293 ns at ss_cold (18.5 MHz), where the bench read 183.6 ns, and at 6, 62, 124, 186, 249 and 311 ns at ff_cold (16.0 MHz), where the bench read 201.8 ns. One period that did not count would leave 239 and 249 ns, under the row. Two would leave 293 ns at ss_cold and 311 ns at ff_cold, the latter over it. The window's floor is therefore about 18.5 MHz at ss_cold and 15.5 MHz at ff_cold, not the 13.5 MHz of the budget. The lever is a start-up device that frees the ring from its symmetric point faster at the cold corners, which we did not try.

Swing study
-----------

Method
~~~~~~

The figures of this section come from ``make characteristic`` and ``make sizing`` on the netlists that the ``signoff run`` above extracted, except where they name the first design's core. ``benches/characteristic.sp`` runs the extracted core with code 0, which leaves every switch open, over a wide input at tt and at ss and ff at -40, 27 and 125 C, and records on each plateau the ring's current, vctl and frequency. The ring's current is the input's less what R2 and the bank take to vss, vctl over 75 segments of a lone unit segment in the same deck. Measured this way at tt on the schematic, vctl against the ring current agreed within 5 mV with the first design's extracted run, where R2 returned to vdd and the input's current was the ring's.

``terraphase.sizing`` interpolates those characteristics and solves the network at every corner and crossing with the kit model's segment resistance. For each candidate it chooses the code at the corner's trim point (its process and resistors at 27 C and 1.2 V) nearest the target at mid-scale, holds it, and computes the curve at the corner's own temperature and supply. It reports the tt span, each corner's code, step, fmin and fmax, error and odd part, the odd part per MHz of span, and the model SNDR at N = 8 with both halves on that corner's curve. The scan covers R1 of 8 to 16 segments, inputs from 0.5 V on a 25 mV grid with ranges of 0.15 to 0.3 V and at most 1.0 V at the top, and targets of 25 to 27 MHz. A candidate must keep fmin at least 13.5 MHz and fmax at most 42.5 MHz at every corner and crossing, every error at most 0.75% (or 0.65%), every odd part at most 0.15%, every code within 3% of the target and every step under 6%, and for the start-up floor fmin at least 18.5 MHz at ss_cold and 15.5 MHz at ff_cold.

The model and the bench agree closely. For the design the model put the codes at 42, 10 and 55 (tt, ss_cold, ff_cold), as the bench chose, fmin and fmax within 0.1 MHz of the bench at all three, the error within 0.003 points and the odd part within 0.002 points. For the fault below, R1 at 9 segments, it put the error at ff_cold at 0.625% against the bench's 0.611%. This is the second calculation behind the bench's tuning figures.

R2's return
~~~~~~~~~~~

With R2 to vdd the code chosen at 1.2 V does not follow the supply, and the supply term is back in the drift. On the 2.5 um-segment try of the network, with the same five-bit bank and the characteristics of that core, the scan found at most 14.2 MHz of tt span with R2 to vdd (R1 8, R2 6 segments, 0.35 to 0.55 V, error 0.730%), against 17.8 MHz with R2 to vss, both before the start-up floor. We return R2 to vss, as the architecture's first look proposed. It costs a higher input, 0.785 to 0.975 V, which still leaves 0.1 V to the 1.08 V supply of the slow corners, and the input now carries the ring's current and R2's together.

Candidates
~~~~~~~~~~

.. list-table:: Widest tt span per limit, R2 to vss, six-bit bank, sizing model
   :header-rows: 1

   * - limits
     - network and input
     - tt span (MHz)
     - fmin / fmax (MHz)
     - worst error (%)
     - worst odd part (%)
   * - error 0.75%, odd 0.15%, floor 13.5 MHz
     - R1 13, 0.750 to 1.000 V, 27 MHz
     - 16.87
     - 14.30 / 40.19
     - 0.747
     - 0.137
   * - error 0.65%, odd 0.15%, floor 13.5 MHz
     - R1 11, 0.750 to 0.975 V, 27 MHz
     - 16.48
     - 14.20 / 40.20
     - 0.612
     - 0.149
   * - error 0.75%, odd 0.15%, start-up floor
     - R1 14, 0.800 to 1.000 V, 27 MHz
     - 12.88
     - 16.07 / 38.01
     - 0.613
     - 0.082
   * - design, start-up floor
     - R1 13, 0.785 to 0.975 V, 27 MHz
     - 12.80
     - 15.93 / 38.02
     - 0.567
     - 0.077

Before the start-up floor was measured, the odd part at ff_cold and the error at ss_hot bound the span near 16.5 MHz, and the window did not. The start-up floor now binds and takes about 3.7 MHz of it. We chose the design row over the 12.88 MHz one, because it keeps the input at or under 0.975 V and the error 0.18 points from the row.

.. list-table:: The design at every locked corner, sizing model
   :header-rows: 1

   * - corner
     - code
     - step (%)
     - fmin / fmid / fmax (MHz)
     - error (%)
     - odd part (%)
     - odd part per MHz of span
     - model SNDR, N = 8 (dB)
   * - tt
     - 42
     - 1.6
     - 20.46 / 26.94 / 33.26
     - 0.387
     - 0.031
     - 0.0024
     - 52.1
   * - ss_cold
     - 10
     - 0.4
     - 18.49 / 25.35 / 32.03
     - 0.439
     - 0.026
     - 0.0019
     - 54.2
   * - ss_hot
     - 10
     - 0.4
     - 25.09 / 30.45 / 35.61
     - 0.567
     - 0.006
     - 0.0006
     - 51.7
   * - ff_cold
     - 55
     - 3.9
     - 15.93 / 23.19 / 30.44
     - 0.088
     - 0.077
     - 0.0053
     - 50.2
   * - ff_hot
     - 55
     - 3.9
     - 27.15 / 32.65 / 38.02
     - 0.398
     - 0.014
     - 0.0012
     - 52.1

Across the crossings the model puts the codes at 24 (ss with bcs) and 53 (ff with wcs), the error at most 0.498% and the odd part at most 0.053%. The error per MHz of tt span is 0.044 points at the worst corner, against 0.06 to 0.09 for the first design, and the odd part stays under 0.08%, half the linearity budget.

.. list-table:: Across the codes at tt, sizing model
   :header-rows: 1

   * - code
     - fmid (MHz)
     - tt span (MHz)
     - error (%)
     - odd part (%)
   * - 0
     - 34.89
     - 13.15
     - 0.622
     - 0.001
   * - 10
     - 33.89
     - 13.12
     - 0.602
     - 0.002
   * - 24
     - 31.87
     - 13.06
     - 0.558
     - 0.011
   * - 42
     - 26.94
     - 12.80
     - 0.387
     - 0.031
   * - 55
     - 18.76
     - 11.86
     - 0.363
     - 0.097
   * - 58
     - 15.53
     - 11.20
     - 0.853
     - 0.132

Over the codes that the corners choose the tt ring's span stays within 11.9 to 13.2 MHz, while its shape moves, the error falling and the odd part rising as the code slows the ring. A fast part runs at the code of a slow tt ring, which is why the odd part is largest at ff_cold.

The ring's operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture names a longer channel or more phases as the levers on the ring's own bend. We built two variants of the first design's ring outside the repository, extracted them with ``signoff run --only drc,lvs,pex`` and ran the first design's wide characteristic at the seven process and temperature pairs, with the first design's network.

- L 1.0 um with every main and start-up width halved, and the auxiliary inverters at L 2.0 um to keep their strength ratio. At a given current the ring ran at less than half the frequency, 3.4 MHz at 1.9 uA at tt, and no plateau up to 20 uA held three periods of the run's 10 MHz guess, so the window would need two to three times the ring's current. We did not study it further.
- L 0.35 um at the same widths. The ring ran faster per current, 28.5 MHz at 12.5 uA at tt against 23.3 MHz at 11.9 uA, but drifted more over temperature. Under the limits of the time (no start-up floor yet, error 0.7%, odd part 0.15%) the best candidate put fmax at 49.5 MHz at ff_hot, over the row.

We kept the ring as it is. More phases at the same frequency are the next issue's choice of N.

Where the study stops
~~~~~~~~~~~~~~~~~~~~~

The study reaches a tt span of 12.8 MHz in the design, against the target of 20 MHz. Without the start-up floor the network reached 16.5 to 16.9 MHz, where the odd part at ff_cold and the error at ss_hot stopped it. With the floor measured, the slow escape of the cold ring from 0 V sets the lowest input, and the span follows. Neither the network, the bank's place, nor the two channel lengths we tried moved the ring's bend enough to win that back. A start-up device that frees the cold ring faster would return up to about 3.7 MHz, and more phases at the same frequency may straighten the ring. The model SNDR of the design at N = 8 is 49.0 to 54.2 dB at the locked corners in the ``signoff run``.

Crossings
---------

The architecture asks for the tuning bench at the crossings that the ranges allow before the corners count as closed. We ran ``make corner-tuning NAME=crossing`` at six of them, on the netlists of the ``signoff run`` above, each with its code searched at 1.2 V and 27 C with its own process and resistor models and held. Each is one run of the same deck and post script, and both instances gave the same figures.

.. list-table:: Tuning at the crossings, outside CI, code held
   :header-rows: 1

   * - process, temperature, resistors, supply
     - code
     - fmin (MHz)
     - fmid (MHz)
     - fmax (MHz)
     - error (%)
     - odd part (%)
     - start (ns)
   * - ff, 125 C, bcs, 1.08 V
     - 55
     - 27.23
     - 32.73
     - 38.10
     - 0.402
     - 0.016
     - 128.4
   * - ss, -40 C, wcs, 1.32 V
     - 10
     - 18.49
     - 25.36
     - 32.03
     - 0.438
     - 0.026
     - 183.6
   * - ss, -40 C, bcs, 1.08 V
     - 24
     - 17.71
     - 25.17
     - 32.49
     - 0.327
     - 0.043
     - 269.7
   * - ss, 125 C, bcs, 1.08 V
     - 24
     - 25.08
     - 30.85
     - 36.43
     - 0.498
     - 0.013
     - 148.0
   * - ff, -40 C, wcs, 1.32 V
     - 53
     - 16.77
     - 23.57
     - 30.29
     - 0.227
     - 0.056
     - 193.5
   * - ff, 125 C, wcs, 1.32 V
     - 53
     - 27.03
     - 32.21
     - 37.23
     - 0.476
     - 0.011
     - 129.1

No crossing misses a row. The ss crossing at -40 C with bcs resistors starts slowest, 269.7 ns, 30 ns from the row, because its code (24) leaves its ring at 17.7 MHz at the lowest input, under ss_cold's 18.5 MHz. The ss crossing at 125 C with bcs resistors has the largest error, 0.498%, as the sizing model put it. The supply crossings (ff at 125 C and 1.08 V, ss at -40 C and 1.32 V) read within 0.03 MHz of ff_hot and ss_cold, because with R2 returned to vss and the code held nothing in the core but the switches' gates sees the supply. That is what the return to vss was for. We therefore lock none as a corner.

Planted fault
-------------

The fault missized_degeneration (``tests/faults/missized_degeneration.patch``) draws R1 with nine unit segments instead of thirteen. We chose the count from the sizing model. With each code searched again, R1 from 5 to 19 segments never took the error over 0.75% at the locked corners, and nine gave the largest, 0.625% at ff_cold. With fewer segments fmax at ff_hot passes 42.5 MHz first, and the ff code reaches the top of the bank at nine. Its [[fault]] entry expects the row tuning_error to fail.

.. list-table:: tuning_error with R1 at nine segments, the fault check of the ``signoff run`` above
   :header-rows: 1

   * - corner
     - code
     - fmin / fmax (MHz)
     - error (%)
     - start (ns)
   * - tt
     - 57
     - 19.48 / 34.36
     - 0.118
     - 169.0
   * - ss_cold
     - 46
     - 16.79 / 33.06
     - 0.159
     - 262.0
   * - ss_hot
     - 46
     - 24.96 / 37.25
     - 0.402
     - 148.6
   * - ff_cold
     - 63
     - 14.58 / 31.12
     - 0.611
     - 221.0
   * - ff_hot
     - 63
     - 27.57 / 39.82
     - 0.226
     - 126.3

It is not caught, and the open item ``vco_adc:faults:missized_degeneration`` stands for it. The trim takes out most of what a wrong R1 does, because it re-centres each part, and what is left is the change of the R1 to R2 balance. The other direction, a larger R1, straightens the curve in the model (0.41 to 0.58% at R1 14 to 16) and shrinks the span, and we did not run it on the bench this time.
