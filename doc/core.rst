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
   * - vdd, vss
     - supply
     - 1.2 V and ground

Control network
---------------

The input drives vctl through R1, and R2 from vdd adds a bias current into vctl. This is the linear VCO of the slides "Ghent University linear VCO circuit" in "Continuous Time Sigma Delta Modulators and VCO ADCs". The ring draws

    I = (vin - vctl) / R1 + (vdd - vctl) / R2

and its frequency follows that current far more closely than it follows vctl. R2 can return to vss instead (``control.r2_return``), which removes the supply term. Both returns build. A build of commit 238182a with ``r2_return = "vss"`` passed drc, lvs and pex in ``signoff run signoff/vco_adc.toml --only drc,lvs,pex``, with a core of 1572.6 um2. The tuning bench decides between the two at all corners.

The tuning study has since set R1 to 6 segments, R2 to 7 and the input to 0.375 to 0.575 V (tuning note). The figures in this note are for the first sizing below, at the commits that they name.

Both resistors are chains of one rppd unit segment, so their ratio holds over the resistor corners. The segments stand side by side in one row, R1 from the left and R2 from the right, so that both chains end on vctl in the middle of the row. A dummy segment tied to vss closes each end of the row.

.. list-table:: Control network in the parameter set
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

These are starting values, chosen from a sweep of the ring with its buffers against an ideal vctl at tt. That sweep, which is not kept, gave 11.1 MHz at 3.4 uA and 21.0 MHz at 7.5 uA, so a tt range near 14 to 32 MHz needs about 4.5 to 13 uA. The network above gives that current over 0.3 to 0.9 V. The tuning bench sizes the range and the network from the spread it measures.

Decoupling capacitor
~~~~~~~~~~~~~~~~~~~~

The NMOS on vctl carries the ring's edge currents. Its pole with R1 must stay above 20 MHz. We bound its capacitance by the oxide capacitance, which it only reaches in strong inversion. With tox 2.24 nm from the kit's model card,

    Cox = 3.9 x 8.854e-12 F/m / 2.24 nm = 15.4 fF/um2
    C = 15.4 fF/um2 x 3 um x 2 um = 92.5 fF
    f(R1) = 1 / (2 pi x 57.4 kOhm x 92.5 fF) = 30.0 MHz

At wcs and 125 C, R1 grows by about 10% for the sheet and 1.7% for temperature, to about 64 kOhm, and the pole falls to about 27 MHz. Without the ring, the node also sees R2, and the pole of vin to vctl is 1 / (2 pi x 39.0 kOhm x 92.5 fF) = 44.2 MHz. The ring lowers the node resistance further, so in the core the pole lies higher still.

The deck ``benches/control_pole.sp`` checks this on ``vco_control`` alone. It holds vctl at 1.2 V, where the capacitor is in strong inversion, and finds the -3 dB point of vin to vctl. A second point at vin = 0.6 V leaves vctl at 0.79 V. Beside it a lone unit segment gives the kit model's resistance. We ran it with ``make control-pole`` at five corners on the schematic netlist of commit 0a95ff3.

.. list-table:: Pole of vin to vctl on vco_control, without the ring
   :header-rows: 1

   * - corner
     - unit segment (kOhm)
     - pole at vctl 1.2 V (MHz)
     - pole at vctl 0.79 V (MHz)
     - with R1 alone, from the pole at 1.2 V (MHz)
   * - tt, 27 C, typ
     - 6.23
     - 46.8
     - 48.4
     - 31.8
   * - ss, -40 C, wcs
     - 6.79
     - 43.9
     - 45.4
     - 29.8
   * - ss, 125 C, wcs
     - 6.97
     - 43.7
     - 45.4
     - 29.7
   * - ff, -40 C, bcs
     - 5.58
     - 50.3
     - 51.6
     - 34.1
   * - ff, 125 C, bcs
     - 5.72
     - 50.2
     - 51.7
     - 34.1

The last column scales the pole by (R1 || R2) / R1 = 19 / 28, which holds at every corner because both resistors are of one kind. The kit's model gives 6.23 kOhm per segment at tt, 2.3% under the hand figure, so the hand pole with the model's resistors and the 92.5 fF bound is 45.2 MHz. The simulated 46.8 MHz is 3.6% above it, which puts the capacitor at 89 fF in strong inversion. Every entry with R1 alone stays above 20 MHz, the lowest being 29.7 MHz at ss, 125 C and wcs.

Phase buffers
-------------

