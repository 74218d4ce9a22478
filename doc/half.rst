Half quantizer and pair
=======================

``vco_half`` is one half quantizer. It holds ``vco_core``, one readout slice per ring stage in a row above the ring, and the clock buffer ``vco_clock`` at the row's end. ``vco_adc`` is the pseudo-differential pair, two ``vco_half`` instances that share vdd, vss and clk. The generator draws both for any N from the parameter set, and the sign-off's DRC, LVS and extraction pass on both at N = 8. This note gives the floorplan, the clock buffer and its skew, the load that the tuning bench puts on each phase, the half's frequency beside the tuning bench's, the partition check, the supply current, and the area and the cost of a half run per N. The cost and the area per N are what the choice of N waits for (architecture, sections Budgets: SNDR, Area and CI time).

Ports
-----

.. list-table:: Ports of vco_half
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin
     - in
     - analog input of the half, 0.750 to 0.975 V full scale
   * - clk
     - in
     - 100 MHz sample clock, into the clock buffer
   * - trim0 to trim5
     - in
     - static frequency trim code, as in vco_core
   * - y0 to y7
     - out
     - counter bit of phase k, valid 3.7 ns after the rising edge at ss_cold on the readout bench (readout note, section Counter bit valid time), taken 1 ns before the next edge
   * - vdd, vss
     - supply
     - 1.2 V and ground

.. list-table:: Ports of vco_adc
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin_p, vin_n
     - in
     - the two sides of the differential input
   * - clk
     - in
     - sample clock of both halves
   * - trim_p0 to trim_p5, trim_n0 to trim_n5
     - in
     - trim codes of the p and the n half
   * - yp0 to yp7, yn0 to yn7
     - out
     - counter bits of the p and the n half
   * - vdd, vss
     - supply
     - 1.2 V and ground, shared by both halves

The parameter set names the slice count of a half (``half.slices``) and the stage counts of the pair's halves (``pair.halves``). The generator stops with the parameter's name when a half's slice count differs from the ring's stage count, or when the two halves of the pair differ, because the pair places one half cell twice. ``designs/vco_adc_n12.toml`` and ``designs/vco_adc_n16.toml`` name ``vco_adc.toml`` as their base and change only the stage and slice counts, the clock buffer, the unit segment length (1.0 and 0.75 um, so that every resistor scales by 8 / N) and the held trim code. The shorter segments were meant to keep each ring's centre near 27 MHz, which they do not yet do (section Cost of a half run).

Floorplan
---------

.. image:: half.png
   :width: 600

The picture shows ``vco_adc`` at N = 8, the p half above and the n half mirrored below it. ``make picture`` writes it from the layout of the sources with ``terraphase.picture``.

In each half the core lies at the bottom, its control network on the left and its ring on the right. The readout row stands above the ring. Each slice is mirrored so that its inputs p and n enter from below and its counter bit y leaves at the top, and slice k sits where the core's buffered phase pair of stage k leaves the core. The slice's inputs stand 80 nm closer together than the core's outputs, so each input riser sits 40 nm inside its phase wire, and every phase wire, p or n, of every stage is one straight Metal3 shape of the same length from the buffer to the sampler.

The clock buffer sits at the left end of the readout row, over the control network, turned by 180 degrees so that its output meets the first slice's clock wire. Its rows line up with the slices' rows and share their rails. clk and vdd leave the half on the left, beside vin and the trim pins, and the counter bits leave at the top. The core's vdd pin, which nothing in the core uses, rises on Metal2 beside the control network and joins the buffer's vdd strap.

Three ptap rings guard a half, as the architecture's section Guard rings asks. The core has its own ring, the readout row with the clock buffer has another, and a third one surrounds both. The rings are tied to each other and to the row's vss rails in Metal1.

The pair places the n half mirrored below the p half, so that the two cores face each other and the readout rows, with their clock edges, lie at the far ends. A ptap bar between the two outer rings is tied to both, and strips of Metal2 to Metal4 on it shield the two cores from each other (section Partition check). clk and vdd of the two halves join on a Metal3 and a Metal4 riser left of the halves.

Clock buffer
------------

The buffer has two stages, each made of units of the slice's own clock inverter (NMOS 0.5 um, PMOS 1.0 um, L 0.13 um) in parallel. Two stages keep the clock's polarity, and the generator refuses an odd count. The units line the buffer's row like the columns of a slice, so the buffer takes the slice's row height and abuts the row.

The generator bounds each stage's fan-out at four, counted in units. One slice loads the clock with 4.9 units. ``benches/clock_load.sp`` drives the clk of one extracted slice and the input of one unit inverter, with four units on its output, with the same 100 ps edges, and compares the charge that each draws. We ran it with ``make corner-clock_load`` at tt on the netlists extracted by the ``signoff run`` of ``.ci/run`` on a clean clone of commit d5a2441. The slice drew 17.4 fC on a rising edge against 3.58 fC for the unit (4.86 times), and 15.4 against 3.58 fC on a falling edge (4.31 times). The slice's gates alone are 2.3 units of gate area, so its clock wire adds about as much again. The parameter set's buffer of 3 and 12 units puts a fan-out of 4.0 on the first stage and 3.3 on the second. At N = 12 and 16 the buffers are 4 and 16, and 5 and 20 units.

