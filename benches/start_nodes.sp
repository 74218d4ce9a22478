ring nodes of one vco_core in its start from 0 V
* The module terraphase.escape reads start_nodes.data.
.option reltol=1e-4
.param tmax=200p

* INPUT AND TRIM CODE
* vin is the parameter set's common mode and code control.trim.code (tests
* compare them). trim[b] sits at vdd for a one bit and at 0 for a zero bit.
.param vin=0.8625
.param code=50
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

* TIMING
* The last 400 ns give the settled swing of the pair, three whole periods
* down to 10 MHz. The ring at ss, -40 C, code 14 and 0.735 V runs near 13 MHz.
.param ramp=1n stop=1.5u

* STALL NODE
* A core drawn before commit b294084 has none. stall_node=0 leaves it out of
* the data file for such a core.
.param stall_node=1

* SUPPLY AND INPUT
* Both rise from 0 V in ramp, as in the tuning bench's start. late brings the
* input after the supply, and the input falls to dip_to between dip_from and
* dip_back, after the record's end unless given.
.param late=0 dip_from=10u dip_back=11u dip_to=0
Vdd vdd 0 pwl(0 {vdd*stopped} {ramp} {vdd})
Vin vin 0 pwl(0 {vin*stopped} {late+1p} {vin*stopped} {late+ramp} {vin} {dip_from} {vin} {dip_from+ramp} {dip_to} {dip_back} {dip_to} {dip_back+ramp} {vin})

* STOPPED PATTERN
* stopped=1 starts with the supply and the input up, vctl at vhold and each
* stage's two outputs equal, even stages high, as the tuning bench's second
* start does.
.param stopped=0 vhold=0.4
.param high={vhold*stopped}
.ic v(xa.vctl)={high}
.ic v(xa.ring_p0)={high} v(xa.ring_n0)={high} v(xa.ring_p1)=0 v(xa.ring_n1)=0
.ic v(xa.ring_p2)={high} v(xa.ring_n2)={high} v(xa.ring_p3)=0 v(xa.ring_n3)=0
.ic v(xa.ring_p4)={high} v(xa.ring_n4)={high} v(xa.ring_p5)=0 v(xa.ring_n5)=0
.ic v(xa.ring_p6)={high} v(xa.ring_n6)={high} v(xa.ring_p7)=0 v(xa.ring_n7)=0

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
.tran 1n {stop} 0 {tmax} uic
.csparam stall_node={stall_node}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
rusage trantime tranpoints accept rejected traniter

* nodes of the core
let vctl = v(xa.vctl)
let ring_p0 = v(xa.ring_p0)
let ring_p1 = v(xa.ring_p1)
let ring_p2 = v(xa.ring_p2)
let ring_p3 = v(xa.ring_p3)
let ring_p4 = v(xa.ring_p4)
let ring_p5 = v(xa.ring_p5)
let ring_p6 = v(xa.ring_p6)
let ring_p7 = v(xa.ring_p7)
let ring_n0 = v(xa.ring_n0)
let ring_n1 = v(xa.ring_n1)
let ring_n2 = v(xa.ring_n2)
let ring_n3 = v(xa.ring_n3)
let ring_n4 = v(xa.ring_n4)
let ring_n5 = v(xa.ring_n5)
let ring_n6 = v(xa.ring_n6)
let ring_n7 = v(xa.ring_n7)
let phase = v(p0) - v(n0)

* The stall node is read only inside the branch, because the vector does not
* exist for an older core.
if stall_node > 0
  let stall = v(xa.stall)
  wrdata start_nodes.data vctl stall ring_p0 ring_p1 ring_p2 ring_p3 ring_p4 ring_p5 ring_p6 ring_p7 ring_n0 ring_n1 ring_n2 ring_n3 ring_n4 ring_n5 ring_n6 ring_n7 phase
else
  wrdata start_nodes.data vctl ring_p0 ring_p1 ring_p2 ring_p3 ring_p4 ring_p5 ring_p6 ring_p7 ring_n0 ring_n1 ring_n2 ring_n3 ring_n4 ring_n5 ring_n6 ring_n7 phase
end
.endc
.end
