Tuning curve, frequency trim and corner spread
==============================================

This note holds the measured tuning of ``vco_core``, the start of the datasheet. It covers the frequency trim and its search, the tuning bench, the figures at the five locked corners, under mismatch and at the crossings, the start-up floor, the swing study that sized the control network and the input range, and the drift over temperature, the trap above the full scale and the drift study that sized them again. Figure definitions follow the architecture's section Specification. The odd part of a curve, which the pair's differencing does not cancel (architecture, section Budgets: Linearity), is defined below with the bench's figures.

Design
------

.. list-table:: Tuning-related parameters of designs/vco_adc.toml
   :header-rows: 1

   * - parameter
     - value
   * - unit segment
     - rppd, W 0.5 um, L 1.5 um, 902 Ohm at typ (kit model)
   * - R1, from vin
     - 11 segments, 9.9 kOhm at typ
   * - R2, into vctl
     - 12 segments, 10.8 kOhm at typ, returned to vss through the trim bank
   * - trim bank
     - chains of 1, 2, 4, 8, 16 and 32 segments in series with R2, each shorted by an NMOS switch (W 40 um in 5 fingers) when its trim bit is high
   * - trim target
     - 27.5 MHz at mid-scale, 1.2 V and 27 C, window 3%
   * - full-scale input of one half
     - 0.750 to 0.975 V (0.8625 V common mode, 0.1125 V either side)

The drift study of this note chose R1, the full scale and the target once the shorter C-element had freed the ring from the stopped pattern at the hot corners (sections Trap and overrange and Drift study). Before it R1 held 15 segments, the full scale ran from 0.775 to 1.000 V and the target was 25.0 MHz, as the swing study had chosen after the stall sense lowered the start-up floor (sections Start-up floor and Swing study). Before that R1 held 13 segments, the full scale ran from 0.785 to 0.975 V and the target was 27.0 MHz. The sections below that name earlier commits describe those designs.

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

We sized the bank on the sizing model's prediction of the code that each process and resistor corner chooses at 1.2 V and 27 C. The six bits span R2 and the bank from 12 to 75 segments. For the first trimmed network the model put the chosen codes at 10 (ss, wcs), 24 (ss, bcs), 42 (tt, typ), 53 (ff, wcs) and 55 (ff, bcs), so eight codes stayed free above the fastest and ten below the slowest for mismatch and for the model's error. For today's network it puts them at 14, 25, 41, 51 and 53, and the swing study now demands four free codes at each end at every corner and crossing. The tuning run below chose 14, 41 and 53 at the locked corners and 40 or 41 in every mismatch sample. Every held code landed within 1.7% of the target (ff, +1.62%).

Search
~~~~~~

``benches/tuning.sp`` chooses each instance's code before it runs the staircase. It sets the supply to 1.2 V and the temperature to 27 C with ``alterparam vdd=1.2`` and ``option temp=27``, keeps the corner's process and resistor models, and holds the input at mid-scale. Each instance searches its own code in the same runs, so a mismatch sample keeps its devices throughout. The search is a successive approximation from the highest bit. Each run starts the ring from 0 V, waits 60 ns and times three periods, and a ring under 22 MHz makes no three periods in the run and reads 0 Hz. A bit stays set while the ring is not below the target. A seventh run measures whichever of the code and the code plus one the last bit left out, and the nearer of the two is held. The search therefore always takes seven runs of 242 ns, 1.69 us of simulated time against 2.85 us for the two starts and the staircase. Then the deck returns the supply to the corner's value with ``alterparam`` and ``reset``, which also restores the corner's temperature, and runs the starts and the staircase with the code held.

Two ngspice details shape the deck. ``reset`` brings back the deck's ``.temp``, so the search sets ``option temp=27`` after every reset. An ``option`` given in the control section also falls back to its default at ``reset``, so reltol 1e-4 is now a card of the deck. In the first design's deck it was set in the control section, so its start from the stopped pattern, which followed a reset, ran at the default reltol. We did not rerun those starts. The search itself now uses that fall-back. It sets reltol 1e-3, abstol 1e-10 and itl4 100 in the control section after each reset and a 500 ps step limit, the sndr bench's setting, while the starts and the staircase run at the card's reltol 1e-4 and 200 ps. At tt, ss_cold and ff_hot it chose the same codes as before, and the curves came out to the last printed digit (sndr note, section Trim search). In CI on commit 08d993b the sndr bench's search on the half stopped on a time step too small in the trim bank at tt and code 41, 0.3 ns after the end of the supply's ramp. On that run's deck, the gear rule, reltol 1e-4 or a 2 ns ramp each ran through (25.02, 25.01 and 25.05 MHz), so both searches now integrate with gear, which reset drops again before the starts and the staircase.

The deck writes every search run into ``search.data`` and the held codes into ``held.data``, and prints them as trim_a and trim_b. The post script checks that every code lies within the bank's range, that no other measured code came nearer the target than the held one, and that the held code lies within ``control.trim.window_pct`` of the target, and fails the run otherwise with a message that names the parameter. Where the search read one code twice, the code counts by the reading nearer the target, and the spread between its readings is printed as trim_spread_pct. The search's last run measures a code again when the code plus one was measured before, and the two readings of one code differ by a few kHz with the other instance's time steps. In CI on commit 19b6209 sample 3 read code 40 at 25.0828 and then 25.0842 MHz, and on b23ef91 sample 18 of a 20-sample run read code 44 at 27.0699 and 27.0713 MHz. A spread over 0.05% of the target fails the run with the code named. That is four times the largest spread of the 20 samples of ``make mismatch`` on 5800daf (0.0116%, sample 10) and a fortieth of a code step, which is near 2%. The held code's own other reading is no rival. A test holds sample 18's search, with its first three runs written to follow the search order because the issue that reported it gave only the last four.

A run in which no search measure found three periods (every code 0 Hz) still reaches the post script, because the bench lists those two measures as ``may_fail``, and the post script fails it on the window.

As the second calculation, ``benches/trim_sweep.sp`` measures the mid-scale frequency at 1.2 V and 27 C for all 64 codes on one instance, six periods from 150 ns. We ran it with ``make corner-trim_sweep NAME=sweep PROCESS=tt TEMP=27 RES=typ VDD=1.2 POST=`` on the netlists of the ``signoff run`` below. Its nearest code is 42 at 26.969 MHz, with 41 at 27.367 MHz and 43 at 26.556 MHz. The search of the ``signoff run`` at tt measured codes 32, 48, 40, 44, 42 and 41 at the sweep's frequencies within 0.2 kHz and held 42. On the 6-bit try with R1 at 11 segments the same comparison, run outside the Makefile on that try's netlists, agreed at tt (code 48) and at ss with wcs resistors (code 26). One sweep takes about 32 minutes of one core.

Tuning bench
------------

``benches/tuning.sp`` holds two extracted ``vco_core`` instances, each on its own supply, input and trim sources, with a capacitor on every buffered phase for a sampler input and its wire. It was 10 fF in every run of this note, and is 2.5 fF since the half note measured the extracted slice's input, which moved the codes and the curves (half note, section Load of the tuning bench). After the search, every node starts at 0 V, and the supply and the input ramp up together in 1 ns. The input then holds the lowest level for 300 ns of start-up allowance and steps through the 11 levels of the full-scale range, 1 ns per step. Each plateau lasts 20 ns of settling plus 3.6 periods of a frequency guess that runs from 12 to 28 MHz, below the slowest corner (13 to 30 MHz until the swing study widened the span). A second run starts from the stopped pattern, with the supply up from t = 0, vctl at its value on the first plateau and each stage's outputs equal. Two more runs repeat both starts at the highest input, from 0 V and from the stopped pattern with vctl at its value on the last plateau, because the trap of the stopped pattern lies at high vctl (ring note, section The trap at high vctl). Each of these lasts 350 ns.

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
     - the worst of the four starts, from the supply at 90% to the end of the third full period
   * - start_zero_ns, start_stopped_ns
     - each start at the lowest input on its own, from 0 V and from the stopped pattern
   * - start_zero_top_ns, start_stopped_top_ns
     - the same at the highest input, each judged on the settled swing of the last plateau
   * - first_swing_zero, first_swing_stopped, first_swing_zero_top, first_swing_stopped_top
     - the swing of each start's first counted period over the settled swing
   * - curves.data
     - both tuning curves, for the phase-domain model

