Readout slice
=============

``readout`` is the per-phase readout of the quantizer. A sense-amplifier flip-flop samples the buffered phase pair of one stage at the rising clock edge, a second flip-flop holds the previous sample, and their XOR is the phase's 1-bit counter, high in a period when the phase made an edge since the last one. This is the DFF pair and XOR of the slide "1-bit counter for VCO-ADCs" in "Continuous Time Sigma Delta Modulators and VCO ADCs". The generator draws the slice from ``designs/vco_adc.toml`` at the width of one ring stage, so that a row of eight slices lines up with the ring, and the sign-off's DRC, LVS and extraction pass on it.

.. list-table:: Ports of readout
   :header-rows: 1

   * - port
     - direction
     - description
   * - p, n
     - in
     - buffered phase pair of one stage, swinging from vss to vctl
   * - clk
     - in
     - 100 MHz sample clock
   * - y
     - out
     - counter bit, valid 3.7 ns after the rising edge at the slowest corner (ss_cold) until the next edge, and taken 1 ns before it
   * - vdd, vss
     - supply
     - 1.2 V and ground

Circuit
-------

The phase pair swings only to vctl, about 0.5 V, so the sampler is a PMOS-input StrongARM latch, whose input pair works with its gates near vss. A local inverter makes clkb. While clk is low, four NMOS switches hold the latch outputs set and reset and the internal nodes xp and xn at vss. When clk rises the tail opens, the input pair steers the tail current into xp or xn, and the cross-coupled pair regenerates. set rises when p is above n. A NOR SR latch turns the pulse on set or reset into the sample q1, which holds through the reset phase.

The second flip-flop is a nine-transistor TSPC flip-flop on clk whose output is the inverted previous sample. The counter inverts it once more and takes a static complementary XOR of q1 and the previous sample, with both polarities of each at its inputs.

.. list-table:: Devices of the slice (all at L 0.13 um)
   :header-rows: 1

   * - part
     - devices
     - W (um)
   * - clock inverter
     - 1 NMOS, 1 PMOS
     - 0.5, 1.0
   * - StrongARM tail and input pair
     - 3 PMOS
     - 1.0 each
   * - StrongARM cross-coupled pair
     - 2 NMOS, 2 PMOS
     - 0.5 each
   * - StrongARM reset switches
     - 4 NMOS
     - 0.3 each
   * - SR latch, two NOR gates
     - 4 NMOS, 4 PMOS
     - 0.3, 0.6
   * - TSPC flip-flop
     - 5 NMOS, 4 PMOS
     - 0.4, 0.6
   * - counter inverter and XOR
     - 5 NMOS, 5 PMOS
     - 0.4, 0.8