.. list-table:: Clock edge at the slices (10 to 90%), extracted half at N = 8, clock only, ring stopped
   :header-rows: 1

   * - buffer (units)
     - last stage's fan-out
     - ff_cold (ps)
     - ss_cold (ps)
     - ss_hot (ps)
   * - 1 and 4
     - 9.8
     - 149
     - 319
     - 347
   * - 2 and 8
     - 4.9
     - 84
     - 155
     - 181
   * - 3 and 12
     - 3.3
     - 61
     - 115
     - 132

These come from a probe deck run on halves extracted by ``signoff run --only drc,lvs,pex`` in copies of the working tree before commit d5a2441 with each buffer, not committed. The buffer of 1 and 4 units was the first one drawn, and the fan-out bound was set from this table. The readout bench judges the slice with an ideal clock of 50 ps edges, so the chosen buffer's edges are still 1.2 to 2.6 times slower than the bench's. The sampler takes its tail's clock from its own local inverter, which restores a steep edge, so a slower edge at clk mostly delays every slice alike. The current bench prints the edge at the slices with the clock running (section Supply current).

Clock skew
~~~~~~~~~~

The architecture's section Clock asks that the sampler's clock-to-output exceed the clock skew across the row, so that no flip-flop of the row sees its input move inside its hold window. Each slice's two flip-flops take their clock from the slice's own clk wire, so within a slice the skew does not enter (readout note, section Hold of the TSPC flip-flop). Across the row the clock runs on one Metal2 track through every slice from the buffer's output.

The sign-off extracts capacitance only, where the clock wire is one node and the skew is zero by construction. ``make clock-skew`` therefore extracts the half once more with wire resistance (``parasitics = "rc"`` on vco_half, in a copy of the sources) and runs ``benches/clock_skew.sp`` on it, which times the falling edge of each slice's clkb, the sampler's own clock, after a rising edge at clk. The ring stands still in that run, because the netlist with resistance is large.

.. list-table:: Clock skew across the row and the sampler's first output move, N = 8
   :header-rows: 1

   * - corner
     - clk pin to the first clkb (ps)
     - skew across 8 slices (ps)
     - first move of q1 after the clock edge (ps)
     - margin (ps)
   * - ff_cold, the readout's fastest
     - 152.3
     - 0.62
     - 174.1
     - 173.5
   * - ss_hot, the readout's slowest
     - 317.2
     - 0.64
     - 443.8
     - 443.2
   * - tt
     - 210.6
     - 0.57
     - 273.9
     - 273.3
   * - ff_hot
     - 164.2
     - 0.61
     - 181.4
     - 180.8

The skew comes from ``make clock-skew`` on a clean clone of commit ff5fbef, whose runs read 0.618 and 0.639 ps, as a first run of the deck on the working tree before commit d5a2441 had. The first move of q1 (sample_move_ps, q1 leaving its rail by 10% of the supply) is the readout bench's figure in the ``signoff run`` on the sources of commit 6ae6b0e, on the extracted slice, which this work leaves unchanged. The rows at tt and ff_hot come from ``make clock-skew SKEW_CORNERS="tt:27:typ:1.2 ss:-40:wcs:1.08 ff:125:bcs:1.32"`` on a clean clone of commit aeadcca, with the first move of q1 from the ``signoff run`` of ``.ci/run`` on that clone. The run at ss_cold found no operating point (gmin and source stepping failed, and the transient start did too), and the deck printed a skew of 0 from the empty run. The deck now stops with an error status when a slice's edge is missing, and so do ``phase_load.sp``, ``clock_load.sp`` and ``half_cost.sp`` on a run that measured nothing. The skew is under 1 ps because the track is short (49 um at N = 8) and its resistance small against the slices' loads, so the margin is the whole clock-to-output.

The slice with the half's clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The readout bench drives the slice's clk with 50 ps linear edges, while in the half the buffer's output rises in 59 to 133 ps (10 to 90%, section Supply current). We ran the readout bench once at each corner with the clock's linear edge set so that its 10 to 90% time matches the half's, in a copy of the deck and of the configuration, with ``signoff sim ... readout --corner`` on the netlists of a clean clone of commit aeadcca. The 50 ps figures are the ``signoff run`` of ``.ci/run`` on that clone.

