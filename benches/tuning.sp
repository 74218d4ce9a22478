tuning curve and start-up of two vco_core instances
* The two instances stand for the two halves, so that a mismatch sample draws both.

* FULL SCALE AND TIMING
* vlow and vhigh are the parameter set's input range (tests compare them).
* Each plateau lasts settle plus cycles periods of a guess that runs from
* flo to fhi, both below the slowest corner.
.param vlow=0.375 vhigh=0.575
.param flo=13e6 fhi=19e6 cycles=3.6 settle=20n edge=1n ramp=1n startup=300n
.param stopped=0 vhold=0.4 stop=350n tmax=200p

.param step={(vhigh-vlow)/10} fstep={(fhi-flo)/10}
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
* stopped=1 holds the supply up from the start for the second start.
Vdda vdda 0 pwl(0 {vdd*stopped} {ramp} {vdd})
Vddb vddb 0 pwl(0 {vdd*stopped} {ramp} {vdd})
Vina vina 0 pwl(0 {vlow*stopped} {ramp} {vlow}
+ {t0} {vlow} {t0+edge} {vlow+1*step} {t1} {vlow+1*step} {t1+edge} {vlow+2*step}
+ {t2} {vlow+2*step} {t2+edge} {vlow+3*step} {t3} {vlow+3*step} {t3+edge} {vlow+4*step}
+ {t4} {vlow+4*step} {t4+edge} {vlow+5*step} {t5} {vlow+5*step} {t5+edge} {vlow+6*step}
+ {t6} {vlow+6*step} {t6+edge} {vlow+7*step} {t7} {vlow+7*step} {t7+edge} {vlow+8*step}
+ {t8} {vlow+8*step} {t8+edge} {vlow+9*step} {t9} {vlow+9*step} {t9+edge} {vlow+10*step})
Vinb vinb 0 pwl(0 {vlow*stopped} {ramp} {vlow}
+ {t0} {vlow} {t0+edge} {vlow+1*step} {t1} {vlow+1*step} {t1+edge} {vlow+2*step}
+ {t2} {vlow+2*step} {t2+edge} {vlow+3*step} {t3} {vlow+3*step} {t3+edge} {vlow+4*step}
+ {t4} {vlow+4*step} {t4+edge} {vlow+5*step} {t5} {vlow+5*step} {t5+edge} {vlow+6*step}
+ {t6} {vlow+6*step} {t6+edge} {vlow+7*step} {t7} {vlow+7*step} {t7+edge} {vlow+8*step}
+ {t8} {vlow+8*step} {t8+edge} {vlow+9*step} {t9} {vlow+9*step} {t9+edge} {vlow+10*step})

Xa vina pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 na0 na1 na2 na3 na4 na5 na6 na7 vdda 0 vco_core
Xb vinb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 vddb 0 vco_core

* SAMPLER LOAD
* About the gate and wire of one sampler input on every buffered phase.
.param load=10f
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
* The staircase runs to t10, the start from the stopped pattern to stop.
.tran 1n {stopped*stop+(1-stopped)*t10} 0 {tmax} uic
.csparam hold_from={t0-settle}
.csparam hold_to={t0}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
option reltol=1e-4

* start from 0 V, then the staircase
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

* start from the stopped pattern with the supply up
alterparam stopped=1
alterparam vhold=$&hold
reset
run
let phase_a = v(pa0) - v(na0)
let phase_b = v(pb0) - v(nb0)
let vdd = v(vdda)
wrdata stopped.data vdd phase_a phase_b
.endc
.end
