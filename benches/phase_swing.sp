buffered phase swing and edge time of vco_core at its lowest input
* The readout bench drives its slice with the smallest of these swings.

* INPUT
* vlow is the parameter set's lowest input.
.param vlow=0.75 from=500n to=900n

* TRIM CODE
* code is control.trim.code. trim[b] sits at vdd for a one bit and at 0 for a zero bit.
.param code=50
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

Vdd vdd 0 pwl(0 0 1n {vdd})
Vin vin 0 {vlow}
Vtrim0 trim0 0 {vdd*bit(code, 0)}
Vtrim1 trim1 0 {vdd*bit(code, 1)}
Vtrim2 trim2 0 {vdd*bit(code, 2)}
Vtrim3 trim3 0 {vdd*bit(code, 3)}
Vtrim4 trim4 0 {vdd*bit(code, 4)}
Vtrim5 trim5 0 {vdd*bit(code, 5)}

Xcore vin p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 vco_core

* SAMPLER LOAD
* The same load as the tuning bench puts on every buffered phase.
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

.tran 1n {to} 0 200p uic
.csparam from={from}
.csparam to={to}

.control
set num_threads=1
option reltol=1e-4
run

* SMALLEST SWING
let smallest = vdd
let largest_low = 0
foreach node p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
  meas tran top max v($node) from=$&from to=$&to
  meas tran bottom min v($node) from=$&from to=$&to
  let swing = top - bottom
  if swing < smallest
    let smallest = swing
  end
  if bottom > largest_low
    let largest_low = bottom
  end
end
let low_mv = 1000 * largest_low
let swing_mv = 1000 * smallest
print swing_mv low_mv

* EDGES OF ONE PAIR
let level = smallest
let pair = v(p0) - v(n0)
meas tran rise trig v(p0) val=$&level*0.1 td=$&from rise=1 targ v(p0) val=$&level*0.9 td=$&from rise=1
meas tran fall trig v(p0) val=$&level*0.9 td=$&from fall=1 targ v(p0) val=$&level*0.1 td=$&from fall=1
meas tran crossing trig pair val=-$&level*0.8 td=$&from rise=1 targ pair val=$&level*0.8 td=$&from rise=1
meas tran period trig pair val=0 td=$&from rise=1 targ pair val=0 td=$&from rise=2
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall
let crossing_ps = 1e12 * crossing
let fvco_mhz = 1e-6 / period
meas tran vctl avg v(xcore.vctl) from=$&from to=$&to
let vctl_mv = 1000 * vctl
print rise_ps fall_ps crossing_ps fvco_mhz vctl_mv
.endc
.end
