mid-scale frequency of one vco_core at every trim code
* The second calculation behind the tuning bench's trim search. Run it at
* 1.2 V and 27 C with the corner's process and resistor models:
* make corner-trim_sweep PROCESS=tt TEMP=27 RES=typ VDD=1.2 POST=
.option reltol=1e-4

* INPUT AND TIMING
* vmid is the parameter set's common mode and target control.trim.target_mhz.
* Each run measures six periods from 150 ns, later and longer than the
* search's three from 60 ns, and reads a ring under 14 MHz as 0 Hz.
.param vmid=0.8625 target=27.5e6
.param code=0 ramp=1n lead=150n stop=650n tmax=200p
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vin vin 0 pwl(0 0 {ramp} {vmid})

* TRIM PINS
Vt0 t0 0 {vdd*bit(code, 0)}
Vt1 t1 0 {vdd*bit(code, 1)}
Vt2 t2 0 {vdd*bit(code, 2)}
Vt3 t3 0 {vdd*bit(code, 3)}
Vt4 t4 0 {vdd*bit(code, 4)}
Vt5 t5 0 {vdd*bit(code, 5)}

Xcore vin p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 t0 t1 t2 t3 t4 t5 vdd 0 vco_core

* SAMPLER LOAD
* As in the tuning bench.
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

.tran 1n {stop} 0 {tmax} uic
.csparam wait={lead}
.csparam aim={target}

.control
echo "code f" > sweep.data
set nearest = 0
set gap = 1e12
foreach level 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code=$level
  reset
  run
  let phase = v(p0) - v(n0)
  let periods = 0
  meas tran periods trig phase val=0 rise=1 td=$&wait targ phase val=0 rise=7 td=$&wait
  let f = 0
  if periods gt 0
    let f = 6 / periods
  end
  echo "$level $&f" >> sweep.data
  if abs(f - aim) lt $gap
    let distance = abs(f - aim)
    set gap = "$&distance"
    set nearest = $level
  end
end
echo "nearest = $nearest"
.endc
.end
