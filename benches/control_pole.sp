vco_control pole at vctl, small signal from vin
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include vco_control.spice
.temp 27

.param vdd=1.2 vin=0.975

* TRIM CODE
* code is control.trim.code. trim[b] sits at vdd for a one bit and at 0 for a zero bit.
.param code=50
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

* BIAS
* The highest input puts vctl highest, where the decoupling NMOS comes
* nearest Cox W L, and the lowest input puts it lowest.
Vin vin 0 dc {vin} ac 1
Vtrim0 trim0 0 {vdd*bit(code, 0)}
Vtrim1 trim1 0 {vdd*bit(code, 1)}
Vtrim2 trim2 0 {vdd*bit(code, 2)}
Vtrim3 trim3 0 {vdd*bit(code, 3)}
Vtrim4 trim4 0 {vdd*bit(code, 4)}
Vtrim5 trim5 0 {vdd*bit(code, 5)}
Xcontrol vin vctl trim0 trim1 trim2 trim3 trim4 trim5 0 vco_control

* ONE UNIT SEGMENT
* control.segment of the parameter set
Vsegment segment 0 0.1
Xsegment segment 0 0 rppd w=0.5u l=1.5u b=0 m=1

.control
set num_threads=1
foreach level 0.975 0.75
  alterparam vin=$level
  reset
  op
  echo "vin = $level"
  let segment_ohm = 0.1 / -i(Vsegment)
  print v(vctl) segment_ohm
  ac dec 100 100k 10g
  let gain = db(v(vctl))
  meas ac flat find gain at=100k
  let corner = flat - 3
  meas ac pole when gain=corner fall=1
  let pole_mhz = pole / 1e6
  print pole_mhz
end
.endc
.end