The rest of the analysis is unchanged from the first design. A missing or garbled file, a plateau count other than 11, a falling curve, a ring that never makes three full periods, a search of the wrong length, a code out of range, a held code that is not the nearest and a held code outside the window all fail the run. ``tests/test_tuning.py`` covers each of these, with cases just inside and just past the window, the nearest code with its neighbours in both orders, the odd part of a pure quadratic (none), a pure cubic (against its hand value) and a curve with both, each start on its own, a late start at the highest input setting start_ns in either order, a ring that stays stopped at the highest input, and a first counted period grown to 0.55 and 0.95 of its swing against one of 0.45, which does not count.

The time step stays at 200 ps, as chosen for the first design. In the ``signoff run`` below the spec check's 20 runs (ten of this bench, ten of the readout bench) took 1056 s on the 8 cores. That run used 139 core-minutes of user time, and with ten readout runs at 3.7 core-minutes each, one tuning run with its search comes to about 6.8 core-minutes over the 15 tuning runs of the spec and fault checks. The search is 1.69 us of the deck's 4.54 us of simulated time, about a third. The two starts at the highest input add 0.7 us, and in CI on commit 69191aa the tt run with its search took 4.1 minutes of wall time on the full machine. Two runs of the deck on the 6-bit try, side by side on the shared machine, took 435 s at tt and 449 s at ss_cold, the search 164 and 160 s of them. The first design's deck took 2.3 core-minutes.

Results at the locked corners
-----------------------------

These are the figures of the tuning bench in the ``signoff run`` of the design that the drift study chose, on its extracted netlists, with the four starts. CI on commit 69191aa gave the same figures. Both instances gave the same figures at each corner. The model columns are the model's 1st percentile and median at N = 8 and the 95 mV sine.

.. list-table:: Tuning of the extracted, trimmed vco_core after the drift study
   :header-rows: 1

   * - corner
     - code
     - search (MHz)
     - fmin / fmid / fmax (MHz)
     - error (%)
     - odd part (%)
     - start from 0 V / stopped, lowest input (ns)
     - start from 0 V / stopped, highest input (ns)
     - model 1st percentile / median (dB)
   * - tt
     - 50
     - 27.18
     - 18.46 / 27.17 / 35.76
     - 0.278
     - 0.075
     - 161.1 / 175.0
     - 80.6 / 91.7
     - 53.0 / 56.9
   * - ss_cold
     - 31
     - 27.39
     - 16.04 / 25.51 / 34.79
     - 0.364
     - 0.079
     - 208.9 / 204.5
     - 90.1 / 98.7
     - 53.6 / 56.9
   * - ss_hot
     - 31
     - 27.39
     - 24.09 / 31.37 / 38.38
     - 0.589
     - 0.024
     - 119.7 / 139.9
     - 74.9 / 90.7
     - 54.8 / 59.4
   * - ff_cold
     - 59
     - 26.93
     - 13.41 / 22.89 / 32.63
     - 0.602
     - 0.171
     - 238.1 / 234.8
     - 92.6 / 99.4
     - 50.5 / 52.8
   * - ff_hot
     - 59
     - 26.93
     - 26.27 / 33.52 / 40.62
     - 0.360
     - 0.038
     - 104.8 / 119.0
     - 68.1 / 78.5
     - 53.5 / 57.0
   * - row
     -
     - within 3% of 27.5
     - at least 5 / 22.5 to 27.5 at tt (stretch) / at most 45
     - at most 0.75
     - budget 0.15
     - at most 300
     - at most 300
     - at least 54

Every tuning row is met. The spans are 17.30 MHz at tt, 18.76 at ss_cold, 14.28 at ss_hot, 19.23 at ff_cold and 14.34 at ff_hot, against 14.34, 15.21, 11.82, 16.20 and 12.20 MHz before the drift study. The sizing model had given 17.37 MHz at tt and 14.28 MHz at ss_hot. The binding figures are fmax at ff_hot (40.62 MHz, 4.4 MHz from the row) and the start from 0 V at ff_cold (238.1 ns, 62 ns from it). The starts at the highest input take 68 to 99 ns. The odd part at ff_cold, 0.171%, lies over the 0.15% budget, where the sizing model put 0.143%. It is no row, but it bounds the third harmonic (architecture, section Budgets: Linearity). The model reaches 54 dB at ss_hot only, 50.5 (ff_cold) to 54.8 dB over the corners at N = 8, so sndr_model stays open for the choice of N.

.. list-table:: Five mismatch samples at tt after the drift study, instance a / instance b
   :header-rows: 1

   * - sample
     - code
     - fmin / fmax (MHz)
     - error (%)
     - start (ns)
     - model 1st percentile / median (dB)
   * - 1
     - 49 / 50
     - 18.90 / 36.19, 18.49 / 35.74
     - 0.318 / 0.284
     - 168.5 / 171.7
     - 52.5 / 57.0
   * - 2
     - 49 / 50
     - 18.59 / 35.75, 18.66 / 35.95
     - 0.302 / 0.290
     - 175.1 / 169.6
     - 53.1 / 57.1
   * - 3
     - 49 / 49
     - 18.93 / 36.20, 19.03 / 36.31
     - 0.328 / 0.325
     - 170.1 / 202.8
     - 52.8 / 57.8
   * - 4
     - 50 / 49
     - 18.69 / 36.04, 18.84 / 36.11
     - 0.292 / 0.311
     - 164.0 / 172.4
     - 53.7 / 57.5
   * - 5
     - 50 / 49
     - 18.57 / 35.87, 18.84 / 36.06
     - 0.288 / 0.314
     - 177.4 / 171.4
     - 51.8 / 56.9

Every mismatch row is met. The model gives 51.8 to 53.7 dB over the samples at N = 8, against 48.0 to 53.8 dB before, so sndr_mismatch stays open too.

Results at the locked corners before the drift study
----------------------------------------------------

These are the figures of ``signoff sim signoff/vco_adc.toml tuning --samples 5`` on the extracted netlists of this design, the tuning bench as the sign-off runs it, at the 200 ps step limit. The search then still integrated with the trapezoidal rule. With gear (section Search) the tuning bench of the interrupted CI run on commit f35756f chose the same codes at every corner and sample and gave the same curves to the last printed digit, and its search read 25.02 MHz at tt and 25.41 MHz at ff, the figures given here. Both instances gave the same figures at each corner, as they should without mismatch. The model columns are the model's 1st percentile and median at N = 8 and the 95 mV sine.

