tuning curve and start-up of two vco_core instances
* The two instances stand for the two halves, so that a mismatch sample draws both.
* reset restores the cards and not the control section's options, so the
* tolerance is a card.
.option reltol=1e-4

* FULL SCALE AND TIMING
* vlow and vhigh are the parameter set's input range (tests compare them).
* Each plateau lasts settle plus cycles periods of a guess that runs from
* flo to fhi, both below the slowest corner.
.param vlow=0.75 vhigh=0.975
.param flo=12e6 fhi=28e6 cycles=3.6 settle=20n edge=1n ramp=1n startup=300n
.param stopped=0 vhold=0.4 stop=350n tmax=200p top=0

* TRIM SEARCH
* target is control.trim.target_mhz. A search run holds the input at
* mid-scale and measures three periods after lead. It ends when a ring at
* slowest has just made them, so a slower ring reads as 0 Hz.
.param target=27.5e6
.param code_a=0 code_b=0 search=0 lead=60n slowest=22e6
.param hunt={lead+4/slowest}
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

.param base={vlow+search*(vhigh-vlow)/2+top*(vhigh-vlow)}
.param single={max(stopped,top)}
.param step={(1-search)*(vhigh-vlow)/10} fstep={(fhi-flo)/10}
.param t0={ramp+startup+settle+cycles/flo}
.param t1={t0+edge+settle+cycles/(flo+1*fstep)}
.param t2={t1+edge+settle+cycles/(flo+2*fstep)}
.param t3={t2+edge+settle+cycles/(flo+3*fstep)}
.param t4={t3+edge+settle+cycles/(flo+4*fstep)}
.param t5={t4+edge+settle+cycles/(flo+5*fstep)}
.param t6={t5+edge+settle+cycles/(flo+6*fstep)}
.param t7={t6+edge+settle+cycles/(flo+7*fstep)}
.param t8={t7+edge+settle+cycles/(flo+8*fstep)}
.param t9={t8+edge+settle+cycles/(flo+9*fstep)}
.param t10={t9+edge+settle+cycles/(flo+10*fstep)}

* SUPPLIES AND INPUTS
* Each instance has sources of its own, so that its currents read apart.
* stopped=1 holds the supply up from the start for the second start,
* search=1 flattens the staircase to mid-scale, and top=1 moves a start to
* the highest input.
Vdda vdda 0 pwl(0 {vdd*stopped} {ramp} {vdd})
Vddb vddb 0 pwl(0 {vdd*stopped} {ramp} {vdd})
Vina vina 0 pwl(0 {base*stopped} {ramp} {base}
+ {t0} {base} {t0+edge} {base+1*step} {t1} {base+1*step} {t1+edge} {base+2*step}
+ {t2} {base+2*step} {t2+edge} {base+3*step} {t3} {base+3*step} {t3+edge} {base+4*step}
+ {t4} {base+4*step} {t4+edge} {base+5*step} {t5} {base+5*step} {t5+edge} {base+6*step}
+ {t6} {base+6*step} {t6+edge} {base+7*step} {t7} {base+7*step} {t7+edge} {base+8*step}
+ {t8} {base+8*step} {t8+edge} {base+9*step} {t9} {base+9*step} {t9+edge} {base+10*step})
Vinb vinb 0 pwl(0 {base*stopped} {ramp} {base}
+ {t0} {base} {t0+edge} {base+1*step} {t1} {base+1*step} {t1+edge} {base+2*step}
+ {t2} {base+2*step} {t2+edge} {base+3*step} {t3} {base+3*step} {t3+edge} {base+4*step}
+ {t4} {base+4*step} {t4+edge} {base+5*step} {t5} {base+5*step} {t5+edge} {base+6*step}
+ {t6} {base+6*step} {t6+edge} {base+7*step} {t7} {base+7*step} {t7+edge} {base+8*step}
+ {t8} {base+8*step} {t8+edge} {base+9*step} {t9} {base+9*step} {t9+edge} {base+10*step})

* TRIM PINS
* One source per bit of each instance's code, at the supply for a high bit.
Vta0 ta0 0 {vdd*bit(code_a, 0)}
Vta1 ta1 0 {vdd*bit(code_a, 1)}
Vta2 ta2 0 {vdd*bit(code_a, 2)}
Vta3 ta3 0 {vdd*bit(code_a, 3)}
Vta4 ta4 0 {vdd*bit(code_a, 4)}
Vta5 ta5 0 {vdd*bit(code_a, 5)}
Vtb0 tb0 0 {vdd*bit(code_b, 0)}
Vtb1 tb1 0 {vdd*bit(code_b, 1)}
Vtb2 tb2 0 {vdd*bit(code_b, 2)}
Vtb3 tb3 0 {vdd*bit(code_b, 3)}
Vtb4 tb4 0 {vdd*bit(code_b, 4)}
Vtb5 tb5 0 {vdd*bit(code_b, 5)}

