* dac.sp : DAC output current over the codes
* ==============================================================================

.include benches/fixture.spice

* The DAC is judged on its schematic, so its own netlist comes in here; the
* sign-off netlist holds the drawn core instead
.include build/cells/dac.spice

.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* ------------------------------------------------------------------------------
* DAC on its own supply, so that supply carries exactly the output current
* ------------------------------------------------------------------------------
Vsup  vsup 0 {vdd}
Vdac  vdd_dac 0 {vdd}
Iref  vsup ibias {ibias_ua*1u}
Xdac  vdd_dac 0 en en_b ibias code0 code1 code2 code3 code4 pbias dac
Cgate pbias vdd_dac 2p

* ------------------------------------------------------------------------------
* Inputs through inverters
* ------------------------------------------------------------------------------
Ven   en_s 0 0
Venb  enb_s 0 {vdd}
Vc0   c0_s 0 {vdd*(1-bit0)}
Vc1   c1_s 0 {vdd*(1-bit1)}
Vc2   c2_s 0 {vdd*(1-bit2)}
Vc3   c3_s 0 {vdd*(1-bit3)}
Vc4   c4_s 0 {vdd*(1-bit4)}
Xien  en_s  en    vsup 0 bench_inv
Xienb enb_s en_b  vsup 0 bench_inv
Xic0  c0_s  code0 vsup 0 bench_inv
Xic1  c1_s  code1 vsup 0 bench_inv
Xic2  c2_s  code2 vsup 0 bench_inv
Xic3  c3_s  code3 vsup 0 bench_inv
Xic4  c4_s  code4 vsup 0 bench_inv

.control
set num_threads=1
let current = vector(32)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $k
  reset
  op
  let current[$k] = -i(Vdac)
  setplot const
end
let lsb = (current[31] - current[0]) / 31
let steps = (current[1,31] - current[0,30]) / lsb
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)
let full_ua = current[31] * 1e6
let zero_ua = current[0] * 1e6
echo "zero_ua = $&zero_ua"
echo "full_ua = $&full_ua"
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
.endc
.end
