* ==============================================================================
* core.sp : drawn core over the 32 codes, loaded by its next stages
* ==============================================================================

.include benches/fixture.spice
.include build/cells/prescaler.spice
.include build/cells/driver.spice
.include build/cells/shaper.spice

.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xcore vdd 0 en en_b ring_en ring_en_b ibias c0 c1 c2 c3 c4 p1 n1 p2 n2 vr core

* ------------------------------------------------------------------------------
* Next stages in calibration mode: prescaler on p1 and n1, driver on p2 and
* n2 with both tails off, shaper on the driver
* ------------------------------------------------------------------------------
Xpre    vdd 0 en en_b p1 n1 div prescaler
Xdiv    div vdd 0 dff_load
Xdriver vdd 0 en en_b ring_en ring_en_b ibias p2 n2 drive_a drive_b txp txn driver
Xshaper vdd txp txn shaper

* ------------------------------------------------------------------------------
* Supply, reference and inputs through inverters
* ------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Iref  vdd ibias {ibias_ua*1u}
Ven   en_s  0 0
Venb  enb_s 0 {vdd}
Vre   re_s  0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
Vreb  reb_s 0 pwl(0 0 0.3n 0 0.4n {vdd})
Vda   da_s  0 {vdd}
Vdb   db_s  0 {vdd}
Vc0   c0_s  0 {vdd*(1-bit0)}
Vc1   c1_s  0 {vdd*(1-bit1)}
Vc2   c2_s  0 {vdd*(1-bit2)}
Vc3   c3_s  0 {vdd*(1-bit3)}
Vc4   c4_s  0 {vdd*(1-bit4)}
Xien  en_s  en        vdd 0 bench_inv
Xienb enb_s en_b      vdd 0 bench_inv
Xire  re_s  ring_en   vdd 0 bench_inv
Xireb reb_s ring_en_b vdd 0 bench_inv
Xida  da_s  drive_a   vdd 0 bench_inv
Xidb  db_s  drive_b   vdd 0 bench_inv
Xic0  c0_s  c0        vdd 0 bench_inv
Xic1  c1_s  c1        vdd 0 bench_inv
Xic2  c2_s  c2        vdd 0 bench_inv
Xic3  c3_s  c3        vdd 0 bench_inv
Xic4  c4_s  c4        vdd 0 bench_inv

* ------------------------------------------------------------------------------
* Sweep: six periods of p2 - n2 after 2 ns at each code
* ------------------------------------------------------------------------------
* rshunt puts 10 Gohm from every node to ground (0.2 nA at most), so the
* operating point converges quickly; trtol=15 halves the time steps and moved
* a code's frequency by 0.004 % in the transmitter's own sweep.
* Each run stops 0.2 ns after the last rise that the code before used, since
* the next code runs faster. The time step is capped at 4 ps, so where a run
* stops does not move its crossings. A code with fewer than 8 rises after 2 ns
* by then is run again to the full 5.5 ns.
.options klu rshunt=1e10 trtol=15
.control
set num_threads=1
save v(p2) v(n2)
let supply = @vdd[dc]
let freq = vector(32)
let full = 5.5e-9
let stop = full
let code_now = 0
while code_now < 32
  let level = supply * (1 - (code_now - 2 * floor(code_now / 2)))
  alter vc0 dc = $&level
  let level = supply * (1 - (floor(code_now / 2) - 2 * floor(code_now / 4)))
  alter vc1 dc = $&level
  let level = supply * (1 - (floor(code_now / 4) - 2 * floor(code_now / 8)))
  alter vc2 dc = $&level
  let level = supply * (1 - (floor(code_now / 8) - 2 * floor(code_now / 16)))
  alter vc3 dc = $&level
  let level = supply * (1 - (floor(code_now / 16) - 2 * floor(code_now / 32)))
  alter vc4 dc = $&level
  tran 4p $&stop
  let above = (v(p2) gt v(n2)) * (time gt 2e-9)
  let samples = length(above)
  let rises = mean(above[1,samples-1] gt above[0,samples-2]) * (samples - 1)
  if rises < 8 and stop < full
    destroy all
    tran 4p $&full
  end
  let first = -1
  let last = -1
  meas tran first when v(p2)=v(n2) rise=1 from=2n
  meas tran last when v(p2)=v(n2) rise=7 from=2n
  if first < 0 or last < 0
    echo "core: no oscillation at code $&code_now"
    quit 1
  end
  let f_now = 6/(last-first)/1e9
  let freq[code_now] = f_now
  echo "code $&code_now: $&f_now GHz"
  let stop = last + 0.2e-9
  destroy all
  let code_now = code_now + 1
end

* range and the largest step between neighbouring codes
let f_min = vecmin(freq)
let f_max = vecmax(freq)
let step = abs(freq[1,31]/freq[0,30] - 1)
let step_max = 100*vecmax(step)
echo "f_min_ghz = $&f_min"
echo "f_max_ghz = $&f_max"
echo "step_max_pct = $&step_max"
shell sh $ROOT/benches/cpu.sh
quit 0
.endc
.end
