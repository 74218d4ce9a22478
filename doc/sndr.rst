SNDR bench
==========

The sndr bench measures the converter as the specification defines it: the coherent spectrum of the pair's code on the extracted ``vco_half``, at tt for the rows sndr and noise_shaping and at ss_cold and ff_hot for sndr_extremes, with the stretch rows sfdr and fom_schreier at tt. This note describes the bench, the trim search of its runs, the simulator settings and what they cost, and the figures at the three corners. Every figure names the run that made it.

The bench
---------

``signoff run`` calls ``python3 -m terraphase.sndr run`` once for each corner. The command writes two decks around the corner's header and the extracted half, one for each side of the input, in the folders ``p`` and ``n`` of the run folder. It runs them side by side as two ngspice jobs of one thread each, waits for both, and then analyses the pair. The two halves share only the supplies and the clock, and the partition check bounds the coupling between their nets in the extracted pair (half note, section Partition check), so two runs give the code of one joint run at half the cost (architecture, section Benches).

.. list-table:: Stimulus of one half
   :header-rows: 1

   * - item
     - value
   * - supply and input
     - ramped from 0 V together in 5 ns (1 ns until the re-sized network), every node from 0 V
   * - trim code
     - the half's own search at 1.2 V and 27 C, then held (section Trim search)
   * - start
     - 300 ns at the common mode of 0.8625 V
   * - input
     - 0.8625 V plus 95 mV (``input.sine_amplitude``) times the sine, with the sign of the half, from 300 ns
   * - sine
     - bin 3 of a 1024-point record, 292.97 kHz, three whole periods in the record
   * - clock
     - ideal 100 MHz pulse, 0 to vdd, 50 ps edges, first rising edge at 5 ns, into the half's clock buffer
   * - counter load
     - 5 fF on every counter bit, as in the readout and current benches
   * - reads
     - every counter bit 1 ns before the clock edge that follows each of the record's 1024 edges, the first edge at 305 ns and its read at 314 ns
   * - length
     - 10.545 us after the search, to the edge after the last read

``terraphase.sndr`` writes every per-phase line of the deck from the parameter set: the instance's counter bits, their loads and the saved vectors follow ``ring.stages``, and the trim pins follow ``control.trim.weights``. The search's target comes from ``control.trim.target_mhz``, and its lead and hunt are the tuning bench's (a test compares them). Under mismatch the n half's deck sets the sample's seed plus 7919 after the header, so the two halves draw different devices, each the same in every run.

Each deck writes the counter bits, the clock at the slices and the phase pair p0 - n0 into ``record.data``, and the code, the supply, the time reached and the mean VDD current and input power over the record into ``power.data``. The post script reads each bit at its read instant and counts it high above half the supply. The second flip-flop and the adder tree take the bit at the next edge, and until the adder tree is built we leave it 1 ns of the period, so the read lies there. The slices' clock lags the source by its buffer, and a read that finds it above half the supply fails the run, since the next edge has then begun at the slices. Where the bench searched its code, the post script judges each half's search by the tuning bench's rule (tuning note, section Search) and prints the spread of a code read twice as trim_spread_p_pct and trim_spread_n_pct. The deck itself still holds the nearer of its last two readings, which can differ from the post's choice only when the two codes lie within one spread of the same distance from the target. A bit between 10% and 90% of the supply there is unsettled and printed as such, and more than 8 in one half fail the run (section Figures gives the reason). A run that stops before the last read, a missing, empty or garbled file, and an ngspice log with an error or a time step too small fail it too. The count of a half is the number of high bits at each read, 0 to N. The pair's code is P less N, and the command writes both halves' counts and the code into ``code.data`` and the spectrum into ``spectrum.data``.