Xa vina pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 na0 na1 na2 na3 na4 na5 na6 na7 ta0 ta1 ta2 ta3 ta4 ta5 vdda 0 vco_core
Xb vinb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 tb0 tb1 tb2 tb3 tb4 tb5 vddb 0 vco_core

* SAMPLER LOAD
* One slice input and its wire on every buffered phase: 2.26 to 2.65 fF
* for the input over p and n and both clock levels (benches/phase_load.sp on
* the extracted slice) and 0.09 to 0.12 fF for the wire from the core to
* the slice (extracted vco_half). The half note gives the runs.
.param load=2.5f
Cpa0 pa0 0 {load}
Cpa1 pa1 0 {load}
Cpa2 pa2 0 {load}
Cpa3 pa3 0 {load}
Cpa4 pa4 0 {load}
Cpa5 pa5 0 {load}
Cpa6 pa6 0 {load}
Cpa7 pa7 0 {load}
Cna0 na0 0 {load}
Cna1 na1 0 {load}
Cna2 na2 0 {load}
Cna3 na3 0 {load}
Cna4 na4 0 {load}
Cna5 na5 0 {load}
Cna6 na6 0 {load}
Cna7 na7 0 {load}
Cpb0 pb0 0 {load}
Cpb1 pb1 0 {load}
Cpb2 pb2 0 {load}
Cpb3 pb3 0 {load}
Cpb4 pb4 0 {load}
Cpb5 pb5 0 {load}
Cpb6 pb6 0 {load}
Cpb7 pb7 0 {load}
Cnb0 nb0 0 {load}
Cnb1 nb1 0 {load}
Cnb2 nb2 0 {load}
Cnb3 nb3 0 {load}
Cnb4 nb4 0 {load}
Cnb5 nb5 0 {load}
Cnb6 nb6 0 {load}
Cnb7 nb7 0 {load}

* STOPPED PATTERN
* With stopped=0 every node starts at 0 V. With stopped=1 vctl starts at vhold
* and each stage's two outputs are equal, even stages high, odd stages low.
.param high={vhold*stopped}
.ic v(xa.vctl)={high} v(xb.vctl)={high}
.ic v(xa.ring_p0)={high} v(xa.ring_n0)={high} v(xa.ring_p1)=0 v(xa.ring_n1)=0
.ic v(xa.ring_p2)={high} v(xa.ring_n2)={high} v(xa.ring_p3)=0 v(xa.ring_n3)=0
.ic v(xa.ring_p4)={high} v(xa.ring_n4)={high} v(xa.ring_p5)=0 v(xa.ring_n5)=0
.ic v(xa.ring_p6)={high} v(xa.ring_n6)={high} v(xa.ring_p7)=0 v(xa.ring_n7)=0
.ic v(xb.ring_p0)={high} v(xb.ring_n0)={high} v(xb.ring_p1)=0 v(xb.ring_n1)=0
.ic v(xb.ring_p2)={high} v(xb.ring_n2)={high} v(xb.ring_p3)=0 v(xb.ring_n3)=0
.ic v(xb.ring_p4)={high} v(xb.ring_n4)={high} v(xb.ring_p5)=0 v(xb.ring_n5)=0
.ic v(xb.ring_p6)={high} v(xb.ring_n6)={high} v(xb.ring_p7)=0 v(xb.ring_n7)=0

