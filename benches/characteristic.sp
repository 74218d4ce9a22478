ring characteristic of vco_core over a wide input, code 0 held
* The ring's current, vctl and frequency on each plateau, for terraphase.sizing.
* Code 0 leaves every bank switch open, so R2 is its own chain and the whole
* bank, and the ring's current is the input's less what R2 takes to vss.

* RANGE AND TIMING
* r2_segments is R2 and the whole bank (tests compare it with the parameter set).
.param vlow=0.45 vhigh=1.05 r2_segments=75 segment_w=0.5u segment_l=1.5u
.param flo=4e6 fhi=30e6 cycles=4 settle=20n edge=1n ramp=1n startup=300n tmax=200p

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

* SUPPLY AND INPUT
Vdda vdda 0 pwl(0 0 {ramp} {vdd})
Vina vina 0 pwl(0 0 {ramp} {vlow}
+ {t0} {vlow} {t0+edge} {vlow+1*step} {t1} {vlow+1*step} {t1+edge} {vlow+2*step}
+ {t2} {vlow+2*step} {t2+edge} {vlow+3*step} {t3} {vlow+3*step} {t3+edge} {vlow+4*step}
+ {t4} {vlow+4*step} {t4+edge} {vlow+5*step} {t5} {vlow+5*step} {t5+edge} {vlow+6*step}
+ {t6} {vlow+6*step} {t6+edge} {vlow+7*step} {t7} {vlow+7*step} {t7+edge} {vlow+8*step}
+ {t8} {vlow+8*step} {t8+edge} {vlow+9*step} {t9} {vlow+9*step} {t9+edge} {vlow+10*step})

Xa vina pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 na0 na1 na2 na3 na4 na5 na6 na7 0 0 0 0 0 0 vdda 0 vco_core

* SAMPLER LOAD
* As in the tuning bench.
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

* ONE UNIT SEGMENT
* R2's current is taken from a lone segment at the same corner and temperature.
Vsegment segment 0 0.1
Xsegment segment 0 0 rppd w={segment_w} l={segment_l} b=0 m=1

.tran 1n {t10} 0 {tmax} uic
.csparam r2_count={r2_segments}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
option reltol=1e-4
run
* The segment's current at t = 0 holds the charge of its capacitance, so
* its resistance is read at the end.
let segment_ohms = 0.1 / -i(Vsegment)
let segment_ohm = segment_ohms[length(segment_ohms) - 1]
let phase_a = v(pa0) - v(na0)
let vin = v(vina)
let vdd = v(vdda)
let vctl_a = v(xa.vctl)
let ring_a = -i(Vina) - vctl_a / (segment_ohm * $&r2_count)
wrdata tuning.data vdd vin phase_a vctl_a ring_a
print segment_ohm
.endc
.end