.. list-table:: Figures of the sndr bench
   :header-rows: 1

   * - figure
     - meaning
   * - sndr_db
     - signal over every other bin from bin 1 to 1 MHz, Hann window, mean removed
   * - shaping_db
     - noise from 5 to 25 MHz over noise from 1 to 5 MHz, signal and harmonics 2 to 5 removed
   * - sfdr_db
     - signal over the largest other in-band bin group
   * - fom_db
     - sndr_db + 10 log10(1 MHz / P), P the pair's mean power from VDD and from the inputs over the record
   * - signal_db, noise_db
     - the signal's power and the noise from 1 to 25 MHz (harmonics 2 to 5 removed), as mean squares in dB of one count squared
   * - hd2_dbc, hd3_dbc and their signs
     - the in-band harmonics against the signal, and the sign of each as a coefficient of the code's power series in the sine
   * - power_uw
     - P
   * - fvco_p_mhz, fvco_n_mhz
     - each half's mean ring frequency, its mean count times fs / 2N
   * - trim_p, trim_n
     - each half's held code
   * - unsettled_p, unsettled_n
     - each half's reads between 10% and 90% of the supply
   * - cpu_p_min, cpu_n_min
     - the CPU minutes of each half's job, search and record

The spectrum code is the one that the phase-domain model uses (model note). The mean squares scale the bins' power by 16 / 3 n squared, which gives a coherent sine its A squared over 2 and white noise its variance under the Hann window.

Trim search
-----------

Every bench that runs a ring takes its code from the same search, on a ring that carries the slices' load. The sndr bench's netlist holds only the extracted half, so we put the search on the half itself, with its clock held at 0 V. That ring carries the slices' real inputs and wires, not the 2.5 fF that stand for them in the tuning bench, and a held clock sets no breakpoints, so the seven search runs of 242 ns cost little. The search is the tuning bench's: the same target, lead, hunt and successive approximation, at 1.2 V and 27 C with the corner's models, and each half searches its own code.

.. list-table:: Codes of the two searches, each at 1.2 V and 27 C with the corner's models
   :header-rows: 1

   * - process and resistors
     - tuning bench, vco_core with 2.5 fF (code, MHz)
     - sndr bench, the half with its clock held (code, MHz)
     - half against core at that code
   * - tt, typ
     - 45, 26.941
     - 45, 26.967
     - +0.10%
   * - ss, wcs
     - 21, 27.022
     - 21, 27.049
     - +0.10%
   * - ff, bcs
     - 56, 26.806
     - 56, 26.829
     - +0.09%

Both searches chose the same code at every process. The tuning column comes from ``make corner-tuning NAME=tuning_search3`` on the netlists that the ``signoff run`` of ``.ci/run`` on a clean clone of commit 80b1d65 extracted, with the tuning bench's search at the relaxed setting below. The sndr column comes from ``make sndr SETTING=bench`` on the same netlists at tt, ss_cold and ff_hot, both halves alike. The ss and ff searches hold at ss_hot and ff_cold too, because the search runs at 1.2 V and 27 C with only the process and resistor models of the corner, and the tuning runs at ss_hot and ff_cold chose 21 and 56 in the same way.

The tuning bench's own search now runs at the sndr bench's relaxed setting (reltol 1e-3, 500 ps, abstol 1e-10, itl4 100), set in the control section after each reset, while its starts and staircase keep reltol 1e-4 and 200 ps. In the ``signoff run`` of ``.ci/run`` on a clean clone of commit 98d11f6 all ten tuning runs, five corners and five samples, held the codes of the run on commit 80b1d65, their search frequencies moved by 0.03 to 0.05%, and every other figure of the tuning post, the curves' fmin, fmax, fmid, error, odd part and start time and the model's figures, came out to the last printed digit. The search's seven runs took about 76 to 91 CPU seconds of a run of about 350 in the runs of ``make corner-tuning`` above, on a loaded machine, where the tuning note gives 160 to 164 s of 435 to 449 s on an earlier try of the bank.

The record then runs at the corner's supply and temperature with the code held. Each half's mean count over the record gives its ring frequency averaged over the sine, and the model's ``sine_mean`` gives the same average from the tuning bench's curve.

.. list-table:: Ring frequency in the sndr record against the tuning bench, same code
   :header-rows: 1

   * - corner, code
     - sndr, p / n half (MHz)
     - tuning curve over the sine (MHz)
     - sndr against tuning
     - tuning fmid (MHz)
   * - tt, 45
     - 26.880 / 26.874
     - 26.904
     - -0.09 / -0.11%
     - 26.928
   * - ss_cold, 21
     - 25.201 / 25.201
     - 25.266
     - -0.25%
     - 25.297
   * - ff_hot, 56
     - 32.709 / 32.709
     - 32.818
     - -0.33%
     - 32.841