.. list-table:: Readout bench with the half's clock edges
   :header-rows: 1

   * - corner
     - clock edge, 0 to 100% (ps)
     - bit_errors
     - window_ps, 50 ps edge / half's edge
     - sample_move_ps, 50 ps edge / half's edge
   * - tt
     - 109
     - 0
     - 93.6 / 98.4
     - 273.9 / 287.3
   * - ss_cold
     - 151
     - 0
     - 300.0 / 348.0
     - 472.0 / 502.2
   * - ss_hot
     - 166
     - 0
     - 180.0 / 223.2
     - 443.8 / 471.8
   * - ff_cold
     - 75
     - 0
     - 127.2 / 127.2
     - 174.1 / 179.4
   * - ff_hot
     - 90
     - 0
     - 175.2 / 170.4
     - 181.4 / 189.2

readout_errors holds at every corner with the slower edges. The window, a stretch row that was already missed, widens by up to 48 ps at the ss corners and moves by less than 5 ps at the ff corners. The first move of q1 comes 5 to 30 ps later, so the skew margin above grows. The ramp matches the half's rise time but not its shape.

Load of the tuning bench
------------------------

The tuning bench and the decks that stand in for the slices (``characteristic.sp``, ``core_check.sp``, ``phase_swing.sp``, ``trim_sweep.sp``) put one capacitor on every buffered phase of ``vco_core``. It was 10 fF, a guess, and the probes of the architecture's section Phase readout showed that it ran the core 5% slower than a real row of slices. The capacitor is now 2.5 fF, the extracted slice's input and the wire that joins it to the core.

``benches/phase_load.sp`` drives p and n of one extracted slice with opposite ramps, as a buffered pair swings, with the clock standing still low and then high, and takes the charge that each source moves over the swing. We ran it with ``make corner-phase_load`` at tt, ss_cold and ff_hot, with swings of 0.4 and 0.6 V, on the extracted slice, which this work leaves as it was at commit 6ae6b0e.

.. list-table:: Input load of one extracted slice, 0.4 V swing
   :header-rows: 1

   * - corner
     - p, clock low (fF)
     - p, clock high (fF)
     - n, clock low (fF)
     - n, clock high (fF)
   * - tt
     - 2.38
     - 2.65
     - 2.11
     - 2.43
   * - ss_cold
     - 2.37
     - 2.63
     - 2.10
     - 2.40
   * - ff_hot
     - 2.37
     - 2.67
     - 2.14
     - 2.44

The 0.6 V swing read within 0.04 fF of these. The load holds the slice's input riser (1.57 fF on p and 1.34 fF on n in the slice's extraction) and the input transistor's gate. The wire from the core's buffer to the slice adds 0.12 fF on p and 0.09 fF on n, the difference between a phase net's capacitance in the extracted vco_half and in the extracted vco_core. Both together lie between 2.2 and 2.8 fF, and the decks take 2.5 fF.

With that load the tuning bench's search chooses code 45 at tt (42 with 10 fF in the ``signoff run`` on the sources of commit 6ae6b0e), 21 at the ss corners (10) and 56 at the ff corners (55). The parameter set's held code, ``control.trim.code``, moved to 45 with the tt choice, and every deck that holds the code followed it. Every tuning row stays met. The table is the ``signoff run`` of ``.ci/run`` on a clean clone of commit d5a2441.

.. list-table:: Tuning bench with 2.5 fF on every phase
   :header-rows: 1

   * - corner
     - code
     - fmin / fmid / fmax (MHz)
     - span (MHz)
     - error (%)
     - odd part (%)
     - start (ns)
     - model SNDR (dB)
   * - tt
     - 45
     - 20.14 / 26.93 / 33.58
     - 13.44
     - 0.331
     - 0.038
     - 163.9
     - 50.61
   * - ss_cold
     - 21
     - 18.00 / 25.30 / 32.42
     - 14.43
     - 0.391
     - 0.037
     - 201.4
     - 48.96
   * - ss_hot
     - 21
     - 25.01 / 30.62 / 36.04
     - 11.03
     - 0.538
     - 0.009
     - 147.3
     - 52.22
   * - ff_cold
     - 56
     - 15.56 / 23.12 / 30.73
     - 15.16
     - 0.218
     - 0.093
     - 204.2
     - 51.31
   * - ff_hot
     - 56
     - 27.16 / 32.84 / 38.39
     - 11.23
     - 0.369
     - 0.021
     - 127.6
     - 44.61

The lighter load lets each ring run faster at a given code, the search took that back with a higher code, and the spans grew by 3 to 7% against the runs of commit c7b5a12 in the tuning note (tt 13.44 against 12.80 MHz). Over the five mismatch samples the codes were 44 or 45, fmin at least 20.03 MHz, fmax at most 33.87 MHz, the error at most 0.353%, and the model SNDR 49.54 to 51.93 dB. sndr_model now reads 44.61 to 52.22 dB, against 49.04 to 54.21 dB with 10 fF. The 1st percentile at ff_hot fell by 5 dB while its span grew, which is the scatter of that statistic (architecture, section Budgets: SNDR), and the model rows stay open with these figures.

