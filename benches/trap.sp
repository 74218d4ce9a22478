trap and overrange of one vco_core above the full scale
* The module terraphase.trap reads running.data, trap.data and recovery.data.
.option reltol=1e-4
.param tmax=200p

* INPUT AND TRIM CODE
* vhigh is the top of the parameter set's full scale and code control.trim.code
* (tests compare them). The inputs run from vhigh to the supply in steps of
* vstep.
.param vhigh=0.975 vstep=20m
.param code=50
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

* TIMING
* A start lasts stop, and its ring is judged on the last tail. The running
* ring's staircase holds each input for dwell. In the recovery run the input
* falls from the supply to vhigh over fall, from fall_from on.
.param ramp=1n stop=400n tail=150n dwell=200n edge=1n
.param fall_from=400n fall=2u

* STARTS
* mode=1 starts from the stopped pattern with the supply up and vctl at
* vhold, even stages high for odd=0 and odd stages high for odd=1. mode=2 is
* the running ring's staircase, started from 0 V at vhigh with the supply, and
* mode=3 the recovery from the stopped pattern at the supply.
.param mode=2 start=0.975 vhold=0.4 odd=0
.param stopped={mode==2?0:1} staircase={mode==2?1:0} falls={mode==3?1:0}
.param length={mode==2?(levels+1)*dwell:stop+falls*(fall_from+fall+100n-stop)}
.param high_even={vhold*stopped*(1-odd)} high_odd={vhold*stopped*odd}
.param levels={floor((vdd-vhigh)/vstep+1e-6)}

* SUPPLY AND INPUT
Vdd vdd 0 pwl(0 {vdd*stopped} {ramp} {vdd})
Vin source 0 pwl(0 {start*stopped} {ramp} {start}
+ {fall_from} {start} {fall_from+fall} {start-falls*(start-vhigh)})

* STAIRCASE
* Steps of vstep every dwell on top of Vin while mode=2, up to the supply.
* The list holds the 17 steps up to the highest corner supply, 1.32 V.
Vstair drive source pwl(0 0
+ {1*dwell} {staircase*vstep*min(0, levels)} {1*dwell+edge} {staircase*vstep*min(1, levels)}
+ {2*dwell} {staircase*vstep*min(1, levels)} {2*dwell+edge} {staircase*vstep*min(2, levels)}
+ {3*dwell} {staircase*vstep*min(2, levels)} {3*dwell+edge} {staircase*vstep*min(3, levels)}
+ {4*dwell} {staircase*vstep*min(3, levels)} {4*dwell+edge} {staircase*vstep*min(4, levels)}
+ {5*dwell} {staircase*vstep*min(4, levels)} {5*dwell+edge} {staircase*vstep*min(5, levels)}
+ {6*dwell} {staircase*vstep*min(5, levels)} {6*dwell+edge} {staircase*vstep*min(6, levels)}
+ {7*dwell} {staircase*vstep*min(6, levels)} {7*dwell+edge} {staircase*vstep*min(7, levels)}
+ {8*dwell} {staircase*vstep*min(7, levels)} {8*dwell+edge} {staircase*vstep*min(8, levels)}
+ {9*dwell} {staircase*vstep*min(8, levels)} {9*dwell+edge} {staircase*vstep*min(9, levels)}
+ {10*dwell} {staircase*vstep*min(9, levels)} {10*dwell+edge} {staircase*vstep*min(10, levels)}
+ {11*dwell} {staircase*vstep*min(10, levels)} {11*dwell+edge} {staircase*vstep*min(11, levels)}
+ {12*dwell} {staircase*vstep*min(11, levels)} {12*dwell+edge} {staircase*vstep*min(12, levels)}
+ {13*dwell} {staircase*vstep*min(12, levels)} {13*dwell+edge} {staircase*vstep*min(13, levels)}
+ {14*dwell} {staircase*vstep*min(13, levels)} {14*dwell+edge} {staircase*vstep*min(14, levels)}
+ {15*dwell} {staircase*vstep*min(14, levels)} {15*dwell+edge} {staircase*vstep*min(15, levels)}
+ {16*dwell} {staircase*vstep*min(15, levels)} {16*dwell+edge} {staircase*vstep*min(16, levels)}
+ {17*dwell} {staircase*vstep*min(16, levels)} {17*dwell+edge} {staircase*vstep*min(17, levels)})

