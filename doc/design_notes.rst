==================
BLEP design notes
==================

1 First cut: ring frequency against current
===========================================

The ring's frequency depends on the current of its starving sources and, at a fixed current, on
process, supply and temperature. Both were measured with benches/blocks/ring_sweep.sp before the
DAC was sized, and again on the final ring. The bench runs the ring cell with the DAC cell at
code 0 (so with its PMOS diode, the 40 pF starving-gate capacitor and the estimated wire loads),
loads p1 and n1 with the prescaler's input inverters and p2 and n2 with the driver's input
inverters, and sweeps the reference current. The DAC current is 14 times the reference current
(35 units of 0.4 of the diode current), and the ring's sources carry 12 times the DAC current.
Every figure in this section is from that bench on the schematic, at the four corners of the
specification, on the final ring.

The following table gives the continuous frequency in GHz.

.. list-table::
   :header-rows: 1

   * - iref (uA)
     - DAC (uA)
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - 6
     - 84
     - 2.45
     - 2.26
     - 2.23
     - 2.68
   * - 8
     - 112
     - 3.03
     - 2.72
     - 2.73
     - 3.36
   * - 10
     - 140
     - 3.45
     - 3.06
     - 3.06
     - 3.84
   * - 12
     - 168
     - 3.79
     - 3.29
     - 3.26
     - 4.23
   * - 14
     - 196
     - 4.07
     - 3.43
     - 3.38
     - 4.57
   * - 17
     - 238
     - 4.36
     - 3.56
     - 3.49
     - 5.00
   * - 20
     - 280
     - 4.52
     - 3.63
     - 3.56
     - 5.35
   * - 24
     - 336
     - 4.65
     - 3.69
     - 3.62
     - 5.66

At a fixed reference of 10 uA the spread is -11.1 % (slow_hot), -11.3 % (slow_cold) and +11.4 %
(fast_cold). The ratio between the fastest and the slowest corner is 1.26, inside the 1.35 that the
architecture's budget allows. The exponent of f against I, taken between neighbouring points, is
0.58 at typical near 9 uA and falls to 0.46 at 13 uA. At the slow corners it falls from 0.52 to
0.25 over the same span: above about 12 uA the starved rail rises towards the supply and the
starving source leaves saturation, so the slow corners saturate near 3.6 GHz.

The first measurement, on the first ring (separate rails for the two stages, regular-Vt input
devices, starving sources of L = 0.5 um), gave an exponent of 0.77 to 0.99 and a spread of
-15.8 % to +16.9 %, a ratio of 1.39. That ring was changed for the reasons given in section 3.

2 First cut: DAC sizing
=======================

The step at code 0 is (1 + 1/NB)^a - 1. With the exponent of 0.58 near code 0 at typical, a base
of NB = 35 units gives a step of 1.6 %, and the measured largest step over the codes is 1.60 % at
typical (cal bench, tt). The unit is an nfet_01v8 of W = 1.6 um and L = 4 um, 4.0 uA against the
W = 2 um, L = 2 um diode at 10 uA, so the DAC spans 140 to 264 uA and 3.45 to 4.48 GHz at typical,
with 4.0 GHz between codes 11 and 12.

The range does not reach 4.3 GHz at the slow corners, where the ring saturates near 3.6 GHz at
any current, and code 0 at fast_cold lies above 3.7 GHz. The DAC cannot absorb this. The ring needs
more speed at the slow corners, which the first cut does not have, so range_high, range_low,
carrier and function stay open at the corners (signoff/pending).

3 Second cut: range on the schematic
====================================

The first cut's ring saturated near 3.6 GHz at the slow corners, because its starving source left
saturation and stage 1's series devices and the wire estimate cost speed. The second ring keeps
two stages of cross-coupled differential inverters, puts stage 2 straight on the starved rail,
and cuts stage 1 in the hold with one shared 400 um header (virtual rail a1) and one shared
150 um low-Vt footer (virtual rail b1). Two starving sources of 500/0.25 um, each behind a 300 um
switch, feed the rail vr, and a replica stack on a 12 um keep-alive holds vr near its running
voltage between bursts. The DAC has a base of 38 units and binary bits of 1 to 16 units
(nfet_01v8 of 1.6/4 um, 4.5 uA each at typical), summed into a 69.6/0.25 um PMOS diode, so the
ring sources carry 14.4 times the DAC current.

The following table gives the continuous frequency and the range figures of the core with the
first cut's next-stage input devices as loads (benches/blocks/ring_sweep.sp, schematic, codes
measured 6 to 12 ns after enable). The exponent a is taken between codes 0 and 1, between codes
30 and 31, and over the whole range; R is f(31)/f(0).

.. list-table::
   :header-rows: 1

   * - corner
     - f(0) GHz
     - f(16) GHz
     - f(31) GHz
     - step at code 0
     - a(0)
     - a(31)
     - a
     - R
     - source headroom at code 31
     - unstarved GHz (x f(31))
   * - tt
     - 3.241
     - 4.377
     - 5.071
     - 2.43 %
     - 0.92
     - 0.53
     - 0.75
     - 1.565
     - 285 mV
     - 6.50 (1.28)
   * - slow_hot
     - 2.969
     - 3.930
     - 4.436
     - 2.48 %
     - 0.94
     - 0.39
     - 0.67
     - 1.494
     - 186 mV
     - 5.18 (1.17)
   * - slow_cold
     - 2.788
     - 3.735
     - 4.322
     - 2.32 %
     - 0.88
     - 0.46
     - 0.73
     - 1.550
     - 165 mV
     - 5.17 (1.20)
   * - fast_cold
     - 3.663
     - 4.950
     - 5.736
     - 2.41 %
     - 0.92
     - 0.53
     - 0.75
     - 1.566
     - 416 mV
     - 8.03 (1.40)

S, the fast_cold frequency over the slower slow corner at the same code, is 1.314 at code 0,
1.325 at code 16 and 1.327 at code 31. The range needs R of at least (4.3/3.7) S = 1.54 at the
slowest corner, and slow_cold reaches 1.550. The design gate asked for 5 % more, (4.3/3.7) S x 1.05
= 1.62, and no corner reaches it. The specification's rows are met on this schematic with
margins of 1.0 % at the bottom (3.663 GHz against 3.7 GHz at fast_cold, code 0) and 0.5 % at the
top (4.322 GHz against 4.3 GHz at slow_cold, code 31), and the largest step is 2.48 % at
slow_hot. The sources stay in saturation at code 31 at every corner. The unstarved speed is
1.17 x f(31) at slow_hot, short of the 1.2 asked, which is why a(31) falls to 0.39 there. These
margins leave no room for a heavier load, and the range rows are judged on blep_tx with its real
next stages, so any load the restorers add to p1, n1, p2 and n2 moves them.

4 Burst start and enable kick
=============================

The enable kick and the rail dip at start were measured with benches/blocks/core_kick.sp and
benches/blocks/ring_burst.sp (schematic, code 16). When the ring starts, the starving sources
leave triode for saturation and their channel charge pulls the starving gate down by 1.8 to
2.7 mV, so the ring ran 1.0 to 1.7 % fast for about 30 ns after each enable. A dummy PMOS of
190/0.25 um (M60) on the footer's enable, with its gate on pbias, forms its channel at the same
moment and cancels that charge at every corner. The following table gives the kick and the
frequency 5 ns after enable against the settled frequency.

.. list-table::
   :header-rows: 1

   * - corner
     - kick before
     - error before
     - kick after
     - error after
   * - tt
     - -2.34 mV
     - +1.43 %
     - +0.02 mV
     - -0.02 %
   * - slow_hot
     - -2.02 mV
     - +1.03 %
     - +0.15 mV
     - -0.08 %
   * - slow_cold
     - -1.83 mV
     - +1.25 %
     - +0.21 mV
     - -0.16 %
   * - fast_cold
     - -2.74 mV
     - +1.66 %
     - -0.10 mV
     - +0.07 %

At start the switch and header channels and the recharge of a1 take charge from vr, which dipped
by about 175 mV. A 133 fF MIM (C11) from the footer's enable to vr gives that charge back. The
following table gives the burst figures of the final core (ring_burst.sp, code 16, a 2.4 ns
burst), against the first half period's aim of 3 % and the carrier's aim of 1 % from the
continuous frequency.

.. list-table::
   :header-rows: 1

   * - corner
     - first half period
     - second half period
     - carrier against continuous
     - carrier shift
     - settle to 90 %
     - hold rail
   * - tt
     - +4.6 %
     - +2.6 %
     - -0.25 %
     - -0.09 %
     - 0.51 ns
     - 1.44 V
   * - slow_hot
     - +6.6 %
     - +3.7 %
     - -0.91 %
     - -0.55 %
     - 0.64 ns
     - 1.38 V
   * - slow_cold
     - +2.7 %
     - +1.4 %
     - -0.30 %
     - -0.22 %
     - 0.63 ns
     - 1.37 V
   * - fast_cold
     - +4.2 %
     - +2.4 %
     - -0.03 %
     - -0.03 %
     - 0.42 ns
     - 1.44 V

The carrier is within 1 % of the continuous frequency at every corner. The first half period
still misses its 3 % aim at tt, slow_hot and fast_cold, and the carrier shift is 0.55 % at
slow_hot against 0.5 %. The C11 size was fitted with the footer driver at 16/8 um, and the
driver was then doubled to keep the start fast with M60 and C11 on its output, which moved the
first half period at slow_hot from 2.9 % to 6.6 %.

5 Layout and extraction
=======================

layout/core.tcl draws the core in Magic from the netlisted leaves, reading every width, length,
finger count and unit count from build/cells/ring.spice and build/cells/dac.spice. Each of the
eight ring inverters is one column with its PMOS over its NMOS on shared poly fingers and one
short output strap, the two stages are mirrored about the axis of the differential pair, and the
ring nodes run on metal3. The starving sources, switches and keep-alive sit in a row of their own
above the rails. The DAC's 69 units are a common-centroid array of 7 rows by 11 columns with the
unit of bit 0 at the centre, every other bit in pairs mirrored about it, and a ring of dummies; the
reference diode has the units' length. The 40 pF on the starving gate is four 71 x 71 um MIM
plates whose bottom plate is the pbias sheet. The core measures 273 x 148 um
(doc/core_layout.png, written by layout/plot.py from the GDS that signoff writes).

The first layout, with each device drawn by the kit's generator and joined through a routing
channel, put 41 to 47 fF on each ring node and ran 26 % slow at typical. The following table
gives the extracted capacitance of the final layout (signoff extract, capacitance only) against
the schematic's estimates.

.. list-table::
   :header-rows: 1

   * - net
     - extracted
     - estimate
   * - p1, n1, p2, n2
     - 16.1, 17.8, 16.4, 16.4 fF
     - 15 fF each
   * - pbias
     - 2.13 pF (1.8 pF to vdd)
     - 10 fF
   * - DAC base, bits 4 to 0
     - 75, 39, 37, 21, 8 and 6 fF
     - 10 fF each

The extracted core runs within 0.3 % of the schematic at slow_hot, 1 to 2 % slower at typical
and slow_cold, and about 7 % slower at fast_cold (the tx bench's search on both netlists at the
same codes). The fast_cold figure is larger than the wiring explains and its cause was not found;
it moves the bottom of the range down, which helps range_low. The DAC branches carry more wire
than estimated, which only adds charge to a code step.

6 Prescaler
===========

The prescaler must divide by 32 over the whole tuning range at every corner, and at 1.1 x f(31)
of its corner. Two things make that hard on the running ring. At code 0 the ring's p1 rises
from 0 to only 1.0 V (typical) and 0.93 V (fast_cold), in narrow peaks, while at code 31 it
swings 0 to 1.24 V and nearly round at slow_cold. And each femtofarad on p1 and n1 slows the
ring, whose range_high margin at slow_cold is under 1 %.

