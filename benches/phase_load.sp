input load of one extracted readout slice on its phase pair
* p rises while n falls, as a buffered pair does, so the charge that each
* source moves holds its input's wire, its gate and twice the coupling between
* p and n. The clock stands still at each level in turn.
.param swing=0.4 ramp=5n clock=0

Vdd vdd 0 {vdd}
Vclk clk 0 {vdd*clock}
Vp p 0 pwl(0 0 1n 0 {1n+ramp} {swing})
Vn n 0 pwl(0 {swing} 1n {swing} {1n+ramp} 0)

Xdut p n clk y vdd 0 readout
Cy y 0 5f

.tran 10p {2n+ramp} 0 20p
.csparam from=1n
.csparam to={1n+ramp}
.csparam swing={swing}

.control
option reltol=1e-4

* CLOCK LOW AND HIGH
foreach level 0 1
  alterparam clock=$level
  reset
  run
  let charge_p = 0
  let charge_n = 0
  meas tran charge_p integ i(Vp) from=$&from to=$&to
  meas tran charge_n integ i(Vn) from=$&from to=$&to
  let load_p = -charge_p / $&swing * 1e15
  let load_n = charge_n / $&swing * 1e15
  echo "load_p_ff = $&load_p"
  echo "load_n_ff = $&load_n"

  * A failed run leaves both charges at 0, which must not read as a load.
  if load_p le 0 or load_n le 0
    echo "phase_load: no charge moved with the clock at $level"
    quit 1
  end
end
.endc
.end
