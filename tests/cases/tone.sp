4 GHz differential tone for the measurement tests
* ==============================================================================
* tone.sp : 4 GHz tone written as wrdata for the measurement tests
* ==============================================================================

.subckt tone vss
vp p2 vss sin(0 0.1 4g)
vn n2 vss sin(0 -0.1 4g)
.ends

xtx 0 tone

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 3.2n
wrdata tone_4ghz.txt v(xtx.p2) v(xtx.n2)
.endc
.end
