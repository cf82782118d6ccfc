==================
BLEP design notes
==================

1 Ring and DAC sizing
=====================

The ring's frequency depends on the current of its starving sources and, at a fixed current, on
process, supply and temperature. Both were measured before the DAC was sized. The bench
benches/blocks/ring_sweep.sp runs the ring cell with the DAC's PMOS mirror, the 10 pF starving-gate
capacitor and the first gates of its next stages (the prescaler's input pair on p1 and n1, the
driver's first inverters on p2 and n2), and sweeps the reference current with the DAC at code 0.
The DAC current is then 12 times the reference (32 units of 0.375 of the diode, in the first
sizing), and the ring's source current 8 times that. All figures in this section are from that
bench on the schematic, at the four corners of the specification.

The following table gives the continuous frequency in GHz against the reference current.

.. list-table::
   :header-rows: 1

   * - iref (uA)
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - 4.5
     - 1.64
     - below 1.5
     - below 1.5
     - 2.03
   * - 6
     - 2.12
     - 1.81
     - 1.74
     - 2.57
   * - 8
     - 2.76
     - 2.40
     - 2.21
     - 3.20
   * - 10
     - 3.28
     - 2.85
     - 2.76
     - 3.83
   * - 12.5
     - 3.92
     - 3.30
     - 3.24
     - 4.57
   * - 15
     - 4.32
     - 3.47
     - 3.39
     - 5.15
   * - 18
     - 4.50
     - 3.55
     - 3.48
     - 5.56

The exponent a of f against I, taken between neighbouring points, is 0.77 to 0.80 at typical
below 12.5 uA and falls to 0.53 above it. At slow_cold it reaches 0.99 at the bottom of the range.
Above about 12.5 uA the slow corners saturate near 3.5 GHz: the starved rail rises to 1.5 V, and the
starving source at 1.7 V leaves saturation. At a fixed reference of 10 uA the spread over the
corners is -15.8 % (slow_cold), -13.0 % (slow_hot) and +16.9 % (fast_cold), a ratio of 1.39 between
the fastest and the slowest corner. The budget of the architecture allows 1.35.

The base of the DAC follows from the step at code 0, (1 + 1/NB)^a - 1. With a = 0.99 it stays at
or under 2.2 % for NB of 46 and more, so NB = 46. The unit was then set to 2.4 uA (nfet_01v8
W=0.96 L=4 against the W=2 L=2 diode at 10 uA) so that the typical range spans about 3.0 to
4.35 GHz with 4.0 GHz near the middle code, and fast_cold reaches below 3.7 GHz at code 0. The
current range is then (46 + 31)/46 = 1.67.

This range does not reach 4.3 GHz at the slow corners, where the ring saturates near 3.5 GHz at
any current. The spread cannot be absorbed by the DAC alone, so the ring's speed at the slow
corners remains open (range_high, carrier and the slow-corner rows in signoff/pending). The swing
was not held in this first cut.