The following attempts were each run on the running schematic core with its driver and a
flip-flop load on div (copies of benches/blocks/prescaler_ring.sp with the reference current
scaled to raise the ring above f(31)); each failure is also in section 8.

1. First cut: one input inverter on p1 (and a copy on n1), TSPC stage 1 and an inverter to
   stage 2. No div edge at code 31 at slow_hot and slow_cold: q1 rose only to 1.15 V and the
   buffer held c2 between 1.0 and 1.7 V.
2. Stage 1 strengthened alone (q1 pull-up 2.5 um, low-Vt buffer NMOS): stage 1 divided by three.
3. A second inverter after the input inverter, q1 pull-up 1.68 um and a 0.84 um low-Vt buffer
   NMOS: division at code 31 up to 1.10 to 1.13 x f(31), but miscounts at code 0 at
   typical and fast_cold (52 and 84 for 32). Threshold shifts of the input inverter at the same
   input load, a third inverter, a restorer of low-Vt NMOS with crossed PMOS loads and a NAND
   set-reset latch each failed one of code 0 at fast_cold or 4.79 GHz at slow_cold.
4. The final toggle restorer (section 8, "Prescaler clock duty set by the ring's swing"), first
   behind the input inverters of 1.4/1.68 um: every case divided, but the tx and cal benches on
   the extracted core read f(31) at slow_cold 0.4 % lower than before, 4.303 GHz against the
   4.3 GHz limit. With input inverters of 1.2/1.44 um the ring runs 0.5 % faster (4.326 GHz,
   cal, extracted core, slow_cold) and the prescaler still divides at 1.1 x f(31); stronger
   q1 pull-downs (1.68/1.26 um) made stage 1 miscount at slow_cold and were not taken.
5. Item 4's input inverters tripped near 0.9 V at ff and 1.9 V, the height of p1's peaks over
   codes 0 to 5 there, so the toggle missed peaks and codes 0 to 5 divided by 33 to 66 at
   fast_cold and fast_hot (section 8, "Prescaler miscounts at the lowest codes at the fast
   corners"). Runs of blep_tx in calibration mode at one code for 40 ns (extracted core, the
   sweep's fixture, reference scaled for the raised points) compared input sizings. Each of
   p 0.6 with n 2.04 um, p 0.84 with n 1.8 um, p 1.0 with n 1.6 um and p 1.1 with n 1.6 um, all
   with item 4's 3.0 um PMOS in the ckb inverter, divided at code 0 at fast_hot (p 1.0 um alone did not), and each miscounted at slow_cold
   where item 4 divides: the first at f(31) itself (4.39 GHz), the second at 4.83 GHz and the
   other two at 4.79 GHz, while 1.1 x f(31) is 4.82 GHz there. A C-element toggle (series set
   and reset devices) loaded ck0, stopped at slow_cold and miscounted at fast_hot, and keepers
   of 0.5 um length miscounted at both. In the p 1.0 and p 1.1 um cases the toggle and ckb
   still switched fully at slow_cold; what moved was ckb's duty, high for 47 % of the cycle with
   item 4 and 50 % with the lower trip, which shortens the low phase in which a1 and b1
   precharge, and q1 then stalled near 1 V. The final sizing keeps p 1.1 and n 1.6 um (2.7 um
   of gate on p1, 2.64 um before) and shortens ckb's high phase to 44 % with a 2.5 um PMOS in
   the ckb inverter (3.0 um before). With the 50 % duty, wider a1 pull-ups, a smaller q1 buffer
   or a 2.0 um q1 pull-up did not restore division at slow_cold.

The following table gives the final prescaler's figures. prescaler_ring.sp runs the schematic
core with the driver and the prescaler at code 0, at code 31 and at code 31 with the reference
raised until the ring runs at 1.11 x f(31) or above (steps of 0.05), and prints the worst of four
div periods counted in ring cycles. prescaler.sp drives the prescaler alone with a 0 to 1.3 V
sine through 100 ohm, a harder input than the ring's, and prints the highest frequency that it
divides by 32 in steps of 0.1 GHz. All are schematic runs of commit 0ee3b5b
(benches/blocks/run.sh, outside CI).

.. list-table::
   :header-rows: 1

   * - run
     - f(0) GHz
     - f(31) GHz
     - raised GHz
     - raised / f(31)
     - sine limit GHz
   * - tt
     - 3.235
     - 5.204
     - 5.974
     - 1.148
     - 6.6
   * - slow_hot
     - 2.927
     - 4.522
     - 5.024
     - 1.111
     - 5.0
   * - slow_cold
     - 2.848
     - 4.488
     - 4.992
     - 1.112 (miscounts)
     - 4.6
   * - fast_cold
     - 3.632
     - 5.806
     - 6.871
     - 1.183
     - 8.4
   * - fast_hot
     - 3.934
     - 5.656
     - 6.591
     - 1.165
     - 8.5
   * - ff_1v7_hot
     - 3.688
     - 5.481
     - 6.195
     - 1.130
     - 7.1
   * - ss_1v9_cold
     - 3.019
     - 4.813
     - 5.666
     - 1.177
     - 6.0
   * - ff_1v9_cold
     - 4.190
     - 6.369
     - 7.369
     - 1.157
     - 8.4

Every run divided by 32 within 0.01 of a ring cycle over four div periods at code 0 and at code
31, and at the raised point except at slow_cold, where the raised point (4.992 GHz) counted
72.9. The schematic core's f(31) there is 4.488 GHz, above the extracted core's 4.378 GHz (cal
bench), and 1.1 x f(31) on the extracted core is 4.82 GHz. Runs of blep_tx at code 31 with the
reference raised (extracted core, 40 ns) divide at 4.830 GHz and miscount at 4.868 GHz, and the
previous sizing did the same (4.833 and 4.871 GHz), so the prescaler holds 1.1 x f(31) of the
extracted ring at slow_cold by 0.3 % and the schematic bench's point at 1.11 x its own f(31)
was out of reach before this change too. The top of stage 1's range at slow_cold has not been
widened (datasheet section 10).

Division at every code was also run outside CI with the cal bench (`make prescaler-codes`,
extracted core, commit 0ee3b5b). At the crossings ff_1v7_hot, ss_1v9_cold and ff_1v9_cold div
holds 32 ring cycles (within 0.02) at every code. In the 10 fixed-seed mismatch samples at
fast_hot, five samples miscount at their lowest codes: samples 1, 3, 6, 8 and 9 at 2, 1, 7, 4
and 5 codes, with 33 to 68 ring cycles a period at codes 0 to 6, and the other five divide at
every code. The search still ended with cal_ok high in every sample, on codes 4 to 7, because
each sample's miscounting codes lie below the code it picks. In samples 4 and 10 the bench then
stopped in the model's record (a model burst of 12 ring crossings, the short burst window at the
fast corners), after its division figures were printed. Screening runs of blep_tx at code 0
with the kit's mismatch models (six seeds, 40 ns) miscount in two of six with this sizing and in
none with input inverters of p 0.84 or 1.0 and n 1.8 um, but those sizings miscount at 4.83 GHz
at slow_cold with every ckb PMOS tried (2.2, 2.5 and 2.8 um).

7 Crossings and mismatch
========================

`make crossings` runs each block's shortest bench at slow_cold and at the crossings ff_1v7_hot
(ff, 1.7 V, 70 C, high R and C), ss_1v9_cold (ss, 1.9 V, 0 C, low R and C) and ff_1v9_cold (ff,
1.9 V, 0 C, high R and C), on the schematic of the final cut (commit 570fc9b); its summary is
build/crossings/summary.txt. `make mismatch` runs the tx bench at typical with 10 fixed-seed
mismatch samples (sweeps/mismatch.toml) with the extracted core.

The crossings first showed that benches/blocks/driver.sp still instanced the prescaler with the
ports of a version that had been dropped, so it could not run at all; the instance was mended
and the driver rows below are from the mended bench.

The following table gives the ring sweep (benches/blocks/ring_sweep.sp): f(0), f(31), the
largest of the steps it measures (codes 0 to 2, 15 to 16 and 30 to 31) and the unstarved
frequency over f(31).

.. list-table::
   :header-rows: 1

   * - run
     - f(0) GHz
     - f(31) GHz
     - largest step
     - unstarved / f(31)
   * - slow_cold
     - 2.838
     - 4.359
     - 2.32 %
     - 1.19
   * - ff_1v7_hot
     - 3.564
     - 5.217
     - 2.37 %
     - 1.28
   * - ss_1v9_cold
     - 3.286
     - 4.955
     - 2.28 %
     - 1.27
   * - ff_1v9_cold
     - 3.722
     - 5.768
     - 2.41 %
     - 1.39

f(0) at ff_1v9_cold is 3.722 GHz, 0.6 % above 3.7 GHz, so range_low missed there. The other three
crossings met the range rows, with f(31) at least 4.36 GHz and every measured step under 2.5 %.
The unstarved speed at slow_cold is 1.19 x f(31), just under the 1.2 asked by the architecture.

The following table gives the driver on the running core (benches/blocks/driver.sp) at codes 0,
15 and 31: the ring frequency, the duty of the pair gates over the burst, and the peak into
50 ohm.

.. list-table::
   :header-rows: 1

   * - run
     - code 0
     - code 15
     - code 31
   * - slow_cold
     - 2.79 GHz, 42.5 to 51.4 %, 70 mV
     - 3.68 GHz, 47.0 to 55.8 %, 131 mV
     - 4.32 GHz, 7 to 98 %, 36 mV
   * - ff_1v7_hot
     - 3.54 GHz, 40.7 to 48.9 %, 140 mV
     - 4.53 GHz, 36.5 to 50.5 %, 92 mV
     - 5.19 GHz, 8.3 to 54.5 %, 43 mV
   * - ss_1v9_cold
     - 3.23 GHz, 41.9 to 48.9 %, 113 mV
     - 4.22 GHz, 42.8 to 53.3 %, 169 mV
     - 4.94 GHz, 32.7 to 67.7 %, 117 mV
   * - ff_1v9_cold
     - 3.71 GHz, 41.0 to 48.1 %, 194 mV
     - 4.90 GHz, 41.9 to 47.9 %, 110 mV
     - 5.73 GHz, 17.2 to 50.5 %, 55 mV

The driver's restorers follow the ring up to about 4.5 GHz. At code 31 (4.3 to 5.7 GHz) their
gate drive collapses at every crossing, and at ff_1v7_hot the peak is already 92 mV at 4.53 GHz.
The carrier the search picks lies between 3.8 and 4.2 GHz, where the driver switches fully, so
no row of the specification is missed; the top of the range is listed here as not driven, and
was not mended. The low peaks at code 0 come from the tank, which is tuned to 4 GHz.

The prescaler alone on a 0 to 1.3 V sine through 100 ohm (benches/blocks/prescaler.sp) divides
up to 4.7 GHz at slow_cold, 7.1 GHz at ff_1v7_hot, 6.0 GHz at ss_1v9_cold and 8.4 GHz at
ff_1v9_cold; on the ring (benches/blocks/prescaler_ring.sp) it gives the figures of section 6.
Disabled, it draws 0.11 to 1.4 nA, and 27 nA at ff_1v7_hot.

The glue bench (benches/blocks/glue.sp) gave no wrong or missing drive in its 21 slots and no
malformed burst with cal falling or rising 1 ns into a window at every crossing; its slowest
edge is 92 ps (slow_cold), 72 ps (ff_1v7_hot), 77 ps (ss_1v9_cold) and 63 ps (ff_1v9_cold).
The window bench (benches/blocks/window.sp) gave windows of 2.33 ns (slow_cold), 2.34 ns
(ff_1v7_hot), 2.13 ns (ss_1v9_cold) and 2.41 ns (ff_1v9_cold) at 50 Mpulse/s, within the
2.2 +- 0.2 ns budget except ff_1v9_cold (0.01 ns over), with 34 to 39 uA standing.

