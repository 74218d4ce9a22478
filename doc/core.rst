VCO core
========

``vco_core`` is the VCO of one half. It holds the control network, the ring of the ring note, one pair of phase buffers per stage and a ptap guard ring around all of them. The generator draws it from ``designs/vco_adc.toml``, and the sign-off's DRC, LVS and extraction pass on it together with ``vco_stage`` and ``vco_ring``. The control network and the buffers are written as cells of their own, ``vco_control`` and ``vco_buffer``, and are checked only inside the core.

.. list-table:: Ports of vco_core
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin
     - in
     - analog input of one half
   * - p0 to p7, n0 to n7
     - out
     - buffered phase pair of each stage, p in phase with the ring's own p
   * - trim0 to trim5
     - in
     - frequency trim code of the half, held static, a high trim[b] shorting bit b of the trim bank
   * - vdd, vss
     - supply
     - 1.2 V and ground, vdd reaching no device in the core since R2 returns to vss

Control network
---------------

The input drives vctl through R1, and R2 returns vctl to vss through the trim bank. This is the linear VCO of the slides "Ghent University linear VCO circuit" in "Continuous Time Sigma Delta Modulators and VCO ADCs", with R2 on the ground side. The ring draws

    I = (vin - vctl) / R1 - vctl / (R2 + Rtrim)

and its frequency follows that current far more closely than it follows vctl. Rtrim is the part of the bank that the code leaves in series with R2. Neither term holds vdd, so the supply does not move the current at a given vctl.

The first sizing returned R2 to vdd. The generator now refuses ``control.r2_return = "vdd"``, because the bank's NMOS switches sit at R2's foot and turn on only with their sources near vss. The figures of the first sizing in this note are at the commits that they name.

R1, R2 and the bank are chains of one rppd unit segment, so their ratios hold over the resistor corners.

.. list-table:: Control network in the parameter set
   :header-rows: 1

   * - part
     - size
     - typical value
   * - unit segment
     - rppd, W 0.5 um, L 1.5 um
     - 0.902 kOhm
   * - R1
     - 11 segments
     - 9.92 kOhm
   * - R2
     - 12 segments, from vctl to bank6
     - 10.82 kOhm
   * - trim bank
     - chains of 1, 2, 4, 8, 16 and 32 segments, code 50 in the decks
     - 56.8 kOhm at code 0
   * - trim switch
     - sg13_lv_nmos, W 40 um in 5 fingers, L 0.13 um
     - 15 to 33 Ohm
   * - decoupling capacitor
     - sg13_lv_nmos, W 3 um, L 2 um, gate on vctl
     - at most 92.5 fF
   * - full-scale input of one half
     - 0.8625 V common mode, 0.1125 V either side
     - 0.750 to 0.975 V

The typical values of the resistors are the kit model's 901.7 Ohm per segment from our run of ``benches/control_pole.sp`` at tt (below). Those of the switch are from ``benches/trim_switch.sp`` at tt with its source at vss and at 0.35 V. The bank's values leave out the closed switches.

.. list-table:: First sizing of the control network
   :header-rows: 1

   * - part
     - size
     - typical value
   * - unit segment
     - rppd, W 0.5 um, L 12 um
     - 6.38 kOhm (24 squares at 260 Ohm and two ends at 70 Ohm)
   * - R1
     - 9 segments
     - 57.4 kOhm
   * - R2
     - 19 segments, returned to vdd
     - 121.2 kOhm
   * - decoupling capacitor
     - sg13_lv_nmos, W 3 um, L 2 um, gate on vctl
     - at most 92.5 fF
   * - full-scale input of one half
     - 0.6 V common mode, 0.3 V either side
     - 0.3 to 0.9 V

The first sizing came from a sweep of the ring with its buffers against an ideal vctl at tt. That sweep, which is not kept, gave 11.1 MHz at 3.4 uA and 21.0 MHz at 7.5 uA, so a tt range near 14 to 32 MHz needed about 4.5 to 13 uA, which that network gave over 0.3 to 0.9 V.

