ring start-up from the stopped pattern and from a late input, with and without the start-up circuit
.lib cornerMOSlv.lib mos_tt
.include vco_core.spice
.temp 27

.param vc=0.7 late=0 settled={vc*(1-late)}

* INPUT FEED
* late=0 holds vctl at vc from the start, late=1 lets vin rise from 0 V after 20 ns
Vin vin 0 pwl(0 {settled} 20n {settled} 60n {vc})
Rfeed vin vctl 20k
Cdecap vctl 0 1p
Rbare vin vctl_bare 20k
Cbare vctl_bare 0 1p

* RING WITH THE START-UP CIRCUIT
Xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 stall vctl 0 vco_ring

* PHASE BUFFERS AND THE STALL NODE'S LOAD
* Placed as in vco_core, because the stall node's sense devices sit in the buffers.
* Their inputs load the ring's nodes, a load the bare stages do not carry.
Xbuffer0 p0 n0 buffered_p0 buffered_n0 stall vctl 0 vco_buffer
Xbuffer1 p1 n1 buffered_p1 buffered_n1 stall vctl 0 vco_buffer
Xbuffer2 p2 n2 buffered_p2 buffered_n2 stall vctl 0 vco_buffer
Xbuffer3 p3 n3 buffered_p3 buffered_n3 stall vctl 0 vco_buffer
Xbuffer4 p4 n4 buffered_p4 buffered_n4 stall vctl 0 vco_buffer
Xbuffer5 p5 n5 buffered_p5 buffered_n5 stall vctl 0 vco_buffer
Xbuffer6 p6 n6 buffered_p6 buffered_n6 stall vctl 0 vco_buffer
Xbuffer7 p7 n7 buffered_p7 buffered_n7 stall vctl 0 vco_buffer
Xstall stall vctl 0 vco_stall

* THE SAME STAGES WITHOUT IT
Xbare0 m7 q7 q0 m0 vctl_bare 0 vco_stage
Xbare1 q0 m0 q1 m1 vctl_bare 0 vco_stage
Xbare2 q1 m1 q2 m2 vctl_bare 0 vco_stage
Xbare3 q2 m2 q3 m3 vctl_bare 0 vco_stage
Xbare4 q3 m3 q4 m4 vctl_bare 0 vco_stage
Xbare5 q4 m4 q5 m5 vctl_bare 0 vco_stage
Xbare6 q5 m5 q6 m6 vctl_bare 0 vco_stage
Xbare7 q6 m6 q7 m7 vctl_bare 0 vco_stage

* STOPPED PATTERN
* Both outputs of a stage equal, even stages high, odd stages low. With late=1 every node starts at 0 V.
.ic v(vctl)={settled} v(vctl_bare)={settled}
.ic v(p0)={settled} v(n0)={settled} v(p1)=0 v(n1)=0 v(p2)={settled} v(n2)={settled} v(p3)=0 v(n3)=0
.ic v(p4)={settled} v(n4)={settled} v(p5)=0 v(n5)=0 v(p6)={settled} v(n6)={settled} v(p7)=0 v(n7)=0
.ic v(q0)={settled} v(m0)={settled} v(q1)=0 v(m1)=0 v(q2)={settled} v(m2)={settled} v(q3)=0 v(m3)=0
.ic v(q4)={settled} v(m4)={settled} v(q5)=0 v(m5)=0 v(q6)={settled} v(m6)={settled} v(q7)=0 v(m7)=0

.control
set num_threads=1
option reltol=1e-4
foreach start 0 1
  foreach level 0.45 0.55 0.7
    alterparam vc=$level
    alterparam late=$start
    reset
    tran 50p 1000n uic
    let swing = v(p3) - v(n3)
    let swing_bare = v(q3) - v(m3)
    meas tran high max swing from=500n to=1000n
    meas tran low min swing from=500n to=1000n
    meas tran high_bare max swing_bare from=500n to=1000n
    meas tran low_bare min swing_bare from=500n to=1000n
    let ring = high - low
    let bare = high_bare - low_bare
    echo "late = $start vctl = $level"
    print ring bare
  end
end
.endc
.end