`make mismatch` was run on the final cut (commit 00dce43, whose netlists are those of 570fc9b)
alone on this machine, and took 30 minutes. Every figure is from the tx bench at typical with
the extracted core and the other blocks on the schematic, with signoff's fixed seeds. Without
mismatch the same run gave a carrier of 4.027 GHz at code 11, a peak of 162.0 mV and a
correlation of -0.992.

The following table gives the figures of each sample.

.. list-table::
   :header-rows: 1

   * - sample
     - code
     - carrier GHz
     - peak mV
     - correlation
   * - 1
     - 14
     - 4.0421
     - 162.6
     - -0.9979
   * - 2
     - 12
     - 3.9850
     - 159.8
     - -0.9635
   * - 3
     - 11
     - 4.0789
     - 159.4
     - -0.9732
   * - 4
     - 12
     - 3.9716
     - 160.8
     - -0.9514
   * - 5
     - 10
     - 4.0772
     - 159.9
     - -0.9825
   * - 6
     - 10
     - 3.9763
     - 162.1
     - -0.9139
   * - 7
     - 11
     - 4.0721
     - 160.5
     - -0.9666
   * - 8
     - 12
     - 4.0510
     - 160.7
     - -0.9390
   * - 9
     - 12
     - 4.0477
     - 161.2
     - -0.9651
   * - 10
     - 11
     - 4.0231
     - 159.0
     - -0.9949

Every sample sent every symbol with its sign and divided at code 31 (errors 0), and picked codes
10 to 14. The carrier spread is 3.972 to 4.079 GHz (standard deviation 42 MHz), the peak 159.0 to
162.6 mV and the correlation -0.914 to -0.998, inside the rows of sweeps/mismatch.toml. The
energy per pulse was 77.0 to 79.3 pJ and the window 1.996 to 2.107 ns. Sample 6 has the weakest
correlation, -0.914 against the limit of -0.9; the same run on the cut before the prescaler's
last change (commit e637e10) gave -0.967 to -0.995 with the same seeds. The cause of the lower
figure was not traced.

8 Design failures
=================

Each failure below was met in simulation and is kept with its cause and fix.

Ring too slow with the wire loads
  Cause: the first ring (regular-Vt devices, latch at half the main inverter) reached only
  2.0 GHz at typical with no starving, because the 15 fF wire estimate on each node is as large as
  the ring's own capacitance.
  Fix: low-Vt NMOS in the ring, main devices of 12 um (n) and 18 um (p), series devices at four
  times the main width.

Common-mode lock
  Cause: with the latch NMOS at a quarter of the main NMOS the four-inverter loop settles with p
  and n equal and the ring stops.
  Fix: latch NMOS at three quarters of the main NMOS.

Reference switch without headroom
  Cause: the enable switch above the 10 uA diode left no gate drive at ss, 70 C; the ibias pin
  rose to 4 V in the sweep.
  Fix: the switch moved to the diode's source (a footer of 3 mV).

Starving source in triode
  Cause: a 48 um series switch dropped enough at ss to push the starving source out of
  saturation.
  Fix: 192 um switch.

Period modulation from separate rails
  Cause: with one starved rail a stage, the two rails traded charge and modulated the period by
  6 % (standard deviation of 19 ps on 297 ps) in a pattern of four cycles, with or without the
  prescaler.
  Fix: one rail for both stages; the standard deviation fell to 0.15 ps.

Slow settling after enable
  Cause: the channel charge of the L = 0.5 um starving sources kicked the starving gate by 11 mV at
  enable, and the continuous frequency took 15 ns to settle, so a sweep that measures in the
  first 6 ns read 5 % high.
  Fix: sources of L = 0.25 um and 40 pF from the starving gate to vdd; the sweep now reads 0.9 %
  above the settled value.

Two start modes
  Cause: reset devices of 1 um could not hold the larger ring in one state, so alternate bursts
  started in a fast mode with no differential swing.
  Fix: reset devices of 2 um on p1 (to vss) and n1 (to the rail), and the stronger latch.

Driver input stage not switching
  Cause: the ring's stage-2 outputs swing from 0 to about 1.1 V at 4 GHz. An inverter of
  Wn = 1 um, Wp = 2 um has its threshold near 0.85 V and never pulled its output low, so the pair
  gates stayed still (peak 29 mV).
  Fix: low-Vt input NMOS of 4 um against a 1.5 um PMOS, threshold near 0.55 V, and a chain of
  3/4, 8/16 and 16/32 um inverters. Peak 144 mV at typical.

Prescaler clock at half swing
  Cause: the prescaler's input inverter (low-Vt n of 0.84 um, p of 1.0 um) gave a clock of 0.7
  to 1.7 V from the ring's 1.2 V swing at 4.5 GHz, and the prescaler stopped at code 31.
  Fix: n of 1.68 um and p of 1.4 um. The prescaler divides by 32 at code 31 at typical.

Sign test blind to the driver delay
  Cause: the tx bench first took the sign of a burst from its correlation with the ring's own
  signal, which the buffer delay of about a quarter period brings near zero.
  Fix: each burst is correlated with the mean of all bursts taken with the sign of their bits.

Settling measured on the held level
  Cause: the settle measurement counted the held, fully unbalanced reset level as amplitude and
  returned 0 ns.
  Fix: only half cycles after the first crossing count.
Mode hopping in the new ring
  Cause: with the latch PMOS at 3 um against a 32 um main PMOS, the amplitude dipped and the
  frequency jumped by up to 27 % between neighbouring currents.
  Fix: latch PMOS of 4.5 um, and the sweep measures after 6 ns with a second window as a check.

Ring stalled at mid-rail
  Cause: with the latch at 4/4 um or 8/2 um, or a 6 um low-Vt latch NMOS against an 8 um main
  NMOS, the ring sat at mid-rail drawing crowbar current and never oscillated.
  Fix: latch NMOS kept at three quarters of the main NMOS.

Series devices of stage 1 cost speed
  Cause: shared 96/48 um header and footer on stage 1 cost 17 % of the unstarved speed.
  Fix: a 400 um header and a 150 um low-Vt footer, which cost 3 to 6 %. Stage 2 has no series
  device.

Decoupled rail integrated the start charge
  Cause: with 20 pF of MIM on vr the rail balanced charge over the whole 20 ns cycle, header
  recharge included, so the burst rail sat about 40 mV low and bursts ran 12 % slow.
  Fix: no decoupling on vr.

Footer released before the header
  Cause: enl rose about 100 ps before enbl fell, so stage 1 left the hold with p1 and n1 both low
  and the first transition was slow.
  Fix: a two-inverter buffer for enbl, with enl taken from enbl.

Enable buffer too slow
  Cause: the switch and header gates hold about 2 pF, and a single 24 um inverter left the
  sources on about 300 ps after the ring stopped, which kicked vr up.
  Fix: a 100/80 um final inverter.

Rail collapse in the hold
  Cause: without a keep-alive the stop transient drained vr from 1.42 V to 0.8 V.
  Fix: a 12 um keep-alive from pbias into an 8/4 um replica stack.

Hold collapse at fast_cold
  Cause: the falling enl edge kicked b1 and n1 to -0.25 V, and a 2 um n1 reset could not restore
  them, so the hold rail fell to 0.61 V.
  Fix: low-Vt footer with 4 um resets. The hold rail is now 1.39 to 1.43 V at every corner.

Mirror output resistance compresses the range
  Cause: at the slow corners the L = 0.25 um sources deliver up to 10 % less than their width
  ratio at the top codes, so the exponent falls to about 0.4 at code 31.
  Fix: none kept. L = 0.5 um moved the whole range up 12 % and left 1 % of settling drift.

Diode shorter than the units
  Cause: the 10 uA diode had L = 2 um against units of L = 4 um, so the unit current depended on
  the short-channel difference, and making the lengths equal at the same W/L cut the DAC current
  by 14 %.
  Fix: diode of L = 4 um and W = 3.4 um, and the PMOS diode widened to 71 um, which sets the
  range between 3.68 GHz (fast_cold, code 0) and 4.32 GHz (slow_cold, code 31).

Ring wiring three times its budget in the first layout
  Cause: terminal bars spanning whole device slots and crossing the other terminal's strips,
  stubs side by side and ring nodes running about 25 um across the half-rows gave 41 to 47 fF
  on each ring node, and the extracted ring ran 26 % slow at tt.
  Fix: each inverter drawn as one column with the PMOS over the NMOS on shared fingers and one
  short output strap, ring nodes on metal3, large devices in a row of their own. Extracted,
  15.2 to 17.7 fF a node and the schematic's speed.

Restorers designed for too low a swing
  Cause: two attempts at the driver and prescaler restorers took a ring swing of 0 to 0.9 V,
  where a regular PMOS has 3.5 uA/um at ss and 0 C. A plain inverter chain, a cross-coupled
  PMOS restorer, a clamped capacitive level shift and an AC-coupled self-biased inverter all
  failed at slow_cold and 4.5 GHz.
  Fix: the new ring swings from 0 to 1.17 V (p1) and 1.31 V (p2) at slow_cold, and the restorers
  were designed on that swing, driven by the real core.

Hold collapse after some bursts
  Cause: when a burst ended with n1 low, the footer's turn-off kick pulled b1 and n1 below ground
  through M26, and stage 2 then fought its latch and pulled vr down to 0.7 V for the whole hold.
  The next burst started late and too short for a carrier (slow_hot, code 21, in the tx bench).
  Fix: M55, an 8 um PMOS that precharges b1 to vdd while the ring is held, so n1 is never dragged
  low. ring_hold.sp shows n1 on the rail after eight bursts ending at every phase.

Enable kick on the starving gate
  Cause: at enable the starving sources leave triode for saturation, and their channel charge and
  Cgd pulled pbias down by 1.8 to 2.7 mV. A 53 fF MIM from the footer's enable tracked the supply
  but not the overdrive and left -0.76 mV at fast_cold.
  Fix: M60, a dummy PMOS source of 190/0.25 um on that enable, under 0.22 mV at every corner.

Rail dip at start
  Cause: the switch and header channels and the a1 recharge take charge from vr at enable, so the
  rail dipped about 175 mV and the first half period ran 16 to 20 % long.
  Fix: C11, 133 fF from the footer's enable to vr. 295 fF overshoots (carrier +2.6 %).

Sweep read the kick
  Cause: a sweep that measures a few ns after enable read the kick, 1 to 2 % high.
  Fix: the kick is cancelled at its source. Before M60 the range looked 1 % wider than it was.

Driver restorer too weak for the ring's swing
  Cause: with a PMOS of 1.3 to 2 um the first inverter's output reached only 1.2 to 1.5 V at
  4 GHz, and the narrow pulses shrank along the chain until the pair gates stopped.
  Fix: restorer of low-Vt n 2 um and p 4.5 um, the following stages at a fanout of 2 or less
  with p about three times n.

Driver latch fight while the ring is held
  Cause: a held p2 that sagged to the restorer's trip point left the restorer outputs mid-level,
  and the cross-coupled latches fought the buffers (6 mA while held).
  Fix: each restorer behind its own header on ring_en_b and footer on ring_en, with keepers that
  set the held state.

Duty error common to both pair gates
  Cause: the restorer's trip against the middle of the ring's swing moves with the PMOS to NMOS
  ratio, so both gates ran at 43 % at fast_cold, which a latch at the gates cannot correct.
  Fix: a weak latch (0.5/1.2 um) between the restorer outputs as well as one at the pair gates.

Driver tail out of headroom
  Cause: with low-Vt pairs of 10 um the tail node fell to 0.15 V at slow_hot, the tail source
  went into triode and gave 3 mA.
  Fix: pairs of 20 um and a tail source of 584/0.5 um from a 50 uA diode, 7.3 mA.

