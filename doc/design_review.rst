Design review findings
======================

The architecture was reviewed before any design work, and the plan was changed for each finding. The table below says, for each finding, where the project now answers it. A finding whose part is not built yet names the build step that will bring its test, in the numbering of the architecture's build order.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 7 22 21

   * - #
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - 1
     - A single-ended quantizer can't hold the SNDR over corners.
     - The hand model put the quadratic tuning coefficient between -0.010 and +0.017 over corners and supply, while 54 dB needs about 0.003.
     - high
     - The baseline is a pseudo-differential pair whose codes are subtracted, which cancels even-order distortion.
     - The tuning bench runs two extracted vco_core instances at the five corners and five mismatch samples in ``signoff run`` and writes both curves for the model (tuning note). Step 3 brings the row sndr_model from the pair's curves.
   * - 2
     - A 1024-point SNDR is one draw of the quantization pattern.
     - Over ring start phases an ideal quantizer scattered by 2.4 dB, and a 1.5 dB agreement on SNDR passed a perfect model only part of the time.
     - high
     - The target is the model's 1st percentile over start phases, and model agreement is judged on signal, harmonics and 1 to 25 MHz noise.
     - The model's 1st percentile over 300 start phases is the row sndr_model (model note). The spectrum analysis reports a harmonic's sign, and a curve scaled by two moves the model's signal by 6 dB (tests). Step 6 brings the agreement check itself.
   * - 3
     - The noise slope can't be fitted on 1024 points.
     - With the tone at bin 3 the harmonics cover every bin of the fit range, and keeping them scattered the slope by 4 dB per decade.
     - high
     - The binding row is noise_shaping (5 to 25 MHz over 1 to 5 MHz), and the 20 dB per decade slope is fitted on long model records.
     - Unit cases on white, first-order and second-order sequences, and the slope check on the extracted tt curves after ``signoff run`` in ``.ci/run`` (model note). The fit takes each band's median, because the tones of a quantizer on a sine pulled a mean fit to 16 dB per decade.
   * - 4
     - The corner spread is about twice the planned one, and the locked extremes were the mild corners.
     - At ff_cold the low rppd corner put fmax at 47 to 48 MHz, over the 45 MHz row.
     - high
     - Five locked corners, the tt range sized from the measured spread, R2 returned to VSS as an option, and the crossings run outside CI.
     - The tuning bench runs at the five locked corners in CI and at six crossings outside it, with the frequency trim chosen at 1.2 V and 27 C. fmin runs from 16.0 MHz (ff_cold) and fmax to 38.1 MHz (ff_hot). The swing study returned R2 to vss and sized the trim, the network and the input range from the measured rings (tuning note).
   * - 5
     - CI does not fit 60 minutes on 2 cores.
     - Four sndr runs with everything else came to 65 to 78 minutes.
     - high
     - The budget is kept in wall-clock minutes on 2 cores and brought down by a leaner slice and simulator settings, never by dropping a corner, row, record or fault.
     - ``.ci/run`` timed under ``taskset -c 0,1`` at every step. The readout slice counts 40 transistors, so a half holds 421 before its clock buffer against the 380 of the estimate (readout note). With the sndr bench at three corners, ``.ci/run`` took 65.7 minutes on 8 cores on commit 98d11f6, and a half run costs 38 to 41 core-minutes at N = 8 (sndr note, sections CI time and Cost of a half run). The 2-core run was not timed with it, and its user time puts it near 3.5 to 4 hours. After the network was re-sized for the stall sense, CI on 50528f2 took 30.4 minutes on 8 cores with 214 minutes of user time (sndr note, section CI time). The 2-core run is still not timed, and the figure stands as the open item ``release1:ci_time``.
   * - 6
     - The crossed ring has a stable stopped state, and crossing an odd ring latches it.
     - For odd N a crossed loop has positive gain and never runs. For even N the pattern with each stage's two outputs equal holds itself.
     - medium
     - The generator crosses only even rings and closes odd rings straight, and refuses any other closure. The ring carries a start-up device at stage 0.
     - Unit tests for N = 7 straight, N = 8 crossed, and both wrong closures. The deck ``benches/ring_start.sp`` starts the ring from the stopped pattern at five corners. Step 2 brings the startup row at every corner.
   * - 7
     - The missized_degeneration fault is caught for a large error in one direction only.
     - R1 30% low gave 1.17% tuning error, while 20% low or twice too large stayed under 0.75%.
     - medium
     - The patch mis-sizes R1 in the direction and size that the row sees, and the other direction is run once and recorded.
     - Not caught. On the trimmed design the patch draws R1 with nine segments instead of thirteen, which gave 0.611% at ff_cold against the 0.75% row, and the sizing model kept every count from 5 to 19 under the row (tuning note). The open item ``vco_adc:faults:missized_degeneration`` stands for it.
   * - 8
     - Losing one phase costs about 2 dB, which the sndr row does not see.
     - Cutting a sampler input removed one phase and cost about 2 dB in the ideal model.
     - medium
     - open_phase_flop cuts the wire between the two flip-flops instead, and the input cut is kept as a second fault, listed as a miss while the margin is larger.
     - Not built yet. The readout slice they cut is built (readout note), and the open items ``release1:fault_open_phase_flop`` and ``release1:fault_open_phase_input`` stand for the two faults until step 6 brings the sndr bench that they must fail.
   * - 9
     - The SNDR figure took the code's mean for noise.
     - A mean of 4 to 5 counts leaked into bin 1 through the window and gave -4.2 dB on an ideal quantizer.
     - low
     - The mean is removed before the window.
     - The unit case of an offset added to a bin-3 sine leaves the SNDR unchanged (``tests/test_spectrum.py``).
   * - 10
     - The white-noise SQNR formula is optimistic.
     - At a 20% smaller span the model gave 55.9 dB mean where the formula gave 59.7 dB.
     - medium
     - Every SNDR budget comes from the phase-domain model at the measured span.
     - The model runs on every corner's measured curves in the row sndr_model. It gave 40.8 to 48.3 dB at the first design's 5.69 MHz tt span (model note) and gives 49.0 to 54.2 dB at the trimmed design's 12.8 MHz (tuning note).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 22 22

   * - #
     - case
     - what we ran
     - fix
     - state
   * - 1
     - The ring stays in the stopped pattern when vctl comes up after the supply, because a start-up device that acts only on the supply ramp has already let go.
     - ``make ring-start`` at the five corners: eight bare stages against the ring with its start-up device, from the stopped pattern with vctl held, and from 0 V with the input arriving late. The bare stages stayed stopped in four of 30 starts, all at the ss corner, which shows the case. The ring with its start-up device ran in all 30. The figures are in the ring note.
     - The start-up device is level-sensitive. It compares stage 0's two inputs through the ring itself and acts whenever vctl is up, with no reference to the supply ramp.
     - Fixed in the ring. The tuning bench starts the extracted core from 0 V with the input and the supply together, and from the stopped pattern with both up. A start with the input arriving after the supply runs only in ``make ring-start``, on the schematic ring.
   * - 2
     - Three ring periods within 300 ns need at least 10 MHz at the slowest corner and lowest input, which narrows the frequency window and costs SNDR. A slow supply ramp would also let the ring run before the 90% point.
     - Nothing simulated. The 10 MHz floor follows from the row's definition alone.
     - The tuning bench must ramp its supply fast (within a few ns) so that the start is judged from the 90% point, and the frequency window and the number of phases must be sized with the 10 MHz floor at ss_cold.
     - The tuning bench ramps the supply in 1 ns and measures from its 90% point. The start at ss_cold was measured at 11, 12 and 13 MHz, and the window's floor became about 18.5 MHz there (finding 15). The start at ss_cold takes 183.6 ns in the ``signoff run`` on the sources of commit c7b5a12. The cost in span is large (tuning note), and N is the next build step.

