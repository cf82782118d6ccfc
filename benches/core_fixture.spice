* ==============================================================================
* core_fixture.spice : the core with its next stages, supply and pins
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

* route from the ring to the driver and prescaler inputs, until they are drawn
Croute_p1 p1 0 3f
Croute_n1 n1 0 3f
Croute_p2 p2 0 3f
Croute_n2 n2 0 3f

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
