vco_control pole at vctl, small signal from vin
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include vco_control.spice
.temp 27

.param vdd=1.2 vin=1.2

* BIAS
* vin at the supply holds vctl at 1.2 V, where the decoupling NMOS is in
* strong inversion and its gate capacitance is nearest Cox W L.
Vdd vdd 0 {vdd}
Vin vin 0 dc {vin} ac 1
Xcontrol vin vctl vdd 0 vco_control

* ONE UNIT SEGMENT
Vsegment segment 0 0.1
Xsegment segment 0 0 rppd w=0.5u l=12u b=0 m=1

.control
set num_threads=1
foreach level 1.2 0.6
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
