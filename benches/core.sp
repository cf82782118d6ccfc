* ==============================================================================
* core.sp : drawn core over the 32 codes, loaded by its next stages
* ==============================================================================

.include benches/core_fixture.spice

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