Frequency trim
~~~~~~~~~~~~~~

The bank sits in series with R2 at its vss end. Bit b is a chain of ``control.trim.weights[b]`` unit segments between the nodes bank{b+1} and bank{b}, where bank0 is vss, with an NMOS switch across it whose gate is the pin trim{b}. A high trim[b] shorts the chain, so the code takes its own value in segments off the bank's 63, and the frequency falls as the code rises. The tuning bench searches the code, and the decks outside the search hold ``control.trim.code``, which is 50.

.. list-table:: Trim bank in the parameter set
   :header-rows: 1

   * - bit
     - segments
     - between
     - switch gate
   * - 0
     - 1
     - bank1 and vss
     - trim0
   * - 1
     - 2
     - bank2 and bank1
     - trim1
   * - 2
     - 4
     - bank3 and bank2
     - trim2
   * - 3
     - 8
     - bank4 and bank3
     - trim3
   * - 4
     - 16
     - bank5 and bank4
     - trim4
   * - 5
     - 32
     - bank6 and bank5
     - trim5

The generator stops with the parameter's name on a weight that is no whole number of segments, a bank that is not binary, a code outside 0 to 2^B - 1, a switch under the kit's minimum or with fingers off the drawing grid, and a target outside 0 < f < fs/2.

A closed switch stays in series with the bank, so its on-resistance must be small against one segment. The frequency also stays monotonic in the code only while a switch stays under one segment. The deck ``benches/trim_switch.sp`` holds one switch with its gate at vdd and its bulk on vss, puts its source at vss and at 0.35 V, about the highest bank node, and measures it with 10 mV across, beside one unit segment. We ran it with ``make bench-trim_switch`` at three corners with the switch and segment sizes of commit c7b5a12.

.. list-table:: One trim switch, W 40 um in 5 fingers, beside the 1.5 um segment, schematic
   :header-rows: 1

   * - corner
     - unit segment (Ohm)
     - switch, source at vss (Ohm)
     - switch, source at 0.35 V (Ohm)
     - worst share of a segment
   * - tt, 1.2 V, 27 C, typ
     - 901.7
     - 15.2
     - 33.2
     - 3.68%
   * - ss, 1.08 V, -40 C, wcs
     - 978.8
     - 17.3
     - 79.3
     - 8.10%
   * - ss, 1.08 V, 125 C, wcs
     - 982.0
     - 22.7
     - 66.4
     - 6.76%

Earlier runs of the same deck during the trim change, on its intermediate network, sized the switch for the 2.5 um segment. At W 4 um the switch read 932 Ohm at ss, 1.08 V and -40 C with its source at 0.35 V, 61% of that segment. Runs in four fingers gave 11.6% at W 20 um and 9.2% at W 24 um at that point, and W 28 um kept some margin (table below). When the segment shrank to 1.5 um, the 28 um switch's 116.9 Ohm at that point would have been 11.9% of the new segment's 978.8 Ohm. We widened the switch to W 40 um in 5 fingers, so that the worst share stays under 10%.

.. list-table:: One trim switch, W 28 um in 4 fingers, beside the 2.5 um segment, schematic, earlier runs
   :header-rows: 1

   * - corner
     - unit segment (Ohm)
     - switch, source at vss (Ohm)
     - switch, source at 0.35 V (Ohm)
     - worst share of a segment
   * - tt, 1.2 V, 27 C, typ
     - 1409.5
     - 21.9
     - 48.2
     - 3.4%
   * - ss, 1.08 V, -40 C, wcs
     - 1532.0
     - 25.0
     - 116.9
     - 7.6%
   * - ss, 1.08 V, 125 C, wcs
     - 1552.1
     - 32.7
     - 97.0
     - 6.3%

