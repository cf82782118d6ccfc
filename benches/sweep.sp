* sweep.sp : blep_tx in calibration mode, every code
* ==============================================================================

.param first_stop=20n
.param settle_time=2.5n
.param divide=1

* ------------------------------------------------------------------------------
* Supply, reference and loads
* ------------------------------------------------------------------------------
Vsup  vsup 0 {vdd}
Lsup  vsup vfeed 1n
Rsup  vfeed vdd_macro 0.5
Iref  vsup ibias {ibias_ua*1u}
Rload txp txn 50
Xdiv  div vsup 0 dff_load

Xtx vdd_macro 0 en ibias cal code0 code1 code2 code3 code4 sym data div txp txn blep_tx

* ------------------------------------------------------------------------------
* Inputs, each through an inverter from a 100 ps source
* ------------------------------------------------------------------------------
Ven   en_s   0 0
Vcal  cal_s  0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
Vsym  sym_s  0 {vdd}
Vdata data_s 0 {vdd}
Vc0   c0_s   0 {vdd}
Vc1   c1_s   0 {vdd}
Vc2   c2_s   0 {vdd}
Vc3   c3_s   0 {vdd}
Vc4   c4_s   0 {vdd}
Xpins en_s cal_s sym_s data_s c0_s c1_s c2_s c3_s c4_s
+ en cal sym data code0 code1 code2 code3 code4 vsup 0 bench_pins

* ------------------------------------------------------------------------------
* Sweep: code bits set on the sources, ring frequency over 8 cycles once
* started, and with divide=1 div's first three edges once the ring has settled
* ------------------------------------------------------------------------------
* rshunt puts 10 Gohm from every node to ground (0.2 nA at most), so the
* operating point of the held ring converges in a few hundred iterations.
* trtol=15 halves the time steps; at code 0 it moved the frequency by 0.004 %.
* div is read from settle_time, 2.2 ns after the ring starts, so that a cycle missed
* while the ring's swing still grows does not count against the steady ratio.
* Each run stops 0.3 ns after the last event it reads for the loop's code before
* (the ring's 24th crossing, or with divide=1 the third settled div edge), since
* the next code runs faster. The time step is capped at 5 ps, so where a run
* stops does not move its crossings. A code that misses its events by then is
* run again to the full 30 ns (15 ns for the ring alone); one that misses them
* even then gives its whole run to the next code.
.csparam first_stop = {first_stop}
.csparam vhalf = {vdd/2}
.csparam settle = {settle_time}
.csparam divide = {divide}
.options klu rshunt=1e10 trtol=15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
if divide > 0.5
  save v(xtx.p2) v(xtx.n2) v(xtx.p1) v(xtx.n1) v(div)
else
  save v(xtx.p2) v(xtx.n2)
end
let supply = @vsup[dc]
let full = 30e-9
if divide < 0.5
  let full = 15e-9
end
let stop = first_stop
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level = supply * (1 - ($k - 2 * floor($k / 2)))
  alter vc0 dc = $&level
  let level = supply * (1 - (floor($k / 2) - 2 * floor($k / 4)))
  alter vc1 dc = $&level
  let level = supply * (1 - (floor($k / 4) - 2 * floor($k / 8)))
  alter vc2 dc = $&level
  let level = supply * (1 - (floor($k / 8) - 2 * floor($k / 16)))
  alter vc3 dc = $&level
  let level = supply * (1 - (floor($k / 16) - 2 * floor($k / 32)))
  alter vc4 dc = $&level
  let run_to = stop
  let passes = 0
  while passes < 2
    tran 5p $&run_to
    let samples = length(time)
    let ahead = v(xtx.p2) gt v(xtx.n2)
    let rings = mean(abs(ahead[1,samples-1] - ahead[0,samples-2])) * (samples - 1)
    let edges = 0
    if divide > 0.5
      let above = v(div) gt vhalf
      let settled = time[1,samples-1] gt settle
      let edges = mean(abs(above[1,samples-1] - above[0,samples-2]) * settled) * (samples - 1)
    end
    let passes = passes + 1
    if rings > 23.5 and (edges > 2.5 or divide < 0.5)
      let passes = 2
    else
      if run_to < full
        destroy all
        let run_to = full
      else
        let passes = 2
      end
    end
  end
  if rings < 23.5
    echo "point code = $k f_ghz = none"
    quit 1
  end
  let first = -1
  let last = -1
  meas tran first when v(xtx.p2)=v(xtx.n2) cross=8
  meas tran last when v(xtx.p2)=v(xtx.n2) cross=24
  if first < 0 or last < 0
    echo "point code = $k f_ghz = none"
    quit 1
  end
  let f_ghz = 8/(last-first)/1e9
  let stop = last + 0.3e-9
  if divide > 0.5
    let third = -1
    if edges > 2.5
      meas tran third when v(div)=$&vhalf cross=3 from=$&settle
    end
    wrdata sweep_code{$k}.txt v(xtx.p1) v(xtx.n1) v(div)
    if third > 0
      let stop = third + 0.3e-9
    else
      let stop = full
    end
  end
  let stop_ns = stop*1e9
  echo "point code = $k f_ghz = $&f_ghz stop_ns = $&stop_ns"
  destroy all
end
.endc
.end