Prescaler restorer miscounted on the running ring
  Cause: a prescaler with the driver's restorer on p1 divided a 5.6 GHz sine at typical, but on
  the running core it divided by about 48 at code 31, its clock falling only to 0.4 V at
  slow_cold, and its 7 fF load on p1 and n1 slowed the ring by about 4 %.
  Fix: that restorer was dropped; see the toggle restorer below.

Prescaler stage 1 too weak at the slow corners
  Cause: with the first cut's single input inverter, the clock reached only 1.3 V and stage 1's
  output q1 only 1.15 V at code 31, slow_cold; the buffer's 0.64 um regular NMOS then held c2
  between 1.0 and 1.7 V and stage 2 never switched (no div edge at slow_hot and slow_cold).
  A stronger q1 pull-up (2.5 um) alone made stage 1 divide by three, because b1 was precharged
  only to 1.25 V in the short low phase of the 0 to 1.3 V clock.
  Fix: a restorer that gives a full-swing clock, q1 pull-up of 1.68 um and a 0.84 um low-Vt
  buffer NMOS.

Prescaler clock duty set by the ring's swing
  Cause: a threshold restorer (the input inverter and one or two more inverters) gave a clock
  whose high phase lasted only while p1 was above the threshold. At code 0 p1 rises to only
  1.0 V (typical) and 0.93 V (fast_cold) in narrow peaks, so one phase lasted 60 to 80 ps of a
  270 to 310 ps period and stage 1 miscounted (52 and 84 for 32 at code 0). Moving the threshold
  at the same input load traded code 0 against the top of the range: no sizing divided both at
  code 0 at fast_cold and at 4.79 GHz at slow_cold. A restorer of low-Vt NMOS on p1 and n1 with
  crossed PMOS loads stuck in one state, and a NAND set-reset latch on the input inverters was
  too slow to set from an 80 ps pulse under its load.
  Fix: a toggle: node tx is pulled high by an n1 peak (PMOS on cd0, the inverted n1) and low by
  a p1 peak (NMOS on pm, the twice-inverted p1), its mirror ty the other way, with minimum
  keepers between the peaks, and tx clocks stage 1 through an inverter. The clock's duty follows
  the order of the peaks, not the height of the swing, and the input inverters, so the ring's
  load, are unchanged.

Malformed burst on a cal edge
  Cause: the glue gated the drives with the live cal, so cal falling 1 ns into a window started
  a burst mid-window (the glue bench's new case failed twice on the first cut's glue).
  Fix: !cal is latched with data at the rising edge of sym, and the drives use the latched copy.

Calibration started on an en pulse before it was seen
  Cause: with cal set asynchronously, the search could start on the next clk edge from a cal
  raised by an en pulse, before the synchroniser had seen the pulse, and then restart.
  Fix: the search starts only from the pending flag that the synchronised restart sets.

First burst after calibration slow
  Cause: C11 pulls vr down when the ring stops, and the 12 um keep-alive needed about 13 ns to
  restore it. A burst 10 ns after cal fell ran 1.5 % slow, and its pulse correlated with the
  others at only -0.64 to -0.73 (tx, slow_cold, extracted core); the 100 Mpulse/s bursts at
  typical ran 3 % slow and lost their sign.
  Fix: keep-alive of 24 um with its replica doubled (16 um PMOS, 8 um low-Vt NMOS). At
  slow_cold the correlation is -0.991 and at slow_hot -0.976.

Burst carrier not resolved by the tx bench's time step
  Cause: the burst run's time step was left to the error control under a 20 ps cap, about 13 ps
  inside a burst, and the integration's phase error put single bursts 1.3 to 1.5 % below a run
  capped at 5 ps and scattered them by 0.7 % (tx bench, slow_cold, code 22).
  Fix: a 10 ps cap with trtol=15, which reads 0.3 % below the 5 ps run at a quarter less CPU time
  than before (section 10).

Prescaler miscounts at the lowest codes at the fast corners
  Cause: at ff and 1.9 V the input inverters (p 1.2, low-Vt n 1.44 um) tripped near the 0.90 to
  0.96 V that p1 peaks at over codes 0 to 5, so ck0 and cd0 fell only to about 0.6 V and the
  toggle missed peaks. The cal bench's sweep (extracted core) counted 33 to 49 ring cycles a div
  period at fast_cold and 37 to 66 at fast_hot over those codes, with fewer than three div edges
  in 30 ns at codes 0 and 1 there, and blep_cal's search on div's count ended at fast_hot on
  code 6 (count 512) with cal_ok low. The tx bench's search had measured the ring itself, and
  division was checked only at code 31.
  Fix: input inverters of p 1.1 and n 1.6 um and a 2.5 um PMOS in the ckb inverter (section 6),
  and both benches now search on what blep_cal counts and count div at every code.

Code range above 4.0 GHz at ff, 1.9 V, 70 C with high R and C
  Cause: at this crossing most of the starving sources' gate drive is R1's drop, and the poly's
  corner spreads apart from the transistors' while the sign-off corners pair fast with low R. The
  core bench (extracted core, commit 768fb9a) ran from 4.114 GHz at code 0, so the search could
  not reach 4.0 GHz.
  Fix: R1 of 384 ohm with a triode PMOS (M103, 49/1 um, gate on vss) across it (section 12).

Shared reference diode resized
  Cause: the DAC's unit current was first set by widening the 10 uA reference diode from 3.4 to
  5.24 um. The window's delay and the driver's tails mirror the same diode, so the window grew
  from 2.08 to 3.17 ns and the energy at typical to 103.8 pJ.
  Fix: the diode stays 3.4/4 um and the units are drawn 1.24/4 um.

Burst charge from wide starving sources
  Cause: sources of 2 x 1600/0.4 um carry about 2.6 pF on their drains, which charge to vdd in the
  hold and empty onto the starved rail when the switches close. Bursts ran 3.9 % above the
  continuous frequency and the tx bench sent 4.25 GHz where its search had picked 3.99 GHz.
  Fix: the second cut's sources are kept, and the range is taken from the diode's degeneration.

Layout of the wide-source attempt
  Cause: in attempt 4 of section 11.2 a 5.24 um reference diode drawn in one finger lowered the
  switch row so that the en line met the en_b route, a wider dummy M60 pushed M54's metal4 route
  to n1 across the plate of C11, and a wider mirror left the pull-up 15.5 um from an n-tap (LVS
  and DRC LU.3).
  Fix: the attempt was dropped; the third cut draws those devices at the second cut's sizes.

Resistor head off the mirror's comb
  Cause: the metal2 drop from R1's upper head was placed at a fixed offset from the mirror's
  edge, and with a narrow mirror it missed the comb and landed on a tap strap, shorting R1 from
  vdd to pdeg.
  Fix: R1 is centred over the mirror's comb.

CI over its time with division in the cal sweep
  Cause: the cal sweep ran every code until div's third settled edge, 40 to 56 ring cycles, so
  cal took 12 to 17 CPU minutes a corner, and the window fault, which reruns cal at the five
  corners one after another, reached signoff's 60-minute time-out. CI did not end within 120
  minutes.
  Fix: division at every code has its own bench, and the cal sweep and the tx search read the
  ring alone (section 13).

Top of the range with slow transistors and low poly
  Cause: the mirror's degeneration was R1 with a triode PMOS across it. With slow transistors the
  PMOS carried the smaller share, so at ss, 1.7 V, 0 C with low R and C R1's low corner took the
  top of the table to 4.168 GHz (extracted core), while slow_cold, at R1's high corner, reached
  4.392 GHz.
  Fix: a minimum-length triode PMOS alone degenerates the diode, so the poly corner no longer
  moves the table (section 14).

9 Model and calibration logic flow
==================================

The real-number model (model/blep_tx_model.sv) runs the ring from the cal bench's code table,
with its first half periods from a transistor run at the picked code scaled by f(pick)/f(code)
at other codes. The window, the driver's tail current and the tank's capacitance come from short
transistor runs at the corner, and the coils' L and series R from the netlisted shaper. The tank
is stepped in closed form, exactly for a drive held constant over each half period. The
following table gives the parameters and the agreement that the cal bench measured at each
corner (`signoff run` in `bash .ci/run`, commit 2e37446).

.. list-table::
   :header-rows: 1

   * - corner
     - window ns
     - tail mA
     - tank C pF
     - enable to first crossing ns
     - model GHz
     - 10 div periods GHz
     - error
   * - tt
     - 2.070
     - 6.80
     - 3.516
     - 0.463
     - 3.9901
     - 3.9938
     - 0.09 %
   * - slow_hot
     - 2.148
     - 5.68
     - 3.936
     - 0.566
     - 3.9802
     - 3.9875
     - 0.18 %
   * - slow_cold
     - 2.261
     - 5.94
     - 3.936
     - 0.581
     - 3.9795
     - 3.9919
     - 0.31 %
   * - fast_cold
     - 1.982
     - 7.38
     - 3.118
     - 0.363
     - 3.9891
     - 3.9824
     - 0.17 %

The model's frequency at the pick is the sweep's value, from crossings 8 to 24 of a 6 ns run.
The transistor run counts 10 div periods from 2 ns after the ring starts. Their difference stays
under a third of a percent, inside the 1.5 % of the model_agreement row and near the 0.5 % design
target of the error budget. The ring's first crossing comes 0.36 to 0.58 ns after ring enable,
as it leaves its fully unbalanced hold. The next three half periods are up to 7 % long
(slow_hot) or 3 % short (fast_cold), and the eighth is within 1.5 % of the settled one.

The planted doubling of the window's timing capacitor (tests/faults/window_cap_doubled.patch, 22.4
to 44.9 fF) was expected by the design review (finding R6) to lengthen the window to about 4 ns
and narrow the -10 dB band to about 0.36 GHz. The window bench in the cal bench gave 2.78 ns for
2.07 ns at tt and 2.70 ns for 1.98 ns at fast_cold, because the capacitor's ramp is only about 0.7
ns of the window and the rest is the delay of the starved stages and the AND. The model's
bandwidth then reads 0.615 GHz (tt) and 0.580 GHz (fast_cold), above the 0.5 GHz row, so no model
row fails and the fault stands as a listed miss in signoff/pending. The window was not made more
sensitive to its capacitor to catch it.

blep_cal goes through the stock OpenROAD flow on sky130hd with both library corners repaired
(CORNERS = slow fast) and a setup and hold margin of 0.2 ns. The div counter's increment into its
Gray copy limits setup at 250 MHz and the slow corner. Two changes closed it: the kit's half-adder
mapping was turned off (ADDER_MAP_FILE empty), so the increment is built from gates instead of a
rippling carry, and resizing was allowed across cell footprints, which gave about 60 ps. The
routed block has 657 cells (6521 um2) and setup slack of 0.361 ns at the slow corner.

10 Bench cost and resolution
============================

The locked corners gained fast_hot (ff, 1.9 V, 70 C, low R and C, 10.5 uA), and CI must stay
within 200 CPU minutes on the machines' 2-core set size. The second cut's benches were first
timed at tt, slow_cold and fast_hot with `signoff sim` on this machine, seven runs side by side:
cal took 11.0 to 12.0 CPU minutes a corner (sweep 7.0 to 7.9, 10-period run 3.8), tx 5.8 to
7.7 and core.toml's bench 5.5 at tt. The changes below cut that without moving a figure, except
where the time step of the tx bench is noted.

The 32-code sweep of the cal bench, the codes that the tx bench's search measures and the sweep
of core.toml's bench each stop 0.2 ns after the last crossing that the code before used, since
a higher code runs faster. Their time step is capped by the print step (5 ps and 4 ps), so the
point where a run stops does not move its crossings, and a code with too few crossings by then
is run again to the old length. The cal bench's window run stops at 7 ns instead of 10 ns
(its time step is capped at 20 ps). The cal tables at tt, slow_cold and fast_hot and core.toml's
table at tt are identical to the old benches' to every printed digit, and so is every cal figure
at tt and slow_cold.