The finger count matters too. In the earlier runs, seven fingers of 4 um read 133 Ohm at the worst point against 117 Ohm for four of 7 um, so the model gives narrow fingers more resistance per width. The final switch keeps its fingers long, at 8 um. Few fingers also keep each switch low, which counts because the six switches stack in one column (section Layout).

Decoupling capacitor
~~~~~~~~~~~~~~~~~~~~

The NMOS on vctl carries the ring's edge currents. Its pole with R1 must stay above 20 MHz. We bound its capacitance by the oxide capacitance, which it only reaches in strong inversion. With tox 2.24 nm from the kit's model card,

    Cox = 3.9 x 8.854e-12 F/m / 2.24 nm = 15.4 fF/um2
    C = 15.4 fF/um2 x 3 um x 2 um = 92.5 fF
    f(R1) = 1 / (2 pi x 11.72 kOhm x 92.5 fF) = 147 MHz

With the first sizing's R1 of 57.4 kOhm the same bound gave 30.0 MHz.

The deck ``benches/control_pole.sp`` checks the pole on ``vco_control`` alone. It holds the parameter set's trim code on the trim pins, drives vin at the highest and at the lowest input, and finds the -3 dB point of vin to vctl. Beside it a lone unit segment gives the kit model's resistance. We ran it with ``make bench-control_pole`` at the five corners on the schematic netlist of commit c7b5a12, with R1 at 13 segments, R2 at 12 and code 42. The supply was 1.2 V at tt, 1.08 V at ss and 1.32 V at ff.

.. list-table:: Pole of vin to vctl on vco_control, without the ring, code 42
   :header-rows: 1

   * - corner
     - unit segment (kOhm)
     - vctl / pole at vin 0.975 V (V / MHz)
     - vctl / pole at vin 0.785 V (V / MHz)
     - with R1 alone, from the pole at 0.975 V (MHz)
   * - tt, 27 C, typ
     - 0.902
     - 0.700 / 136.9
     - 0.564 / 138.9
     - 98.2
   * - ss, -40 C, wcs
     - 0.979
     - 0.701 / 128.4
     - 0.564 / 131.1
     - 92.1
   * - ss, 125 C, wcs
     - 0.982
     - 0.700 / 131.5
     - 0.564 / 133.0
     - 94.3
   * - ff, -40 C, bcs
     - 0.828
     - 0.700 / 142.8
     - 0.563 / 144.6
     - 102.4
   * - ff, 125 C, bcs
     - 0.827
     - 0.700 / 146.1
     - 0.563 / 147.8
     - 104.8

The last column scales the pole by (R1 || (R2 + Rtrim)) / R1. Code 42 shorts bits 1, 3 and 5, which leaves 21 of the bank's 63 segments in series with R2's 12, so the factor is 33 / 46. The pole at tt puts about 138 fF on vctl, against the 92.5 fF bound of the capacitor. We ran the same deck at tt once more on a copy of the netlist with the six switches shrunk to W 0.28 um in one finger. It gave 188.7 MHz at vin 0.975 V, and with that copy's node resistance of 9.2 kOhm, from its vctl of 0.767 V, this puts 92 fF on vctl. The other 46 fF or so is the switches' capacitance on the bank nodes, which vctl sees through R2. Every entry with R1 alone stays far above 20 MHz, the lowest being 92.1 MHz at ss, -40 C and wcs.

The first sizing's pole, from the deck's earlier form at commit 0a95ff3, which held vctl at 1.2 V with vin at the supply, was 46.8 MHz at tt and 29.7 MHz with R1 alone at ss, 125 C and wcs.

Phase buffers
-------------

Each ring output drives one inverter in the vctl domain, NMOS 0.6 / 0.3 um and PMOS 1.2 / 0.3 um, about a quarter of a main inverter's gate area. The inverter on the ring's n drives the core's p, and the one on the ring's p drives the core's n, so that each output pair keeps the sense of its stage. Every ring node sees one buffer gate and one riser, so the load is the same on every phase.

