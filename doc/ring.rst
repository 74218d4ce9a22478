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
     - 1.5 / 0.25
     - 3.0 / 0.25

The main to auxiliary ratio is about 4 to 1, and the PMOS is twice the NMOS width. These are starting sizes. The tuning bench on the extracted core decides the final ones. The start-up device has half the main inverter's length, so that each of its series pairs is as strong as one main inverter (section The trap at high vctl).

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

Start-up circuit
----------------

A crossed ring of even N has two still points besides its oscillation, and the start-up circuit frees it from both. It is level-sensitive, so it acts whenever the ring sits still, also when vctl arrives after the supply or drops out for a while.

- **The stopped pattern.** Each stage's two outputs are equal and the pattern alternates along the ring. The main inverters overpower the auxiliary latch in every stage, and the differential loop gain about that state is tiny.
- **The symmetric point.** A start from 0 V first settles where every node sits near half of vctl, each inverter at its switching point. Every device is then biased at half of vctl, deep in weak inversion at the cold corners, and the ring grows out of that point only as fast as those small currents allow. The C-element does nothing there, because all its inputs are equal.

The circuit has two parts.

.. list-table:: Start-up circuit at N = 8
   :header-rows: 1

   * - part
     - devices (W / L in um)
     - where
     - action
   * - C-element
     - two NMOS 1.5 / 0.25 and two PMOS 3.0 / 0.25 in series
     - vco_startup, in front of stage 0
     - drives stage 0's input b away from a while a equals the node two stages up the same chain (n5), which happens only in the stopped pattern
   * - stall sense
     - one NMOS 0.15 / 0.13 on each ring node, drains on the stall node
     - vco_buffer, one pair per stage
     - holds the stall node low while any ring node is high
   * - load
     - PMOS 0.15 / 0.5 from vctl, gate on vss
     - vco_stall, beside the buffer row
     - lifts the stall node when no sense device conducts
   * - kick
     - NMOS 0.5 / 0.13, gate on the stall node
     - vco_startup
     - pulls stage 0's input a (n7) to vss while the stall node is high

The C-element works as before. Its output drives b, one gate pair takes a, and the other takes the node two stages up the same chain (n5 for N = 8, p4 for a straight ring of 7). While the ring runs, that node leads a by two stage delays. The NMOS pair then conducts only while b is already low, and the PMOS pair only while b is already high, so the device only holds b where the ring has put it.

The stall sense watches every ring node. While the ring runs, about half of the 2N nodes sit at vctl at any moment, so the stall node stays near vss and the kick's gate far from its threshold. In our probes on the extracted core of commit b294084 (one thread each, outside the repository) it stayed under 2.5% of vctl at tt, ss_cold and ff_cold. In either stopped pattern half the nodes are high as well, and the C-element alone acts. At the symmetric point every sense device sees half of vctl on its gate and conducts little, and so does every node when vctl is still coming up. The load then lifts the stall node towards vctl, the kick pulls a to vss, and the ring leaves with a large signal: a low gives a high p0, so the first edge of p0 - n0 after the kick rises.

We sense all 2N nodes rather than a few. A stage's two nodes switch through the middle together, so a sense on one pair lifts the stall node at every edge of that stage. In our probes on the extracted core of commit b23ef91 with the devices added to its netlist (outside the repository), a sense on one pair let the stall node reach up to 66% of vctl at ff_cold while the ring ran, and a sense on two pairs half a ring apart up to 25% at ss_cold. With all 2N nodes one node is always firmly high, and every node carries the same sense load.

The load takes its current from vctl while the ring runs, 0.12 uA at ss_cold, 0.39 uA at tt and 0.62 uA at ff_hot (an operating point of the device alone with its drain near vss and vctl at 0.53, 0.52 and 0.45 V), a few percent of the ring's current, which the trim takes out with the rest of the network. It also sets how fast the stall node rises at the symmetric point: the node carries 12 fF of wiring, most of it the Metal4 bus along the buffer row. At ss_cold the stall node passes half of vctl 16 ns after the supply (tuning note, section Start-up floor). A longer load would take less current and start the cold ring later.

The kick lets go as soon as the ring's nodes leave the middle and one of them holds the stall node low again. Tying the load's gate to vss rather than to a ring node keeps it independent of the ring's state.

The trap at high vctl
---------------------

In the stopped pattern with even stages high, stage 0's inputs a and b sit low, and so does n5. The C-element's PMOS pair then pulls b up against the main NMOS of stage 7, whose gate p6 sits at vctl. That NMOS gains on the PMOS pair as vctl rises and at the hot, slow corner, and above some vctl the pair loses, b stays low and the ring stays in the stopped pattern. The odd polarity pits the NMOS pair against stage 7's main PMOS, which it overpowers. This is the trap that the architecture's probes found at the hot corners (design review, finding 21).

