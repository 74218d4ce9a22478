phase spacing of one vco_core with its input held
* The post script terraphase.spacing reads spacing.data. At tt every edge read
* within 0.6 ps of a run at a 20 ps step limit, which took 2.3 times the CPU.
.option reltol=1e-4
.param tmax=50p

* INPUT AND TRIM CODE
* vin is the parameter set's common mode and code control.trim.code (tests
* compare them). trim[b] sits at vdd for a one bit and at 0 for a zero bit.
.param vin=0.8625
.param code=50
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

* TIMING
* settle covers the start from 0 V and the control pole. Only the hold is
* written, 27 periods of the ring at tt and code 41 (25.0 MHz) and 22 at 20 MHz.
.param ramp=1n settle=300n hold=1.1u

* SUPPLY AND INPUT
* Both rise from 0 V in ramp, as in the tuning bench's start.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vin vin 0 pwl(0 0 {ramp} {vin})

* TRIM PINS
Vtrim0 trim0 0 {vdd*bit(code, 0)}
Vtrim1 trim1 0 {vdd*bit(code, 1)}
Vtrim2 trim2 0 {vdd*bit(code, 2)}
Vtrim3 trim3 0 {vdd*bit(code, 3)}
Vtrim4 trim4 0 {vdd*bit(code, 4)}
Vtrim5 trim5 0 {vdd*bit(code, 5)}

Xa vin p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 vco_core

* SAMPLER LOAD
* The tuning bench's load on every buffered phase.
.param load=2.5f
Cp0 p0 0 {load}
Cp1 p1 0 {load}
Cp2 p2 0 {load}
Cp3 p3 0 {load}
Cp4 p4 0 {load}
Cp5 p5 0 {load}
Cp6 p6 0 {load}
Cp7 p7 0 {load}
Cn0 n0 0 {load}
Cn1 n1 0 {load}
Cn2 n2 0 {load}
Cn3 n3 0 {load}
Cn4 n4 0 {load}
Cn5 n5 0 {load}
Cn6 n6 0 {load}
Cn7 n7 0 {load}

* ANALYSIS
* The run keeps its points from settle on only, so the data file holds the
* hold and nothing of the start.
.tran 1n {settle+hold} {settle} {tmax} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
rusage trantime tranpoints accept rejected traniter
wrdata spacing.data p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
.endc
.end