The buffers of one stage form the cell ``vco_buffer``, drawn at the stage pitch and placed mirrored onto the ring so that both share the vctl rail and its n-well. Each phase leaves the ring on a Metal4 riser from its track. The p riser starts on the first track and lands on the buffer's second, and the n riser the other way round, so that all 16 risers have one length. The start-up device's lead takes n5 at the same spot as its riser.

Guard ring
----------

A ptap ring, 0.3 um of Activ with a contact row under a Metal1 band, encloses the control network, the ring and the buffers. It is sized from their bounding box and the clearance ``guard.clearance`` (0.6 um), and Metal1 ties it to the vss rails of the ring and of the buffer row. The generator refuses a negative clearance, which would put the ring inside its contents, and one under 0.24 um, the kit's space from a substrate tie to an n-well. The n-wells of the ring and the buffers carry their own ntap rows in the shared vctl rail, so no ntap ring is needed. In the schematic the guard ring is part of vss.

Layout
------

The control network sits left of the ring, and its vss rail continues the ring's. The 88 unit segments of R1, R2 and the bank and the two dummies form an array of three rows at a segment pitch of 0.9 um. The chain runs from vss up through the bank and R2 to vctl and on through R1 to vin. It folds at the ends of the rows, so that each row is entered from below where the row beneath it ends. Each chain lies whole in one row. Bits 0 to 4 and the first dummy fill the bottom row and bit 5 alone fills the middle one, 32 segments each. R2, R1 and the last dummy take 26 places of the top row, from its right end. The generator takes the split that makes the widest row narrowest for the parameter set that it is given. The first dummy lies on the rail beside bit 0 at the right end of the bottom row, and the last closes the chain at the left end of the top row.

The six switches stand in a column right of the array, bit 0 at the bottom next to the rail. Each is turned by a quarter, so that its five fingers of 8 um run along the rows. The column is 21 um tall and sets the height of the control network. Every bank node has a vertical Metal2 lane of its own across the fingers of the switches, and reaches it from its joint on the free Metal3 level nearest the joint. bank1 to bank3 join the chain within eight segments of the column, bank4 in the middle of the bottom row and bank6 at the right end of the middle row. bank5 joins it at the left end of the bottom row and runs about 32 um across the array to the column.

The decoupling capacitor lies above the left end of the array, also turned, with its gate contact over a pad column of the array. vctl takes a Metal3 level at the bottom of the top row, near the joint of R2 and R1, which reaches from that column, where the capacitor drops onto it, across the switch column to a Metal2 stub at the ring's vctl rail. A Metal1 spine on the left takes vss to the capacitor and to the last dummy.

The generator plans these ways out of the array for the parameter set that it is given and stops with a message where it finds none. It also checks the Metal2 and Metal3 of every pair of nets for the kit's spacing before it writes the cell.

vin leaves on Metal3 to the left and the trim pins on Metal4 to the left at the height of their switches, both through the guard ring. trim0 and trim1 cross over the array. vdd leaves on Metal2 upwards at the top left, into the corner of the half that the readout row leaves free, and the buffered phases leave on Metal3 upwards through the guard ring, where the readout row of the half meets them (half note). vdd left downwards until the half was drawn, which moved it and took the core from 96.84 by 23.10 um (2237 um2) to 2225.4 um2.

The ring and the buffer row take the lower 15.6 um of the core beside the control network. The switch column sets the core's height, and the Metal1 that ties the buffers' vss rail to the guard ring fills the 5.4 um above the buffers.

.. list-table:: Layout figures
   :header-rows: 1

   * - cell
     - bounding box (um)
     - area from the LVS check (um2)
   * - vco_control
     - 40.12 by 21.00
     -
   * - vco_buffer
     - 6.15 by 8.47
     -
   * - vco_core
     - 96.84 by 23.10
     - 2237

The area is the figure of ``signoff run signoff/vco_adc.toml --only drc,lvs,pex`` on the layouts built from commit c7b5a12, with R1 at 13 segments, R2 at 12 and six bits, in which drc, lvs and pex passed on every cell. The bounding boxes are those of the same layouts, read with the klayout Python module. The first sizing's core, at commit 238182a, was 1586 um2.