The 10-period agreement run keeps its ten div periods. The ring's frequency in calibration mode
still creeps up after the ring starts: at tt it reads 3.9908 GHz over its first 32 cycles and
3.9959 GHz after 70 ns, and at slow_cold 3.9774 against 3.9954 GHz. The reference node ibias
carries the gates of the DAC's 69 units on a 10 uA diode (a time constant near 25 ns), and the
4 mV step of pbias when the ring starts reaches it through the units' gate-drain capacitance
(periods run at tt with pbias, vr, vdd_macro and ibias saved). Over three periods the agreement
reads 0.01 % at tt and 0.19 % at slow_cold, against 0.09 % and 0.31 % over ten, and a run with
the time step halved to 2.5 ps moves the ten-period figure by only 0.007 %, so a shorter run
would read a different figure rather than the same one at a coarser resolution.

The tx bench's burst run took its time step from the error control, capped at 20 ps, and the
single bursts of one run then scattered by 0.7 % in carrier at slow_cold (3.961 to 3.989 GHz).
The following table gives the burst run at slow_cold, code 22, with the time step cap and the
truncation tolerance varied (the same deck, bursts and division, on this machine with up to
nine runs side by side).

.. list-table::
   :header-rows: 1

   * - cap, trtol
     - carrier of single bursts GHz
     - carrier figure GHz
     - corr
     - peak mV
     - CPU s
   * - 20 ps, 7 (second cut)
     - 3.966 to 3.997
     - 3.9656
     - -0.982
     - 124.8
     - 245
   * - 20 ps, 15
     - 3.957 to 3.970
     - 3.9568
     - -0.986
     - 124.8
     - 131
   * - 10 ps, 7
     - 3.996 to 4.005
     - 4.0046
     - -0.976
     - 126.3
     - 240
   * - 10 ps, 15 (now)
     - 3.998 to 4.005
     - 4.0051
     - -0.985
     - 126.2
     - 184
   * - 5 ps, 7
     - 4.008 to 4.018
     - 4.0176
     - -0.976
     - 127.1
     - 323
   * - 5 ps, 15
     - 4.009 to 4.018
     - 4.0175
     - -0.979
     - 127.0
     - 355

With the 20 ps cap the carrier figure read 1.3 to 1.5 % below the 5 ps run and the figures depend
on the accidents of the step sequence: the second cut's own run read 3.9607 GHz and -0.9647 with
the reference current moved from one supply node to another. The tx bench now caps the burst run
at 10 ps with trtol = 15, which reads 0.31 % below the 5 ps run and costs about a quarter less CPU
time than the second cut's run. The correlation moves by up to 0.01 between runs that differ only
in the time step, so 0.01 is its resolution in this bench. A shorter calibration phase before the
bursts (12 ns instead of 30 ns) moved the first burst's carrier by 0.25 % and the correlation from
-0.985 to -0.954, so the tx bench keeps its 30 ns.

The following table gives every figure of the second cut's benches and of the present ones at tt
and slow_cold, with the resolution each figure has in the bench. Both columns come from
`signoff sim` on this machine, the old on commit 8a75df5 and the new on the sources of 676ed58;
cal and core.toml's bench simulate the same time steps as before, so their figures are
identical. The tx figures differ by the time step and by the reference current now drawn from
the sensed supply, which adds 0.32 to 0.36 pJ to the energy and 9.5 to 10 uA to the current
between bursts. The resolution of a tx figure is its spread over the runs of the step table
above at slow_cold; for the carrier it is the distance from the 5 ps run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt old
     - tt new
     - slow_cold old
     - slow_cold new
     - resolution
   * - cal f_min_ghz, f_max_ghz
     - 3.189, 5.090
     - 3.189, 5.090
     - 2.751, 4.326
     - 2.751, 4.326
     - identical run
   * - cal step_max_pct, code
     - 2.357, 11
     - 2.357, 11
     - 2.274, 22
     - 2.274, 22
     - identical run
   * - cal model_centre_ghz, model_bw10_ghz
     - 3.9913, 0.8526
     - 3.9913, 0.8526
     - 3.9449, 0.8021
     - 3.9449, 0.8021
     - identical run
   * - cal model_low_ghz, model_high_ghz
     - 3.565, 4.4176
     - 3.565, 4.4176
     - 3.5439, 4.346
     - 3.5439, 4.346
     - identical run
   * - cal model_error_pct
     - 0.09316
     - 0.09316
     - 0.3101
     - 0.3101
     - identical run; 0.007 with a 2.5 ps step
   * - core f_max_ghz (core.toml)
     - 5.099
     - 5.099
     - 
     - 
     - identical run
   * - tx carrier_ghz
     - 4.0272
     - 4.0434
     - 3.9607
     - 4.0051
     - old 1.5 %, new 0.3 %
   * - tx settle_ns
     - 0.5096
     - 0.5086
     - 0.6296
     - 0.6290
     - 0.004
   * - tx peak_mv
     - 162.0
     - 162.1
     - 125.2
     - 126.2
     - 2.5
   * - tx corr
     - -0.9924
     - -0.9949
     - -0.9647
     - -0.9849
     - 0.01 (old 0.02)
   * - tx energy_pj, energy100_pj
     - 78.33, 71.34
     - 78.71, 71.58
     - 72.09
     - 72.41
     - 0.3, and the reference current
   * - tx errors, crossings
     - 0, 13
     - 0, 13
     - 0, 14
     - 0, 14
     - exact
   * - tx window_ns
     - 2.074
     - 2.077
     - 2.261
     - 2.263
     - 0.003
   * - tx idle_ua
     - 302.0
     - 312.2
     - 472.5
     - 495.7
     - 20, and the reference current
   * - tx carrier_shift_pct
     - no 14 crossings
     - -0.055
     - 0.297
     - 0.252
     - 0.14
   * - tx tx_bw10_ghz
     - not printed
     - 0.916
     - not printed
     - 1.083
     - 0.04

Every tx figure but the carrier moves by less than its resolution. The carrier moves by 0.4 %
at tt and 1.1 % at slow_cold, inside the old bench's 1.5 % and towards the 5 ps run.

CI was run on fresh clones on this machine three times. Commit 676ed58 ran once on two cores
(`taskset -c 0,1`, 5288 s and 158 CPU minutes) and once on six (`taskset -c 2-7`, 4527 s and
210 CPU minutes), side by side for most of the 6-core run's spec group. Commit 91e44af, with the
same benches and .ci/run running `signoff run` on at most four cores, ran on all eight in 2554 s
and 102 CPU minutes. A bench's CPU time depends on what runs beside it: cal took 3.7 to 5.7 CPU
minutes a corner in the 8-core run, 5.5 to 8.5 with two simulations on two cores, and 9.4 to
14.0 with up to eight side by side, and tx 2.5 to 3.6, 3.6 to 5.0 and 5.6 to 7.7. The faults of
a configuration run their corners one after another, so the window fault's five cal runs (25 to
37 minutes) set the length of the fault phase on any number of cores.

Three changes would shorten CI further and were not made, because each changes a figure. Three
div periods instead of ten would take about 2.5 CPU minutes off each cal run and move the
agreement figure as described above. A calibration phase of 12 ns instead of 30 ns before the
tx bursts would take about a third off the burst run and move the first burst's carrier and the
correlation. A 20 ps cap on the burst run's time step with trtol=15 would take about 30 % off
that run and read the carrier 1.5 % low.

11 Third cut: code range over five corners
==========================================

The range rows need f(0) at most 3.7 GHz and f(31) at least 4.3 GHz at every corner. With 2 %
to spare at both ends, f(31) at the slowest corner must be at least 1.209 times f(0) at the
fastest. The second cut's extracted core reached 1.08 once fast_hot was added and 3 fF of route
estimate was put on each of p1, n1, p2 and n2 (spice/blep_tx.spice and benches/core.sp). The third
cut keeps the second cut's ring and changes the DAC's PMOS diode, and its extracted core reaches
1.218.

11.1 Ring at a fixed reference
------------------------------

benches/blocks/ring_table.sp runs the core with its real next stages and the route estimate
(benches/core_fixture.spice) at codes 0, 1, 16, 30 and 31, and at code 31 with the reference raised
sixfold, which leaves the ring unstarved. It prints the frequency, the mean starved rail (vr),
the peak of p2, the mean drain voltage of a starving source and that source's headroom above
saturation (vdd less its drain voltage less its saturation voltage), and the starving gate's
kick. The following table was run on the second cut's schematic with the reference held at
10 uA at every point (benches/blocks/run.sh with a process:vdd:temp point, R and C following the
process). Frequencies are in GHz.

.. list-table::
   :header-rows: 1

   * - point
     - f(0)
     - f(16)
     - f(31)
     - unstarved
     - vr at 0 (V)
     - vr at 31 (V)
     - p2 peak at 0 (V)
     - headroom at 0 (mV)
     - headroom at 31 (mV)
   * - ss, 1.7 V, 0 C
     - 2.831
     - 3.773
     - 4.313
     - 5.054
     - 1.382
     - 1.522
     - 1.265
     - 173
     - -9
   * - ss, 1.7 V, 27 C
     - 2.902
     - 3.852
     - 4.366
     - 5.069
     - 1.367
     - 1.513
     - 1.277
     - 179
     - -11
   * - ss, 1.7 V, 70 C
     - 3.018
     - 3.953
     - 4.415
     - 5.063
     - 1.344
     - 1.499
     - 1.285
     - 188
     - -14
   * - ss, 1.9 V, 0 C
     - 3.005
     - 4.011
     - 4.681
     - 6.145
     - 1.417
     - 1.582
     - 1.286
     - 336
     - 128
   * - ss, 1.9 V, 27 C
     - 3.069
     - 4.071
     - 4.707
     - 6.076
     - 1.402
     - 1.574
     - 1.299
     - 342
     - 125
   * - ss, 1.9 V, 70 C
     - 3.175
     - 4.144
     - 4.721
     - 5.962
     - 1.381
     - 1.562
     - 1.308
     - 350
     - 120
   * - tt, 1.7 V, 0 C
     - 2.953
     - 4.030
     - 4.749
     - 5.831
     - 1.323
     - 1.474
     - 1.211
     - 233
     - 40
   * - tt, 1.7 V, 27 C
     - 3.056
     - 4.141
     - 4.799
     - 5.812
     - 1.307
     - 1.463
     - 1.219
     - 240
     - 39
   * - tt, 1.7 V, 70 C
     - 3.215
     - 4.263
     - 4.831
     - 5.756
     - 1.283
     - 1.449
     - 1.222
     - 249
     - 37
   * - tt, 1.9 V, 0 C
     - 3.152
     - 4.292
     - 5.048
     - 6.934
     - 1.356
     - 1.519
     - 1.232
     - 399
     - 192
   * - tt, 1.9 V, 27 C
     - 3.249
     - 4.376
     - 5.070
     - 6.837
     - 1.340
     - 1.510
     - 1.240
     - 405
     - 191
   * - tt, 1.9 V, 70 C
     - 3.398
     - 4.464
     - 5.074
     - 6.676
     - 1.317
     - 1.496
     - 1.244
     - 414
     - 188
   * - ff, 1.7 V, 0 C
     - 3.165
     - 4.340
     - 5.144
     - 6.733
     - 1.251
     - 1.402
     - 1.128
     - 308
     - 115
   * - ff, 1.7 V, 27 C
     - 3.332
     - 4.488
     - 5.187
     - 6.655
     - 1.235
     - 1.391
     - 1.131
     - 314
     - 114
   * - ff, 1.7 V, 70 C
     - 3.589
     - 4.601
     - 5.192
     - 6.506
     - 1.212
     - 1.377
     - 1.124
     - 323
     - 111
   * - ff, 1.9 V, 0 C
     - 3.429
     - 4.657
     - 5.449
     - 7.837
     - 1.283
     - 1.442
     - 1.149
     - 474
     - 273
   * - ff, 1.9 V, 27 C
     - 3.588
     - 4.764
     - 5.463
     - 7.685
     - 1.267
     - 1.432
     - 1.151
     - 480
     - 272
   * - ff, 1.9 V, 70 C
     - 3.832
     - 4.831
     - 5.438
     - 7.433
     - 1.244
     - 1.419
     - 1.143
     - 489
     - 267