* ANALYSIS
* A search run lasts hunt, the staircase runs to t10 and every other start
* to stop.
.tran 1n {search*hunt+(1-search)*(single*stop+(1-single)*t10)} 0 {tmax} uic
.csparam hold_from={t0-settle}
.csparam hold_to={t0}
.csparam top_from={t10-settle}
.csparam top_to={t10}
.csparam corner_vdd={vdd}
.csparam wait={lead}
.csparam target={target}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* TRIM SEARCH
* Each instance keeps the largest code whose ring is not below the target,
* one bit per run from the highest. The run at weight 0 measures whichever
* of code and code + 1 the last bit left out, and the nearer of the two is
* held. Codes live in control variables, because each run starts a new
* plot. reset brings back the corner's .temp, so temp is set after each.
* The search runs at the sndr bench's relaxed setting, which chose the same
* code as reltol 1e-4 and 200 ps at every corner and sample (sndr note,
* section Trim search), and integrates with gear like the sndr bench's search,
* whose trapezoidal run stopped in the trim bank at tt and code 41. reset also
* drops these options again, so the starts and the staircase run at the
* card's reltol and the trapezoidal rule.
set supply = "$&corner_vdd"
alterparam vdd=1.2
alterparam search=1
alterparam tmax=500p
echo "run code_a f_a code_b f_b" > search.data
set count = 0
set top = 0
set code_a = 0
set code_b = 0
set here_a = 0
set here_b = 0
set next_a = 0
set next_b = 0
foreach weight 32 16 8 4 2 1 0
  let sum = $top + $weight
  set top = "$&sum"
  if $weight gt 0
    let trial_a = $code_a + $weight
    let trial_b = $code_b + $weight
  else
    let trial_a = $code_a + ($trial_a eq $code_a) * ($code_a lt $top)
    let trial_b = $code_b + ($trial_b eq $code_b) * ($code_b lt $top)
  end
  set trial_a = "$&trial_a"
  set trial_b = "$&trial_b"
  alterparam code_a=$trial_a
  alterparam code_b=$trial_b
  reset
  option temp=27
  option reltol=1e-3 abstol=1e-10 itl4=100 method=gear
  run

  * three periods after lead, or 0 Hz
  let phase_a = v(pa0) - v(na0)
  let phase_b = v(pb0) - v(nb0)
  let periods_a = 0
  let periods_b = 0
  meas tran periods_a trig phase_a val=0 rise=1 td=$&wait targ phase_a val=0 rise=4 td=$&wait
  meas tran periods_b trig phase_b val=0 rise=1 td=$&wait targ phase_b val=0 rise=4 td=$&wait
  let f_a = 0
  let f_b = 0
  if periods_a gt 0
    let f_a = 3 / periods_a
  end
  if periods_b gt 0
    let f_b = 3 / periods_b
  end
  let number = $count + 1
  set count = "$&number"
  echo "$count $trial_a $&f_a $trial_b $&f_b" >> search.data

  * keep or drop the bit
  if $weight gt 0
    if f_a ge target
      set code_a = $trial_a
    end
    if f_b ge target
      set code_b = $trial_b
    end
  end
  if $trial_a eq $code_a
    set here_a = "$&f_a"
  else
    set next_a = "$&f_a"
  end
  if $trial_b eq $code_b
    set here_b = "$&f_b"
  else
    set next_b = "$&f_b"
  end
end

* nearer of code and code + 1
let above_a = $code_a + ($next_a gt 0) * (abs($next_a - target) lt abs($here_a - target))
let above_b = $code_b + ($next_b gt 0) * (abs($next_b - target) lt abs($here_b - target))
set held_a = "$&above_a"
set held_b = "$&above_b"
echo "trim_a = $held_a"
echo "trim_b = $held_b"
echo "code_a code_b" > held.data
echo "$held_a $held_b" >> held.data

* start from 0 V at the corner, then the staircase
alterparam vdd=$supply
alterparam search=0
alterparam tmax=200p
alterparam code_a=$held_a
alterparam code_b=$held_b
reset
run
let phase_a = v(pa0) - v(na0)
let phase_b = v(pb0) - v(nb0)
let vin = v(vina)
let vdd = v(vdda)
let vctl_a = v(xa.vctl)
let vctl_b = v(xb.vctl)
let ring_a = -i(Vina) - i(Vdda)
let ring_b = -i(Vinb) - i(Vddb)
wrdata tuning.data vdd vin phase_a phase_b vctl_a vctl_b ring_a ring_b
meas tran hold avg v(xa.vctl) from=$&hold_from to=$&hold_to
meas tran hold_top avg v(xa.vctl) from=$&top_from to=$&top_to
set vctl_top = "$&hold_top"

* start from the stopped pattern with the supply up
alterparam stopped=1
alterparam vhold=$&hold
reset
run
let phase_a = v(pa0) - v(na0)
let phase_b = v(pb0) - v(nb0)
let vdd = v(vdda)
wrdata stopped.data vdd phase_a phase_b

* both starts again at the highest input, where the hot corners' trap lies
alterparam top=1
alterparam stopped=0
reset
run
let phase_a = v(pa0) - v(na0)
let phase_b = v(pb0) - v(nb0)
let vdd = v(vdda)
wrdata start_top.data vdd phase_a phase_b
alterparam stopped=1
alterparam vhold=$vctl_top
reset
run
let phase_a = v(pa0) - v(na0)
let phase_b = v(pb0) - v(nb0)
let vdd = v(vdda)
wrdata stopped_top.data vdd phase_a phase_b
.endc
.end