Findings of the review of the frequency trim and the swing
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 7 22 21

   * - #
     - finding
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - 11
     - The trim widens the window but does not straighten the curve.
     - The first design's error grew by 0.06 to 0.09 points per MHz of tt span, so a 20 MHz span would read 1.2 to 1.7% against the 0.75% row, and the pair does not cancel a cubic bend.
     - high
     - A linearity budget (the whole bend within the row, its odd part within about 0.15% of span at every corner), the error and odd part reported for every candidate and across the codes, and the trim placed so that the curve's shape moves little over its codes.
     - The tuning bench prints the odd part beside the error for each instance at every corner and sample. In the ``signoff run`` on the sources of commit c7b5a12 the error reads 0.086 to 0.564% and the odd part 0.006 to 0.077% at the locked corners. The sizing study reports both per MHz of span and across the codes, and put the bank in R2 after comparing it with R1 alone and with R1 and R2 together (tuning note, sections Frequency trim and Swing study). The tt span is 12.8 MHz against the 20 MHz target, and sndr_model stays open.
   * - 12
     - A trim searched at each corner's own supply hides the supply term.
     - An ss part trimmed to 25 MHz at 1.2 V fell to about 19.7 MHz at 1.08 V and -40 C in the first design.
     - high
     - The code is chosen at 1.2 V and 27 C with the corner's process and resistor models and held at the corner's supply and temperature, and R2's return is decided again.
     - The tuning bench searches each instance's code at 1.2 V and 27 C with the corner's models and holds it for the starts and the staircase, and prints the codes. The search's choice equals the sweep over every code (``benches/trim_sweep.sp``). R2 returns to vss, after the scan found 14.2 MHz of tt span with R2 to vdd against 17.8 MHz with vss. The six crossings ran with their codes held (tuning note).
   * - 13
     - N = 16 breaks the current row.
     - At 12.5 uA a slice and 40 uA of clock, N = 16 puts the pair near 520 uA against 500 uA.
     - high
     - N stays at 8, 10 or 12 until the current bench measures a slice, and the current is budgeted at 1.32 V for each N.
     - The current bench runs the extracted half at the five corners in ``signoff run``. At N = 8 the pair draws 106.8 to 162.5 uA from VDD (ff_hot the most) and 53 to 78 uA from its inputs in the CI run on commit aeadcca, and a hand figure at tt lies 2.1% below the bench (half note, section Supply current). The current per N is not measured yet and comes with the choice of N (build step 9). N stays at 8.
   * - 14
     - The CI budget left out large terms.
     - The current bench, the trim searches and the fault copies' rebuild and extraction were not counted, and in-band SNDR cannot judge simulator settings.
     - high
     - Every term counted with its critical path, settings judged on signal power and 1 to 25 MHz noise against a 100 ps, reltol 1e-4 run, and an N = 12 half run timed before the sndr bench.
     - The tuning bench's cost with the search is about 6.8 core-minutes a run, against 2.3 before (tuning note). ``.ci/run`` is timed on its machine and under ``taskset -c 0,1`` at every step. The half's cost per us at N = 8, 12 and 16 and the two settings at tt are in the half note. The sndr note judges the bench's setting against the reference on one tt record by signal power, 1 to 25 MHz noise and shaping, and gives a half run with its search at N = 8 (38 to 43 core-minutes) and the cost per us at N = 12 and 16 after it (sndr note, sections Simulator settings and Cost of a half run). The tuning bench's search runs at the relaxed setting, which chose the same codes.
   * - 15
     - The start-up floor had no margin.
     - Escape from the stopped pattern slows as the ring slows, and the first try's start from 0 V at 14.2 MHz ran 76 ns past its three periods.
     - medium
     - The window takes 13.5 MHz at the slowest corner until the start is measured at ss_cold from both start states with the lowest input near 11, 12 and 13 MHz.
     - The start at ss_cold from both start states with fmin near 11, 12 and 13 MHz, recorded in the tuning note's section Start-up floor. The start from 0 V was the slow one, and the window's floor became about 18.5 MHz at ss_cold and 15.5 MHz at ff_cold. With the stall sense (ring note, section Start-up circuit) ``make floor`` measured it again at ss_cold, ff_cold and the crossing of ss, -40 C and bcs resistors from 11 to 16 MHz, and the floor is now 12.5 MHz at ss_cold and 12.0 MHz at ff_cold.