At a fixed current the ring speeds up hot because its starved rail falls with the threshold
voltages. At ff and 1.7 V the mean rail at code 0 falls from 1.251 V at 0 C to 1.212 V at 70 C,
and f(0) rises by 13.4 % (6.6 % at ss, 1.7 V). At code 31 the rise is only 0.9 to 2.4 %, because
the ring there runs at 0.80 to 0.87 of its unstarved speed, which falls hot with the mobility
(6.73 to 6.51 GHz at ff, 1.7 V).

The supply dependence comes from the starving sources' output conductance. They run with only
0.3 to 0.6 V across them (L = 0.25 um, 0.17 to 0.49 V above saturation at code 0). From 1.7 to
1.9 V at ff and 70 C the rail rises by 32 mV, so the sources see 0.17 V more, their current rises
by about 7.5 % and f(0) by 6.8 % (6.1 % at ss, 0 C).

At ss and 1.7 V the sources leave saturation at code 31 (9 to 14 mV short), and the unstarved
ring runs only 1.15 to 1.17 times f(31) (5.05 to 5.07 GHz). The exponent a(31) there is 0.33 to
0.40.

11.2 Design attempts
--------------------

Each attempt was sized on the schematic with ring_table.sp at the five corners and the crossings,
centred so that f(0) at fast_hot is 3.56 to 3.60 GHz, and the candidates were run over all 32
codes (benches/core.sp with CORE=schematic). The following table gives the figure that the range
needs, f(31) at the slowest corner over f(0) at the fastest, against 1.209, and f(0) at the
crossing of fast transistors with high R and C.

.. list-table::
   :header-rows: 1

   * - design (schematic, 3 fF route)
     - f(0) at the fastest corner
     - f(31) at the slowest corner
     - ratio
     - largest step
     - f(0) at ff, 1.9 V, 0 C, high R and C
   * - second cut
     - 3.989 (fast_hot)
     - 4.219 (slow_cold)
     - 1.058
     - 2.50 %
     - 3.586
   * - 1: sources 2 x 1600/0.4 um, switches 2 x 600 um, diode 220/0.4 um
     - 3.595 (fast_hot)
     - 4.018 (slow_cold)
     - 1.118
     - 2.51 %
     - 3.292
   * - 2: as 1, 296 ohm in the diode source, diode 560/0.4 um, NB = 70
     - 3.558 (fast_hot)
     - 4.396 (slow_hot)
     - 1.235
     - 2.39 %
     - 4.372
   * - 2a: as 2 with 126 ohm, NB = 52
     - 3.595 (fast_hot)
     - 4.516 (slow_hot)
     - 1.256
     - 2.70 %
     - 4.051
   * - 3: as 1, DAC units in low Vt against a regular-Vt diode
     - 3.710 (fast_cold)
     - 4.011 (slow_hot)
     - 1.081
     - 2.48 %
     - 3.711
   * - 4: as 1, 164 ohm, diode 430/0.4 um, NB = 58
     - 3.584 (fast_hot)
     - 4.333 (slow_hot)
     - 1.209
     - 2.39 %
     - 4.013
   * - 5: second-cut ring, 192 ohm, diode 132/0.25 um, NB = 54
     - 3.827 (fast_hot)
     - 4.364 (slow_cold)
     - 1.140
     - 2.48 %
     - 4.070

Attempt 1 takes the supply out of the sources. Sources of L = 0.4 um and three times the width
halve the supply dependence (f(0) at fast_hot 3.9 % above the same point at 1.7 V, against 6.9 %)
and keep the sources in saturation at code 31 (65 to 120 mV at the slow corners). The ratio rises
from 1.058 to 1.118.

Attempt 2 adds a res_high_po resistor in the PMOS diode's source. The sources then see the
diode's gate voltage plus the resistor's drop, so their current grows faster than the DAC
current (a(0) of 1.2 to 1.6, NB raised to 70 for the step) and falls hot with the diode's
overdrive, and the high resistor corner comes with the slow process. This meets the ratio on
the locked corners (1.235 over all 32 codes). At the crossing of fast transistors with high R
and C (1.9 V, 0 C, 10.5 uA) f(0) is 4.37 GHz against 3.43 GHz at fast_cold, because most of the
sources' overdrive is then the resistor's drop and the resistor's sheet (325 ohm, +45 and -48
ohm at its corners) spreads independently of the transistors. The search would pick code 0 there
and send 4.37 GHz. A smaller resistor (2a) still gives 4.05 GHz.

Attempt 3 draws the DAC units in low Vt against a regular-Vt diode, so that the units see a
threshold difference in place of the resistor's drop. The temperature is over-compensated
(slow_cold faster than slow_hot at code 0) and the difference between the two thresholds spreads
with the process, so the ratio falls to 1.081.

Attempt 4 joins attempt 1's sources to a 164 ohm resistor. It met the ratio on the schematic
(1.209) and on the extracted core (1.289 over all codes, f(0) at most 3.542 GHz and f(31) at least
4.564 GHz), and failed in the transmitter. The larger sources' drains carry about 2.6 pF, which
charge to vdd while the ring is held and empty onto the rail at each burst. The bursts ran 3.9 %
above the continuous frequency with first half periods 9 % short (ring_burst.sp, schematic, tt,
code 16), the tx bench sent 4.25 GHz at tt and 4.41 GHz at fast_hot where its search had picked
3.99 and 4.00 GHz, and the energy rose to 81.7 pJ at tt. The dummy M60 was scaled with the
sources' gate area for this attempt; the range figures, read 2 to 5 ns after the ring starts,
moved by up to 6 % with its size.

Attempt 5 is the third cut. It keeps the second cut's ring and sources, so the bursts, the kick
and the energy stay as they were, and puts a 192 ohm resistor in the source of a 132/0.25 um
diode. The supply lever is left out, so the ratio on the schematic is lower than attempt 4's, and
extraction adds 6.8 % (1.140 to 1.218) (the fast corners lose more speed to the wiring than the
slow ones).

11.3 Third cut
--------------

The following table gives the devices that changed. The ring, its sources, switches, keep-alive,
dummy and kick capacitor are the second cut's.

.. list-table::
   :header-rows: 1

   * - device
     - second cut
     - third cut
     - reason
   * - M10, M14 (starving sources)
     - 2 x 500/0.25 um
     - unchanged
     - attempts 1 and 4 drew them 3.2 times wider; their drains then carry 2.6 pF that each burst empties onto the rail
   * - M82 (PMOS diode)
     - 69.6/0.25 um
     - 132/0.25 um, source on pdeg
     - with R1, its overdrive sets how much of the sources' gate drive is the resistor's drop
   * - R1 (degeneration)
     - none
     - res_high_po, 5.73 x 2.16 um, 192 ohm
     - the sources see the diode's gate voltage plus I R
   * - base
     - 38 units of 1.6/4 um
     - 54 units of 1.24/4 um
     - a(0) near 1.25 needs NB of 54 for a step under 2.5 %
   * - bits 0 to 4
     - 1 to 16 units of 1.6/4 um
     - 1 to 16 units of 1.24/4 um
     - 3.65 uA a unit from the 3.4/4 um diode that the window and driver share

The DAC draws 178 to 184 uA at code 0 and 280 to 289 uA at code 31 at typical over 30 mismatch
samples (dac bench), about what the second cut drew, and its smallest step is 0.870 LSB.

The schematic runs the fast corners 5 to 6 % faster than the extracted core and the slow ones
up to 1 % slower, so on the schematic f(0) at fast_hot is 3.827 GHz and range_low is missed
there; the rows are judged on the extracted core (section 11.4). On the schematic the sources
are 17 mV (slow_cold) and 12 mV (slow_hot) short of saturation at code 31, and the unstarved ring
runs 5.15 GHz at both slow corners.

11.4 Drawn core
---------------

layout/core.tcl draws R1 with the kit's generator above the vdd rail, centred over the mirror,
its lower head on the rail and its upper head on metal2 down to the mirror's source comb. The
DAC's array grows to 7 by 13 for the 85 units, and the rest of the core is drawn as before. The
core measures 44601 um2 as signoff reads it, and signoff/core.toml passes DRC, LVS and
range_high at the five corners.

The following table gives the extracted core's figures (signoff run of signoff/core.toml in
`bash .ci/run` on a fresh clone of commit eee2301, all 32 codes, route estimate in the bench), with the exponent taken between codes 0 and 1, between 30
and 31 and over the range, and R against 1.04 x (4.3/3.7) x S, where S is 1.324 at code 0 (1.306 at
code 16, 1.280 at code 31).

.. list-table::
   :header-rows: 1

   * - corner
     - f(0)
     - f(16)
     - f(31)
     - largest step
     - a(0)
     - a(31)
     - a
     - R
     - R over 1.04 x (4.3/3.7) S
   * - tt
     - 3.081
     - 4.244
     - 5.102
     - 2.30 %
     - 1.24
     - 0.79
     - 1.11
     - 1.656
     - 1.035
   * - slow_hot
     - 2.863
     - 3.857
     - 4.462
     - 2.38 %
     - 1.28
     - 0.57
     - 0.98
     - 1.559
     - 0.974
   * - slow_cold
     - 2.729
     - 3.717
     - 4.398
     - 2.28 %
     - 1.23
     - 0.63
     - 1.05
     - 1.612
     - 1.007
   * - fast_cold
     - 3.296
     - 4.517
     - 5.631
     - 2.25 %
     - 1.21
     - 0.97
     - 1.18
     - 1.708
     - 1.068
   * - fast_hot
     - 3.612
     - 4.855
     - 5.628
     - 2.27 %
     - 1.22
     - 0.67
     - 0.98
     - 1.558
     - 0.974

Both ends keep their 2 % to spare: f(0) is at most 3.611 GHz (fast_hot, 2.4 % under 3.7 GHz) and
f(31) at least 4.398 GHz (slow_cold, 2.3 % over 4.3 GHz), so the top is met by 0.2 % over the
4.39 GHz aimed at. The largest step is 2.38 %. R is below the gate of the architecture at slow_hot
and fast_hot by 2.6 %: that gate asks every corner for the R that the two ends need, and the two
ends are met because the corners with the lowest R are not the ones that bound the range. The
unstarved ring with the extracted wiring and the route runs 5.324 GHz at slow_cold and 5.334 GHz
at slow_hot (ring_table.sp with CORE=extracted, on the layout of a677a61), against the 5.27 GHz
asked. The extracted netlist has no named source nodes, so the sources' headroom is known only
on the schematic (section 11.3).

11.5 Crossings and mismatch of the drawn core
---------------------------------------------

`make core-sweeps` runs benches/core.sp on the extracted core at the crossings of
sweeps/core_sweeps.toml and with 10 fixed-seed mismatch samples at slow_cold and fast_hot. The
following table gives the crossings (signoff sim of sweeps/core_sweeps.toml on the tree of
commit a677a61).