The core grew from the 1440.7 um2 of the five-bit bank on the 2.5 um segment to 2237 um2. The six switches of W 40 um stack in a column that is taller than the ring with its buffers, and the 88 segments fold into rows of 32, which widen the control network to 40.12 um. The architecture's area budget gives ring, buffers and control 2500 um2 per half, so the core leaves 263 um2 of it.

Earlier in the trim change, with the 2.5 um segment and the W 28 um switch in 4 fingers, the same drc and lvs check passed on builds of seven other parameter sets, made in a copy of the project. We have not repeated these builds with the final segment and switch.

.. list-table:: Other parameter sets through drc and lvs
   :header-rows: 1

   * - bank bits
     - R1 (segments)
     - R2 (segments)
     - vco_core (um2)
   * - 1
     - 1
     - 1
     - 1233.7
   * - 2
     - 4
     - 6
     - 1281.5
   * - 3
     - 1
     - 10
     - 1345.1
   * - 3
     - 7
     - 6
     - 1345.1
   * - 4
     - 2
     - 20
     - 1504.4
   * - 5
     - 12
     - 3
     - 1440.7
   * - 6
     - 9
     - 15
     - 1920.6

In those builds six switches no longer fit the height of the ring with its buffers, so the core grew taller with a sixth bit, as it does in the final design.

The extraction of the core in the signoff run above puts 9.0 to 9.2 fF of wiring on ring_p0 to ring_p6 and 11.3 to 11.4 fF on ring_n0 to ring_n4 and ring_n6. These are the sums of the extracted capacitors on each net of the core's netlist. Each riser adds about 4 fF to its node, and p and n gain alike. The closure nets keep the excess of the ring note, with 17.6 fF on ring_p7, 16.5 fF on ring_n7 and 16.7 fF on ring_n5. vctl carries 41.7 fF of wiring and each trim pin 3.8 to 4.9 fF. The bank nodes carry 11.2 to 21.8 fF, the most on bank4 and bank5, which run furthest to the switch column.

First check
-----------

The deck ``benches/core_check.sp`` ramps vdd and vin from 0 V in 2 ns with every node at 0 V, holds the parameter set's trim code on the trim pins, loads each buffered phase with a capacitor for a sampler input and its wire (10 fF until the half note measured 2.5 fF), and runs 1.2 us at the lowest, middle and highest input. It prints the ring frequency over eight periods of p0 - n0 after the fourth, the mean vctl, the mean current from vin and the swing of p0. ``make core-check`` runs it on the schematic netlist, and ``VIEW=extracted`` runs it on the netlist of the last sign-off run.

We ran it with ``make bench-core_check`` at tt, 27 C and typ resistors, on the schematic netlist of commit c7b5a12, with R1 at 13 segments, R2 at 12 and code 42.

.. list-table:: vco_core at tt, 27 C, typ, code 42, schematic
   :header-rows: 1

   * - vin (V)
     - fVCO (MHz)
     - vctl (V)
     - from vin (uA)
     - swing of p0 (V)
   * - 0.785
     - 26.98
     - 0.475
     - 26.4
     - 0.523
   * - 0.88
     - 34.98
     - 0.507
     - 31.8
     - 0.558
   * - 0.975
     - 42.69
     - 0.535
     - 37.5
     - 0.589

The current from vin agrees with R1. At vin = 0.88 V, (0.88 - 0.507) V / 11.72 kOhm = 31.8 uA, as in the run. Of it, 0.507 V / 29.76 kOhm = 17.0 uA leaves through R2 and the 21 segments that code 42 leaves open, and 14.8 uA feeds the ring. The same count gives the ring 10.4 uA at the lowest input and 19.6 uA at the highest. The schematic leaves out the wiring and junction capacitance, so these frequencies stand above those of the extracted core. At the same code and corner the tuning note's extracted core runs 22 to 24% slower, much as the first sizing's did. The tuning bench sets the code and the range on the extracted core.