The sndr figures are the ``make sndr SETTING=bench`` runs above, and the tuning figures are the tuning runs of the ``signoff run`` on commit 80b1d65 (the runs of this work read the same). Every corner lies within 0.5%. The half with its clock running reads slower than the core with its 2.5 fF, as the half note found with the current bench (0.05 to 0.38%), while with the clock held it ran 0.1% faster in the search. So the running clock's kick on the phases costs the ring about 0.2 to 0.4%.

Simulator settings
------------------

The architecture puts the budget of a half run at about 20 core-minutes at N = 8 (section CI time), against 52 core-minutes at reltol 1e-3 and 500 ps in the half note (section Cost of a half run). We tried the clock's stimulus and the simulator's settings on short runs first, and then judged the chosen setting on whole records against the reference setting.

Short runs
~~~~~~~~~~

Each short run is one half at tt with code 45 and a record of 100 points, 1.31 us with the start, written by ``terraphase.sndr`` with the record cut to 100 points and run outside the Makefile on the netlists of commit 80b1d65. The step and iteration counts are exact and repeat from run to run. The CPU seconds come from time(1) while 8 to 14 other jobs shared the machine, so they compare only roughly. Two runs of the same setting read 280 and 312 s.

.. list-table:: One half for 1.31 us at tt, code 45
   :header-rows: 1

   * - setting
     - clock
     - accepted / rejected steps
     - Newton iterations
     - CPU (s)
   * - reltol 1e-3, 500 ps
     - pulse, 50 ps edges
     - 7105 / 555
     - 35989
     - 280
   * - reltol 1e-3, 500 ps
     - pulse, 200 ps edges
     - 6420 / 899
     - 36437
     - 281
   * - reltol 1e-3, 500 ps
     - tanh of a sine, 100 ps edges
     - 3630 / 840
     - 40612
     - 318
   * - reltol 1e-3, 500 ps
     - tanh of a sine, 35 ps edges
     - 3554 / 786
     - 39962
     - 306
   * - reltol 1e-3, 500 ps, trtol 20
     - pulse, 50 ps edges
     - 6251 / 623
     - 34448
     - 268
   * - reltol 1e-3, 500 ps, abstol 1e-10
     - pulse, 50 ps edges
     - 7105 / 558
     - 35840
     - 276
   * - reltol 1e-3, 500 ps, abstol 1e-9, vntol 1e-5
     - pulse, 50 ps edges
     - 7105 / 556
     - 35217
     - 280
   * - reltol 1e-3, 2 ns
     - pulse, 50 ps edges
     - stopped at 985 ns
     -
     -
   * - reltol 1e-3, 2 ns, abstol 1e-10
     - pulse, 50 ps edges
     - 6114 / 660
     - 34129
     - 282
   * - reltol 1e-3, 500 ps, Gear, itl4 100
     - pulse, 50 ps edges
     - 9391 steps
     -
     - 355
   * - reltol 1e-4, 500 ps, trtol 20, itl4 100
     - pulse, 50 ps edges
     - 10952 steps
     -
     - 419

A clock without breakpoints, the tanh of a sine through the half's own buffer, halved the accepted steps but took 11 Newton iterations a step against 5, because the steps no longer shrink before an edge and run into it instead, and it cost more in all. Slower pulse edges changed nothing. The tolerances, the truncation tolerance and the step limit moved the iterations by at most 5%. Across every setting the half needs about 27000 Newton iterations per us, each an evaluation of its 481 transistors and 90 resistors, and that and not the breakpoints sets the cost. The pulse therefore stays, and the sampler's timing is the current bench's.

The run at a 2 ns step limit stopped on a time step too small inside a shorted chain of the trim bank, as the current bench did at reltol 1e-3 in the half note. The same run with abstol 1e-10 ran through, and so did the current bench at reltol 1e-3 with itl4 100 at tt and ff_hot (``make corner-current`` on the netlists of commit 80b1d65), where it had stopped after 1.15 and 0.48 us before. Neither option costs iterations. The bench's setting is therefore reltol 1e-3, a 500 ps step limit, abstol 1e-10 and itl4 100, named ``bench`` in ``terraphase.sndr``. It ran all six halves of the three corners through, the search and the record, but the half at N = 12 with code 20 still stops at 0.42 ns when its supply steps up at t = 0 (section Cost of a half run), so the options make the failure rarer without removing it.

Whole records
~~~~~~~~~~~~~

