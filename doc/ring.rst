Delay stage and ring
====================

This note covers the first two cells of the quantizer, ``vco_stage`` and ``vco_ring``, as the generator draws them from ``designs/vco_adc.toml``. Both are clean in the sign-off's DRC, LVS and extraction.

Delay stage
-----------

A stage is a pseudo-differential pair of main inverters with two cross-coupled auxiliary inverters between the outputs, after the driver of the slide "VCO-ADC: drivers" in "Continuous Time Sigma Delta Modulators and VCO ADCs". All eight devices run from vctl and vss, and the n-well sits at vctl.

.. list-table::
   :header-rows: 1

   * - device
     - NMOS W / L (um)
     - PMOS W / L (um)
   * - main inverter
     - 1.5 / 0.5
     - 3.0 / 0.5
   * - auxiliary inverter
     - 0.38 / 0.5
     - 0.75 / 0.5
   * - start-up device, each of two in series
     - 1.5 / 0.5
     - 3.0 / 0.5

The main to auxiliary ratio is about 4 to 1, and the PMOS is twice the NMOS width. These are starting sizes. The tuning bench on the extracted core decides the final ones.

.. list-table:: Ports of vco_stage
   :header-rows: 1

   * - port
     - direction
     - description
   * - a, b
     - in
     - inputs of the two main inverters
   * - p, n
     - out
     - outputs, p = not a and n = not b
   * - vctl, vss
     - supply
     - ring node and ground

Ring
----

The ring abuts N stages in a row (N = 8 in the parameter set). Each stage inverts the differential signal, so an even ring closes crossed (the last p into the first b, the last n into the first a) and an odd ring closes straight. The generator refuses any other closure and any N below 3.

.. list-table:: Ports of vco_ring
   :header-rows: 1

   * - port
     - direction
     - description
   * - p0 to p7, n0 to n7
     - out
     - phase pair of each stage
   * - vctl, vss
     - supply
     - ring node and ground

Start-up device
---------------

The crossed ring also holds still in the stopped pattern, where each stage's two outputs are equal and the pattern alternates along the ring. The main inverters then overpower the auxiliary latch in every stage, and the differential loop gain about that state is tiny. A device that only acts while the supply rises does not help when vctl arrives later than the supply or drops out for a while, so ours is level-sensitive.

It is a C-element of two NMOS and two PMOS in series, placed in front of stage 0. Its output drives stage 0's input b, one gate pair takes stage 0's input a, and the other takes the node two stages up the same chain (n5 for N = 8, p4 for a straight ring of 7). That node equals a in the stopped pattern, so the device pulls b away from a and the pattern breaks. While the ring runs, the node leads a by two stage delays. The NMOS pair then conducts only while b is already low, and the PMOS pair only while b is already high, so the device only holds b where the ring has put it. The cost is a little extra load on stage 0's inputs and on n5.

Layout
------

Each stage has a vss rail with a substrate tap row at the bottom, an NMOS row, a band of three Metal2 tracks, a PMOS row and a vctl rail with a well tap row at the top. The device columns are, from left to right, the main inverter on a, the auxiliary inverter into p, the auxiliary inverter into n and the main inverter on b. The tracks carry a into the left edge and p out of the right edge on one track, b and n likewise on a second, and the stage's own n on the third. Abutted stages therefore join without any wiring in the ring cell.

The start-up device sits between the left closure and stage 0, with a and b running through it. The two return wires of the closure run on Metal3, the one into a below the tracks and the one into b above them, so that neither crosses the other. Their vertical legs stand 0.65 um apart, which keeps them clear of the last stage's phase tap in the core. The lead of the start-up device runs on Metal3 between the returns and takes n5 where the core's riser for that phase leaves the track.

.. list-table:: Layout figures
   :header-rows: 1

   * - cell
     - bounding box (um)
     - area from the LVS check (um2)
   * - vco_stage
     - 6.45 by 8.32 (abutment pitch 6.15)
     - 53.7
   * - vco_ring
     - 54.89 by 8.32
     - 456.7