The first sizing's runs below, on the schematic netlist of commit 238182a and on the netlist that ``signoff run`` extracted from the same commit's layout, came from the deck's form at that commit. It ran the input at 0.3, 0.6 and 0.9 V and also printed the current from vdd.

.. list-table:: vco_core at tt, 27 C, typ, schematic / extracted
   :header-rows: 1

   * - vin (V)
     - fVCO (MHz)
     - vctl (V)
     - from vdd (uA)
     - from vin (uA)
     - swing of p0 (V)
   * - 0.3
     - 14.05 / 10.50
     - 0.416 / 0.419
     - 6.62 / 6.59
     - -2.08 / -2.13
     - 0.459 / 0.452
   * - 0.6
     - 23.50 / 18.02
     - 0.461 / 0.464
     - 6.24 / 6.21
     - 2.48 / 2.42
     - 0.508 / 0.499
   * - 0.9
     - 32.01 / 24.93
     - 0.495 / 0.499
     - 5.95 / 5.92
     - 7.21 / 7.15
     - 0.546 / 0.536

The core oscillates at all three inputs in both views. The currents agree with the network equation. At vin = 0.3 V the hand figure with the measured vctl is -2.0 uA through R1 and 6.5 uA through R2, 4.5 uA into the ring, and the schematic run gives -2.08 and 6.62 uA. The ring current runs from 4.5 to 13.2 uA across the input range. The simulated currents run 2 to 3% above the hand figures, about what the model's 6.23 kOhm per segment accounts for.

The frequency agrees with a charge count. Each period charges each of the 16 ring nodes and the 16 buffer outputs once to vctl, so the current is 16 (C_node + C_out) vctl f. The schematic run at vin = 0.3 V gives 4.5 uA, 0.416 V and 14.05 MHz, hence 48 fF per phase. Taking off the bench's 10 fF on each buffer output leaves 38 fF on each ring node. The gates on a ring node come to 52 fF at the full oxide capacitance (next main inverter 2.25 um2, auxiliary inverter 0.57 um2 and buffer 0.54 um2, at 15.4 fF/um2), of which a node swinging near threshold sees only part, and the schematic adds no junction or wiring capacitance. A swapped edge or a frequency off by a factor of two would not fit.

The extracted core runs 22 to 25% slower than the schematic one. Part of that is the wiring of the table above, and part is the drain and source junctions, which the schematic netlist leaves out because it gives no diffusion areas. A tt range of 10.5 to 24.9 MHz leaves the middle at 18.0 MHz, under the 22.5 to 27.5 MHz of the fvco_mid stretch row. Scaled by 0.75 for the slowest corner, the low end would fall to about 7.9 MHz, under the 10 MHz floor of the startup row. The curve also bends. The middle point lies 0.31 MHz above the chord in the extracted run, 2.1% of the span, which for a quadratic bend means a tuning error near 1.4% against the 0.75% row. All three were for the tuning bench to settle with the network, the input range and the device sizes, and the tuning note gives how they were settled.

Cost
~~~~

One run of the deck simulates 3.6 us. Our run above, on the schematic netlist of the final design, took 365 s on one core of the shared machine, about 101 s per simulated microsecond. A second run of the same deck, pinned to one core with ``taskset -c 0`` on the same shared machine, gave the same figures in 427 s. The first sizing's runs, repeated alone on one core with ``taskset -c 0``, took 208 s on the schematic netlist and 236 s on the extracted one, about 58 and 66 s per simulated microsecond. All of these are more than the 44 s per us that the architecture measured for a whole quantizer of 344 transistors. We have not found where the time goes. The tuning note gives the cost of the tuning bench.

The check is not a specification row. The tuning bench takes the figures over in step 2 of the build order, on two extracted cores at all five corners and under mismatch.