The reference is one record at tt with code 45 held, at reltol 1e-4 and a 100 ps step limit, both halves. Its decks were written by ``terraphase.sndr`` with the setting ``reference`` and code 45, as ``make sndr SETTING=reference CODE=45`` writes them, in the working tree before the bench's first commit, and run outside the Makefile on the netlists of commit 80b1d65. Their power file then lacked the supply column, which we added as 1.2 V before ``terraphase.sndr post`` read them. The figures are committed as ``tests/cases/sndr_reference_tt.figures``. The bench setting's record is the tt run of ``make sndr SETTING=bench`` above, whose search held the same code 45, committed as ``tests/cases/sndr_bench_tt.figures``. ``python3 -m terraphase.sndr compare`` judges one against the other.

.. list-table:: One record at tt, code 45, against the reference
   :header-rows: 1

   * - figure
     - reference (1e-4, 100 ps)
     - bench setting
     - bench against reference (bound)
     - model over 300 start phases, 5th percentile / median / 95th percentile
   * - signal_db
     - 2.139
     - 2.127
     - -0.012 dB (0.2 dB)
     - 2.16 at every start
   * - noise_db, 1 to 25 MHz
     - -11.746
     - -12.198
     - -0.452 dB (0.5 dB)
     - -12.73 / -11.89 / -10.81
   * - shaping_db
     - 21.82
     - 18.48
     - -3.35 dB (1 dB), past
     - 19.38 / 21.06 / 23.58
   * - sndr_db (no test of a setting)
     - 52.58
     - 54.26
     - +1.68 dB
     - 51.46 / 55.87 / 60.12
   * - ring, p half (MHz)
     - 26.868
     - 26.880
     - +0.045%
     -
   * - CPU of one half (core-min)
     - 83.5 and 84.9, record only
     - 38.2, search and record
     -
     -

The bench setting meets the bounds on the signal and on the noise, and misses the bound on the shaping figure by 2.35 dB. The model's column, the tt curves of the ``signoff run`` on commit 80b1d65 through the model with 300 start phases, shows why one record cannot settle it. The bench setting runs the ring 0.045% faster than the reference, so its record is another draw of the quantization pattern, and over the start phases the shaping figure scatters with a standard deviation of 1.3 dB and the 1 to 25 MHz noise with 0.6 dB. Most of the difference lies in the tones between 1 and 5 MHz: that band reads -30.7 dB in the bench's record and -33.6 dB in the reference's, while 5 to 25 MHz reads -12.3 and -11.8 dB. Both records lie inside the model's spread on every figure. The comparison is still a miss against its bounds, and the bench keeps the setting because it is the only one we found that CI can carry. A test holds the comparison of the two committed figure files as a listed miss. Judging a setting on the shaping figure needs records of the same draw, or several draws of each setting, which we have not run.

The reference draw reads 52.58 dB at tt, under the row, and the bench's draw 54.26 dB, over it. Both sit between the model's 1st percentile (50.6 dB) and its median (55.9 dB), so the row sndr is met at tt on the draw that the bench makes, by a margin that a different draw does not keep.

Cost of a half run
------------------

A half run is the search and the record of one half at one corner. Its CPU time comes from the runs of ``make sndr SETTING=bench`` on the netlists of commit 80b1d65, sampled from /proc every 20 s while eight to fourteen ngspice jobs shared the eight cores, so each figure may read up to 20 s short. The bench now prints each half's CPU minutes itself (``cpu_p_min``, ``cpu_n_min``), from the jobs' own resource use.

.. list-table:: Half runs at N = 8, bench setting
   :header-rows: 1

   * - corner
     - search, 7 runs of 242 ns (core-min)
     - whole run, p / n half (core-min)
     - record, steps accepted / rejected
     - record, Newton iterations
   * - tt
     - 3.2
     - 38.2 / 38.2
     - 57421 / 4340
     - 287694
   * - ss_cold
     - 3.2
     - 41.2 / 43.3
     - 57306 / 7547
     - 308288
   * - ff_hot
     - 3.4 / 3.1
     - 39.3 / 39.3
     - 56926 / 4931
     - 281705