.. list-table:: Tuning of the extracted, trimmed vco_core
   :header-rows: 1

   * - corner
     - code
     - search (MHz)
     - fmin / fmid / fmax (MHz)
     - error (%)
     - odd part (%)
     - start from 0 V / stopped (ns)
     - model 1st percentile / median (dB)
   * - tt
     - 41
     - 25.02
     - 17.73 / 24.99 / 32.07
     - 0.435
     - 0.049
     - 161.4 / 185.3
     - 53.8 / 58.5
   * - ss_cold
     - 14
     - 24.97
     - 15.51 / 23.24 / 30.73
     - 0.500
     - 0.045
     - 210.6 / 211.8
     - 54.4 / 57.4
   * - ss_hot
     - 14
     - 24.97
     - 22.49 / 28.53 / 34.31
     - 0.660
     - 0.010
     - 120.8 / 160.1
     - 50.4 / 55.4
   * - ff_cold
     - 53
     - 25.41
     - 13.75 / 21.84 / 29.96
     - 0.176
     - 0.116
     - 229.1 / 231.1
     - 51.7 / 54.3
   * - ff_hot
     - 53
     - 25.41
     - 24.99 / 31.18 / 37.19
     - 0.486
     - 0.026
     - 100.0 / 129.9
     - 53.4 / 57.3
   * - row
     -
     - within 3% of 25
     - at least 5 / 22.5 to 27.5 at tt (stretch) / at most 45
     - at most 0.75
     - budget 0.15
     - at most 300
     - at least 54

.. list-table:: Five mismatch samples at tt, instance a / instance b
   :header-rows: 1

   * - sample
     - code
     - fmin (MHz)
     - fmax (MHz)
     - error (%)
     - start (ns)
     - model (dB)
   * - 1
     - 40 / 41
     - 17.76 / 17.74
     - 32.00 / 32.01
     - 0.445 / 0.431
     - 187.8 / 181.3
     - 52.5
   * - 2
     - 41 / 41
     - 17.56 / 17.61
     - 31.86 / 31.86
     - 0.429 / 0.432
     - 181.4 / 211.7
     - 48.0
   * - 3
     - 40 / 41
     - 17.83 / 17.84
     - 32.10 / 32.16
     - 0.447 / 0.436
     - 186.3 / 187.5
     - 53.8
   * - 4
     - 40 / 40
     - 17.73 / 17.87
     - 32.01 / 32.12
     - 0.444 / 0.453
     - 182.7 / 186.6
     - 53.5
   * - 5
     - 40 / 40
     - 17.86 / 17.92
     - 32.14 / 32.22
     - 0.443 / 0.454
     - 188.7 / 184.1
     - 52.8

Every tuning row is met. The spans are 14.34 MHz at tt, 15.21 at ss_cold, 11.82 at ss_hot, 16.20 at ff_cold and 12.20 at ff_hot, against 13.15, 14.05, 10.78, 14.86 and 11.03 MHz for the network before on the same core (sizing model), and 13.4 and 11.0 MHz at tt and ss_hot in CI on b23ef91. The binding figures are the error at ss_hot (0.09 points from the row) and the start at ff_cold (69 ns from it). The centres drift from 21.84 MHz (ff_cold) to 31.18 MHz (ff_hot) at held codes. The model reaches 54 dB at ss_cold only, 50.4 to 54.4 dB over the corners and 48.0 to 53.8 dB over the samples at N = 8, against 44.6 to 52.2 dB and 49.5 to 51.9 dB before, so sndr_model and sndr_mismatch stay open for the choice of N.

Twenty samples
~~~~~~~~~~~~~~

``make mismatch SAMPLES=20`` runs the tuning bench at tt on 20 mismatch samples through ``signoff sim``, outside CI. We ran it on a clean clone of commit 5800daf, whose tuning post already took the rule of section Search. Its samples 1 to 5 gave the figures of the table above to the printed digit, so they are the samples of the sign-off run. Every sample gave a figure, and every tuning row is met on all 20. The command ends with status 1 because sndr_model and sndr_mismatch are missed, as in CI. The run took 11.5 minutes on the 8-core machine with 78.6 core-minutes of user time, the layouts and extraction included.

.. list-table:: Tuning bench at tt on 20 mismatch samples, both instances, make mismatch on 5800daf
   :header-rows: 1

   * - figure
     - samples 1 to 5
     - samples 6 to 20
   * - held code
     - 40 to 41
     - 40 to 42
   * - largest trim offset (%)
     - 0.789
     - 0.773
   * - largest spread of a code read twice (%)
     - 0.0056
     - 0.0116
   * - fmin, least (MHz)
     - 17.56
     - 17.56
   * - fmax, greatest (MHz)
     - 32.22
     - 32.22
   * - error, greatest (%)
     - 0.454
     - 0.459
   * - start (ns)
     - 181.3 to 211.7
     - 166.1 to 218.5
   * - model SNDR at N = 8 (dB)
     - 48.0 to 53.8
     - 49.3 to 53.8

Beyond the five, sample 20 holds code 42 in instance b, the start reaches 218.5 ns (sample 11, instance b), the error 0.459% (sample 16, instance a) and the spread 0.0116% (sample 10, instance a). Sample 2 keeps the lowest model SNDR of the 20.

Start-up floor
--------------

The start-up row sets the lowest frequency of the window: three full ring periods at the lowest input must end within 300 ns of the supply reaching 90%. Before the stall sense the start from 0 V waited 103 to 178 ns at the ring's symmetric point at ss_cold, which put the floor at about 18.5 MHz there and 15.5 MHz at ff_cold (review finding 15, and the ring note for the circuit that frees the ring now).

We measured the floor again on the extracted netlists of commit b294084, which brought the stall sense and still held the network of commit b23ef91 (R1 of 13 segments, 0.785 to 0.975 V, 27 MHz). ``make floor`` runs the tuning deck with ``make corner-tuning`` at ss_cold, at ff_cold and at the crossing of ss transistors, -40 C and bcs resistors, with the lowest input moved down to place fmin near 11 to 15 MHz. Its sed edits keep the search at the design's mid-scale input, so that each run holds the design's code, lower the plateau guess to 9 MHz and give 600 ns of start-up allowance, so that the first plateau still holds its periods. The tuning post now prints each start on its own (start_zero_ns, start_stopped_ns) and the swing of each start's first counted period over the settled swing (first_swing_zero, first_swing_stopped). Both instances gave the same figures at every corner.

.. list-table:: Start at the cold corners, extracted core of commit b294084
   :header-rows: 1

   * - corner, code
     - lowest input (V)
     - fmin (MHz)
     - three periods (ns)
     - start from 0 V (ns)
     - start from the stopped pattern (ns)
     - first counted period, from 0 V / stopped
   * - ss_cold, 17
     - 0.687
     - 10.91
     - 275.1
     - 317.0
     - 296.0
     - 1.05 / 1.05
   * - ss_cold, 17
     - 0.697
     - 11.64
     - 257.7
     - 293.9
     - 277.9
     - 1.05 / 1.05
   * - ss_cold, 17
     - 0.711
     - 12.68
     - 236.6
     - 266.5
     - 255.9
     - 1.00 / 1.00
   * - ss_cold, 17
     - 0.724
     - 13.65
     - 219.7
     - 245.1
     - 238.4
     - 1.00 / 1.00
   * - ss_cold, 17
     - 0.737
     - 14.63
     - 205.1
     - 226.8
     - 223.1
     - 1.00 / 1.00
   * - ss_cold, 17
     - 0.750
     - 15.61
     - 192.2
     - 211.0
     - 209.8
     - 1.00 / 1.00
   * - ff_cold, 55
     - 0.714
     - 10.95
     - 273.9
     - 292.9
     - 288.6
     - 1.00 / 1.00
   * - ff_cold, 55
     - 0.729
     - 12.04
     - 249.1
     - 265.2
     - 263.0
     - 1.00 / 1.00
   * - ff_cold, 55
     - 0.743
     - 13.08
     - 229.4
     - 243.3
     - 242.6
     - 1.00 / 1.00
   * - ff_cold, 55
     - 0.757
     - 14.13
     - 212.3
     - 224.3
     - 225.0
     - 1.00 / 1.00
   * - ff_cold, 55
     - 0.771
     - 15.20
     - 197.4
     - 207.9
     - 209.6
     - 1.00 / 1.00
   * - ss, -40 C, bcs, 1.08 V, 28
     - 0.703
     - 10.84
     - 276.7
     - 327.5
     - 296.4
     - 1.00 / 1.00
   * - ss, -40 C, bcs, 1.08 V, 28
     - 0.716
     - 11.86
     - 253.0
     - 294.8
     - 271.8
     - 1.00 / 1.00
   * - ss, -40 C, bcs, 1.08 V, 28
     - 0.729
     - 12.88
     - 232.9
     - 267.6
     - 250.9
     - 1.00 / 1.00
   * - ss, -40 C, bcs, 1.08 V, 28
     - 0.742
     - 13.91
     - 215.6
     - 244.8
     - 232.9
     - 1.00 / 1.00
   * - ss, -40 C, bcs, 1.08 V, 28
     - 0.755
     - 14.96
     - 200.6
     - 225.4
     - 217.3
     - 1.05 / 1.05