The half against the tuning bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran the extracted half with its clock running at each corner's searched code and compared its ring frequency at the lowest, middle and highest input with the tuning bench's at the same corner. Both benches measure on the differential pair p0 - n0, and the current bench counts a rising crossing only after the pair has stayed below zero for 2 ns, because in one run a kick took the pair back through zero for about 50 ps. The current bench averages each input over 1 us, the tuning bench over its staircase's plateaus.

.. list-table:: Ring frequency of the extracted half and of the tuning bench (MHz)
   :header-rows: 1

   * - corner, code
     - input
     - tuning bench
     - half
     - half against bench
   * - tt, 45
     - lowest
     - 20.141
     - 20.130
     - -0.05%
   * - tt, 45
     - middle
     - 26.928
     - 26.886
     - -0.16%
   * - tt, 45
     - highest
     - 33.581
     - 33.530
     - -0.15%
   * - ss_cold, 21
     - lowest
     - 17.996
     - 17.967
     - -0.16%
   * - ss_cold, 21
     - middle
     - 25.297
     - 25.215
     - -0.32%
   * - ss_cold, 21
     - highest
     - 32.425
     - 32.303
     - -0.38%
   * - ff_hot, 56
     - lowest
     - 27.164
     - 27.104
     - -0.22%
   * - ff_hot, 56
     - middle
     - 32.841
     - 32.760
     - -0.25%
   * - ff_hot, 56
     - highest
     - 38.389
     - 38.294
     - -0.25%

The half's figures at tt are the current bench's in the ``signoff run`` of ``.ci/run`` on a clean clone of commit d5a2441, whose held code is tt's. Those at ss_cold and ff_hot come from ``make corner-current`` with the code set by EDIT, on the netlists that run extracted. Every point agrees within 0.5%. The half runs slower than the bench by 0.05 to 0.38%, a little more at the slow corner and the higher inputs, which is the direction of the sampler's kick (architecture, section Phase readout). The half runs were at reltol 1e-4 with a 500 ps step limit and the default truncation tolerance, the current bench's setting before it took trtol 20 (section Simulator settings). The architecture's probes put the core with 10 fF 5% below a half at tt.

We ran the other two corners, and ss_cold and ff_hot once more, at the current bench's setting of today (trtol 20) with ``make corner-current`` and the code set by EDIT, on the netlists of the ``signoff run`` of ``.ci/run`` on a clean clone of commit aeadcca, whose tuning runs give the bench's figures.

.. list-table:: Ring frequency of the extracted half at trtol 20 against the tuning bench
   :header-rows: 1

   * - corner, code
     - tuning bench, lowest / middle / highest (MHz)
     - half (MHz)
     - half against bench
   * - ss_cold, 21
     - 17.996 / 25.297 / 32.425
     - 17.968 / 25.231 / 32.317
     - -0.16 / -0.26 / -0.33%
   * - ss_hot, 21
     - 25.007 / 30.620 / 36.038
     - 24.970 / 30.542 / 35.920
     - -0.15 / -0.26 / -0.33%
   * - ff_cold, 56
     - 15.564 / 23.115 / 30.725
     - 15.578 / 23.119 / 30.724
     - +0.09 / +0.02 / -0.00%
   * - ff_hot, 56
     - 27.164 / 32.841 / 38.389
     - 27.103 / 32.731 / 38.208
     - -0.22 / -0.34 / -0.47%

Every point stays within 0.5%. At ff_cold the half ran up to 0.09% faster than the bench, where the other corners ran slower. At ff_hot's highest input the larger truncation tolerance reads the half 0.23% slower than the default did (38.208 against 38.294 MHz), and at code 45 it read ff_hot's 45 MHz point 0.38% slower. So trtol 20 costs the ring frequency accuracy at the fast corners, though not the current (section Simulator settings), and the sndr bench must not take it without its own comparison.

Partition check
---------------