``benches/trap.sp`` (``make overrange``, tuning note, section Trap and overrange) starts the core from both stopped patterns at every input from the top of the full scale to the supply, in steps of 20 mV, with vctl at the running ring's value at that input. With the C-element at L 0.5 um, as long as the main inverter, the ring stuck only in the even pattern. On the extracted core of commit a166ec2 at ss, 125 C, wcs resistors and 1.32 V with code 14 it stuck from 1.14 V upward (vctl 0.608 V), and on the mismatch samples of ``make trap-samples`` at the same conditions from 1.04 V on sample 1, 40 mV over the top of that design's full scale, and already at 1.00 V, the top itself, on sample 3. The five locked corners and the other hot crossings ran free up to their supply.

We tried three stronger C-elements on copies of that design, each drawn, extracted and run with the same deck at ss, 125 C, wcs and 1.32 V with code 14 (one run each, outside the repository's build):

.. list-table:: Start from the stopped pattern with a stronger C-element
   :header-rows: 1

   * - C-element (W / L in um, NMOS and PMOS)
     - stuck starts of 34
     - ring at 1.0 V
     - vco_stage area
   * - 1.5 / 0.5 and 3.0 / 0.5 (commit a166ec2)
     - 10, from 1.14 V
     - 34.31 MHz
     - 53.7 um2
   * - 1.5 / 0.5 and 6.0 / 0.5
     - 0
     - 30.79 MHz
     - 73.0 um2
   * - 1.5 / 0.5 and 9.0 / 0.5
     - 0
     - 27.81 MHz
     - 92.4 um2
   * - 1.5 / 0.25 and 3.0 / 0.25
     - 0
     - 35.26 MHz
     - 53.7 um2
   * - 1.5 / 0.13 and 3.0 / 0.13
     - 0
     - 35.69 MHz
     - 53.7 um2

A wider PMOS sets the height of the PMOS row of every stage, so the ring grows and slows by 10 to 19%. Half the length doubles the pair's W/L in the same row and takes gate load off a and n5, and the ring runs 2.8% faster. The NMOS and PMOS pair share their gate columns, so both take the shorter length. We took 0.25 um rather than the kit's 0.13 um, which freed the ring as well in this run but stands at the kit's minimum length. We did not measure the leakage of either. The trap runs of the design itself are in the tuning note.

The parameter set gives the sizes as ``[startup.nmos]``, ``[startup.pmos]`` (the C-element), ``[startup.sense]``, ``[startup.load]`` and ``[startup.kick]``. The build refuses a C-element weaker than the main inverter it must overpower (W/L of either device under the main inverter's) and a load stronger than half of one sense device's W/L, because a running ring could then not hold the kick off. Each refusal names the parameter, as does a device under the kit's minimum of 0.15 um width or 0.13 um length.

Layout
------

Each stage has a vss rail with a substrate tap row at the bottom, an NMOS row, a band of three Metal2 tracks, a PMOS row and a vctl rail with a well tap row at the top. The device columns are, from left to right, the main inverter on a, the auxiliary inverter into p, the auxiliary inverter into n and the main inverter on b. The tracks carry a into the left edge and p out of the right edge on one track, b and n likewise on a second, and the stage's own n on the third. Abutted stages therefore join without any wiring in the ring cell.

The start-up cell sits between the left closure and stage 0, with a and b running through it: the C-element's two columns and the kick, whose drain lands on a's track. The two return wires of the closure run on Metal3, the one into a below the tracks and the one into b above them, so that neither crosses the other. Their vertical legs stand 0.65 um apart, which keeps them clear of the last stage's phase tap in the core. The lead of the C-element runs on Metal3 between the returns and takes n5 where the core's riser for that phase leaves the track.

Each phase buffer holds its two sense devices at the top of its NMOS row, right of the buffer's inverters, each with its gate pad on the Metal2 wire that brings its ring node into the buffer. Their drains rise to a Metal4 bus that runs low through the buffer row and abuts from buffer to buffer. The load sits in a cell of its own, drawn like a buffer and placed mirrored left of buffer 0, above the start-up cell. A Metal4 drop takes the stall node from the bus down across the ring's rail to the kick's gate, which lies below the tracks so that neither the kick's poly nor its pads pass under a or b. The extraction puts 12.0 fF of wiring on the stall node, 8.3 fF of it to vss.

.. list-table:: Layout figures
   :header-rows: 1

   * - cell
     - bounding box (um)
     - area from the LVS check (um2)
   * - vco_stage
     - 6.45 by 8.32 (abutment pitch 6.15)
     - 53.7
   * - vco_ring
     - 56.00 by 8.32
     - 465.9

The areas are the figures of ``signoff run signoff/vco_adc.toml --only drc,lvs,pex`` on the layouts of the commit that brought the stall sense, and the bounding boxes are those of the same layouts. The kick's column widened the ring by 1.11 um from the 54.89 um of commit 238182a. The stage's n-well reaches 0.15 um past its left edge, which the neighbour's well absorbs in the ring.

The closure wires load their nets more than the other phases. The extraction of the ring in the run of commit 238182a gives, as at commit 1c67b94, a total wiring capacitance of 5.1 to 5.2 fF on p0 to p6 and 7.2 to 7.3 fF on n0 to n4 and n6 (n carries the third track), against 13.2 fF on p7, 12.1 fF on n7 and 12.1 fF on n5, the lead. Stage 7 is therefore slower than the others. A fixed spacing error between phases enters the code as the first difference of a bounded error, like the quantization error itself, so it is shaped too. We have not measured its cost. A trial layout with the long wires on Metal5, not kept, lowered p7 only to 12.6 fF, since most of the excess is coupling between the long wires and to the rails, so we kept Metal3.

Load of the start-up circuit
----------------------------

We compared the extracted vco_core of this design with that of commit b23ef91, the last without the stall sense. The wiring on a ring node grew by 0.23 to 0.27 fF on p0 to p6 and 0.27 to 0.32 fF on n0 to n4 and n6, by 0.50 fF on n5, the lead, and by 0.58 and 1.04 fF on p7 and n7, whose closure wires now cross the kick's column too. Each node also carries one sense gate. Four of them on four nodes slowed the ring by 0.11% at tt and 0.88 V with their drains on vss, and 1 fF on the same four nodes by 0.51%, so a sense gate weighs 0.22 fF. The same probe with 1 fF on all sixteen nodes slowed the ring by 2.02%, so a node's own load weighs about 49.5 fF (extracted core of commit b23ef91, one thread each, outside the repository).

.. list-table:: Load added to each ring node
   :header-rows: 1

   * - nodes
     - wiring (fF)
     - sense gate (fF)
     - kick drain (fF)
     - share of about 49.5 fF
   * - p0 to p6, n0 to n4, n6
     - 0.23 to 0.32
     - 0.22
     -
     - 0.9 to 1.1%
   * - n5 (lead)
     - 0.50
     - 0.22
     -
     - 1.5%
   * - p7
     - 0.58
     - 0.22
     -
     - 1.6%
   * - n7 (a)
     - 1.04
     - 0.22
     - about 0.5
     - 3.6%

So the sense adds about 1% to a regular phase, and the closure nodes carry more, n7 about 3.6% with the kick's drain. The kick's drain capacitance is the model's overlap of 0.64 fF per um of width at a gate held low, not measured on its own. The load's 0.1 uA from vctl slows the ring too. At code 45 and 0.88 V at tt, the core of commit b294084 (the stall sense on the old network) ran at 26.28 MHz against 26.93 MHz for commit b23ef91, 2.4% slower, on ``benches/phase_spacing.sp`` (``make core-phase_spacing``) at 27 C, one thread each.

The same runs give the spacing of the sixteen edges of the buffered phases, each stage's rising and falling zero crossing of p_k - n_k against its ideal place (``terraphase.spacing``). With the start-up circuit the worst edge lies 616.6 ps, 25.9% of the ideal step, from its place, and the edges scatter by 336 ps rms. Without it the figures were 574.9 ps, 24.8% of the step, and 316 ps rms. The pattern is the same in both: the longest gaps fall around stage 7, and the rising and falling edges of stage 0 and stage 7 sit 400 to 450 ps apart. On this design at its own code 41 and 0.8875 V the worst edge lies 648.6 ps, 25.9% of a step, from its place at 24.99 MHz. A run at a 20 ps step limit moved every edge by at most 0.6 ps.

Start-up check
--------------

The deck ``benches/ring_start.sp`` puts the ring beside eight bare stages closed the same way without the start-up circuit. The ring has its eight phase buffers and the stall node's load, as vco_core has them, so its stall sense works, and the bare stages carry no buffers. Each is fed through 20 kOhm with 1 pF on its vctl. The deck starts both from the stopped pattern with vctl held (late = 0), and from 0 V on every node with the input rising from 0 V between 20 and 60 ns (late = 1), at three input levels. It prints the peak-to-peak differential swing of stage 3 between 0.5 and 1 us. ``make ring-start CORNER=ss TEMP=-40`` runs one process corner and temperature.

With the stall sense we ran ``make ring-start`` at tt and 27 C only, on the schematic netlist of the commit that brought it. The ring ran in all six starts, with a swing of 0.834, 0.935 and 1.051 V at 0.45, 0.55 and 0.7 V from either start, against 0.845, 0.952 and 1.076 V for the bare stages, whose nodes carry no buffer inputs. The table below holds the earlier runs, with the C-element alone, at five process and temperature pairs, with the deck and the generator of commit 852b340. The ring with its start-up device ran in all 30 starts. The bare stages stayed stopped in four of them, all at the ss corner. We did not run the other four pairs again.

.. list-table:: Swing of stage 3, peak to peak (V), ring with the C-element alone and bare stages, commit 852b340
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

The check runs on the schematic netlist and is no specification row. The startup row of the tuning bench takes the starts on the extracted core, and the tuning note's section Start-up floor gives the escape from the symmetric point on the node voltages of the extracted core.