The start less its three periods is the escape. From the stopped pattern it takes 18 to 21 ns at ss_cold and 12 to 15 ns at ff_cold, as before. From 0 V it now takes 19 to 42 ns at ss_cold, 9 to 19 ns at ff_cold and 25 to 51 ns at the crossing, against 103 to 178 ns at ss_cold without the stall sense. The crossing runs about 8% under ss_cold at the same input and escapes 4 to 6 ns later than ss_cold at the same frequency. So the start from 0 V is still the slower one at the cold corners, by at most 31 ns.

``make floor-samples`` ran the five mismatch samples at ss_cold with the lowest input at 0.697 V, through ``signoff sim`` with a copy of the configuration that points at the edited deck. Each sample searched its own codes, 15 to 17, and fmin came to 11.64 to 11.78 MHz. The start from 0 V took 283.8 to 303.8 ns and the start from the stopped pattern 273.4 to 282.5 ns. Instance a of sample 2 read 303.8 ns, over the row, and its first counted period reached 0.83 of the settled swing. Every other first counted period of the cold runs, nominal or sampled, reached 0.99 of the settled swing or more.

A first counted period at 0.83 to 1.05 of the settled swing lies far from the half swing that decides whether it counts, so a small change cannot move a start by a whole period at the cold corners. The window therefore drops the spare period there. At the hot corners the first period from 0 V reached only 0.50 to 0.53 of the settled swing in the tuning run below, but those starts end 70 ns or more before the row, so the spare period costs nothing there.

We take the floor as 12.5 MHz at ss_cold and at its crossing and 12.0 MHz at ff_cold and its crossing. At 12.5 MHz the interpolated start from 0 V is about 271 ns at ss_cold and 278 ns at the crossing, and at 12.0 MHz at ff_cold about 266 ns, which leaves room for the 10 to 20 ns that the samples added at 11.7 MHz. The architecture expected about 12 MHz once every first period is shown at full swing.

``make core-start_nodes`` runs ``benches/start_nodes.sp`` on one extracted core and prints, through ``terraphase.escape``, when |p0 - n0| first reaches half its settled swing (the escape) and when the stall node first passes half of vctl. On this design at ss_cold, code 14 and 0.735 V (about 13 MHz) the ring escapes 48.6 ns after the supply and the stall node passes half of vctl at 16.4 ns. The core of commit b23ef91 at code 21 and 0.720 V, near the same frequency, escapes only at 173.1 ns. ``make start-picture`` draws both from the node voltages, the symmetric point and the escape.

.. image:: startup.png

The stall sense is level-sensitive, so the same deck tried the late input and the dip on this design at ss_cold, code 14 and 0.735 V, with the escape counted from the input's arrival or return (``LATE``, ``DIP`` and ``AFTER`` of ``make core-start_nodes``).

.. list-table:: Escape at ss_cold, extracted cores, one thread each
   :header-rows: 1

   * - start
     - this design: escape / stall node at half of vctl (ns)
     - commit b23ef91, code 21, 0.720 V: escape (ns)
   * - supply and input from 0 V together
     - 48.6 / 16.4
     - 173.1
   * - input 100 ns after the supply
     - 48.7 / 16.5
     - 173.8
   * - input down to 0 V from 500 to 600 ns, escape after its return
     - 2.5 / no pass
     - 6.0
   * - input down to 0.3 V from 500 to 600 ns
     - 0 / no pass
     -

With the input late, the ring meets the symmetric point just as from 0 V, and the kick frees it as quickly. After a dip of 100 ns the ring's nodes keep the charge of the running ring, so it resumes within a few ns without the kick, with or without the stall sense. After the dip to 0.3 V the pair already stands at more than half its swing when the input returns.

Swing study
-----------

Method
~~~~~~

The figures of this section come from ``make characteristic`` and ``make sizing`` on the extracted netlists of commit b294084, the first with the stall sense, except where they name an earlier core. ``benches/characteristic.sp`` runs the extracted core with code 0, which leaves every switch open, over a wide input at tt and at ss and ff at -40, 27 and 125 C, and records on each plateau the ring's current, vctl and frequency. The ring's current is the input's less what R2 and the bank take to vss, vctl over 75 segments of a lone unit segment in the same deck, so it holds the stall node's load too. Measured this way at tt on the schematic, vctl against the ring current agreed within 5 mV with the first design's extracted run, where R2 returned to vdd and the input's current was the ring's.

``terraphase.sizing`` interpolates those characteristics and solves the network at every corner and crossing with the kit model's segment resistance. For each candidate it chooses the code at the corner's trim point (its process and resistors at 27 C and 1.2 V) nearest the target at mid-scale, holds it, and computes the curve at the corner's own temperature and supply. The scan covers R1 of 8 to 16 segments, inputs from 0.5 V on a 25 mV grid with ranges of 0.15 to 0.3 V and at most 1.0 V at the top, and targets of 24 to 30 MHz with 27.5 MHz among them. A candidate must keep, at every corner and crossing, fmin at least 13.5 MHz or the start-up floor where one is given, fmax at most 42.5 MHz, every error at most 0.75% and every odd part at most 0.15% (``--odd`` tightens it), every code within 3% of the target, every step under 6%, and four codes free at each end of the bank for parts slower or faster than the corner's models. Where a trap ceiling is given (``--ceiling``), the ring's frequency 50 mV above the top of the full scale must stay under it. The choice is the widest smallest span over the five locked corners. The report gives every corner's and crossing's code, step, span, fmin, fmid, fmax, error and odd part, and the three figures nearest their limits.

Each reported candidate also carries the spread table of review finding 18 (``terraphase.spread``). At each locked corner both halves start on that corner's curve and are then drawn apart: each half's centre is scaled by the sum of a landing error uniform within half the corner's trim step, a mismatch term of 0.3% sigma and a load error uniform within 0.5% (the half note put the half within 0.5% of the tuning bench). For twelve such draws, at the sine and 10 mV either side, the model runs 300 start phases, and the table gives the worst 1st percentile and the worst median over those 36 cells, at N = 8, 12 and 16 with the measured curves. The sine keeps the design's share of the half-range, 84%, and the network before ran its 80 mV sine.

The model and the bench agree closely. For this design the model put the codes at 41, 14 and 53 (tt, ss, ff), as the bench chose, fmin and fmax within 0.03 MHz of the bench at tt and every span within 0.02 MHz, the error within 0.02 points and the odd part within 0.005 points at every locked corner. This is the second calculation behind the bench's tuning figures.

R2's return
~~~~~~~~~~~

With R2 to vdd the code chosen at 1.2 V does not follow the supply, and the supply term is back in the drift. On the 2.5 um-segment try of the network, with the same five-bit bank and the characteristics of that core, the scan found at most 14.2 MHz of tt span with R2 to vdd (R1 8, R2 6 segments, 0.35 to 0.55 V, error 0.730%), against 17.8 MHz with R2 to vss, both before the start-up floor. We return R2 to vss, as the architecture's first look proposed. It costs a higher input, 0.785 to 0.975 V, which still leaves 0.1 V to the 1.08 V supply of the slow corners, and the input now carries the ring's current and R2's together.