Findings of the review of the budgets after the trim
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 7 22 21

   * - #
     - finding
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - 16
     - The CI budget is closed at N = 8, a phase count the SNDR rows rule out.
     - If a half run costs N squared, 20 core-minutes at N = 8 become about 80 at N = 16, and one spec run and one fault run in series pass the 120 minutes at which nothing lands.
     - high
     - N is taken from the rows and the CI limit together, on the half's measured cost per us at N = 8, 12 and 16 and a projection of CI with every term.
     - The cost of 1 us of the extracted half at N = 8, 12 and 16, at both settings, with its split between the core, the slices and the clock's edges, is in the half note (section Cost of a half run). The projection of CI per N and the choice of N come with build step 9.
   * - 17
     - The kickback probe did not separate the load from the kick.
     - The probe compared vco_core with 10 fF loads against the core with slices and a running clock, so the lighter load of a slice input and the kick changed together.
     - high
     - The tuning bench's load is set from the extracted slice input and its wire, and a kickback remedy is weighed only on what the sndr bench and the model agreement show.
     - ``benches/phase_load.sp`` measures the extracted slice's input at 2.1 to 2.7 fF and the extraction adds 0.1 fF of wire, so the tuning bench and the decks that stand for the slices carry 2.5 fF. The extracted half with its clock running reads 0.05 to 0.38% under the tuning bench at tt, ss_cold and ff_hot at the lowest, middle and highest input, and from 0.47% under to 0.09% over it at all five corners with the current bench's trtol 20 (half note, section The half against the tuning bench).
   * - 18
     - N is chosen on a statistic that moves more than its margin.
     - The table's 1st percentiles do not rise smoothly with N, and offsets between the halves' centres moved the worst 1st percentile by up to 3 dB.
     - high
     - N and span are chosen on a table where each half's centre is drawn over its expected spread and the amplitude one step either side, 300 start phases each, with the 56 dB target held on it.
     - ``terraphase.spread`` builds the table: each half's centre drawn over its corner's trim step, 0.3% of mismatch and 0.5% of load error, twelve draws at the amplitude and 10 mV either side, 300 start phases each (model note, section The spread table). ``make sizing`` prints it at N = 8, 12 and 16 for each candidate of the swing study (tuning note, section Candidates). The choice of N (build step 13) takes it.
   * - 19
     - The expected start-up floor of 12 MHz drops the window's own margin.
     - A start as quick as the stopped pattern's took 276 ns at 11.9 MHz, and four periods in 275 ns put the floor near 14.5 MHz.
     - medium
     - The floor is taken as about 14.5 MHz with room for an uncounted period, and 12 MHz only once every start's first period is shown at full swing at ss_cold, at the crossing and on the mismatch samples.
     - The stall sense frees the ring from its symmetric point (ring note). ``make floor`` and ``make floor-samples`` ran the starts at ss_cold, ff_cold, the crossing and the five samples at ss_cold (tuning note, section Start-up floor). Every first counted period at the cold corners reached 0.83 to 1.05 of the settled swing, so the window drops the spare period there and takes 12.5 MHz at ss_cold and 12.0 MHz at ff_cold. One sample at 11.7 MHz read 303.8 ns, over the row, which that floor keeps clear of.
   * - 20
     - At the N the rows need, the pair reaches the area row.
     - At N = 16 the half is about 148 by 65 um and the mirrored pair about 19500 um2 before the start-up circuit, the clock and trim wiring and the pins.
     - medium
     - The area per N from the measured cells enters the choice of N, and the half's generator draws N = 8 and 16 so that its floorplan keeps margin at N = 16.
     - The generator draws the half and the pair for any N. The pair measures 13014 um2 at N = 8, 16196 at N = 12 and 19378 at N = 16 in ``signoff run --only drc,lvs,pex``, all three clean in drc and lvs (half note, section Area per N). A test holds the drawn pair at N = 8 and 16 under 20000 um2. N = 16 keeps only 3% of margin, and the empty corner above each control network is where the floorplan can give more. With the stall sense the pair measures 13158, 16340 and 19521 um2 at N = 8, 12 and 16, all three clean in drc and lvs (``make views`` and ``signoff run --only drc,lvs,pex``), which leaves 2.4% at N = 16.

