* ==============================================================================
* ring_table.sp : ring speed, rail and source headroom at six points
* ==============================================================================

.include benches/core_fixture.spice

* ------------------------------------------------------------------------------
* Points: codes 0, 1, 16, 30 and 31, then code 31 with the reference raised
* sixfold, which drives the starving sources into triode (unstarved ring)
* ------------------------------------------------------------------------------
.options klu rshunt=1e10 trtol=15
.control
set num_threads=1
* the extracted core has no named internal nodes, so only the rail is read
if $?core_extracted
  save v(p2) v(n2) v(vr)
else
  save v(p2) v(n2) v(vr) v(xcore.pbias) v(xcore.xring.s1) @m.xcore.xring.xm10.msky130_fd_pr__pfet_01v8[vdsat]
end
let supply = @vdd[dc]
let reference = @iref[dc]
foreach point 0 1 16 30 31 99
  let code_now = $point
  if $point = 99
    let code_now = 31
    let raised = 6 * reference
    alter iref dc = $&raised
  end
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
  tran 4p 5.5n
  let first = -1
  let last = -1
  meas tran first when v(p2)=v(n2) rise=1 from=2n
  meas tran last when v(p2)=v(n2) rise=7 from=2n
  if first < 0 or last < 0
    echo "ring_table: no oscillation at point $point"
    quit 1
  end
  let f_ghz = 6/(last-first)/1e9
  meas tran rail avg v(vr) from=$&first to=$&last
  meas tran swing max v(p2) from=$&first to=$&last
  if $?core_extracted
    echo "point $point f_ghz = $&f_ghz rail_v = $&rail swing_v = $&swing"
  else
    meas tran source avg v(xcore.xring.s1) from=$&first to=$&last
    meas tran saturation avg @m.xcore.xring.xm10.msky130_fd_pr__pfet_01v8[vdsat] from=$&first to=$&last
    meas tran pb_before find v(xcore.pbias) at=0.35n
    meas tran pb_run avg v(xcore.pbias) from=$&first to=$&last
    let kick_mv = 1000*(pb_run - pb_before)
    let headroom_mv = 1000*(supply - source - abs(saturation))
    echo "point $point f_ghz = $&f_ghz rail_v = $&rail swing_v = $&swing source_v = $&source headroom_mv = $&headroom_mv kick_mv = $&kick_mv"
  end
  destroy all
end
quit 0
.endc
.end