Each ring output drives one inverter in the vctl domain, NMOS 0.6 / 0.3 um and PMOS 1.2 / 0.3 um, about a quarter of a main inverter's gate area. The inverter on the ring's n drives the core's p, and the one on the ring's p drives the core's n, so that each output pair keeps the sense of its stage. Every ring node sees one buffer gate and one riser, so the load is the same on every phase.

The buffers of one stage form the cell ``vco_buffer``, drawn at the stage pitch and placed mirrored onto the ring so that both share the vctl rail and its n-well. Each phase leaves the ring on a Metal4 riser from its track. The p riser starts on the first track and lands on the buffer's second, and the n riser the other way round, so that all 16 risers have one length. The start-up device's lead takes n5 at the same spot as its riser.

Guard ring
----------

A ptap ring, 0.3 um of Activ with a contact row under a Metal1 band, encloses the control network, the ring and the buffers. It is sized from their bounding box and the clearance ``guard.clearance`` (0.6 um), and Metal1 ties it to the vss rails of the ring and of the buffer row. The generator refuses a negative clearance, which would put the ring inside its contents, and one under 0.24 um, the kit's space from a substrate tie to an n-well. The n-wells of the ring and the buffers carry their own ntap rows in the shared vctl rail, so no ntap ring is needed. In the schematic the guard ring is part of vss.

Layout
------

The control network sits left of the ring in the same row, with the decoupling capacitor between the resistor row and the ring. Its vss rail continues the ring's. vin leaves on Metal2 to the left, vdd on Metal2 downwards, and the buffered phases on Metal3 upwards through the guard ring, where the readout row of the half will meet them.

.. list-table:: Layout figures
   :header-rows: 1

   * - cell
     - bounding box (um)
     - area from the LVS check (um2)
   * - vco_control
     - 32.18 by 14.26
     -
   * - vco_buffer
     - 6.15 by 8.47
     -
   * - vco_core
     - 88.90 by 17.84
     - 1586

The area is the figure of ``signoff run signoff/vco_adc.toml`` on the layouts of commit 238182a, and the bounding boxes are those of the same layouts. The architecture's area budget gives ring, buffers and control 2500 um2 per half.

The extraction of the core in the same run puts 9.2 fF of wiring on ring_p0 to ring_p6 and 11.3 to 11.4 fF on ring_n0 to ring_n4 and ring_n6. Each riser adds about 4 fF to its node, and p and n gain alike. The closure nets keep the excess of the ring note, with 17.6 fF on ring_p7, 16.6 fF on ring_n7 and 16.7 fF on ring_n5. vctl carries 40.4 fF of wiring.

First check
-----------

The deck ``benches/core_check.sp`` ramps vdd and vin from 0 V in 2 ns with every node at 0 V, loads each buffered phase with 10 fF for a sampler input and its wire, and runs 1.2 us at the lowest, middle and highest input. It prints the ring frequency over eight periods of p0 - n0 after the fourth, the mean vctl, the mean currents from vdd and from vin, and the swing of p0. ``make core-check`` runs it on the schematic netlist, and ``VIEW=extracted`` runs it on the netlist of the last sign-off run.

We ran it with ``make core-check`` and ``make core-check VIEW=extracted`` at tt, 27 C and typ resistors, on the schematic netlist of commit 238182a and on the netlist that ``signoff run`` extracted from the same commit's layout.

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

The extracted core runs 22 to 25% slower than the schematic one. Part of that is the wiring of the table above, and part is the drain and source junctions, which the schematic netlist leaves out because it gives no diffusion areas. A tt range of 10.5 to 24.9 MHz leaves the middle at 18.0 MHz, under the 22.5 to 27.5 MHz of the fvco_mid stretch row. Scaled by 0.75 for the slowest corner, the low end would fall to about 7.9 MHz, under the 10 MHz floor of the startup row. The curve also bends. The middle point lies 0.31 MHz above the chord in the extracted run, 2.1% of the span, which for a quadratic bend means a tuning error near 1.4% against the 0.75% row. All three are for the tuning bench to settle with the network, the input range and the device sizes.

Cost
~~~~

One run of the deck simulates 3.6 us. Run again alone on one core with ``taskset -c 0``, it took 208 s on the schematic netlist and 236 s on the extracted one, about 58 and 66 s per simulated microsecond for one core. That is more than the 44 s per us that the architecture measured for a whole quantizer of 344 transistors. We have not yet found where the time goes. The tuning bench, with two cores and eleven input steps, will have to be budgeted from this figure.
The check is not a specification row. The tuning bench takes the figures over in step 2 of the build order, on two extracted cores at all five corners and under mismatch.