Findings of the review of the drift, the trap and the cost
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 7 22 21

   * - #
     - finding
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - 21
     - The trap at the hot corners, not 45 MHz, may set the top of the window.
     - vco_core at ss_hot sticks from the stopped pattern at an input of 1.1 V, and widening the span raises vctl at the top input towards the trap.
     - high
     - The input at which a start from the stopped pattern sticks is measured at every corner, the full scale keeps 50 mV below it, and the span is sized on the floor, the ceiling and the drift together.
     - Built. ``benches/trap.sp`` starts the core from both stopped patterns at every input from the top of the full scale to the supply, and ``make overrange`` and ``make trap-samples`` run it at the corners, the hot crossings and the samples. With the C-element at the main inverter's length the ring stuck in one pattern at ss, 125 C and 1.32 V from 1.14 V, on sample 1 from 1.04 V, 40 mV over that design's full scale, and on sample 3 already at 1.00 V, the top of it. The C-element now has half that length and freed every start up to the supply (ring note, section The trap at high vctl). The tuning bench starts from both patterns at the highest input too, and the startup row covers all four starts. The span was then sized on the floor, the 45 MHz row and the drift without a trap ceiling (tuning note, sections Trap and overrange and Drift study).
   * - 22
     - The rppd segment length cannot halve the drift alone.
     - Long bodies and short segments shift the ring by 5 to 9% over 165 K against the 14% that halving the ff drift needs.
     - high
     - The study takes the rest from the operating point and the degeneration.
     - Built. ``make segments`` measured the unit segment from 0.5 to 10 um at the three resistor corners and temperatures, and the sizing model took R1 and R2 lengths as a lever. The best pair moved the smallest corner span by 0.1 MHz or less on the grid, and no network on the grid halved the drift. The drift split shows the ring's own drift at a fixed vctl, 1.57 to 1.87 times from -40 to 125 C, of which the fall of vctl takes back about half, leaving 1.23 to 1.43 times at the centre (tuning note, sections Drift over temperature and Drift study). The operating point of the ring is not changed in this step.
   * - 23
     - The mid-period read turns a slow sampler into unshaped errors.
     - One read on the wrong side takes a 56 dB design to about 52.3 dB.
     - high
     - The counter bits are read 1 ns before the next edge, with y's valid time from the readout bench's worst decision at the five corners.
     - Built. The sndr bench reads 1 ns before the next edge, and a test holds a bit that settles between the mid-period and the new read. In CI on ae8d84f no read lay between the rails, ss_cold rose from 46.52 to 54.06 dB and tt and ff_hot kept 57.31 and 56.44 dB. The readout bench's latest valid time of y is 3.6 ns at ss_cold (readout note, section Counter bit valid time).
   * - 24
     - CI was projected for the 54 dB row, not for the 56 dB target.
     - The target needs N of 13 to 16 at the spans the window allows, about 102 to 123 minutes of CI even after the cost cuts.
     - high
     - The choice of N takes the row as its floor and the target as far as CI allows, on the cost measured at the chosen N.
     - Not built yet. Build steps 11 and 13.
   * - 25
     - The build order fixed N before the facts that move CI and the span.
     - A crossing that misses a row becomes a locked corner worth two more half runs, and the span was sized before the ceiling was known.
     - medium
     - The trap, the read instant and the sndr bench's crossings come before the choice of N.
     - The order holds so far: build step 8 sized the span on the measured floor with a first trap ceiling, and the full trap, the read instant and the crossings come in steps 9 to 12, before the choice of N in step 13.