.. list-table::
   :header-rows: 1

   * - crossing
     - f(0) GHz
     - f(31) GHz
     - largest step
   * - ff_1v7_hot (ff, 1.7 V, 70 C, high R and C, 9.5 uA)
     - 3.381
     - 5.457
     - 2.38 %
   * - ss_1v9_cold (ss, 1.9 V, 0 C, low R and C, 10.5 uA)
     - 2.890
     - 4.672
     - 2.17 %
   * - ff_1v9_cold (ff, 1.9 V, 0 C, high R and C, 10.5 uA)
     - 3.783
     - 6.304
     - 2.39 %

range_low is missed at ff_1v9_cold by 2.3 %, where the poly resistor's high corner meets fast
transistors. The table there still runs from 3.78 GHz, so the search finds 4.0 GHz within one
step and the carrier is not affected. The case is listed in the datasheet (section 10), and the
row stays in sweeps/core_sweeps.toml.

The following table gives the 10 fixed-seed mismatch samples at each end of the range (signoff
sim of sweeps/core_sweeps.toml with --samples 10 on the tree of commit a677a61), beside the
nominal figure.

.. list-table::
   :header-rows: 1

   * - figure
     - nominal
     - 10 samples
     - standard deviation
     - samples outside the row
   * - f(0) at fast_hot, GHz
     - 3.612
     - 3.464 to 3.777
     - 0.091
     - 2 above 3.7
   * - f(31) at slow_cold, GHz
     - 4.398
     - 4.288 to 4.482
     - 0.050
     - 1 below 4.3
   * - largest step at fast_hot
     - 2.27 %
     - 2.18 to 2.38 %
     - 0.06 %
     - none
   * - largest step at slow_cold
     - 2.28 %
     - 2.20 to 2.34 %
     - 0.04 %
     - none

Mismatch moves the whole table up or down together, by 2.5 % (one standard deviation) at
fast_hot and 1.1 % at slow_cold, so the 2 % kept at each end covers less than one standard
deviation at fast_hot. Three of the twenty samples miss a range row, by up to 2.1 %. The steps
stay under 2.4 % in every sample. The devices behind the spread were not traced; the mirror's
reference devices (the 3.4/4 um diode and the 132/0.25 um PMOS diode) move every code alike,
and the units move single codes. These are recorded misses of the make target, not rows of
the specification, which judges the range at the corners.


12 Shunt across the degeneration
================================

12.1 The high-poly crossing at 70 C
-----------------------------------

The crossing ff, 1.9 V, 70 C with high R and C and 10.5 uA differs from fast_hot only in the
corner of the poly resistor R1, yet the core bench on the extracted core of commit 768fb9a read
f(0) = 4.114 GHz there against 3.607 GHz at fast_hot (f(31) 6.120 GHz, largest step 2.39 %). The
sources see the PMOS diode's gate voltage plus the drop across R1. With fast transistors the
diode's own overdrive is small, so R1's drop is most of the sources' drive, and its sheet (325
ohm, -48 and +45 ohm at its corners, heads +-12.5 %) then sets the ring current. R1 gives the
table the ratio that the five corners need, so it cannot simply be made smaller (section 11.2,
attempts 2 and 2a).

A triode PMOS across R1 makes part of the degeneration follow the transistors. Its resistance
falls with the fast process and rises with the slow one, which is the pairing the sign-off
corners already give R1. At those corners the pair spreads as R1 alone did, and at a crossing
only R1's share of the spread is left. A DC bench of a 10/1 um pfet_01v8 with its gate on ground
and 40 mV across it read 1637 ohm at ff and 1.9 V, 1875 ohm at tt and 1.8 V and 2199 ohm at ss and
1.7 V (27 C), and 9 % more at 70 C than at 0 C at tt. R1's body has a temperature coefficient of
+0.05 % per kelvin.

12.2 Attempts
-------------

The attempts were screened on the extracted core of commit 768fb9a with the device lines of R1
and the shunt edited into the netlist, by a copy of benches/core.sp's fixture run at codes 0, 1,
30 and 31 only (outside the project, not kept). Each keeps R1 and the shunt near 192 ohm at
typical. The following table gives f(0) at fast_hot and at the crossing and f(31) at slow_cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - f(0), fast_hot
     - f(31), slow_cold
     - f(0), ff_1v9_hot
   * - none: R1 of 192 ohm alone
     - 3.607
     - 4.395
     - 4.114
   * - 1: R1 288 ohm, PMOS 32/1 um across it, gate on vss
     - 3.616
     - 4.393
     - 3.933
   * - 2: R1 384 ohm, PMOS 49/1 um, gate on vss
     - 3.622
     - 4.392
     - 3.851
   * - 3: R1 576 ohm, PMOS 65/1 um, gate on vss
     - 3.643
     - 4.403
     - 3.796
   * - 4: R1 384 ohm, PMOS 30 or 60/0.25 um, gate on pbias
     - 4.539, 4.174
     - 4.715, 4.485
     - 5.036, 4.575

With its gate on pbias the shunt sits near its threshold and carries little, so the degeneration
grows and the whole table rises (f(0) at typical 3.90 and 3.51 GHz). Attempt 3 takes the crossing
lower but leaves fast_hot 1.5 % under 3.7 GHz. Attempt 2 is drawn: the two ends of the range keep
2.1 % each, and the crossing's f(0) falls by 6.4 %. Moving its width moves both ends together
(50 um gave 3.607 and 4.378 GHz, 48 um drawn gave 3.637 and 4.405 GHz), so 49 um balances them.
The pure transistor (no R1) would remove the crossing's spread but carries the PMOS's
temperature coefficient into the ring current and was not run.

12.3 Fourth cut on the drawn core
---------------------------------

M103 is drawn right of the mirror's pull-up in four fingers of 12.25 um with its own n-tap, its
sources up to the vdd rail, its gate bar down onto the array's top tap and its drains on metal2
to R1's drop at the mirror's source comb. R1 grows to 5.49 um. The core measures 283 x 161 um
(45544 um2 as signoff reads it) and passes DRC and LVS (signoff run of signoff/core.toml, drc and
lvs only, on the tree of commit 37e6172). The following table gives the core bench on the
extracted core (signoff sim of signoff/core.toml and of sweeps/core_sweeps.toml, tree of commit
37e6172).

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - f(0), GHz
     - f(31), GHz
     - Largest step
   * - tt
     - 3.046
     - 5.078
     - 2.29 %
   * - slow_hot
     - 2.873
     - 4.485
     - 2.41 %
   * - slow_cold
     - 2.706
     - 4.392
     - 2.29 %
   * - fast_cold
     - 3.243
     - 5.560
     - 2.24 %
   * - fast_hot
     - 3.622
     - 5.652
     - 2.26 %
   * - ff_1v7_hot (ff, 1.7 V, 70 C, high R and C, 9.5 uA)
     - 3.341
     - 5.436
     - 2.38 %
   * - ss_1v9_cold (ss, 1.9 V, 0 C, low R and C, 10.5 uA)
     - 2.880
     - 4.675
     - 2.17 %
   * - ff_1v9_cold (ff, 1.9 V, 0 C, high R and C, 10.5 uA)
     - 3.443
     - 5.886
     - 2.30 %
   * - ff_1v9_hot (ff, 1.9 V, 70 C, high R and C, 10.5 uA)
     - 3.850
     - 5.891
     - 2.36 %

At ff_1v9_hot f(0) stays 4.1 % above 3.7 GHz, and the table holds 4.0 GHz between codes 1 and 2
(3.941 GHz at code 1). ff_1v9_cold now meets 3.7 GHz. In 10 fixed-seed mismatch samples (make
core-sweeps, same tree) f(0) at fast_hot reads 3.481 to 3.709 GHz (standard deviation 0.075 GHz,
two samples 0.2 % above 3.7 GHz) and f(31) at slow_cold 4.320 to 4.439 GHz (0.037 GHz, none below
4.3 GHz), and every step in the 20 samples stays at or under 2.33 %. The dac bench (schematic, 30
samples at typical) gives the same currents and smallest step (0.870 LSB) as before, since the
shunt sits above the PMOS diode.


The whole transmitter at the four crossings (make tx-crossings, same tree) picks codes 8, 18, 7
and 2 at ff_1v7_hot, ss_1v9_cold, ff_1v9_cold and ff_1v9_hot, each with cal_ok high, and sends
4.063, 4.017, 4.056 and 4.126 GHz. At ff_1v9_hot the bursts run 2.2 % above the continuous ring
at code 2 (4.038 GHz), so the carrier keeps 1.8 % to 4.2 GHz there. The tx bench was not run
with mismatch at the slow corners.


13 Division in its own bench
============================

The cal sweep had counted div at every code, so each code ran until div's third edge after the
ring settled. div's edges come every 16 ring cycles from a phase set by the prescaler's held
state, so that edge lies 40 to 56 ring cycles after the ring starts (about 52 at fast_hot,
where the first edge comes 4 cycles in and falls before the settle time). The ring's frequency
needs only its first 12 cycles. With `signoff sim` of commit 03dce51, two runs side by side,
cal took 16.6 CPU minutes at tt (sweep 395 s on two threads, 10-period run 193 s) and 11.7 at
slow_cold. tx at tt took 5.1 CPU minutes on both 768fb9a and 03dce51 run side by side, with the
same figures, so the shunt of section 12 did not slow the benches.

A profile of one code (tt, code 12, 20 ns) gave 6179 time points, 22 % of them rejected, 3.5
Newton iterations a point and 70 % of the time in device evaluation. method=gear and bypass=1
took as long (gear moved the frequency by 0.3 %), and a 7.5 or 10 ps cap instead of 5 ps
gave more rejected points and no gain, so the time step is set by truncation error, not by the
cap.

The division check now runs in the division bench (benches/division.py), the old sweep at every
code, and the prescaler_codes row reads its miscount_codes. The cal bench's sweep and the tx
bench's search stop each code 0.3 ns after the ring's 24th crossing of the code before, and
both run blep_cal's search on the continuous table, as the model does. The division bench
still checks every code at every corner, so a prescaler that miscounts fails prescaler_codes
instead of moving the search. The agreement run counts 5 div periods instead of 10.

With seven simulations side by side on this machine (`signoff sim`, tree of commit 1e644a9),
cal took 7.4, 6.3 and 6.8 CPU minutes at tt, slow_cold and fast_hot (sweep 167 and 146 s on two
threads, 5-period run 99 and 85 s), and division 12.9, 14.3 and 14.4, with 0 miscounting codes at
each. The cal tables and f_min, f_max, step and picked code at those corners equal the old
bench's to every printed digit. model_error_pct reads 0.086, 0.192 and 0.269 % against 0.157,
0.285 and 0.30 % over 10 periods, because the ring still creeps up over the longer run (section
10). A division run at code 31 in the tx bench of 22 ns instead of 30 ns left only two rising
div edges after 5 ns at slow_cold (errors 1), so it stays at 30 ns.

On two cores signoff runs two benches at once, so the cal and division sweeps run their codes in
one simulation there instead of two side by side. In the first 2-core CI run of these benches
(commit 1e644a9, stopped in its spec group) cal took 6.2 to 6.7 CPU minutes beside tx runs,
and in the second (fe9a95a, also stopped) 6.9 to 8.5 beside another cal with two sweep runs.
`taskset -c 0,1 bash .ci/run` on a fresh clone of ed61e90 then took 5313 s and 160.6 CPU
minutes: blep.toml's spec group passed 24 of 24 items in 3039 s and its faults 3 of 4 in 1667 s
(window_fault, a listed miss), and core.toml passed. Per corner cal took 3.95 to 5.61, tx 2.86
to 3.79, division 7.79 to 11.8 and core.toml's bench 2.6 to 4.1 CPU minutes (4.08 at tt). The
blep.toml figures equal those of the CI run of 7f3d597, except the agreement figures above.



14 Degeneration by a short PMOS alone
=====================================

14.1 The low-poly crossing at 1.7 V and 0 C
-------------------------------------------

