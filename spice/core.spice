* ==============================================================================
* core.spice : ring oscillator core, DAC and starving mirror
* ==============================================================================

.subckt core vdd vss en en_b ring_en ring_en_b ibias c0 c1 c2 c3 c4 p1 n1 p2 n2 vr
Xdac  vdd vss en en_b ibias c0 c1 c2 c3 c4 pbias dac
Xring vdd vss en_b ring_en ring_en_b pbias p1 n1 p2 n2 vr ring
.ends core