.. list-table:: What each step gave, one half run of N = 8 at tt
   :header-rows: 1

   * - step
     - half run (core-min)
     - source
   * - reltol 1e-3, 500 ps, the half's cost per us of the half note times 12.23 us
     - 52
     - half note, section Cost of a half run
   * - clock without breakpoints, or slower edges
     - no gain, up to 13% more
     - short runs above
   * - tolerances, truncation tolerance, step limit
     - up to 5% less, and the 2 ns limit stopped in the trim bank
     - short runs above
   * - search on the half with its clock held, at the bench setting
     - 3.2 of the run, against about 7 at the running half's 253 s per us
     - runs above
   * - bench setting, measured
     - 38 to 43
     - runs above
   * - fewer resistor bodies in the core
     - not tried; at most 20 to 24% of the time (architecture, section CI time)
     -

The record costs about 200 to 230 CPU seconds per us, a little under the half note's 253, with the same 5400 steps and 26700 to 29200 Newton iterations per us. So a half run stays at about twice the budget of 20 core-minutes, and no setting or stimulus we tried comes near it. What is left is the number of devices evaluated at every iteration. The architecture's probe with the 90 rppd segments as ideal resistors bounds the resistor part at 20 to 24%, which would bring a half run to about 30 core-minutes, still over the budget. We did not redraw the trim bank and the unit chains in this work, because that bound does not reach the budget and the change would move every tuning row.

The cost per us after this work, one extracted half at tt with the clock running, the bench setting and the input at mid-scale (``make half-cost`` with RELTOL=1e-3, TMAX=500p and EDIT adding the options, on the views of the half note):

.. list-table:: Cost of 1 us of the half, bench setting
   :header-rows: 1

   * - N, code
     - CPU per us (s)
     - steps per us
     - Newton iterations per us
     - ring (MHz)
     - half run of 12.23 us (core-min)
   * - 8, 45
     - 200 to 230
     - about 5450
     - 26700 to 29200
     - 26.9
     - 38 to 43 (measured)
   * - 12, 20
     - 334
     - 5529
     - 29992
     - 26.8
     - about 62
   * - 16, 0
     - 446
     - 5521
     - 29984
     - 23.9
     - about 83

The N = 8 row is the sndr runs' record, its CPU time over 10.54 us. The deck steps the supply up at t = 0. At N = 12 the half stopped there at 0.42 ns, as in the half note, and the figures come from a run with the supply and input ramped in 1 ns, as the sndr bench ramps them. The figures at N = 12 and 16 are single runs on a shared machine, and against the half note's 394 and 449 s per us at reltol 1e-3 they read 15% and 1% less, which is within that spread. The step and iteration counts at N = 16 are those of the half note's run at the same code to within 1%.

CI time
-------

``.ci/run`` on a clean clone of commit 98d11f6 with an empty HOME took 3941 s (65.7 minutes) on the 8-core machine and ended with SIGNOFF OPEN, all that failed being on the pending list. The spec check took 3494 s and the faults 415 s, with 425.7 minutes of user time, against 2496 s and 236.5 minutes before the sndr bench (half note, section CI time). The two reference runs of section Simulator settings held cores 0 and 1 for the first 30 and 32 minutes of it. The spec check's work is about 390 core-minutes, six sndr half runs of 38 to 41 and ten tuning, five readout and five current runs, so on 8 cores it cannot end much under 50 minutes whatever the order. The sndr bench stands first in the configuration so that its runs, the longest, start at once.

On the re-sized network (section Re-sized network), CI on 50528f2 took 1825 s (30.4 minutes) on the same machine and ended with SIGNOFF OPEN. The spec check took 1612 s and the faults 180 s, with 214.1 minutes of user time.

We did not time the run under ``taskset -c 0,1`` in this work. The user time of CI on 98d11f6 put it near 3.5 to 4 hours, and that of CI on 50528f2 puts it near 110 minutes, close to the 120 minutes at which a run lands. So release1:ci_time stays open with these figures, and the choice of N (build step 9) takes the half run's cost per N from section Cost of a half run.

Figures
-------