* STOPPED PATTERN
.ic v(xa.vctl)={vhold*stopped}
.ic v(xa.ring_p0)={high_even} v(xa.ring_n0)={high_even} v(xa.ring_p1)={high_odd} v(xa.ring_n1)={high_odd}
.ic v(xa.ring_p2)={high_even} v(xa.ring_n2)={high_even} v(xa.ring_p3)={high_odd} v(xa.ring_n3)={high_odd}
.ic v(xa.ring_p4)={high_even} v(xa.ring_n4)={high_even} v(xa.ring_p5)={high_odd} v(xa.ring_n5)={high_odd}
.ic v(xa.ring_p6)={high_even} v(xa.ring_n6)={high_even} v(xa.ring_p7)={high_odd} v(xa.ring_n7)={high_odd}

* TRIM PINS
Vtrim0 trim0 0 {vdd*bit(code, 0)}
Vtrim1 trim1 0 {vdd*bit(code, 1)}
Vtrim2 trim2 0 {vdd*bit(code, 2)}
Vtrim3 trim3 0 {vdd*bit(code, 3)}
Vtrim4 trim4 0 {vdd*bit(code, 4)}
Vtrim5 trim5 0 {vdd*bit(code, 5)}

Xa drive p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 vco_core

* SAMPLER LOAD
* The tuning bench's load on every buffered phase.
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

* ANALYSIS
.tran 1n {length} 0 {tmax} uic
.csparam corner_vdd={vdd}
.csparam top={vhigh}
.csparam step={vstep}
.csparam dwell={dwell}
.csparam tail={tail}
.csparam count={levels}
.csparam stop={stop}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* RUNNING RING
* One start at the top of the full scale, then the input climbs to the supply
* with the ring running.
alterparam mode=2
reset
run
let phase = v(p0) - v(n0)
let vin = v(drive)
let vctl = v(xa.vctl)
wrdata running.data vin phase vctl

* vctl of the running ring at each input, the stopped starts' vhold
set holds = ( )
let k = 0
while k le count
  let from = (k + 1) * dwell - tail
  let to = (k + 1) * dwell
  meas tran level_vctl avg v(xa.vctl) from=$&from to=$&to
  set holds = ( $holds $&level_vctl )
  let k = k + 1
end

* STOPPED STARTS
* Both polarities of the stopped pattern at every input. Each line gives the
* pair's swing and three periods over the last tail, 0 where none were made.
echo "vin odd vhold swing periods" > trap.data
set index = 0
foreach hold $holds
  let value = top + $index * step
  set level = "$&value"
  foreach polarity 0 1
    alterparam mode=1
    alterparam start=$level
    alterparam vhold=$hold
    alterparam odd=$polarity
    reset
    run
    let phase = v(p0) - v(n0)
    let from = stop - tail
    let periods = 0
    meas tran swing pp phase from=$&from to=$&stop
    meas tran periods trig phase val=0 rise=1 td=$&from targ phase val=0 rise=4 td=$&from
    echo "$level $polarity $hold $&swing $&periods" >> trap.data
  end
  let next = $index + 1
  set index = "$&next"
end

* RECOVERY
* The stopped pattern at the supply with the hold of the highest input, then
* the input falls to vhigh.
alterparam mode=3
alterparam start=$&corner_vdd
alterparam vhold=$hold
alterparam odd=0
reset
run
let phase = v(p0) - v(n0)
let vin = v(drive)
let vctl = v(xa.vctl)
wrdata recovery.data vin phase vctl
.endc
.end