Candidates
~~~~~~~~~~

We ran ``make sizing`` with the floors of the section above, ``FLOORS="ss_cold=12.5 ss_cold_low_resistors=12.5 ss_cold_high_supply=12.5 ff_cold=12.0 ff_cold_high_resistors=12.0"``, first with no other bound. Its best candidate, R1 of 10 segments, 0.750 to 0.975 V and a 29 MHz target, spans 14.55 MHz at ss_hot and 17.74 MHz at tt. Its ff codes sit four from the top of the bank and its fmax at ff_hot 0.2 MHz under 42.5 MHz, and every wider candidate misses the odd part at ff_cold or, once, the error at ss_hot. The start-up floor no longer binds: its lowest fmin is 15.58 MHz at ff_cold.

That candidate puts the top of its full scale inside the hot corners' trap. ``make core-start_nodes STOPPED=1`` starts one extracted core from the stopped pattern (``benches/start_nodes.sp``) and ``terraphase.escape`` fails a run whose ring never escapes. On a core built with that network (outside the repository, code 30 at ss_hot) the ring escaped at 0.900, 0.925 and 0.950 V and stayed stuck at 0.975 V. The core of commit b294084 at code 17 escaped at 1.025 and 1.050 V and stayed stuck at 1.075 and 1.100 V. In the sizing model's frequencies the last runs fell at 38.15 MHz (code 30) and 39.78 MHz (code 17), and the first stuck ones at 39.71 and 41.09 MHz, so the trap depends on the code as well as on the frequency. We bound the ring's frequency 50 mV above the top of the full scale at 38.1 MHz at ss_hot and at its crossing with bcs resistors, the lowest frequency at which a ring ran, with ``SIZING="--ceiling ss_hot=38.1 --ceiling ss_hot_low_resistors=38.1"``. The drift issue measures the trap in full. On the extracted core of this design, 50 mV above the top of its full scale (``make core-start_nodes STOPPED=1 VIN=1.05`` with each corner's code), the ring left the stopped pattern in 60.2 ns at ss_hot (code 14), 73.1 ns at ss with bcs resistors at 125 C (code 25), 30.3 ns at tt and 125 C (code 41) and 17.6 ns at ff_hot (code 53).

