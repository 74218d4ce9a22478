trim switch on-resistance beside one unit segment
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

.param vdd=1.2 vsource=0

* SIZES
* control.trim.switch and control.segment of the parameter set
.param switch_w=40u switch_l=0.13u switch_ng=5
.param segment_w=0.5u segment_l=1.5u

* SWITCH
* Gate at the supply and bulk on vss, as in the bank. The drain sits 10 mV
* above the source, which the loop puts on vss and on the highest bank node.
Vgate gate 0 {vdd}
Vsource source 0 {vsource}
Vdrain drain source 0.01
XMS drain gate source 0 sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng} m=1

* ONE UNIT SEGMENT
Vsegment segment 0 0.1
Xsegment segment 0 0 rppd w={segment_w} l={segment_l} b=0 m=1

.control
set num_threads=1
foreach level 0 0.35
  alterparam vsource=$level
  reset
  op
  echo "source = $level"
  let segment_ohm = 0.1 / -i(Vsegment)
  let switch_ohm = 0.01 / -i(Vdrain)
  let share_pct = 100 * switch_ohm / segment_ohm
  print segment_ohm switch_ohm share_pct
end
.endc
.end
