supply current of one vco_half with its clock running
* A 500 ps step limit and a truncation tolerance of 20 (7 by default) keep the
* half's 3.4 us affordable in CI. At tt they read idd_ua within 0.04% of a
* 100 ps limit at the default tolerance, while reltol 1e-3 stopped on a
* timestep too small in the trim bank (half note, section Simulator settings).
.option reltol=1e-4
.option trtol=20

* INPUT WINDOWS
* vlow and vhigh are the parameter set's input range (tests compare them).
* Each window averages over dwell after a settle that holds a few time
* constants of the control network's pole, which lies above 20 MHz.
.param vlow=0.75 vhigh=0.975
.param vmid={(vlow+vhigh)/2}
.param ramp=1n startup=300n settle=30n dwell=1u edge=1n
.param begin_low={ramp+startup+settle}
.param end_low={begin_low+dwell}
.param end_mid={end_low+edge+settle+dwell}
.param end_high={end_mid+edge+settle+dwell}

* TRIM CODE
* code is control.trim.code of the parameter set (tests compare them).
.param code=50
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

* CLOCK
* Ideal 100 MHz source, as in the readout bench.
.param period=10n clock_edge=50p
.param first_edge={period/2}

* SUPPLIES AND INPUT
* One source each, so that the supply and input currents read apart.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vin vin 0 pwl(0 0 {ramp} {vlow} {end_low} {vlow} {end_low+edge} {vmid}
+ {end_mid} {vmid} {end_mid+edge} {vhigh} {end_high} {vhigh})
Vclk clk 0 pulse(0 {vdd} {first_edge-clock_edge/2} {clock_edge} {clock_edge} {period/2-clock_edge} {period})

* TRIM PINS
Vtrim0 trim0 0 {vdd*bit(code, 0)}
Vtrim1 trim1 0 {vdd*bit(code, 1)}
Vtrim2 trim2 0 {vdd*bit(code, 2)}
Vtrim3 trim3 0 {vdd*bit(code, 3)}
Vtrim4 trim4 0 {vdd*bit(code, 4)}
Vtrim5 trim5 0 {vdd*bit(code, 5)}

Xdut vin clk trim0 trim1 trim2 trim3 trim4 trim5 y0 y1 y2 y3 y4 y5 y6 y7 vdd 0 vco_half

* COUNTER LOAD
* About one adder input and its wire, as in the readout bench.
.param load=5f
Cy0 y0 0 {load}
Cy1 y1 0 {load}
Cy2 y2 0 {load}
Cy3 y3 0 {load}
Cy4 y4 0 {load}
Cy5 y5 0 {load}
Cy6 y6 0 {load}
Cy7 y7 0 {load}

* RING EDGES
* A rising zero crossing of the pair counts as an edge only after the pair
* has stayed below zero for dead. In a run at reltol 1e-4 and 500 ps the
* sampler's kick at a clock edge took the pair back through zero for about
* 50 ps at one crossing, and that crossing counted twice.
.param dead=2n

* ANALYSIS
* The step limit goes with reltol above. Every edge of the ideal clock is a
* breakpoint as well, so the clock adds steps at any limit.
.param tmax=500p
.tran 1n {end_high} 0 {tmax} uic
.csparam first={begin_low}
.csparam spacing={edge+settle+dwell}
.csparam dwell={dwell}
.csparam dead={dead}
.csparam period={period}
.csparam first_edge={first_edge}
.csparam bottom={0.1*vdd}
.csparam top={0.9*vdd}

.control
run
let supply = -i(Vdd)
let input = -i(Vin)
let clock = v(xdut.sample_clk)

* rising zero crossings of the pair
* The pair and not a single phase, because the sampler's kicks cross 0.3 V
* on a buffered phase between its edges.
let phase = v(xdut.p0) - v(xdut.n0)
let last = length(time) - 2
let before = phase[0,$&last]
let after = phase[1,$&last+1]
let early = time[0,$&last]
let late = time[1,$&last+1]
let rising = (before lt 0) * (after ge 0)
let falling = (before ge 0) * (after lt 0)
let turning = rising + falling
let crossing = early + (late - early) * before / (turning * (before - after) + 1 - turning)

* edges, each after dead below zero
let edge = 0 * rising
let index = vector(length(rising))
let beyond = length(rising)
let candidates = turning * index + (1 - turning) * beyond
let previous = -1
let k = vecmin(candidates)
while k lt beyond
  if (rising[k] gt 0) and (crossing[k] - previous ge dead)
    let edge[k] = 1
  end
  let previous = crossing[k]
  let k = vecmin(candidates + (index le k) * beyond)
end

* A run that stops early, on a time step too small for one, still runs the
* control section, so each row records how much of its window was simulated.
let reached = time[$&last+1]

echo "vin span idd iin periods fvco rise" > current.data
foreach window 0 1 2
  let start = first + $window * spacing
  let finish = start + dwell
  let span = dwell
  if reached lt finish
    let span = reached - start
  end

  * mean currents and input
  meas tran level avg v(vin) from=$&start to=$&finish
  meas tran idd avg supply from=$&start to=$&finish
  meas tran iin avg input from=$&start to=$&finish

  * whole periods between the first and last edge inside
  let inside = edge * (crossing ge start) * (crossing le finish)
  let crossings = floor(mean(inside) * length(inside) + 0.5)
  let periods = crossings - (crossings gt 0)
  let earliest = vecmin(inside * crossing + (1 - inside) * finish)
  let latest = vecmax(inside * crossing)
  let fvco = 0
  if periods gt 0
    let fvco = periods / (latest - earliest)
  end

  * clock edge nearest the middle, from a quarter period before it
  let probe = first_edge + period * floor((start + dwell / 2 - first_edge) / period + 0.5) - period / 4
  let clock_rise = 0
  meas tran clock_rise trig clock val=$&bottom rise=1 td=$&probe targ clock val=$&top rise=1 td=$&probe

  echo "$&level $&span $&idd $&iin $&periods $&fvco $&clock_rise" >> current.data
end
.endc
.end
