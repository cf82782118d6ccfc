=========================
BLEP design review record
=========================

1 Scope
=======

The architecture was reviewed before any circuit existed, against the specification and the kit's
model files. Each finding below was shown with a failing case. The table lists the fix taken into
the plan and the test or run that covers it. A run marked "not yet run" has no result in the
project yet.

2 Findings
==========

The findings are listed in the order of their severity.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 26 37

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS-starved ring grows as I^0.6, so a DAC with a base of 50 units spans only 1.33 in
       frequency, and a corner spread of -17 % to +20 % leaves 3.8 GHz at slow_hot code 31.
     - high
     - Measure the exponent and the spread first, size the base from them, then hold the swing or
       make the bias track.
     - Current sweep of the ring with its mirror at four corners (ring_sweep.sp, design notes
       section 1); cal range_low, range_high and step at every corner. The spread now fits, but the
       slow corners saturate near 3.6 GHz, so range_high stays open.
   * - R2
     - A code table taken from the unloaded core puts the burst near 3 GHz.
     - high
     - The sweep runs on blep_tx in calibration mode; the core configuration loads the core with
       its real next stages.
     - cal and tx benches sweep blep_tx; model_agreement not yet run (no model).
   * - R3
     - A 1.7 ns window holds too few settled cycles for a six-cycle carrier.
     - high
     - Window of 2.2 ns +- 0.2 ns, six cycles ending at the last crossing before ring_en falls,
       keep-alive on the starved rails.
     - tx window_ns and crossings (printed), tx carrier and startup; the shortest window among
       the crossings not yet run.
   * - R4
     - rst_n released with en low leaves div dead, the search ends at code 30, and en falling in
       a window corrupts a bit.
     - high
     - blep_cal takes en, waits 16 clk cycles, restarts when en falls, clears its counter from
       the clk domain and drops cal_ok after a dead div.
     - Logic bench cases en_low_at_reset, en_fall_in_window and stopped_div (tb/run_logic.sh).
   * - R5
     - A held two-stage ring forces stage 1 against its own inputs: 0.64 mA for 18 ns of every
       20 ns, or a direct path.
     - high
     - ring_en switches off the starving sources and stage 1's input devices; stage 2 has
       matching series devices.
     - tx idle_ua between bursts (printed), tx energy, idle current_ua.
   * - R6
     - A doubled shaper capacitor moves no model row out of its limits.
     - high
     - The shaper fault is aimed at peak; the model fault becomes a doubled window timing
       capacitor.
     - Both faults not yet planted (the model does not exist).
   * - R7
     - The energy budget missed the driver buffers and the tail mirror's standing leg.
     - medium
     - Budget corrected to about 62 pJ.
     - tx energy_pj at typical, energy100_pj (stretch).
   * - R8
     - The enable step couples 16 mV into a 1.35 pF starving gate, a 3 % carrier error.
     - medium
     - At least 10 pF from the starving gate to vdd.
     - tx carrier against the calibration-mode frequency at the same code.
   * - R9
     - One bench holding the sweep, the model and every transistor run takes up to 20 minutes a
       corner.
     - medium
     - Split into cal and tx, one ngspice process for the 32-code sweep, 100 Mpulse/s at typical
       only.
     - CI time recorded in the README.
   * - R10
     - The drawn core's configuration had no locked limits.
     - medium
     - core.limits.toml locked with the four corners and range_high.
     - signoff run signoff/core.toml, not yet run (the core is not drawn).
   * - P1
     - The TSPC prescaler must divide at 1.1 x f(31), about 6.3 GHz at fast_cold.
     - open risk
     - First bench to show it.
     - tx errors (division at code 31) at every corner. The prescaler block bench
       (benches/blocks/prescaler.sp, sine input through 100 ohm, schematic) divides up to 4.6 GHz
       at typical, short of 1.1 x f(31) = 4.9 GHz; the finding stays open.