The crossing ss, 1.7 V, 0 C with low R and C and 9.5 uA (ss_1v7_cold) differs from slow_cold only
in the corner of R1. No run had covered it. On the extracted core of commit e92f4d2 (R1 of 384
ohm with the 49/1 um PMOS across it) the core bench read f(31) = 4.168 GHz there, 3.1 % under 4.3
GHz, against 4.392 GHz at slow_cold (f(0) 2.518 GHz, largest step 2.20 %). The cal bench read 2.513
to 4.154 GHz and picked code 27 with cal_ok high. The sources see the PMOS diode's gate voltage
plus the drop across the degeneration. With slow transistors the shunt is at its highest
resistance (about 440 ohm at 0 C), so R1 (430 ohm at slow_cold, 324 ohm here) carries half of the
current, and its low corner takes the drop, and with it the top codes, down by 5 %.

A DC bench of a 10 um PMOS with its gate on vss and 60 mV across it (ngspice operating point at
each corner, run outside the project and not kept) gives the following resistance in ohm.

.. list-table::
   :header-rows: 1

   * - Device
     - slow_cold
     - slow_hot
     - tt
     - fast_cold
     - fast_hot
     - slow_cold / fast_hot
   * - pfet_01v8, L = 1 um
     - 2179
     - 2325
     - 1903
     - 1589
     - 1761
     - 1.237
   * - pfet_01v8, L = 0.5 um
     - 1145
     - 1187
     - 989
     - 832
     - 899
     - 1.273
   * - pfet_01v8, L = 0.15 um
     - 395.7
     - 398.2
     - 335.4
     - 286.5
     - 294.1
     - 1.345
   * - pfet_01v8_hvt, L = 0.5 um
     - 1309
     - 1354
     - 1084
     - 888
     - 960
     - 1.364
   * - R1 (high-resistance poly, 5.49 um)
     - 430.5
     -
     - 383.7
     -
     - 335.7
     - 1.282

A short PMOS alone therefore spreads with the process at least as much as R1 and the long shunt
did together, and it has no poly corner to cross. Its supply dependence is larger (ff_1v7_hot
reads 328 ohm against 294 ohm at fast_hot at L = 0.15 um), but the two supply crossings had 9 %
of range to spare.

14.2 Attempts
-------------

The attempts were screened on the extracted core of commit e92f4d2 with the device lines of R1
and M103 edited, by a copy of benches/core.sp's fixture run at codes 0, 1, 30 and 31 only
(outside the project, not kept). The following table gives f(31) at ss_1v7_cold and slow_cold
and f(0) at fast_hot, in GHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - f(31), ss_1v7_cold
     - f(31), slow_cold
     - f(0), fast_hot
   * - none: R1 384 ohm, PMOS 49/1 um across it
     - 4.168
     - 4.392
     - 3.622
   * - 1: pfet_01v8 100/1 um alone
     - 4.383
     - 4.386
     - 3.640
   * - 2: the same with its gate on ibias, 200 or 300/1 um
     - no starving
     - no starving
     - no starving
   * - 3: pfet_01v8_hvt 60/0.5 um alone
     - 4.382
     - 4.386
     - 3.495
   * - 4: pfet_01v8 18/0.15 um alone
     - 4.431
     - 4.434
     - 3.553

Attempt 1 removes the crossing's spread but narrows the range at the locked corners, since a long
PMOS spreads less than R1 between slow_cold and fast_hot. In attempt 2 the ibias node sits at
0.85 to 0.87 V, so the PMOS is nearly off and the ring runs unstarved at every code (5.47 GHz at
slow_cold). Attempts 3 and 4 widen the range at both ends. Attempt 4 is drawn, since it needs no
high-Vt layer in the layout script. Drawn at 18.6 um it read 4.348, 4.351 and 3.476 GHz on the
extracted core (core bench), 0.9 % lower than the screen, because the drawn device's wiring
differs from the edited lines, and the tx bench at typical picked code 15 with 79.91 pJ. At 18.1
um f(31) at slow_cold returns to 4.389 GHz and the search at typical lands on code 14.

14.3 Fifth cut on the drawn core
--------------------------------

M103 is an 18.1/0.15 um pfet_01v8 in two fingers, gate on vss, in the place of the shunt, and R1
and its routing are gone. The core measures 283 x 148 um (42004 um2 as signoff reads it) and
passes DRC and LVS (signoff run of signoff/core.toml, drc and lvs only, on the tree of commit
e055375). The following table gives the core bench on the extracted core (signoff sim of
sweeps/core_sweeps.toml on the tree of commit e055375, which differs from the later tree only in
the cal bench's handling of a stopped model run).

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - f(0), GHz
     - f(31), GHz
     - Largest step
   * - tt
     - 2.981
     - 4.997
     - 2.28 %
   * - slow_hot
     - 2.814
     - 4.435
     - 2.34 %
   * - slow_cold
     - 2.697
     - 4.389
     - 2.30 %
   * - fast_cold
     - 3.196
     - 5.486
     - 2.21 %
   * - fast_hot
     - 3.513
     - 5.539
     - 2.21 %
   * - ff_1v7_hot (ff, 1.7 V, 70 C, high R and C, 9.5 uA)
     - 3.036
     - 5.066
     - 2.23 %
   * - ss_1v9_cold (ss, 1.9 V, 0 C, low R and C, 10.5 uA)
     - 3.031
     - 4.891
     - 2.24 %
   * - ss_1v7_cold (ss, 1.7 V, 0 C, low R and C, 9.5 uA)
     - 2.692
     - 4.386
     - 2.29 %
   * - ff_1v9_cold (ff, 1.9 V, 0 C, high R and C, 10.5 uA)
     - 3.195
     - 5.488
     - 2.22 %
   * - ff_1v9_hot (ff, 1.9 V, 70 C, high R and C, 10.5 uA)
     - 3.513
     - 5.539
     - 2.22 %

Every corner and crossing now covers 3.7 to 4.3 GHz. f(0) is at most 3.513 GHz (5.1 % to spare,
against 2.1 % before) and f(31) at least 4.386 GHz (2.0 %), and ff_1v9_hot reads as fast_hot, since
nothing in the degeneration follows the poly. f(31) at slow_cold stays at the 4.39 GHz of the
fourth cut, so the prescaler's margin there does not shrink. The table at typical sits about one
code lower against the ends, so the search at typical lands on code 14 instead of 13.

The whole transmitter on the fifth cut (signoff sim of signoff/blep.toml and of the crossing
configurations, tree of commit e055375) gives the following. The cal bench reads f(0) of at most
3.514 GHz (fast_hot) and f(31) of at least 4.373 GHz (slow_cold), with steps of at most 2.40 %
(slow_hot), and its search, the model's and the tx bench's pick codes 14, 20, 22, 11 and 6 at tt,
slow_hot, slow_cold, fast_cold and fast_hot. The bursts carry 4.016, 3.966, 4.029, 4.047 and
4.063 GHz, and the model agrees with the transistors within 0.09 to 0.30 %. The prescaler divides
at every code at every corner (division bench), and the frequency that blep_cal counts lies 0.25 %
under to 0.14 % over the continuous one. At the crossings ff_1v7_hot, ss_1v9_cold, ff_1v9_cold
and ff_1v9_hot the search picks codes 14, 15, 11 and 6 with cal_ok high and the bursts carry
4.097, 4.047, 4.045 and 4.085 GHz. The prescaler's margin at slow_cold grows a little, since f(31)
there falls from 4.378 to 4.373 GHz on the cal bench (1.1 x f(31) is 4.810 GHz against the 4.830
GHz that the prescaler divides).

The energy per pulse at typical rises from 79.67 to 79.87 pJ, 0.2 % under the row, with the
search at typical on code 14 instead of 13 and 322.9 uA between bursts. The energy was not split
by block on this cut.

14.4 Bursts at ss_1v7_cold
--------------------------

At ss_1v7_cold the cal bench's transistor runs give a window of 2.06 ns after a sym edge and a
first ring crossing 0.58 ns after ring_en rises (code 22, whose half periods settle at 0.125 ns).
A burst therefore holds 12 ring crossings, fewer than the 13 that the carrier over its last six
cycles needs, and the model's record stops at its first burst. The cal bench then ends without
figures, so its rows at this crossing stay unmeasured. Before the record, its sweep printed a
table from 2.687 to 4.368 GHz with steps of at most 2.28 %, and its search ended on code 22 with
cal_ok high. The window's own block bench (benches/blocks/window.sp at ss_1v7_cold, schematic,
tree of commit b91cf8c) reads 2.12 ns, inside its 2.2 +- 0.2 ns budget. In blep_tx the window is
2.06 ns here against 2.26 ns at slow_cold, where the MIM capacitor sits at its high corner. The
short burst comes from that window together with the ring's late first crossing with slow
transistors at 1.7 V and 0 C, and neither depends on the degeneration. It is listed in
signoff/pending, and the tx bench is not run at this crossing.

14.5 Mismatch on the fifth cut
------------------------------

In 10 fixed-seed mismatch samples at each end (make core-sweeps, tree of commit e055375) f(0) at
fast_hot reads 3.290 to 3.758 GHz (standard deviation 0.128 GHz) and f(31) at slow_cold 4.262 to
4.467 GHz (0.064 GHz), and every step stays at or under 2.37 %. One fast_hot sample starts above
3.7 GHz and two slow_cold samples end under 4.3 GHz (4.262 and 4.297 GHz). On the fourth cut the
same seeds gave 3.481 to 3.709 and 4.320 to 4.439 GHz.

The seeds do not give the same draws on both cuts. ngspice draws each device's mismatch in the
order of the netlist, and the fifth cut has lost R1 and two of M103's four fingers, so every
device after them draws another number. To compare the two degenerations under the same draws,
the sample decks of this run were edited to carry the fourth cut's degeneration instead (M103's
two fingers as 24.5/1 um and R1 added at the end of the core, so that the draws of the other
devices stay in place) and run at codes 0, 1, 30 and 31 (outside the project, not kept). With
those draws the fourth cut's degeneration gives f(0) at fast_hot of 3.387 to 3.890 GHz, above
the fifth cut's in every sample by 3.0 to 3.5 %, and f(31) at slow_cold of 4.260 to 4.475 GHz,
within 0.2 % of the fifth cut's in every sample (4.260 and 4.303 GHz where the fifth cut reads
4.262 and 4.297 GHz). The wider spread is that of the new draws, and under them the fourth cut
misses one sample at each end. The fifth cut's top at slow_cold sits 0.1 % lower than the fourth
cut's on this layout (4.389 against 4.393 GHz), which takes sample 2 under 4.3 GHz. An M103 near
18.05 um would raise it by 0.1 % and bring the prescaler's margin at slow_cold from 0.4 % back to
the fourth cut's 0.3 %; that was not run, and both misses are listed.

The division bench in the 10 fast_hot samples (same tree) finds 5 of 9 samples that miscount at
their 1 to 7 lowest codes, against 5 of 10 on the fourth cut's draws, and blep_cal's search on
each sample's counted table (tb/pick_code.sh, outside the bench) ends with cal_ok high on code 6,
7 or 8, which divides. In sample 8 ngspice stalled at code 26 of the even-code run, reached the
bench's 38-minute limit, and stalled there again in a second run, which was stopped after 9
minutes at that code; the cause was not traced. The tx bench in the same samples picks codes 4
to 8 with cal_ok high and sends 4.039 to 4.107 GHz with no symbol error. The tx bench was not run
with mismatch at the slow corners.

`taskset -c 2,3 bash .ci/run` on a fresh clone of commit b91cf8c, whose benches equal those of
e055375, ended with rc 0 in 5210 s and printed 158.8 CPU minutes. blep.toml's spec group passed 24
of 24 items in 3179 s with the figures above, its faults 3 of 4 in 1441 s (window_fault, a listed
miss), and core.toml passed. core.toml's bench took 2.57 to 3.45 CPU minutes a corner.
