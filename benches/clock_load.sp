clock load of one extracted readout slice against one unit of the clock buffer
* Both clocks rise and fall in 100 ps. The unit is the slice's own clock
* inverter with four units on its output, as inside the buffer, so the charge
* of its input holds its Miller part too.
.param edge=100p

Vdd vdd 0 {vdd}
Vslice clk_slice 0 pulse(0 {vdd} 1n {edge} {edge} 4.9n 10n)
Vunit clk_unit 0 pulse(0 {vdd} 1n {edge} {edge} 4.9n 10n)

* SLICE
* The phase pair stands still, p above n.
Vp p 0 0.3
Vn n 0 0.2
Xslice p n clk_slice y vdd 0 readout

* UNIT AND ITS LOAD
XMN1 unit clk_unit 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP1 unit clk_unit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN2 load unit 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP2 load unit vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

.tran 1p 12n 0 5p

.control
option reltol=1e-4
run

* CHARGE OF EACH EDGE
let slice_rise = 0
let unit_rise = 0
meas tran slice_rise integ i(Vslice) from=0.9n to=3n
meas tran unit_rise integ i(Vunit) from=0.9n to=3n
meas tran slice_fall integ i(Vslice) from=5.9n to=8n
meas tran unit_fall integ i(Vunit) from=5.9n to=8n
let units_rise = slice_rise / unit_rise
let units_fall = slice_fall / unit_fall
let slice_fc = -slice_rise * 1e15
let unit_fc = -unit_rise * 1e15
echo "slice_charge_fc = $&slice_fc"
echo "unit_charge_fc = $&unit_fc"
echo "slice_units_rise = $&units_rise"
echo "slice_units_fall = $&units_fall"

* A failed run leaves every charge at 0, which must not read as a load.
if slice_fc le 0 or unit_fc le 0
  echo "clock_load: no charge moved on the rising edge"
  quit 1
end
.endc
.end
