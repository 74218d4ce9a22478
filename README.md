# terraphase

terraphase is a multi-phase ring-oscillator VCO-ADC on IHP SG13G2, meant as the read-out of compute-in-memory columns. The first release is the quantizer: a pseudo-differential pair of rings sampled at 100 MHz for a 1 MHz band, each ring with a two-flop readout per phase. The design is drawn by our own array compiler, the Python package `terraphase`, which writes a hierarchical SPICE netlist and a layout of the same hierarchy from one parameter set.

## What is built

| cell | holds |
|---|---|
| vco_stage | two main inverters and two cross-coupled auxiliary inverters, supplied from vctl and vss |
| vco_ring | eight stages abutted in a row, the crossed closure and the start-up circuit's C-element and kick |
| vco_buffer | the two phase buffers of one stage, in the vctl domain, with a stall sense device on each ring node |
| vco_control | R1, R2 and the binary trim bank as chains of rppd unit segments, the bank's NMOS switches and the NMOS decoupling capacitor on vctl |
| vco_core | one half's VCO: control network, ring, phase buffers and the stall node's load inside a ptap guard ring |
| readout | one phase's readout: a StrongARM sense flip-flop, a TSPC flip-flop for the previous sample and their XOR, at the stage pitch |
| vco_clock | the clock buffer of a half, stages of the slice's clock inverter in rows that line up with the slices' |
| vco_half | one half quantizer: vco_core, the N readout slices in a row above its ring and the clock buffer at the row's end, each in a ptap ring, inside one more |
| vco_adc | the pair: two vco_half, the n half mirrored below the p half, a ptap bar between them, sharing vdd, vss and clk |

The design, its specification and its budgets are in the architecture note of the project. Open items are listed in `signoff/pending`.

The sign-off runs four benches. `tuning` (`benches/tuning.sp` with the post script `terraphase.tuning`) runs two extracted cores at the five corners and five mismatch samples. Each core first searches its trim code at 1.2 V and 27 C, then holds it at the corner's own supply and temperature for the starts and the input staircase. It holds the rows fvco_min, fvco_max, tuning_error and startup and their mismatch rows, and the planted fault missized_degeneration. Its second post script runs the phase-domain model (`terraphase.model`) on the pair of curves for the rows sndr_model and sndr_mismatch. `readout` (`benches/readout.sp` with `terraphase.readout`) sweeps a phase pair across the clock edge of one extracted slice for 1000 periods at the five corners, for the rows readout_errors and readout_window. `current` (`benches/current.sp` with `terraphase.current`) runs the extracted half with the clock running at its lowest, middle and highest input for 1 us each, for the row supply_current. `sndr` (the command `terraphase.sndr run`) runs the extracted half twice side by side, once on each side of a differential sine, each run with its own trim search and a 1024-point record, and analyses the pair's code, P less N, for the rows sndr, sndr_extremes and noise_shaping and the stretch rows sfdr and fom_schreier. doc/ring.rst gives the stage, the ring and its start-up circuit with its load on the phases, doc/tuning.rst the trim, the tuning figures, the start-up floor and the swing study that sized the control network, doc/model.rst the model, its checks and the study of N and the sine amplitude, doc/readout.rst the slice, its bench and the hold of its second flip-flop, doc/half.rst the half and the pair, the tuning bench's load, the clock skew, the current, the area per N and the cost of a half run per N, and doc/sndr.rst the sndr bench, its simulator settings, its trim and its figures.

## Set-up

The kit ihp-sg13g2 under `PDK_ROOT` (default /opt/pdk), ngspice, Magic, netgen, KLayout and the interpreter in `PYTHON_EXE` with the klayout module are needed. The sign-off tool `signoff` must be on the path. It is the project's sign-off, and only a last line reading SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on the pending list.

The main job builds every netlist and layout from source and runs the whole sign-off:

    make signoff

The tests:

    make test

`.ci/run` runs both, then the model check on the extracted tt curves and the partition check on the extracted pair (`terraphase.partition`, which bounds the coupling between the two halves' nets so that the sndr bench may run each half alone), then prints the pending list.

## Layout of the repository

| path | holds |
|---|---|
| terraphase/ | parameter reader, netlister, tiler, the tuning, readout, current and sndr analyses (the sndr bench's decks too), the phase-spacing and escape figures, the spectrum analysis, the phase-domain model, its spread table and the studies |
| designs/vco_adc.toml | the parameter set, and vco_adc_n12.toml and vco_adc_n16.toml, which change only what N = 12 and 16 need |
| benches/ | ngspice decks: tuning.sp, readout.sp and current.sp, which the sign-off runs (the sndr bench's decks are written by `terraphase.sndr`, and `make sndr` runs them outside the sign-off at any corner), and decks for `make bench-DECK CORNER= TEMP= RES= VDD= VIEW=` and `make corner-DECK` outside it, among them characteristic.sp for `make characteristic`, trim_sweep.sp, which measures every trim code, and phase_spacing.sp and start_nodes.sp for `make core-DECK` on one extracted core. `make floor`, `make floor-samples`, `make tuning-crossings`, `make slips` and `make mismatch SAMPLES=20` run the tuning deck for the start-up floor, the crossings, R1's slips and more mismatch samples. `make overrange` and `make trap-samples` run trap.sp above the full scale for the trap and the overrange, `make drift` runs core_check.sp at three temperatures per process beside the characteristic, and `make segments` measures the rppd unit segment at several lengths (segments.sp) |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | pytest, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design notes |

`make` writes `build/netlist/*.spice` and `build/gds/*.gds`. Nothing under build/ is committed.
