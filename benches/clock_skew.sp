clock skew across the readout row of one half
* Run on a vco_half extracted with wire resistance (make clock-skew), where
* the row's clock wire is a ladder of pieces. Each slice's local clock
* inverter drives its sampler's tail, so the skew is taken on clkb. The input
* stays at 0 V, so that the ring stands still and only the clock moves, which
* keeps the run of the large netlist short.
.param code=45 vin=0 period=10n clock_edge=50p lead=500p
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Vclk clk 0 pulse(0 {vdd} {lead} {clock_edge} {clock_edge} {period/2-clock_edge} {period})
Vtrim0 trim0 0 {vdd*bit(code, 0)}
Vtrim1 trim1 0 {vdd*bit(code, 1)}
Vtrim2 trim2 0 {vdd*bit(code, 2)}
Vtrim3 trim3 0 {vdd*bit(code, 3)}
Vtrim4 trim4 0 {vdd*bit(code, 4)}
Vtrim5 trim5 0 {vdd*bit(code, 5)}

Xdut vin clk trim0 trim1 trim2 trim3 trim4 trim5 y0 y1 y2 y3 y4 y5 y6 y7 vdd 0 vco_half

.tran 1p {lead+1n} 0 10p
.csparam half={vdd/2}
.csparam edge={lead}

.control
option reltol=1e-4
run

* ARRIVALS OF THE FIRST RISING EDGE
let first = 1
let last = 0
foreach node xslice0_xpair_clkb xslice1_xpair_clkb xslice2_xpair_clkb xslice3_xpair_clkb xslice4_xpair_clkb xslice5_xpair_clkb xslice6_xpair_clkb xslice7_xpair_clkb
  let arrival = 0
  meas tran arrival when v(xdut.$node)=$&half fall=1 td=$&edge
  let arrival_ps = (arrival - $&edge) * 1e12

  * A run that found no operating point leaves arrival at 0, so stop with an
  * error status rather than print a skew of 0.
  if arrival le $&edge
    echo "clock_skew: no falling edge of $node after the clock edge"
    quit 1
  end
  echo "arrival_ps = $&arrival_ps"
  if arrival lt first
    let first = arrival
  end
  if arrival gt last
    let last = arrival
  end
end
let skew_ps = (last - first) * 1e12
let delay_ps = (first - $&edge) * 1e12
echo "skew_ps = $&skew_ps"
echo "clkb_delay_ps = $&delay_ps"
.endc
.end
