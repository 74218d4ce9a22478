readout slice with its phase pair swept across the clock edge
* The pair has the smallest swing of the trimmed core's buffered phases, at
* ff_hot, with the slower edges that the first core made at ss_cold (readout
* note, section Phase pair of the bench).

* PHASE PAIR
* p rises in rise and falls in fall, n the other way, so the pair crosses
* cross after each flip starts.
.param swing=0.400 rise=6.35n fall=3.26n
.param cross={rise*fall/(rise+fall)}

* TIMING
* The pair flips every 4/3 clock periods plus slide, so every third flip lands
* near a clock edge and sits 3 slide later than the one before, from lead
* before the edge to 400 ps after it, where the slow corners' window ends.
* The other flips land a third of a period from an edge.
.param period=10n clock_edge=50p lead=200p slide=0.8p cycles=1006
.param interval={4*period/3+slide}
.param first_edge={period/2}
.param start={first_edge-lead-cross}

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {first_edge-clock_edge/2} {clock_edge} {clock_edge} {period/2-clock_edge} {period})
Vp p 0 pulse(0 {swing} {start} {rise} {fall} {interval-rise} {2*interval})
Vn n 0 pulse({swing} 0 {start} {fall} {rise} {interval-fall} {2*interval})

Xdut p n clk y vdd 0 readout

* COUNTER LOAD
* About one adder input and its wire.
Cy y 0 5f

* At tt a 100 ps step limit read both thresholds within one sweep step of a
* 25 ps limit, at less than half its time.
.tran 10p {first_edge+cycles*period-period/4} 0 100p

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
option reltol=1e-4
run
let clock = v(clk)
let phase = v(p) - v(n)
let set = v(xdut.xpair.set)
let reset = v(xdut.xpair.reset)
let sample = v(xdut.q1)
let count = v(y)
wrdata readout.data vdd clock phase set reset sample count
.endc
.end