.. list-table:: Candidates of the swing study, sizing model on the characteristics of commit b294084
   :header-rows: 1

   * - bounds beyond the floors
     - network, input, target
     - smallest span (MHz)
     - tt span (MHz)
     - fmin / fmax (MHz)
     - worst error / odd part (%)
     - spread table, worst 1st percentile / worst median at N = 8, 12, 16 (dB)
   * - none
     - R1 10, 0.750 to 0.975 V, 29 MHz
     - 14.55 (ss_hot)
     - 17.74
     - 15.58 / 42.30
     - 0.624 / 0.135
     - 48.1 / 53.0, 50.1 / 53.2, 51.5 / 53.5
   * - trap ceiling (the design)
     - R1 15, 0.775 to 1.000 V, 25 MHz
     - 11.82 (ss_hot)
     - 14.34
     - 13.69 / 37.13
     - 0.664 / 0.121
     - 47.6 / 52.1, 50.0 / 53.5, 51.6 / 54.4
   * - trap ceiling, odd part 0.10%
     - R1 15, 0.775 to 0.975 V, 25 MHz
     - 10.59 (ss_hot)
     - 12.85
     - 14.57 / 36.51
     - 0.608 / 0.097
     - 44.6 / 49.8, 49.2 / 54.9, 51.3 / 55.6
   * - the design before (commit b23ef91's network)
     - R1 13, 0.785 to 0.975 V, 27 MHz
     - 10.78 (ss_hot)
     - 13.15
     - 16.18 / 38.35
     - 0.567 / 0.077
     - 45.7 / 51.2, 47.8 / 54.0, 50.8 / 56.5

.. list-table:: Span, error and odd part at the locked corners, sizing model
   :header-rows: 1

   * - corner
     - R1 10, 29 MHz: span (MHz) / error / odd (%)
     - R1 15, 0.775 to 1.000 V, 25 MHz
     - R1 15, 0.775 to 0.975 V, 25 MHz
     - R1 13, 0.785 to 0.975 V, 27 MHz
   * - tt
     - 17.74 / 0.375 / 0.068
     - 14.34 / 0.433 / 0.049
     - 12.85 / 0.401 / 0.037
     - 13.15 / 0.387 / 0.034
   * - ss_cold
     - 19.32 / 0.448 / 0.071
     - 15.21 / 0.496 / 0.046
     - 13.62 / 0.465 / 0.034
     - 14.05 / 0.438 / 0.032
   * - ss_hot
     - 14.55 / 0.624 / 0.023
     - 11.82 / 0.664 / 0.011
     - 10.59 / 0.608 / 0.008
     - 10.78 / 0.567 / 0.009
   * - ff_cold
     - 19.98 / 0.304 / 0.135
     - 16.19 / 0.191 / 0.121
     - 14.54 / 0.127 / 0.097
     - 14.86 / 0.090 / 0.077
   * - ff_hot
     - 14.63 / 0.415 / 0.029
     - 12.19 / 0.483 / 0.023
     - 10.94 / 0.444 / 0.017
     - 11.03 / 0.405 / 0.017

The design takes the second row. It is the widest smallest span that keeps every tuning row at every corner and crossing in the model and stays clear of the trap, and at N = 8 its spread table sits 2 to 3 dB over the tighter odd part's. Its crossings keep their codes at 25 (ss with bcs resistors) and 51 (ff with wcs resistors), the error at most 0.578% and the odd part at most 0.092%. On the spread table no candidate reaches 54 dB at N = 8 or 12. Against the network before, the design's worst 1st percentile rises by 1.9, 2.2 and 0.8 dB at N = 8, 12 and 16, while its worst median moves by +0.9, -0.5 and -2.1 dB. At N = 16 its worst 1st percentile is 51.6 dB at ff_cold, where the odd part is largest, and its worst median 54.4 dB, also at ff_cold. The network before lost most at ff_hot, whose centre sat near a notch of the quantizer's pattern (architecture, section Budgets: SNDR).

The ring's operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture names a longer channel or more phases as the levers on the ring's own bend. We built two variants of the first design's ring outside the repository, extracted them with ``signoff run --only drc,lvs,pex`` and ran the first design's wide characteristic at the seven process and temperature pairs, with the first design's network.

- L 1.0 um with every main and start-up width halved, and the auxiliary inverters at L 2.0 um to keep their strength ratio. At a given current the ring ran at less than half the frequency, 3.4 MHz at 1.9 uA at tt, and no plateau up to 20 uA held three periods of the run's 10 MHz guess, so the window would need two to three times the ring's current. We did not study it further.
- L 0.35 um at the same widths. The ring ran faster per current, 28.5 MHz at 12.5 uA at tt against 23.3 MHz at 11.9 uA, but drifted more over temperature. Under the limits of the time (no start-up floor yet, error 0.7%, odd part 0.15%) the best candidate put fmax at 49.5 MHz at ff_hot, over the row.

We kept the ring as it is. More phases at the same frequency are the next issue's choice of N.

Where the study stops
~~~~~~~~~~~~~~~~~~~~~

The study reaches a smallest corner span of 11.82 MHz at ss_hot and 14.34 MHz at tt, against 10.78 and 13.15 MHz for the network before it on the same characteristics, about a tenth more. The stall sense lowered the start-up floor from about 18.5 to 12.5 MHz at ss_cold, and the floor no longer binds. What binds now is the trap at the hot corners: the ring's frequency 50 mV above the top of the full scale at ss_hot with bcs resistors lies 0.7% under the ceiling, and the top input at 1.0 V. Without the trap the network would reach 14.55 MHz, bound by fmax at ff_hot, the ff codes and the odd part at ff_cold. The drift over temperature, which spreads the corners' centres from 21.8 to 31.2 MHz at a held code, and the trap are the next levers (the drift issue).

Drift over temperature
----------------------

The trim holds each part's code over supply and temperature, so what spends the window is the drift of the centre at a held code. ``make drift`` measures it on the extracted netlists of the last signoff run. It runs ``benches/core_check.sp`` at -40, 27 and 125 C for each process at its corner supply and resistors, with the code that the tuning bench held there, and ``make characteristic`` at the same nine pairs of process and temperature. ``terraphase.drift`` then splits each centre's ratio to its 27 C value into two factors.

- The ring's own drift: the characteristic's frequency at the 27 C centre's vctl, at the temperature over 27 C.
- The rest, which the change of vctl gives: the total over the ring's own drift.

.. list-table:: Drift of the centre at a held code, extracted core of commit a166ec2 (codes 41, 14 and 53)
   :header-rows: 1

   * - process
     - temperature (C)
     - fmid (MHz)
     - vctl (V)
     - total
     - ring at fixed vctl
     - from vctl
     - vctl change (mV)
   * - tt
     - -40
     - 22.40
     - 0.5126
     - 0.896
     - 0.789
     - 1.136
     - +11.3
   * - tt
     - 125
     - 29.73
     - 0.4765
     - 1.190
     - 1.358
     - 0.876
     - -24.7
   * - ss
     - -40
     - 23.23
     - 0.5688
     - 0.931
     - 0.831
     - 1.121
     - +10.8
   * - ss
     - 125
     - 28.54
     - 0.5336
     - 1.144
     - 1.304
     - 0.877
     - -24.4
   * - ff
     - -40
     - 21.84
     - 0.4545
     - 0.860
     - 0.754
     - 1.141
     - +11.1
   * - ff
     - 125
     - 31.20
     - 0.4182
     - 1.229
     - 1.407
     - 0.874
     - -25.2

At 27 C the centres were 24.99, 24.96 and 25.38 MHz at vctl of 0.5012, 0.5580 and 0.4434 V. The ring alone at a fixed vctl runs 1.72 times faster at 125 C than at -40 C at tt, 1.57 times at ss and 1.87 times at ff. The network lets vctl fall by about 25 mV hot and rise by about 11 mV cold, which takes back about half of that in the logarithm and leaves 1.33, 1.23 and 1.43 times at the centre. The ring's drift is the larger term at every process. The fmid of core_check agrees with the tuning bench's at the same corners, 23.23 against 23.24 MHz at ss_cold, 28.54 against 28.53 at ss_hot and 31.20 against 31.18 at ff_hot, which is the second calculation behind these centres. Tests hold the split against a hand case (a ring 1.5 times faster at a fixed vctl whose vctl falls by 25 mV, 1.3125 in all and 0.875 from vctl) and refuse a garbled or missing figure file, a vctl outside the characteristic and a process without a code.

Trap and overrange
------------------

A ring started from the stopped pattern at high vctl can stay there at the hot corners (ring note, section The trap at high vctl). ``benches/trap.sp`` measures where, and what the ring does above the full scale. It holds one extracted core with a held code and the tuning bench's load, and runs three parts in one ngspice job.

- **Running ring.** A start from 0 V at the top of the full scale, then the input climbs to the supply in steps of 20 mV, 200 ns each, with the ring running. ``terraphase.trap`` takes the frequency of each step from its last 180 ns, and vctl on each step becomes the hold of that step's stopped starts.
- **Stopped starts.** At every step both stopped patterns (even stages high, odd stages high), with the supply and input up and vctl at its running value. A start that makes no three periods, or whose pair swings by less than vctl over the last 150 ns of its 400 ns, is stuck. The lowest stuck input is the trap, and its distance above the top of the full scale the margin.
- **Recovery.** The even pattern at the supply's input, then the input falls to the top of the full scale over 2 us. The input at the first of three full periods is where a stuck ring starts again. At a fall of 0.16 V/us at 1.32 V, a restart delay of 100 ns reads 16 mV low.

``make overrange`` runs the deck at the five corners and at six hot crossings, each with the code that the tuning bench held there, on the extracted netlists of the last signoff run, and ``make trap-samples`` runs it on the five mismatch samples at ss_hot with the supply at 1.32 V, where the input can reach highest at the slow hot corner. The samples hold the corner's code rather than a searched one. Tests hold the post on hand cases: the trap picked as the lowest stuck input with the rows in either order, a swing just under and just over vctl, a start without three periods, a recovery read at a hand input of 1.128 V, a ring that never starts again, and missing, garbled or mislabelled files.

Before the C-element was shortened (commit a166ec2, codes 41, 14 and 53), the five corners and five of the six hot crossings ran free from every stopped start up to the supply. At ss, 125 C, wcs and 1.32 V the ring stuck in the even pattern from 1.14 V (vctl 0.608 V), 140 mV over that design's full scale, and started again when the input fell to 1.104 V. On the samples at the same conditions, samples 2 and 4 ran free, sample 5 stuck from 1.20 V and restarted at 1.172 V, sample 1 stuck from 1.04 V, and sample 3 stuck already at 1.00 V, the top of the full scale. Samples 1 and 3 stayed stuck down to 1.0 V in the recovery run. So that design had a ring stuck inside its full scale on a sample at a crossing, which the design had to change for.

On the drift study's design no start stuck anywhere:

.. list-table:: Trap and overrange after the drift study, make overrange on the extracted netlists of commit 1866e76
   :header-rows: 1

   * - corner or crossing
     - code
     - ring at 0.975 V (MHz)
     - ring at the highest step (MHz)
     - stuck starts
     - input at which the ring passes fs/2
   * - tt, 27 C, typ, 1.2 V
     - 50
     - 35.76
     - 51.70 at 1.195 V
     - none of 24
     - 1.171 V
   * - ss_cold
     - 31
     - 34.79
     - 42.76 at 1.075 V
     - none of 12
     - not reached
   * - ss_hot
     - 31
     - 38.38
     - 44.35 at 1.075 V
     - none of 12
     - not reached
   * - ff_cold
     - 59
     - 32.63
     - 60.69 at 1.315 V
     - none of 36
     - 1.181 V
   * - ff_hot
     - 59
     - 40.62
     - 60.58 at 1.315 V
     - none of 36
     - 1.130 V
   * - tt, 125 C, typ, 1.08 V
     - 50
     - 39.57
     - 45.67 at 1.075 V
     - none of 12
     - not reached
   * - tt, 125 C, typ, 1.32 V
     - 50
     - 39.55
     - 59.37 at 1.315 V
     - none of 36
     - 1.149 V
   * - ss, 125 C, wcs, 1.32 V
     - 31
     - 38.37
     - 57.73 at 1.315 V
     - none of 36
     - 1.174 V
   * - ff, 125 C, bcs, 1.08 V
     - 59
     - 40.65
     - 46.77 at 1.075 V
     - none of 12
     - not reached
   * - ss, 125 C, bcs, 1.08 V
     - 37
     - 39.41
     - 45.86 at 1.075 V
     - none of 12
     - not reached
   * - ff, 125 C, wcs, 1.32 V
     - 57
     - 40.51
     - 59.20 at 1.315 V
     - none of 36
     - 1.142 V

``make trap-samples`` on this design (commit 1866e76, code 31) found no stuck start either: all 36 stopped starts of each of the five samples ran, up to 1.315 V, and the running ring read 37.78 to 38.59 MHz over the samples at 0.975 V. The highest step lies under the supply by less than one step (1.075 V at 1.08 V). Since no ring stuck, no recovery run had anything to recover, and the trap's margin above the top of the full scale is at least the distance to the highest step, 100 mV at 1.08 V, 220 mV at 1.2 V and 340 mV at 1.32 V.

Under overrange the ring keeps running and speeds up. Where the supply allows it, it passes fs/2 = 50 MHz between 1.130 V (ff_hot) and 1.181 V (ff_cold), 155 to 206 mV over the full scale, and from there each counter bit folds: a ring at 50 + x MHz counts like one at 50 - x MHz, so the code falls again as the input rises. With the trap gone, the fold and not a stuck ring gives the low code under overrange. At 1.08 V no run reached fs/2. One ``make overrange`` of the swing study's design took 7m47s on the 8 cores and 46 core-minutes.

The same split on the drift study's design (``make drift`` on the extracted netlists of commit 1866e76, codes 50, 31 and 59):

.. list-table:: Drift of the centre at a held code after the drift study
   :header-rows: 1

   * - process
     - temperature (C)
     - fmid (MHz)
     - vctl (V)
     - total
     - ring at fixed vctl
     - from vctl
     - vctl change (mV)
   * - tt
     - -40
     - 24.27
     - 0.5179
     - 0.893
     - 0.806
     - 1.109
     - +9.6
   * - tt
     - 125
     - 32.46
     - 0.4874
     - 1.195
     - 1.332
     - 0.897
     - -20.9
   * - ss
     - -40
     - 25.50
     - 0.5758
     - 0.930
     - 0.848
     - 1.096
     - +9.1
   * - ss
     - 125
     - 31.38
     - 0.5460
     - 1.145
     - 1.274
     - 0.899
     - -20.7
   * - ff
     - -40
     - 22.88
     - 0.4566
     - 0.850
     - 0.763
     - 1.115
     - +9.3
   * - ff
     - 125
     - 33.55
     - 0.4262
     - 1.246
     - 1.391
     - 0.896
     - -21.1

The centre now moves 1.34, 1.23 and 1.47 times from -40 to 125 C at tt, ss and ff, against 1.33, 1.23 and 1.43 before. The ring alone moves 1.65, 1.50 and 1.82 times at the new operating point. The smaller R1 drives the ring more by voltage, so vctl moves less (about -21 and +9 mV) and takes back a smaller share of the ring's drift. The wider span came from removing the trap's ceiling, not from a smaller drift (section Drift study).

Drift study
-----------

Method
~~~~~~

The study sizes the span once on the start-up floor, the ceiling and the drift together (architecture, section Frequency window). We ran ``make sizing`` with the floors of the swing study (``FLOORS="ss_cold=12.5 ss_cold_low_resistors=12.5 ss_cold_high_supply=12.5 ff_cold=12.0 ff_cold_high_resistors=12.0"``) on two sets of characteristics, those of commit a166ec2 (``make characteristic`` in section Drift over temperature) and those of the same core with the C-element at L 0.25 um, drawn, extracted and run in a copy of the sources. The scan covers R1 from 8 to 16 segments, the lowest input from 0.5 to 0.9 V, ranges of 0.15 to 0.30 V with the top at most 1.0 V, and targets up to 30 MHz, or up to 27.5 MHz where the stretch row fvco_mid is kept. The spread tables now run at N = 8, 10, 12 and 16.

Three levers were scanned.

- **Ceiling.** The swing study bounded the ring's frequency 50 mV over the top of the full scale at 38.1 MHz at ss_hot and its crossing with bcs resistors. The trap measured in section Trap and overrange lay higher, and the shorter C-element removes it, so we ran the scan with a ceiling of 40.1 MHz (the last free step of commit a166ec2 at ss, 125 C and 1.32 V) and with none.
- **Segment lengths.** ``--lengths R1:R2`` draws R1, and R2 with its bank, from unit segments of other lengths, with their resistance at each corner and temperature from ``benches/segments.sp`` (``make segments``). Counts scale so that each chain keeps its resistance at tt. A 0.5 um segment falls by 3.6% from -40 to 125 C at typ, the 1.5 um segment rises by 0.1% and a 10 um one by 2.5%, as the architecture gives. The 1.5 um segment reads 901.7 Ohm at typ and 27 C against a hand value of 920 Ohm (three squares of 260 Ohm and two heads of 70 Ohm). A test checks the sign of the lever: R1 of 10 um segments slows the hot ring against the cold more than R1 of 0.5 um segments of the same resistance.
- **Degeneration and operating point.** R1 against R2, the input range and the target, as in the swing study. The ring's own sizes were not changed in this step.

Candidates
~~~~~~~~~~

Each row is the candidate of the widest smallest corner span on its scan. Spans, fmax and worst error and odd part are over the locked corners and crossings of the sizing model. The spread columns give the worst 1st percentile and the worst median of the spread table over the locked corners, in dB, at the sine of 84% of the half-range.

.. list-table:: Drift study, sizing model
   :header-rows: 1

   * - candidate
     - smallest / tt span (MHz)
     - fmax (MHz)
     - error / odd (%)
     - N = 8
     - N = 10
     - N = 12
     - N = 16
   * - the swing study's design, characteristics of a166ec2
     - 11.82 / 14.34
     - 37.13
     - 0.661 / 0.119
     - 47.0 / 52.4
     - 48.8 / 53.3
     - 50.8 / 53.5
     - 51.6 / 54.5
   * - ceiling 40.1 MHz: R1 14, 0.775 to 1.000 V, 26 MHz
     - 12.24 / 14.86
     - 38.37
     - 0.659 / 0.111
     - 45.1 / 49.9
     - 48.4 / 52.9
     - 49.3 / 53.6
     - 51.3 / 54.8
   * - no ceiling: R1 11, 0.725 to 0.950 V, 27.5 MHz
     - 14.14 / 17.18
     - 40.91
     - 0.683 / 0.134
     - 47.9 / 52.8
     - 49.6 / 53.1
     - 50.1 / 53.1
     - 50.6 / 53.4
   * - no ceiling, R1 of 3 um and R2 of 3 um segments: R1 6, R2 7, 0.700 to 0.925 V, 28 MHz
     - 14.28 / 17.52
     - 41.59
     - 0.744 / 0.121
     - 48.2 / 52.9
     - 49.7 / 54.0
     - 50.2 / 53.9
     - 51.7 / 54.2
   * - no ceiling, R1 of 1.5 um and R2 of 0.5 um: R1 10, R2 27, 0.775 to 1.000 V, 28 MHz
     - 14.20 / 17.28
     - 41.13
     - 0.574 / 0.130
     - 47.9 / 53.0
     - 50.0 / 53.2
     - 49.3 / 53.2
     - 51.4 / 53.6
   * - no ceiling, R1 of 10 um and R2 of 0.5 um: R1 2, R2 27, 0.800 to 1.000 V, 26 MHz
     - 11.57 / 14.22
     - 37.06
     - 0.483 / 0.118
     - 44.5 / 49.5
     - 47.7 / 52.0
     - 47.9 / 52.5
     - 51.1 / 54.2
   * - the swing study's design, C-element at L 0.25 um
     - 12.15 / 14.73
     - 37.41
     - 0.633 / 0.148
     - 47.6 / 52.2
     - 48.6 / 52.4
     - 49.4 / 52.6
     - 50.4 / 52.9
   * - chosen, C-element at L 0.25 um: R1 11, 0.750 to 0.975 V, 27.5 MHz
     - 14.28 / 17.37
     - 41.67
     - 0.604 / 0.143
     - 48.2 / 52.4
     - 48.8 / 52.3
     - 50.3 / 52.7
     - 50.3 / 53.0

The runs with other segment lengths kept targets up to 30 MHz. We also ran the lengths 0.75:0.75, 1:1, 5:0.5, 10:1.5 and 5:5 um, which gave smallest spans of 14.01, 14.12, 11.41, 13.67 and 10.66 MHz. Without the ceiling, what binds is fmax at ff_hot against 42.5 MHz, then the odd part at ff_cold and the error at ss_hot. The long R1 with short R2, the pair that moves the drift most, pushes the ss codes to the bank's lower margin and the top input to 1.0 V, and loses span.

Where the study stops
~~~~~~~~~~~~~~~~~~~~~

The design takes the last row. It lifts the smallest corner span from 11.82 to 14.28 MHz and the tt span from 14.34 to 17.37 MHz in the model, and the tuning bench measured 14.28 and 17.30 MHz (section Results at the locked corners). We aimed at the drift halved and the smallest span at 17 MHz or more, and reached neither.

- No network on the grid changed the drift of the centre by more than a few percent. The centres still lie at 22.9 (ff_cold), 25.5 (ss_cold), 27.2 (tt), 31.4 (ss_hot) and 33.5 MHz (ff_hot), +23% from -40 to 125 C at ss and +46% at ff.
- The segment lengths move the smallest span by 0.1 MHz or less, within the grid's step, as the architecture's bound of 5 to 9% on the ring led us to expect.
- The ring's own drift at a fixed vctl, 1.57 to 1.87 times over temperature, is what is left. Its operating point (stage sizes and lengths) is the lever that this step did not change. The earlier variants at L 0.35 and 1.0 um (section The ring's operating point) gave more drift or too little speed per current.