The sndr bench will run each half of the pair as an ngspice job of its own (architecture, section Benches). That is the same as one joint run only while no net of one half couples into the other. ``terraphase.partition`` reads the extracted vco_adc netlist, gives every net to half p or half n by its name (``xp_`` and ``xn_``, and the pair's pins) or, for the nets that Magic names itself, by the named nets that it reaches through device terminals without passing vdd, vss or clk. It sums, for every net of one half, its coupling capacitance to all nets of the other. A piece of floating metal that couples to both halves counts with its series capacitance between them. ``.ci/run`` runs the check after the sign-off, and it fails on a sum over the bound, on a net that reaches both halves or neither, and on a line it cannot read.

The bound is 10 aF. A full-supply edge of one half coupled through 10 aF into the smallest phase node of the other, about 5 fF with the sampler input, moves it by about 2.4 mV. At the buffered pair's slope of about 0.27 mV per ps near its crossing that shifts the edge by about 9 ps, a sixth of the sampler's own uncertain window at tt (52.8 ps in the readout note) and 0.4% of the quantizer's step of 1 / (2 N fVCO), 2.3 ns at 27 MHz and N = 8.

The check found a real coupling in this work. The first pair placed the halves side by side, and there it read 0 fF, because Magic recorded no capacitor between the halves at all. The pair as drawn now faces the two cores across the bar, and there the check read 0.31 fF between the two rings' closure nets ``ring_n7``, two Metal3 wires that run the length of the ring about 3 um apart with only Metal1 between them. The bar now carries a strip of Metal2, Metal3 and Metal4 tied to its Metal1 every 10 um, and the check reads 2.67 aF, between the two ``ring_n5``, on the pair of commit ff5fbef extracted with ``signoff run --only drc,lvs,pex`` (run in the working tree before the commit). It read 306 nets of each half and 180 pieces of floating metal.

Supply current
--------------

``benches/current.sp`` runs the extracted half with an ideal 100 MHz clock (0 to vdd, 50 ps edges), the code of the parameter set, 5 fF on every counter bit, and the supply and input up from 0 V together. After 300 ns for the ring to start it holds the input at its lowest, middle and highest level, each for 1 us after a 30 ns settle that is not averaged. The post script ``terraphase.current`` prints the pair's mean VDD current at full scale (one half at the lowest input and the other at the highest) and at zero differential input (both at the middle) as ``idd_ua``, the input pins' current beside it as ``iin_ua``, and for each input the half's current, the ring frequency on p0 - n0 and the 10 to 90% rise of the clock at the slices.

.. list-table:: Supply current of the pair, current bench on the extracted half, code 45 held
   :header-rows: 1

   * - corner
     - idd_ua, full scale / zero (uA)
     - iin_ua, full scale / zero (uA)
     - half at lowest / middle / highest (uA)
     - ring at lowest / middle / highest (MHz)
     - clock rise at the slices (ps)
   * - tt
     - 130.60 / 131.63
     - 63.64 / 63.36
     - 61.90 / 65.82 / 68.70
     - 20.13 / 26.89 / 33.52
     - 87
   * - ss_cold
     - 106.83 / 107.02
     - 53.62 / 53.25
     - 49.81 / 53.51 / 57.02
     - 10.60 / 17.32 / 24.17
     - 120 to 121
   * - ss_hot
     - 115.68 / 116.76
     - 58.49 / 58.25
     - 55.32 / 58.38 / 60.35
     - 19.51 / 24.84 / 30.06
     - 133
   * - ff_cold
     - 150.81 / 151.32
     - 71.88 / 71.61
     - 72.07 / 75.66 / 78.73
     - 24.83 / 32.96 / 40.83
     - 59 to 60
   * - ff_hot
     - 161.77 / 162.52
     - 78.13 / 77.90
     - 78.29 / 81.26 / 83.48
     - 33.40 / 39.33 / 45.02
     - 70 to 72

These are the figures of the ``signoff run`` of ``.ci/run`` on a clean clone of commit aeadcca, at trtol 20 (section Simulator settings). supply_current is met at every corner, with 162.5 uA at ff_hot against 500 uA, and it has left the pending list. The bench holds the parameter set's code 45 at every corner, as every deck outside the search does, so its rings at ss_cold and ff_hot run at other frequencies than the trimmed ones (the tuning bench chose 21 and 56 there). The half's VDD current moves with the ring only through the counters, so the code changes it little. At the searched codes the same bench read 113.84 / 115.00 uA at ss_cold and 157.20 / 157.54 uA at ff_hot at the default tolerance, and 120.70 / 120.93 uA at ss_hot and 140.56 / 141.98 uA at ff_cold at trtol 20 (the runs of section The half against the tuning bench), within 7% of the figures above. The input pins draw about half as much again as VDD, because the ring, its buffers and the control network run from vin through R1.

A hand figure at tt and the middle input lies 2.1% below the bench. VDD feeds the slices, the clock buffer's second stage charging the slices' clock inputs, and its first stage charging the second's inputs. The slice drew 5.78 uA from VDD in a short run of the readout deck at tt with its phase pair flipping 0.54 times a clock period, the ring's rate at 26.9 MHz (106 clock periods, a probe copy of ``benches/readout.sp`` with a mean-current measure added, not committed). The same run with the bench's own 0.75 flips a period read 6.49 uA, and at ff_hot 7.56 uA. The clock charges come from the clock-load run of section Clock buffer, 17.4 fC per slice and 3.58 fC per unit inverter on a rising edge.

::

    slices          8 x 5.78 uA                    = 46.2 uA
    second stage    8 x 17.4 fC x 100 MHz          = 13.9 uA
    first stage     12 x 3.58 fC x 100 MHz         =  4.3 uA
    hand figure                                    = 64.4 uA
    bench, half at the middle input                = 65.8 uA

The hand figure leaves out the buffer's own drain and wire capacitance, which the bench holds, and a missing term or a factor of two in the clock would show.

Simulator settings
~~~~~~~~~~~~~~~~~~

The architecture names two settings for a half run, reltol 1e-4 with a 100 ps step limit and reltol 1e-3 with 500 ps, and lets the current bench take the looser one only if its ``idd_ua`` stays within 1% of the tighter one at tt. The looser one could not run it. At reltol 1e-3 the extracted half stopped on a time step too small at a node inside a shorted chain of the trim bank, after 1.15 us at tt and 0.48 us at ff_hot. With ngspice's cshunt adding 10 aF from every node to ground it ran through at tt and ff_hot but stopped at the same node at ff_cold after 2.84 us. We therefore ran the tighter setting and several between the two at tt with the code 45, each with ``make corner-current`` and the setting changed by EDIT.

.. list-table:: Current bench at tt under each setting
   :header-rows: 1

   * - setting
     - idd_ua, full scale / zero (uA)
     - against the tight setting
     - ring at the middle input (MHz)
     - CPU of the run (min)
   * - reltol 1e-4, 100 ps
     - 130.571 / 131.580
     - reference
     - 26.890
     -
   * - reltol 1e-4, 500 ps
     - 130.588 / 131.661
     - +0.01% / +0.06%
     - 26.886
     - 21.3
   * - reltol 1e-4, 1 ns
     - 130.558 / 131.574
     - -0.01% / -0.00%
     - 26.887
     - 21.8
   * - reltol 1e-4, 500 ps, trtol 20
     - 130.595 / 131.631
     - +0.02% / +0.04%
     - 26.894
     - 16.2
   * - reltol 1e-4, 1 ns, trtol 20
     - 130.668 / 131.722
     - +0.07% / +0.11%
     - 26.877
     - 16.1
   * - reltol 1e-3, 500 ps, Gear
     - 127.205 / 128.798
     - -2.6% / -2.1%
     - 26.920
     -
   * - reltol 1e-3, 500 ps, cshunt 10 aF
     - 130.808 / 131.982
     - +0.18% / +0.31%
     - 26.890
     -
   * - reltol 1e-3, 500 ps
     - stopped at 1.15 us
     -
     -
     -

The tight, the Gear and the first 500 ps runs are on the half of commit d5a2441, run in the working tree before that commit (the tt run of the sign-off in ``.ci/run`` on that commit read the 500 ps figures to the last digit). The other runs are on the netlists extracted by that sign-off. The CPU minutes come from time(1) for the four runs that shared cores 2 to 7 of the machine with each other and with a CI run on cores 0 and 1, so they compare with each other and not with the cost section. A larger truncation tolerance (trtol, 7 by default) let the steps grow between the clock edges and saved a quarter of the time, while a longer step limit saved nothing, because the clock's breakpoints set the steps. Gear integration missed the 1% bound and, at ff_hot, read the ring 0.5 to 1.0% slower than the tuning bench. The current bench runs at reltol 1e-4, a 500 ps step limit and trtol 20. With that setting it ran through at ss_cold, ss_hot, ff_cold and ff_hot on the same netlists, four runs at once on an otherwise idle machine, in 14.7 to 16.4 CPU minutes each. Every half's current there lay within 0.15% of the same bench at the default tolerance in the ``signoff run`` on commit d5a2441, and ff_hot read 161.77 / 162.52 uA against 161.63 / 162.27 uA. The ``signoff run`` of ``.ci/run`` on a clean clone of commit aeadcca, at trtol 20, read the same figures as these runs at every corner. The ring frequency moved more than the current, by up to 0.38% at ff_hot (section The half against the tuning bench).

Crossings
~~~~~~~~~

``make current-crossings`` runs the bench at the four crossings of the architecture's section Corners, with the code 45 held. We ran it on the netlists extracted by the ``signoff run`` of ``.ci/run`` on a clean clone of commit d5a2441, at the default truncation tolerance.

.. list-table:: Supply current at the crossings, outside CI
   :header-rows: 1

   * - process, temperature, resistors, supply
     - idd_ua, full scale / zero (uA)
     - iin_ua, full scale / zero (uA)
     - ring at lowest / highest (MHz)
     - clock rise (ps)
   * - ff, 125 C, bcs, 1.08 V
     - 129.91 / 130.16
     - 78.11 / 77.89
     - 33.45 / 45.21
     - 90 to 91
   * - ss, -40 C, wcs, 1.32 V
     - 131.30 / 131.08
     - 53.63 / 53.26
     - 10.59 / 24.15
     - 76 to 78
   * - ss, -40 C, bcs, 1.08 V
     - 108.17 / 108.47
     - 62.29 / 61.85
     - 11.29 / 26.07
     - 115 to 116
   * - ff, 125 C, wcs, 1.32 V
     - 160.64 / 160.50
     - 67.72 / 67.55
     - 31.54 / 42.41
     - 69

None comes near the row. The VDD current follows the supply, the resistors move only the ring and the input current, and ff_hot's 162.5 uA in CI stays the largest. The sndr bench's crossings are not run yet, so release1:crossings stays on the pending list.

Area per N
----------

The half's width is the core's, the control network beside N stages of 6.15 um, because the readout row stands over the ring and the clock buffer over the control network. Its height is the core's and the row's, with the three rings. The pair stacks two halves and the bar between them. Each phase adds a stage pitch to the width of both halves and nothing to the height.

.. list-table:: Area of the drawn cells (um2), bounding boxes from ``signoff run --only drc,lvs,pex``
   :header-rows: 1

   * - N
     - vco_core
     - vco_half
     - vco_adc
     - margin to the area row
   * - 8
     - 2225.4
     - 6311.9
     - 13014
     - 35%
   * - 12
     - 2790.7
     - 7885.0
     - 16196
     - 19%
   * - 16
     - 3356.0
     - 9458.2
     - 19378
     - 3.1%

The figures at N = 12 and 16 come from ``make views DESIGN=designs/vco_adc_n12.toml`` and ``DESIGN=designs/vco_adc_n16.toml`` on a clean clone of commit ff5fbef, which draws each parameter set in a copy of the sources and runs ``signoff run --only drc,lvs,pex`` there. drc, lvs and pex passed on every cell at both, and the partition check read 2.67 aF on both pairs. The figures at N = 8 are the sign-off's. The pair grows by about 1590 um2 per four phases. The area row (20000 um2) leaves N = 16 only 622 um2, so any growth of the half at N = 16 (the start-up circuit of build step 8, wider trim wiring) must come out of the empty corner above each control network, about 34 by 37 um per half at N = 8, where the clock buffer sits today. Folding the readout row there, as the architecture names for a fallback, would break the equal phase wires, so we would move the control network below the ring first.

vco_core grew nothing in this work. Its area fell from 2237 to 2225.4 um2 because its vdd stub moved from the bottom edge to the top, into the half's free corner.

Cost of a half run
------------------

``benches/half_cost.sp`` holds one extracted half, or the core alone with 2.5 fF on each phase, at tt with code 42, the input at mid-scale, every node from 0 V and an ideal 100 MHz clock of 50 ps edges. ``make half-cost`` writes the instance line from the extracted cell's own ports, so one deck serves every N, and runs it twice, for 0.3 us and for 1.3 us. The timed microsecond is the difference of the two runs' CPU seconds from time(1), because ngspice's own analysis time follows the wall clock. ``make views DESIGN=...`` draws and extracts a parameter set in a copy of the sources for it. Every run was one thread.

The machine ran eight to twelve other jobs during these runs, and the same deck on the same netlist cost from 10 to 45% apart between runs, while its step and iteration counts repeated exactly. The CPU seconds below are therefore good to about a third, and the counts are exact.

.. list-table:: Cost of 1 us of the extracted half at tt, with the clock buffer of the parameter sets
   :header-rows: 1

   * - N
     - reltol 1e-4, 100 ps (s)
     - reltol 1e-3, 500 ps (s)
     - 1e-3, 500 ps, clock held low (s)
     - core alone, 1e-3, 500 ps (s)
     - ring at code 42 (MHz)
   * - 8
     - 577
     - 253
     - 81
     - 22
     - 28.3
   * - 12
     - 790
     - 394
     - 114
     - 28
     - 21.9
   * - 16
     - 1103
     - 449
     - 172
     - 38
     - 17.9

Each half figure is one run on the views of the final clock buffers (3 and 12, 4 and 16, 5 and 20 units), and each core figure the median of four runs. Earlier runs on views with the first, smaller buffers repeated each setting two to four times, with medians of 390 to 553, 230, 73 s at N = 8, 645 to 757, 318, 111 s at N = 12 and 849 to 1002, 463 (Gear), 136 s at N = 16. The stronger buffers added 4 to 9% to the running half's time steps.

.. list-table:: Where the time of 1 us goes at reltol 1e-3 and 500 ps (s)
   :header-rows: 1

   * - N
     - core
     - slices (half held less core)
     - clock edges (half running less held)
     - time steps per us, held / running
   * - 8
     - 22
     - 59
     - 172
     - 2000 / 5460
   * - 12
     - 28
     - 86
     - 280
     - 2000 / 5213
   * - 16
     - 38
     - 134
     - 277
     - 2000 / 6005

The split is a difference of single runs and carries their spread. With the clock held the 500 ps step limit alone sets the steps, exactly 2000 per us at every N. The running clock's edges raise the steps to 5200 to 6000 per us and the Newton iterations about three times, and they take about two thirds of the time. The slices add devices, not steps, so they raise the cost per step. The half's devices grow from 551 to 765 and 977 from N = 8 to 12 and 16, and the relaxed cost grows about as N (1.56 and 1.77 times N = 8's), not as its square. The running step counts come from the final views at N = 8, from the first views at N = 12 and from a Gear run on the first views at N = 16 (see below).

At these costs a half run of the sndr record with its trim search, 12.23 us, would take about 52, 80 and 92 core-minutes at N = 8, 12 and 16 at the relaxed setting, against the budget of about 20 core-minutes at N = 8 in the architecture's section CI time. The rings at N = 12 and 16 ran at 21.9 and 17.9 MHz with code 42, not near 27 MHz, because the 1.0 and 0.75 um unit segments raised their current less than N / 8. Runs of the core alone put N = 12 at 26.9 MHz with code 20, while N = 16 reaches only 24.0 MHz at code 0, the fastest its bank allows. The half at N = 16 with code 0 (23.9 MHz) cost 473 s per us at the relaxed setting with 5524 steps, 5% over the run at 17.9 MHz. The half at N = 12 with code 20 stopped on a time step too small in the trim bank after 0.42 ns at the relaxed setting, and cost 740 s per us with 10551 steps at reltol 1e-4 and 500 ps. So a centre near 27 MHz moves the cost by a few percent at the relaxed setting, as the architecture's probes found at N = 8, and the parameter sets at N = 12 and 16 still need their network sized for the centre. Until then they hold code 20 and code 0, the codes nearest 27 MHz in the core runs.

The current bench simulates 3.39 us of the half at reltol 1e-4 and 500 ps. At trtol 20 its five runs took 982 to 1122 s each in the ``signoff run`` of ``.ci/run`` on a clean clone of commit aeadcca, while the other runs of the spec check shared the eight cores, against 1505 to 1789 s at the default tolerance on commit d5a2441. They are still the longest runs of the spec check (a tuning run took 419 to 546 s and a readout run 223 to 240 s there), and they set the end of the spec check.

Three kinds of run stopped on a time step too small at reltol 1e-3. The half at N = 16 with the first buffer stopped at 935 ns at a latch output of slice 0 (a larger iteration limit gave the same stop), while Gear integration and the view with the final buffer ran through. The current bench at N = 8 stopped in the trim bank (section Simulator settings), and so did the half at N = 12 with code 20. The relaxed setting is therefore not yet safe for a bench that must finish at every corner, and the settings study of the sndr bench has to settle it. That study added abstol 1e-10 and itl4 100, with which the sndr bench ran through at tt, ss_cold and ff_hot, while the half at N = 12 still stops with its supply stepped up at t = 0 (sndr note, section Simulator settings).

CI time
-------

We timed ``.ci/run`` on clean clones of commit aeadcca with an empty HOME, once on the whole machine (8 cores, otherwise idle) and once under ``taskset -c 0,1``, while our runs of the readout, current and skew decks used cores 2 to 7 for part of its time. Both ended green with SIGNOFF OPEN, the rows of the pending list being what stays open.

.. list-table:: ``.ci/run`` on commit aeadcca
   :header-rows: 1

   * - cores
     - wall (s)
     - spec check (s)
     - faults (s)
     - user time (min)
   * - 8
     - 2312
     - 1834
     - 451
     - 218.3
   * - 2 (``taskset -c 0,1``)
     - 6280
     - 5047
     - 1206
     - 188.8

The five current runs account for about 87 minutes of the user time, their wall times summed, one thread each. The run on commit d5a2441, with the current bench at the default tolerance, took 3603 s on 8 cores with 261.5 minutes of user time. On 2 cores the drc, lvs and pex took 508 s before the benches began, and the run took 105 minutes, over the 60 minutes that hold on the 8-core machine. The sndr bench's runs will come on top, at about 52 core-minutes a half run at N = 8 (section Cost of a half run). Six sndr runs in the spec check and four in the faults, two halves each, would add about 1040 core-minutes and put CI near 160 minutes on 8 cores, so ``release1:ci_time`` stays open.

Open
----

- The relaxed setting (reltol 1e-3, 500 ps) stops on a time step too small in the trim bank, so the current bench runs at reltol 1e-4, 500 ps and trtol 20, 16 to 19 minutes a corner on a loaded machine. The sndr bench runs at the relaxed setting with abstol 1e-10 and itl4 100, and a half run of its record with the search costs 38 to 43 core-minutes at N = 8 (sndr note).
- The current bench holds the parameter set's code at every corner. It takes no code from the tuning bench's search, which the architecture asks of every bench that runs a ring, so its rings at the ss and ff corners run off their trimmed frequencies. Its currents at the searched codes are within 7% of the table.
- The parameter sets at N = 12 and 16 are drawn for area and cost, not sized. Their rings centre at 21.9 and 17.9 MHz with code 42. They hold code 20 (26.9 MHz) and code 0 (24.0 MHz), so N = 16 cannot reach 27 MHz.
- The readout bench judges the slice with a 50 ps clock edge in the sign-off. With linear edges matched to the half's clock it kept 0 bit errors at every corner (section The slice with the half's clock), but that run is not part of CI.
- The pair at N = 16 keeps 3.1% of the area row.
- The clock skew was run at ff_cold, ss_hot, tt and ff_hot. The run at ss_cold found no operating point on the netlist with wire resistance.
- trtol 20 reads the ring up to 0.38% slower than the default tolerance at ff_hot, while the current moves less than 0.15%. The sndr bench does not take it (sndr note, section Simulator settings).