The slice counts 40 transistors: 21 in the sense flip-flop with its clock inverter, 9 in the TSPC flip-flop and 10 in the counter. One half then holds 421 transistors before its clock buffer (the core's 101 MOS devices and eight slices), against the 380 of the architecture's cost estimate for the sndr bench. A schematic sweep of wider latch, tail, input and NOR devices at ss_hot (a probe deck outside the repository, not committed) gave no shorter decision time, 278 to 280 ps against 257 ps, so the slice keeps the small sizes.

Layout
------

The slice is 6.15 um wide, the abutment pitch of ``vco_stage``, and 36.68 um tall, 225.6 um2 in the ``signoff run`` of ``.ci/run`` on a clean clone of f194966. It stacks six rows of columns between shared vss and vdd rails, every second row mirrored. A column holds an NMOS and a PMOS device, one of them or none, with a common gate or one gate each. The row tiler (``terraphase/tiler/logic.py``) joins neighbouring terminals of one net in Metal1, straps the others into a channel of six Metal2 tracks and finds a track order that keeps every strap clear of the gate pads. Nets that cross rows ride Metal3 risers on fixed slots, and the rails of each supply meet on a Metal4 strap, vss near the left edge and vdd near the right.

.. list-table:: Rows, from the bottom
   :header-rows: 1

   * - row
     - holds
   * - 0
     - the XOR, with y leaving at the bottom edge
   * - 1
     - the TSPC output stage and the counter inverter
   * - 2
     - the TSPC input and precharged stages, with clk on a track across the whole width
   * - 3
     - the SR latch
   * - 4
     - the clock inverter and the output reset switches
   * - 5
     - the StrongARM core, with p and n entering at the top edge

The sense row is drawn as a mirror image about the tail device, with the gate pads of each half on its inner side, so that set and reset, and xp and xn, have one shape. Their risers, the inputs' risers and the two output resets stand in mirror pairs too, and the SR latch row is mirrored the same way. The risers of p and n run on through the whole channel of the sense row, past their own tracks, so that both cross the tracks of set and reset.

This symmetry is what the slow phase edges demand. In the first layout the tail track ran next to reset and the two shared 0.9 fF, and the extracted slice put the threshold of a rising phase near -8 ps and that of a falling phase near +242 ps at tt, while the schematic put both between 62 and 86 ps. On the extracted netlist of a later draft, striking every coupling capacitor of set and reset (but the one between them) brought the thresholds back to 77 and 70 ps, so the imbalance lies in the wiring around the latch outputs. The sense row was then redrawn as above. Running the input risers through the channel brought the two thresholds from 82 to 64 ps apart at tt and from 101 to 64 ps at ff_cold. These were short probe runs outside the repository (264 cycles, not committed).

.. list-table:: Extracted capacitance of the latch outputs (fF)
   :header-rows: 1

   * - to
     - set
     - reset
   * - all nets
     - 5.172
     - 5.257
   * - clkb
     - 0.582
     - 0.560
   * - clk
     - 0.183
     - 0.211
   * - tail
     - 0.101
     - 0.015
   * - the facing input (n to set, p to reset)
     - 0.288
     - 0.335
   * - the latch outputs q1 and q1b
     - 0.405
     - 0.452
   * - vss and vdd
     - 2.145
     - 2.241

The table is the extraction of ``signoff run --only drc,lvs,pex`` on the sources of 930ea50. What is left is small next to the 0.9 fF of the first layout. At these edge rates, though, the two thresholds part by 7.5 ps for every mV of offset at the sampler (twice the offset over the pair's 0.27 mV per ps near its crossing), so an offset of 7 mV already spends the 50 ps of the readout_window row.

Phase pair of the bench
-----------------------

The bench drives the slice with the smallest swing and the slowest edges of the buffered phases. We took them from ``benches/phase_swing.sp``, one extracted ``vco_core`` at its lowest input (0.375 V) with 10 fF on each phase, run by ``make corner-phase_swing PROCESS=ss TEMP=-40 RES=wcs VDD=1.08 POST=`` on the netlists extracted from the sources of commit 2b57417 (this work leaves ``vco_core`` unchanged). The deck measures between 500 and 900 ns.

.. list-table:: Buffered phases at the lowest input
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
   * - smallest swing of the 16 phases (mV)
     - 578
     - 530
   * - rise of p0, 10 to 90% (ns)
     - 5.08
     - 2.54
   * - fall of p0, 10 to 90% (ns)
     - 2.61
     - 1.43
   * - p0 - n0 through 80% of its span (ns)
     - 3.90
     - 2.00
   * - fVCO (MHz)
     - 14.90
     - 24.58
   * - mean vctl (mV)
     - 530
     - 497

The swing is larger at ss_cold than at tt because vctl sits higher there. As a check, the buffers swing from vss to vctl, and the swings lie within 10% of the mean vctl at both corners. ``benches/readout.sp`` therefore drives p and n with 578 mV trapezoids that rise in 6.35 ns and fall in 3.26 ns (the 10 to 90% times over 0.8), each one rising while the other falls, the same at every corner.

After the trim
~~~~~~~~~~~~~~

The frequency trim (tuning note) changed the core's network and its input range, and with them vctl at the lowest input. We ran ``benches/phase_swing.sp`` again on the trimmed core with ``make corner-phase_swing`` at ff_cold, ff_hot and ss_cold, each with the code that the tuning bench's search chooses there (55, 55 and 10), on the netlists extracted by ``signoff run signoff/vco_adc.toml --only drc,lvs,pex`` from the sources of commit c7b5a12.

.. list-table:: Buffered phases at the lowest input, trimmed core
   :header-rows: 1

   * - figure
     - ff_hot
     - ff_cold
     - ss_cold
   * - smallest swing of the 16 phases (mV)
     - 400
     - 462
     - 595
   * - rise of p0, 10 to 90% (ns)
     - 2.06
     - 4.54
     - 4.12
   * - fall of p0, 10 to 90% (ns)
     - 1.53
     - 2.04
     - 2.16
   * - fVCO (MHz)
     - 27.2
     - 16.0
     - 18.5

The smallest swing now lies at ff_hot, where vctl sits lowest, and every edge is faster than the first core's at ss_cold. ``benches/readout.sp`` therefore drives 400 mV trapezoids and keeps the 6.35 and 3.26 ns edges, so that the bench holds the smallest swing with edges slower than any the trimmed core makes. The figures of this note below the section Readout bench are from the 578 mV pair. The ``signoff run`` on the sources of commit c7b5a12 gave these with the 400 mV pair.

.. list-table:: Readout bench with the 400 mV pair, signoff run on the sources of commit c7b5a12
   :header-rows: 1

   * - corner
     - bit_errors
     - window (ps)
     - thresholds, rise / fall (ps)
     - decision (ps)
     - edges over 1 ns
   * - tt
     - 0
     - 93.6
     - 119.2 / 25.6
     - 257.5
     - 1
   * - ss_cold
     - 0
     - 300
     - 172.0 / 136.0
     - 397.0
     - 109
   * - ss_hot
     - 0
     - 180
     - 176.8 / 107.2
     - 399.4
     - 49
   * - ff_cold
     - 0
     - 127.2
     - 100.0 / -27.2
     - 175.4
     - 0
   * - ff_hot
     - 0
     - 175.2
     - 124.0 / -51.2
     - 197.3
     - 0

readout_errors stays met at every corner. The smaller pair slows the latch's decision, so more edges near the threshold pass the 1 ns deadline at the ss corners and the window widens, to 300 ps at ss_cold against 189.6 ps with the 578 mV pair. The stretch row readout_window stays missed at every corner. We did not run the supply crossings (``make readout-crossings``) with the 400 mV pair.

Readout bench
-------------

The pair flips every 4/3 clock periods plus 0.8 ps, so every third flip lands near a clock edge, 2.4 ps later than the one before, and the near flips sweep from 200 ps before their edge to 400 ps after it. The other flips land a third of a period from an edge. The clock is an ideal 100 MHz source with 50 ps edges, and y carries 5 fF. The run lasts 1006 periods at a 100 ps step limit, of which the post script ``python3 -m terraphase.readout`` judges 1003. It reads the clock, the phase, set, reset, q1 and y from the run folder.

.. list-table:: Figures of the readout bench
   :header-rows: 1

   * - figure
     - how it is taken
   * - threshold_rise_ps, threshold_fall_ps
     - for each direction of the phase, the offset from the clock edge at which the flips turn from read at their own edge to read at the next
   * - window_ps, setup_ps, hold_ps
     - the smallest interval holding both thresholds and every flip whose edge took more than 1 ns to decide, its width, and its ends (setup before the edge, hold after it, either of them negative when the window lies on one side)
   * - bit_errors
     - wrong counter bits over the judged periods, against a sampler at the window's middle. y must hold the right level from 2 ns after each edge to the next. A flip inside the window excuses its period and the next.
   * - decision_ps
     - median time from the clock edge until set and reset stand half the supply apart
   * - clock_to_q_ps, sample_move_ps
     - median time from the clock edge until q1 crosses half the supply, and the shortest until it leaves its rail by 10% of the supply
   * - uncertain_edges
     - edges whose decision took more than 1 ns
   * - valid_ps
     - the latest time after an edge at which y is still outside 10% of the supply from the rail that it holds at the next edge, over every judged period and so over every crossing of the sweep. A period whose y has not settled by the next edge gives the whole period.

The 1 ns deadline is half of the 2 ns output budget, and the SR latch and the XOR get the rest. Like the setup and hold of a flip-flop the window need not hold the clock edge. The sampler decides a little after the edge, and a flip between the edge and its threshold moves its count by one period only. A window that reaches either end of the sweep is reported as an error, not as a width.

Counter bit valid time
~~~~~~~~~~~~~~~~~~~~~~

valid_ps is the latest time after an edge at which y still lies outside 10% of the supply from the rail it holds at the next edge, over every judged period of the sweep, so the crossings at the edge that decide slowest are in it. The sndr bench reads y 1 ns before the next edge, 9 ns after this one, where the second flip-flop and the adder tree take it. In CI on ae8d84f the readout bench read these figures on the extracted slice.

.. list-table:: y's latest valid time after the edge, CI on ae8d84f
   :header-rows: 1

   * - corner
     - valid_ps
     - decision (ps)
     - uncertain edges
   * - tt
     - 1158
     - 257
     - 1
   * - ss_cold
     - 3615
     - 397
     - 109
   * - ss_hot
     - 2102
     - 399
     - 49
   * - ff_cold
     - 726
     - 175
     - 0
   * - ff_hot
     - 789
     - 197
     - 0

The worst, 3.6 ns at ss_cold, leaves 5.4 ns before the read. The half's sampler took 4.8 ns in the event that the sndr note traced at ss_cold, so the bench's ideal pair does not reach the half's slowest case. The port tables of this note and the half note give the ss_cold figure rounded up, as the architecture's port table asks (section Ports).

Results
-------

The five corners come from ``signoff sim signoff/vco_adc.toml readout -j 5`` and the two supply crossings from ``make readout-crossings``, all on the slice extracted from the sources of commit e131112.

.. list-table:: Readout bench on the extracted slice
   :header-rows: 1

   * - corner
     - bit_errors
     - window (ps)
     - threshold rise / fall (ps)
     - uncertain edges
     - decision (ps)
     - clock to q1 (ps)
   * - tt
     - 0
     - 52.8
     - 119.2 / 68.8
     - 1
     - 245
     - 529
   * - ss_cold
     - 0
     - 189.6
     - 196.0 / 169.6
     - 71
     - 382
     - 884
   * - ss_hot
     - 0
     - 112.8
     - 186.4 / 145.6
     - 33
     - 381
     - 854
   * - ff_cold
     - 0
     - 74.4
     - 90.4 / 16.0
     - 0
     - 161
     - 336
   * - ff_hot
     - 0
     - 103.2
     - 104.8 / 1.6
     - 0
     - 176
     - 363
   * - ff, 125 C, 1.08 V
     - 0
     - 64.8
     - 124.0 / 59.2
     - 0
     - 233
     - 499
   * - ss, -40 C, 1.32 V
     - 0
     - 50.4
     - 114.4 / 64.0
     - 1
     - 239
     - 520

readout_errors is met at every corner and at both crossings, and it has left the pending list. The slice holds no resistor and its parasitics come from one extraction, so the crossings of resistor and transistor corners are its locked corners.

readout_window (a stretch row, at most 50 ps) is missed everywhere, by 0.4 to 140 ps. Two things set the window. The rising and the falling threshold still lie 26 to 103 ps apart, from the imbalance left in the sense row. At ss_cold and ss_hot the decisions around the thresholds also pass the 1 ns deadline over 110 to 190 ps, because the extracted latch regenerates slowly there: its nominal decision takes 382 ps against 272 ps on the schematic at ss_cold, where only flips within about 10 ps of the threshold passed 1 ns (a probe run outside the repository). Wider latch, tail and input devices did not help on the schematic (results above). For the converter such a window is a fixed timing offset of each phase's rising against its falling edges, about 100 ps against a 40 ns ring period at 25 MHz, or 0.016 rad against the quantizer's step of pi/8. The sndr bench will show its cost. At ss_cold its run found three counter bits still between the rails at their reads half a period after the edge. In one of them the sense amplifier took 4.8 ns to decide, while its pair crossed about 0.9 ns after the edge, and it decided as the later input (sndr note, section Figures).

Hold of the TSPC flip-flop
--------------------------

The TSPC flip-flop samples q1 at the same clock edge that makes the sense flip-flop write it. It needs q1 to stay put until its precharged node has discharged. ``benches/hold.sp`` runs the TSPC flip-flop of the schematic netlist alone, with 2 fF on its output, and returns d to its first level at offsets from 300 ps down to -100 ps after the second of two edges, in steps of 5 to 20 ps. The hold time is the last offset at which qb is still right and at most 10% late. The deck also prints the time from the edge until the precharged node y falls through half the supply, the hand bound on the hold time for a rising d. The two agree within one step at every corner.

.. list-table:: Hold of the TSPC flip-flop against the first move of q1
   :header-rows: 1

   * - corner
     - hold, d rising (ps)
     - hold, d falling (ps)
     - y discharge (ps)
     - first move of q1 (ps)
     - margin (ps)
   * - ss_hot
     - 60
     - -40
     - 61.3
     - 432.2
     - 372
   * - ff_cold
     - 30
     - -20
     - 32.6
     - 168.3
     - 138
   * - tt
     - 40
     - -40
     - 42.7
     - 266.8
     - 227
   * - ss_cold
     - 60
     - -60
     - 59.0
     - 463.2
     - 403
   * - ff_hot
     - 35
     - -20
     - 34.4
     - 174.7
     - 140

The hold times come from ``make bench-hold CORNER= TEMP= RES= VDD=`` at each corner on the schematic netlist of the sources of bbdce9b, and again, with the same figures, on those of 3015f6e, and the first move of q1 (sample_move_ps, q1 leaving its rail by 10% of the supply) from the extracted runs above. q1 moves at least 138 ps after the end of the TSPC's hold window, at ff_cold. Both flip-flops take their clock from the slice's own clk wire, so the skew across a row of slices does not enter this margin. The TSPC hold is a schematic figure, and the extracted wiring of its two internal nodes would have to slow it by more than 100 ps to close the margin.

Cost
----

At tt a 100 ps step limit read both thresholds as a 25 ps limit did, and the decision time 0.7 ps apart. A 50 ps limit read the falling threshold one sweep step (4.8 ps) lower. One run took 238 s at 100 ps, 348 s at 50 ps and 533 s at 25 ps, each with other runs on the machine, so we keep 100 ps. These runs were on the layout of bbdce9b. On the sources of e131112 one run at ss_cold took 218 s of one core (``taskset -c 7``, two other runs on the machine), with the same figures as in the table. In ``.ci/run`` on a clean clone of d3085f9 under ``taskset -c 0,1`` the spec check took 1534 s, against 739 s before the readout bench, and the whole run 1909 s.

Open
----

- readout_window is missed at every corner, with the figures above. Faster edges at the sampler, from stronger phase buffers, would narrow it more than the slice can.
- The slice's supply current was not measured here. The current bench now measures the half with its eight slices, and a short run of this deck put one slice at 5.78 to 6.49 uA at tt (half note, section Supply current).
- The TSPC hold is taken on the schematic, because the slice's layout has no cell of the TSPC flip-flop alone.