On the spread table the wider span does not lift the worst 1st percentile: at N = 16 it reads 50.3 dB against 51.6 dB for the swing study's design, because ff_cold's odd part grows with the span and the table's cells move by 2 to 3 dB with the centre (architecture, section Budgets: SNDR). The transistor records moved up (sndr note): 58.28, 55.62 and 58.43 dB at tt, ss_cold and ff_hot at N = 8 against 57.31, 54.06 and 56.44 dB before.

Crossings
---------

The architecture asks for the tuning bench at the crossings that the ranges allow before the corners count as closed. ``make tuning-crossings`` runs ``make corner-tuning NAME=crossing`` at six of them, on the extracted netlists of the design, each with its code searched at 1.2 V and 27 C with its own process and resistor models and held. Each is one run of the same deck and post script, with the four starts, and both instances gave the same figures. The table holds the runs on the extracted netlists of commit 1866e76, the design that the drift study chose.

.. list-table:: Tuning at the crossings after the drift study, outside CI, code held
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
     - 59
     - 26.30
     - 33.55
     - 40.65
     - 0.362
     - 0.038
     - 119.1
   * - ss, -40 C, wcs, 1.32 V
     - 31
     - 16.03
     - 25.50
     - 34.79
     - 0.364
     - 0.079
     - 209.0
   * - ss, -40 C, bcs, 1.08 V
     - 37
     - 15.31
     - 25.49
     - 35.61
     - 0.187
     - 0.110
     - 224.7
   * - ss, 125 C, bcs, 1.08 V
     - 37
     - 24.09
     - 31.87
     - 39.41
     - 0.492
     - 0.036
     - 138.7
   * - ff, -40 C, wcs, 1.32 V
     - 57
     - 15.15
     - 24.29
     - 33.46
     - 0.161
     - 0.118
     - 208.5
   * - ff, 125 C, wcs, 1.32 V
     - 57
     - 26.87
     - 33.80
     - 40.51
     - 0.495
     - 0.026
     - 116.9