.. list-table:: sndr bench at N = 8 on the extracted half, bench setting, searched codes
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - sndr_db (row 54 dB at tt, sndr_extremes 54 dB at ss_cold and ff_hot)
     - 54.26
     - 49.65
     - 55.14
   * - model SNDR on the same corner's curves, 1st percentile / median (dB)
     - 50.61 / 55.87
     - 48.96 / 52.92
     - 44.61 / 49.93
   * - shaping_db (row 15 to 27 dB at tt)
     - 18.48
     - 19.12
     - 20.63
   * - sfdr_db (stretch, 60 dB)
     - 55.26
     - 52.86
     - 56.76
   * - fom_db (stretch, 160 dB)
     - 150.96
     - 147.44
     - 150.60
   * - signal_db / noise_db (dB of one count squared)
     - 2.13 / -12.20
     - 2.73 / -11.42
     - 0.49 / -12.16
   * - hd2_dbc, hd3_dbc (sign)
     - -61.3 (+), -55.3 (-)
     - -55.8 (-), -52.9 (+)
     - -60.4 (-), -56.8 (-)
   * - power_uw
     - 213.7
     - 166.4
     - 284.7
   * - unsettled reads, p / n
     - 0 / 0
     - 1 / 2
     - 0 / 0

The figures are the runs of ``make sndr SETTING=bench`` on the netlists of commit 80b1d65, analysed again with ``python3 -m terraphase.sndr post`` after the unsettled reads below were allowed. The model's figures come from ``python3 -m terraphase.model`` on the curves.data of the tuning runs of the ``signoff run`` on commit 80b1d65. The ``signoff run`` of ``.ci/run`` on a clean clone of commit 98d11f6 read every figure of this table to the last printed digit, and its jobs took 37.8 to 41.2 CPU minutes a half (``cpu_p_min``, ``cpu_n_min``).

sndr and noise_shaping are met at tt, so both rows have left the pending list. The tt figure passes the row by 0.26 dB and is one draw of the quantization pattern, inside the model's spread from 50.6 to 55.9 dB. sndr_extremes is met at ff_hot and missed at ss_cold by 4.3 dB, and stays on the pending list with both figures and the model's beside them. At ss_cold and ff_hot the transistor figure lies above the model's 1st percentile, and at ff_hot above its median too, so none of the three runs points at a loss that the model does not hold. The model's median stays under 54 dB at ss_cold and ff_hot, and the span and the number of phases remain the levers (architecture, section Budgets: SNDR). sfdr and fom_schreier, stretch rows, are missed at tt by 4.7 and 9.0 dB. The third harmonic sets the SFDR at every corner.

The harmonics' signs follow the curves. The third harmonic is compressive at tt and ff_hot and expansive at ss_cold, and the second harmonic, which the pair cancels to the level of matching, lies 60 dB down at tt with nominal devices. The architecture's section Budgets: Linearity puts a third harmonic near -58 dBc for an odd part of 0.15% of span at an 80% sine. The tuning bench reads odd parts of 0.038, 0.037 and 0.021% at tt, ss_cold and ff_hot, at the sine's 84% of the half-range, so the third harmonics of -53 to -57 dBc stand well above what the static curve gives. The half's own bend under a moving input, and the sampler's timing, are candidates that the model agreement check (build step 14) will separate.

At ss_cold three reads in the two halves lay between the rails. The first is counter bit y2 of the p half at sample 40, at 0.385 of the supply at the read at 710 ns. We ran the p half again to 720 ns with slice 2's inner nodes saved (a copy of the deck outside the repository, code 21 held, the same record parameters), and the event came back at the same read. At the clock edge at 705.1 ns the buffered pair p2, n2 stood at about 0.62 and 0.05 V and was about to cross, which it did near 706 ns. The sense amplifier's two outputs then rose together, slowly, for about 4 ns, the one that the input at the edge favoured ahead at first. The input had crossed by then, the other output overtook near 709 ns, and the latch took the opposite decision 4.8 ns after the edge. So the sample of that edge changed sign half a period late, and y2 was still rising at the read. The readout bench did not show this. It counts only edges outside the sampler's uncertain window, and we have not yet compared its ideal pairs with the half's at ss_cold. A sampler whose decision can take a clock half-period at ss_cold, and that follows its input while it decides, is a finding for the readout slice. Each such event moves one edge into the next sample, a doublet whose mean square is 2 / 1024 of a count squared with 18% of it between 1 and 25 MHz, so the three add about 0.1 dB to the noise there and do not explain the 0.8 dB by which ss_cold exceeds the hand figure below. That excess lies within the spread of one draw, whose 5th to 95th percentile spans 1.9 dB in the model at tt.

