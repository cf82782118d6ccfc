* ==============================================================================
* blep_tx.spice : UWB transmitter macro, every analog block
* ==============================================================================

.subckt blep_tx vdd vss en ibias cal code0 code1 code2 code3 code4 sym data div txp txn

* ------------------------------------------------------------------------------
* Inputs and gating
* ------------------------------------------------------------------------------
Xglue   vdd vss en cal sym data code0 code1 code2 code3 code4 win
+       en_i en_b ring_en ring_en_b drive_a drive_b sym_i c0 c1 c2 c3 c4 glue
Xwindow vdd vss en_i en_b ibias sym_i win window

* ------------------------------------------------------------------------------
* Oscillator and prescaler
* ------------------------------------------------------------------------------
Xcore   vdd vss en_i en_b ring_en ring_en_b ibias c0 c1 c2 c3 c4 p1 n1 p2 n2 vr core
Xpre    vdd vss en_i en_b p1 n1 div prescaler

* route from the ring to the driver and prescaler inputs, until they are drawn
Croute_p1 p1 vss 3f
Croute_n1 n1 vss 3f
Croute_p2 p2 vss 3f
Croute_n2 n2 vss 3f

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
Xdriver vdd vss en_i en_b ring_en ring_en_b ibias p2 n2 drive_a drive_b txp txn driver
Xshaper vdd txp txn shaper

* ------------------------------------------------------------------------------
* Decoupling, 100 pF of MIM in ten plates
* ------------------------------------------------------------------------------
Xdecap0 vdd vss sky130_fd_pr__cap_mim_m3_1 W=71 L=71 mult=1
Xdecap1 vdd vss sky130_fd_pr__cap_mim_m3_1 W=71 L=71 mult=1
Xdecap2 vdd vss sky130_fd_pr__cap_mim_m3_1 W=71 L=71 mult=1
Xdecap3 vdd vss sky130_fd_pr__cap_mim_m3_1 W=71 L=71 mult=1
Xdecap4 vdd vss sky130_fd_pr__cap_mim_m3_1 W=71 L=71 mult=1
Xdecap5 vdd vss sky130_fd_pr__cap_mim_m3_1 W=71 L=71 mult=1
Xdecap6 vdd vss sky130_fd_pr__cap_mim_m3_1 W=71 L=71 mult=1
Xdecap7 vdd vss sky130_fd_pr__cap_mim_m3_1 W=71 L=71 mult=1
Xdecap8 vdd vss sky130_fd_pr__cap_mim_m3_1 W=71 L=71 mult=1
Xdecap9 vdd vss sky130_fd_pr__cap_mim_m3_1 W=71 L=71 mult=1

.ends blep_tx