No crossing misses a row. The codes are those the sizing model gave for the crossings, and the codes of the locked corners came out one above the model at tt and ff. The ss crossing at -40 C with bcs resistors starts slowest, 224.7 ns, 75 ns from the row. The ss crossing at 125 C with bcs resistors has the largest error, 0.492%, and the two ff crossings at 125 C the highest fmax, 40.65 MHz. The supply crossings (ff at 125 C and 1.08 V, ss at -40 C and 1.32 V) read within 0.04 MHz of ff_hot and ss_cold, because with R2 returned to vss and the code held nothing in the core but the switches' gates sees the supply. We therefore lock none as a corner. The same six crossings met every row before the drift study too, on the extracted netlists of the swing study's design.

Planted fault
-------------

The fault missized_degeneration (``tests/faults/missized_degeneration.patch``) draws R1 with ten unit segments instead of eleven, one short. On the drift study's design the trim re-centres almost any R1, so we searched for a slip that the error itself catches, each count drawn, extracted and run with the tuning bench at the five corners in a copy of the sources (``signoff sim signoff/vco_adc.toml tuning --samples 0``), after the sizing model had run every count from 6 to 30.

.. list-table:: The tuning bench with R1 slipped on the drift study's design
   :header-rows: 1

   * - R1 (segments)
     - what the bench did
   * - 6
     - the search held code 59 at ss_cold and read an error of 0.843% there, but at tt and the ff corners code 63 stayed more than 3% over the target and the post refused the part. signoff counts a row that some corners could not measure as not measured, so the fault was not caught
   * - 9
     - codes 56, 45 and 62 at tt, ss and ff, and at ff code 62 lay 3.36% over the target, outside the window, so the ff corners were refused again
   * - 10
     - codes 53, 38 and 61, every search inside the window (ff at -2.58%), errors 0.213% (tt), 0.276% (ss_cold), 0.540% (ss_hot), 0.812% (ff_cold) and 0.298% (ff_hot): caught at ff_cold

The sizing model put the error of R1 at ten segments at ff_cold at 0.538%, 0.27 points under the bench, as it read the design's own ff_cold error at 0.386% against the bench's 0.602%. At ff_cold the model misses the bend by about a quarter of a point on this core, which we have not traced. The rest of this section describes the fault on the swing study's design.

On the swing study's design the fault drew R1 with eleven unit segments instead of fifteen, the count of the 6-bit try of the network kept by mistake. With each code searched again the sizing model put the error at ff_cold at 0.825%, and the tuning bench reads 0.829% there, over the 0.75% of the row tuning_error, with the ff code at 61, two short of the top of the bank. Its [[fault]] entry expects that row to fail.

Before the re-sizing the fault drew nine segments instead of thirteen, and the trim re-centred that part so well that its error stayed at 0.611% and the fault was not caught. The trim takes out most of what a wrong R1 does, and what is left is the change of the R1 to R2 balance. ``make slips`` runs the tuning bench at the five corners on copies of the design with R1 at slipped counts, each rebuilt and extracted in a folder of its own: a dropped digit of 15 or of the earlier 13 (1, 3 and 5), a digit too many (130 and 150) and the 11 of the earlier try.

.. list-table:: The tuning bench with R1 slipped, five corners each
   :header-rows: 1

   * - R1 (segments)
     - what the bench did
   * - 1
     - every searched code ran at 73 to 112 MHz, over fs/2, and the search held code 63, the slowest setting, still far outside the window
   * - 3
     - code 63 held at 44 to 68 MHz, 76 to 172% over the target, and the post refused it at tt, ss_cold and ff_hot. At ss_hot the held ring made no three full periods at the lowest input
   * - 5
     - code 63 held at 28.3 to 49.1 MHz, 13 to 97% over the target, refused at every corner
   * - 11
     - codes 54, 42 and 61, errors 0.175% (tt), 0.222% (ss_cold), 0.507% (ss_hot), 0.829% (ff_cold) and 0.286% (ff_hot): caught at ff_cold
   * - 130 and 150
     - every searched code read 0 Hz, under the search's 22 MHz, and at the held code 0 the ring made no three full periods at the lowest input at any corner

A slipped digit never reaches the row's figure: the search refuses the part, or the ring does not run, and the run fails on its window or its start before the error is taken. A fault that only crashes the bench is no catch for the sign-off, so the patch is R1 at eleven, the slip that the error itself catches.