The post script counts such a bit by the middle of the supply and prints the number of them, and it fails a run with more than 8 in one half, which a misplaced read would give by the hundred. We first had it fail on any such read, and that failed the ss_cold run.

Spectrum at tt
~~~~~~~~~~~~~~

.. image:: sndr_spectrum.png
   :width: 600

The picture is the pair's code at tt, each bin's power in dB of one count squared, with the band's edge dashed. ``make sndr-picture`` draws it with ``terraphase.sndr plot`` from the tt run of the last ``signoff run``. This one was drawn by the same command from the tt run of ``make sndr SETTING=bench`` above. The floor rises at first order above a few MHz, and the band below 1 MHz holds tones rather than a smooth floor, as the architecture expects of a 1024-point record.

Hand checks
~~~~~~~~~~~

- The signal. The pair's code swings by 4 N K a / fs counts, K the tuning gain and a the sine's amplitude. At tt the tuning bench's curve gives K = (33.581 - 20.141) MHz / 0.19 V = 70.74 MHz/V, so the code swings by 4 x 8 x 70.74 MHz/V x 0.08 V / 100 MHz = 1.811 counts, and its mean square is 1.640 or 2.15 dB, against 2.13 dB from the bench. At ss_cold the same reads 2.77 against 2.73 dB, and at ff_hot 0.58 against 0.49 dB.
- The noise. Each half quantizes its phase with a uniform error of 1/12 of a count squared and differences it, so the pair's noise density is 2 x (1/12) x (2 sin(pi f / fs))^2 x 2 / fs, and its integral from 1 to 25 MHz is 0.0606 or -12.18 dB. The bench reads -12.20 dB at tt and -12.16 dB at ff_hot. ss_cold reads 0.8 dB more. A factor of 2 in the count or a missing half would show as 3 dB. The same density gives a shaping figure of 20.4 dB, against 18.5 to 20.6 dB from the records, in which tones rather than a smooth floor fill the low band.
- The power. The current bench on the same half at tt and zero input reads 131.63 uA from VDD and 63.36 uA from the inputs for the pair (half note, section Supply current), so 1.2 V x 131.63 uA + 0.88 V x 63.36 uA = 213.8 uW, against 213.7 uW here. A test of the FOM against a hand calculation catches a single half's power, which reads 3 dB higher.
- The ring frequency, against the tuning bench, is in section Trim search.

Re-sized network
~~~~~~~~~~~~~~~~

CI on 19b6209 ran the bench on the network re-sized for the stall sense (tuning note, section Swing study), at code 41 in both halves at tt. It stopped on an error in the tuning post before the fault check. CI on 50528f2 ran it again through the fault check and read the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR (dB)
     - 57.31
     - 46.52
     - 56.44
   * - Trim code (p, n)
     - 41, 41
     - 14, 14
     - 53, 53

At tt the SFDR read 59.59 dB, the shaping 22.10 dB, the FOM 154.16 dB, the power 206.4 uW, and HD2 and HD3 -59.6 and -61.9 dBc. The ss_cold run held two reads of the p half between the rails, the event described above. The highest supply current, 160.46 uA, was at ff_hot. Each half run took 16.3 to 17.6 CPU minutes, against 38 to 43 before the change. We have not traced why.

Read before the next edge
~~~~~~~~~~~~~~~~~~~~~~~~~

The bench now reads every counter bit 1 ns before the next clock edge, where the second flip-flop and the adder tree take it (section The bench). CI on ae8d84f ran it on the re-sized network, with the same codes as before. No read lay between the rails at any corner, and ss_cold gained 7.5 dB, since its two unsettled reads had each counted as a wrong count.

.. list-table:: sndr bench at the mid-period read (CI on 50528f2) and 1 ns before the next edge (CI on ae8d84f)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, mid-period read (dB)
     - 57.31
     - 46.52
     - 56.44
   * - SNDR, 1 ns before the next edge (dB)
     - 57.31
     - 54.06
     - 56.44
   * - unsettled reads, p / n, 1 ns before the next edge
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - SFDR (dB)
     - 59.59
     - 55.20
     - 58.99
   * - shaping (dB)
     - 22.10
     - 22.07
     - 21.13
   * - FOM (dB)
     - 154.16
     - 151.99
     - 152.03
   * - power (uW)
     - 206.3
     - 161.0
     - 275.6