The areas are the figures of ``signoff run signoff/vco_adc.toml`` on the layouts of commit 238182a, and the bounding boxes are those of the same layouts. The ring grew by 0.2 um from the 455.0 um2 of commit 1c67b94 when the closure legs moved apart. The stage's n-well reaches 0.15 um past its left edge, which the neighbour's well absorbs in the ring.

The closure wires load their nets more than the other phases. The extraction of the ring in the run of commit 238182a gives, as at commit 1c67b94, a total wiring capacitance of 5.1 to 5.2 fF on p0 to p6 and 7.2 to 7.3 fF on n0 to n4 and n6 (n carries the third track), against 13.2 fF on p7, 12.1 fF on n7 and 12.1 fF on n5, the start-up lead. Stage 7 is therefore slower than the others. A fixed spacing error between phases enters the code as the first difference of a bounded error, like the quantization error itself, so it is shaped too. We have not measured its cost. A trial layout with the long wires on Metal5, not kept, lowered p7 only to 12.6 fF, since most of the excess is coupling between the long wires and to the rails, so we kept Metal3.

Start-up check
--------------

The deck ``benches/ring_start.sp`` puts the ring beside eight bare stages closed the same way without the start-up device. Each is fed through 20 kOhm with 1 pF on its vctl. The deck starts both from the stopped pattern with vctl held (late = 0), and from 0 V on every node with the input rising from 0 V between 20 and 60 ns (late = 1), at three input levels. It prints the peak-to-peak differential swing of stage 3 between 0.5 and 1 us. ``make ring-start CORNER=ss TEMP=-40`` runs one process corner and temperature.

We ran it with ``make ring-start`` on the schematic netlist at five process and temperature pairs, with the deck and the generator of commit 852b340. The ring with its start-up device ran in all 30 starts. The bare stages stayed stopped in four of them, all at the ss corner.

.. list-table:: Swing of stage 3, peak to peak (V), ring with start-up device and bare stages
   :header-rows: 1

   * - corner
     - start
     - 0.45 V
     - 0.55 V
     - 0.7 V
   * - tt, 27 C
     - stopped pattern
     - 0.844 / 0.845
     - 0.949 / 0.952
     - 1.072 / 1.076
   * - tt, 27 C
     - late input
     - 0.844 / 0.845
     - 0.949 / 0.952
     - 1.072 / 1.076
   * - ss, -40 C
     - stopped pattern
     - 0.904 / 0.904
     - 1.034 / 1.035
     - 1.168 / 1.171
   * - ss, -40 C
     - late input
     - 0.860 / 1.1e-10
     - 1.034 / 1.3e-6
     - 1.168 / 1.171
   * - ss, 125 C
     - stopped pattern
     - 0.833 / 0.835
     - 0.947 / 6.5e-13
     - 1.084 / 6.0e-13
   * - ss, 125 C
     - late input
     - 0.833 / 0.835
     - 0.947 / 0.950
     - 1.084 / 1.089
   * - ff, -40 C
     - stopped pattern
     - 0.824 / 0.825
     - 0.916 / 0.918
     - 1.022 / 1.025
   * - ff, -40 C
     - late input
     - 0.824 / 0.825
     - 0.916 / 0.918
     - 1.022 / 1.025
   * - ff, 125 C
     - stopped pattern
     - 0.706 / 0.710
     - 0.798 / 0.802
     - 0.912 / 0.918
   * - ff, 125 C
     - late input
     - 0.706 / 0.710
     - 0.798 / 0.802
     - 0.912 / 0.918

A running ring swings each output between vss and vctl, so the differential swing should be a little under twice vctl, and vctl a little under the input. The 0.844 V at tt and a 0.45 V input fits a vctl of 0.42 V after the drop across the feed resistor. Every running entry lies between 1.3 and 2.0 times its input level, the lowest ratio at ff and 125 C and 0.7 V, where the ring draws the most current through the feed resistor.

The check is not yet on the extracted netlist and not a specification row. The startup row of the tuning bench takes it over in step 2 of the build order, with a start from the stopped pattern and one with the supply settled and the input stepping up from 0 V.
