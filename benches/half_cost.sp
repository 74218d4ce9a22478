cost of one microsecond of the extracted half at mid-scale
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2
.include cells.spice

* SETTINGS
* The half-cost recipe sets the tolerance and the step limit by sed.
.option reltol=1e-4
.param tmax=100p

* TRIM CODE
* The cost runs of the half note held code 42 at every N, the tt code before the
* phase load fell to 2.5 fF, so the code stays fixed here and does not follow
* control.trim.code. trim[b] sits at vdd for a one bit and at 0 for a zero bit.
.param code=42
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}

* SUPPLY AND INPUT
* Both are up from the start and every other node starts at 0 V.
.param vin=0.88
Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Vtrim0 trim0 0 {vdd*bit(code, 0)}
Vtrim1 trim1 0 {vdd*bit(code, 1)}
Vtrim2 trim2 0 {vdd*bit(code, 2)}
Vtrim3 trim3 0 {vdd*bit(code, 3)}
Vtrim4 trim4 0 {vdd*bit(code, 4)}
Vtrim5 trim5 0 {vdd*bit(code, 5)}

* CLOCK
* CLOCK=held makes the recipe replace this source by 0 V, so that its edges
* set no breakpoints.
Vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* DEVICE UNDER TEST
* The recipe writes dut.spice from the port list of the extracted cell,
* because the ports follow the stage count. Every counter bit carries load.
* With CELL=vco_core the recipe sets load to the tuning bench's 2.5 fF on
* every buffered phase, and probes the phase pair at the top level.
.param load=5f
.include dut.spice

* ANALYSIS
* The recipe runs the deck a second time with length cut to the start, and
* takes the timed microsecond as the difference of the two runs.
.param length=1.3u
.csparam length={length}
.tran 1n {length} 0 {tmax} uic

.control
set num_threads=1
run

* cost of the run
rusage trantime tranpoints accept rejected traniter

* ring frequency over the timed microsecond
if length gt 400e-9
  let phase = v(xdut.p0) - v(xdut.n0)
  let first = 0
  let second = 0
  let last = 0
  meas tran first when phase=0 rise=1 td=300n
  meas tran second when phase=0 rise=2 td=300n
  meas tran last when phase=0 rise=last
  if second le first or last le second
    echo "half_cost: the ring made no two periods after 300 ns"
    quit 1
  end
  let periods = floor((last - first)/(second - first) + 0.5)
  let fvco_mhz = periods/(last - first)/1e6
  print periods fvco_mhz
end
.endc
.end