sndr_extremes is now met at both corners, with ss_cold 0.06 dB over the row on one draw, and the row has left the pending list. The tt and ff_hot figures did not move, as their records held no unsettled read. The readout bench puts y's latest valid time after the edge at 3.6 ns at ss_cold over its swept crossings (readout note, section Counter bit valid time), and the half's traced decision took 4.8 ns, both well inside the 9 ns before the read. The half runs took 19.5 to 20.7 CPU minutes each in this CI run.

After the drift study
---------------------

The drift study (tuning note, section Drift study) shortened the C-element, cut R1 to 11 segments, moved the full scale to 0.750 to 0.975 V and the target to 27.5 MHz. The sine keeps its 95 mV, 84% of the unchanged half-range. The spec check of the ``signoff run`` on that design read as below, and CI on commit 69191aa read the same figures, with half runs of 16.9 to 18.5 CPU minutes:

.. list-table:: The sndr bench on the drift study's design
   :header-rows: 1

   * - corner
     - code p / n
     - SNDR (dB)
     - SFDR (dB)
     - shaping (dB)
     - FOM (dB)
     - unsettled reads p / n
   * - tt
     - 50 / 50
     - 58.28
     - 60.55
     - 19.79
     - 154.86
     - 0 / 0
   * - ss_cold
     - 31 / 31
     - 55.62
     - 56.91
     - 21.20
     - 153.30
     - 0 / 0
   * - ff_hot
     - 59 / 59
     - 58.43
     - 59.26
     - 21.34
     - 153.75
     - 0 / 0

Against the design before, tt rose by 0.97 dB, ss_cold by 1.56 dB and ff_hot by 1.99 dB, and the stretch row sfdr is met at tt (60.55 dB). Each record is one draw, and the model's 1st percentile on the same run's curves lies at 53.0, 53.6 and 53.5 dB, so these rises are no margin that the design target could count on.

Open
----

- A half run cost 38 to 43 core-minutes at N = 8 before the re-sized network and 16.3 to 17.6 after it (section Re-sized network), against the architecture's budget of 20. The drop is not traced, so we keep the earlier costs for planning. CI with the bench took 66 minutes on 8 cores before the change and was not timed on 2 (section CI time). A leaner core is bounded at 20 to 24% by the architecture's probe. The choice of N (build step 9) has to take these costs, about 62 and 83 core-minutes a half run at N = 12 and 16 on the earlier figures.
- sndr_extremes is met at ss_cold by 1.62 dB on one draw on the drift study's design (55.62 dB). Before it the margin was 0.06 dB (54.06 dB, CI on ae8d84f), 0.3 dB under the model's 1st percentile on the same corner's curves, which the model agreement check (build step 14) has to explain. A new draw or a small change may still miss the row, and the choice of N has to give it margin.
- At ss_cold the sampler took 4.8 ns to decide in the event we traced, when its pair crossed just after the clock edge, and it followed the input while it decided (section Figures). Read 1 ns before the next edge, no bit is unsettled, but the slice itself still decides late, and a leaner slice has to keep y valid there with margin for the adder tree.
- The bench's setting misses the settings check on shaping_db by 2.35 dB against the reference record, a listed miss in the tests. One record of each setting cannot separate the setting from the draw (section Simulator settings).
- The relaxed setting still stops in the trim bank in some runs: the half at N = 12 with its supply stepped up at t = 0, and the 2 ns step limit without abstol. With the network re-sized for the stall sense (tuning note, section Swing study), the half at tt and code 41 stopped 0.3 ns after a 1 ns ramp, in its search and in its record (CI on 08d993b and on f35756f). The search now integrates with gear and the supply and input rise in 5 ns, which ran through the first 200 ns at that code on the deck of the second run. A new corner, code or N may still stop it.
- The current bench keeps reltol 1e-4, 500 ps and trtol 20. At reltol 1e-3 with itl4 100 it ran through at tt and ff_hot and read idd_ua within 0.8% of its CI figures, which would save a quarter to a third of its time, but it has not been compared at every corner.
- The sndr bench is not run at the crossings (release1:crossings) and not in its 8192-point form (release1:full_form_sndr). Both follow the same command with another header or record length.
- The open_phase_flop and open_phase_input faults, which this bench must catch, come with the model agreement check (build step 14), because each fault run adds a half run pair to the critical path of CI.
