==================
BLEP design notes
==================

1 Ring frequency against current
================================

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

2 DAC sizing
============

The step at code 0 is (1 + 1/NB)^a - 1. With the exponent of 0.58 near code 0 at typical, a base
of NB = 35 units gives a step of 1.6 %, and the measured largest step over the codes is 1.60 % at
typical (cal bench, tt). The unit is an nfet_01v8 of W = 1.6 um and L = 4 um, 4.0 uA against the
W = 2 um, L = 2 um diode at 10 uA, so the DAC spans 140 to 264 uA and 3.45 to 4.48 GHz at typical,
with 4.0 GHz between codes 11 and 12.

The range does not reach 4.3 GHz at the slow corners, where the ring saturates near 3.6 GHz at
any current, and code 0 at fast_cold lies above 3.7 GHz. The DAC cannot absorb this. The ring needs
more speed at the slow corners, which the first cut does not have, so range_high, range_low,
carrier and function stay open at the corners (signoff/pending).

3 Design failures
=================

Each failure below was met in a simulation of the schematic and is kept with its cause and fix.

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
