vco_core at the lowest, middle and highest input, schematic netlist
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include vco_core.spice
.temp 27

.param vdd=1.2 vin=0.8625

* TRIM CODE
* code is control.trim.code. trim[b] sits at vdd for a one bit and at 0 for a zero bit.
.param code=50
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

* SUPPLY AND INPUT
* Every node starts at 0 V and the supply ramps in 2 ns. Nothing in the core
* draws from vdd, so only the input's current is measured.
Vdd vdd 0 pwl(0 0 2n {vdd})
Vin vin 0 pwl(0 0 2n {vin})
Vtrim0 trim0 0 {vdd*bit(code, 0)}
Vtrim1 trim1 0 {vdd*bit(code, 1)}
Vtrim2 trim2 0 {vdd*bit(code, 2)}
Vtrim3 trim3 0 {vdd*bit(code, 3)}
Vtrim4 trim4 0 {vdd*bit(code, 4)}
Vtrim5 trim5 0 {vdd*bit(code, 5)}

Xcore vin p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 vco_core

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

.control
set num_threads=1
option reltol=1e-4
foreach level 0.75 0.8625 0.975
  alterparam vin=$level
  reset
  tran 50p 1200n uic
  let phase = v(p0) - v(n0)
  meas tran start when phase=0 rise=4
  meas tran finish when phase=0 rise=12
  let fvco_mhz = 8 / (finish - start) / 1e6
  meas tran vctl_v avg v(xcore.vctl) from=start to=finish
  meas tran iin avg i(Vin) from=start to=finish
  meas tran high max v(p0) from=start to=finish
  meas tran low min v(p0) from=start to=finish
  let iin_ua = -iin * 1e6
  let swing_v = high - low
  echo "vin = $level"
  print fvco_mhz vctl_v iin_ua swing_v
end
.endc
.end
