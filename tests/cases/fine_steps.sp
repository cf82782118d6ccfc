Femtosecond time steps late in a run, for the waveform reader tests
* ==============================================================================
* fine_steps.sp : a 1 fs edge at 217 ns written as wrdata
* ==============================================================================

* The edge forces steps far under 0.1 ps, which seven digits cannot tell
* apart at 217 ns. The test sets the digits of each bench in place of DIGITS.
vedge a 0 pwl(0 0 217n 0 217.000001n 1 219n 1)
rload a b 1k
cload b 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=DIGITS
tran 5p 219n 216.5n
wrdata fine_steps.txt v(a) v(b)
.endc
.end
