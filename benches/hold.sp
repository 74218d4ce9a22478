hold time of the readout's TSPC flip-flop, schematic netlist
.lib cornerMOSlv.lib mos_tt
.include readout.spice
.temp 27

.param vdd=1.2

* STIMULUS
* The first edge stores first, d then takes the other level, the second
* edge at 15 ns stores it, and d returns to first delta ps after that edge.
* A hold failure shows as a wrong or late qb after the second edge.
* discharge is the time from the second edge until the precharged node y
* falls through half the supply, the hand bound on the hold time for d rising.
.param first=1 delta=200 d_edge=50p clock_edge=50p
.param second_edge=15n

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {5n-clock_edge/2} {clock_edge} {clock_edge} {5n-clock_edge} 10n)
Vd d 0 pwl(0 {first*vdd} 8n {first*vdd} {8n+d_edge} {(1-first)*vdd}
+ {second_edge+delta*1e-12-d_edge/2} {(1-first)*vdd} {second_edge+delta*1e-12+d_edge/2} {first*vdd})

Xhold d clk qb vdd 0 hold_flop

* LOAD
* The counter's inverter and the wire to it.
Cqb qb 0 2f

.tran 5p 25n 0 5p
.csparam half={vdd/2}
.csparam high={vdd}

.control
set num_threads=1
option reltol=1e-4
* Results are kept in control variables, because each run starts a new plot.

* d stored low and rising after the edge, then stored high and falling
foreach stored 1 0
  alterparam first=$stored
  set reference = 0
  set last_good = 1000
  set failed = 0
  foreach offset 300 250 200 180 160 140 120 110 100 90 80 70 60 50 45 40 35 30 25 20 15 10 5 0 -5 -10 -15 -20 -30 -40 -60 -80 -100
    alterparam delta=$offset
    reset
    run
    meas tran settled find v(qb) at=20n
    meas tran delay trig v(clk) val=$&half rise=2 targ v(qb) val=$&half cross=last
    let right = abs(settled - $stored * high) lt half
    if $reference = 0
      set reference = "$&delay"
      if $stored = 1
        meas tran y_fall trig v(clk) val=$&half rise=2 targ v(xhold.y) val=$&half fall=1 td=14n
        set discharge = "$&y_fall"
      end
    end
    if $failed = 0
      if right and delay le 1.1 * $reference
        set last_good = $offset
      else
        set failed = 1
      end
    end
  end
  if $stored = 1
    set hold_low = $last_good
    set clock_to_q_low = $reference
  else
    set hold_high = $last_good
    set clock_to_q_high = $reference
  end
end

* FIGURES
let hold_low_ps = $hold_low
let hold_high_ps = $hold_high
let clock_to_q_low_ps = 1e12 * $clock_to_q_low
let clock_to_q_high_ps = 1e12 * $clock_to_q_high
let discharge_ps = 1e12 * $discharge
print hold_low_ps hold_high_ps clock_to_q_low_ps clock_to_q_high_ps discharge_ps
.endc
.end
