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
     - cal and tx benches sweep blep_tx; cal model_error_pct compares the model at the picked
       code with blep_tx on transistors over 5 div periods (extracted core), at every corner.
   * - R3
     - A 1.7 ns window holds too few settled cycles for a six-cycle carrier.
     - high
     - Window of 2.2 ns +- 0.2 ns, six cycles ending at the last crossing before ring_en falls,
       keep-alive on the starved rails.
     - tx window_ns and crossings (printed), tx carrier and startup. The window bench at the
       crossings (make crossings, schematic) gave 2.13 to 2.41 ns; the shortest is ss_1v9_cold,
       and ff_1v9_cold is 0.01 ns over the budget (design notes section 7).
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
     - Faults shaper_cap_doubled (fails peak) and window_fault in signoff/blep.toml. The window
       fault is not caught: the doubled capacitor lengthens this window only from 2.07 to
       2.78 ns at tt, and the model's bandwidth stays at 0.61 GHz (listed in signoff/pending).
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
     - CI time recorded in the README. cal now holds the sweep, a 10-period run, the window,
       tank and tail runs and the model, 20 to 24 minutes a corner on the extracted core.
   * - R10
     - The drawn core's configuration had no locked limits.
     - medium
     - core.limits.toml locked with the four corners and range_high.
     - signoff run signoff/core.toml in CI: DRC, LVS and range_high at every corner, passing.
   * - P1
     - The TSPC prescaler must divide at 1.1 x f(31), about 6.3 GHz at fast_cold.
     - open risk
     - First bench to show it.
     - tx errors (division at code 31) at every corner. See M5 and R13 for the prescaler that
       now divides at 1.1 x f(31).

3 Second round
==============

The first transistor cut was simulated at the four corners and at two crossings, and the plan was
revised and read again. Findings M1 to M6 come from those simulations, R11 to R15 from the second
reading. The table gives each finding with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 26 37

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The starving source leaves saturation above a 12 uA reference at ss, so f(31) is 3.51 to
       3.57 GHz at the slow corners while f(0) is 3.93 GHz at fast_cold; R = 1.30 where 1.55 is
       needed.
     - high
     - Ring redrawn for speed (no series device in stage 2, stage 1 on shared decoupled virtual
       rails), starving source saturated at code 31, R at least 5 % above (4.3/3.7) S per corner.
     - The a, S and R table in the design notes (ring_sweep.sp, schematic); cal range_low,
       range_high and step at every corner on the extracted core, and range_high of
       signoff/core.toml. The range is met with under 1 % of margin and the gate's 5 % is not
       reached; range_high at slow_cold is the row at risk.
   * - M2
     - The driver's first inverter cannot pull up within a half period at ss and 1.7 V, so no
       burst leaves at the slow corners (peak 24 and 26 mV).
     - high
     - Level restorer on each ring stage-2 output.
     - benches/blocks/driver.sp on the running core at every corner and two crossings; tx peak at
       every corner (109 to 213 mV on the extracted core).
   * - M3
     - The keep-alive held the starved rail at 1.5 V against 1.1 V running, so every burst started
       slow and the six-cycle carrier read 1.5 to 3 % low.
     - high
     - Keep-alive holds the rail at its running voltage.
     - ring_burst.sp and core_kick.sp at every corner (design notes section 4); tx
       carrier_shift_pct where the window holds 14 crossings. The first burst after calibration
       mode and the 100 Mpulse/s bursts still start on a rail that has not recovered.
   * - M4
     - The first burst left 10 ns after en, before the starving gate settled (correlation -0.55
       at fast_cold).
     - medium
     - blep_cal holds cal high from en rising until its search ends (R15); the tx bench starts from
       the settled bias and runs the ring in calibration mode before the first symbol.
     - tx corr at every corner; benches/tx.sp sequence.
   * - M5
     - The prescaler divides only to 4.6 GHz at typical and fails at 4.0 GHz at slow_hot.
     - medium
     - See R13; stage 1's output pull-up of 1.68 um and a low-Vt buffer NMOS.
     - Prescaler block benches (prescaler.sp on a sine, prescaler_ring.sp on the running core
       at codes 0 and 31 and at code 31 with the reference raised by 1.7), at the four corners
       and the three crossings, and tx division at code 31 at the four corners. Figures in the
       design notes, section 6.
   * - M6
     - cal took 466 s and tx 586 s at typical in CI, against 6 and 8 minutes.
     - medium
     - tx measures only the codes that the search counts (5 to 8 of 32); cal keeps the whole
       sweep on shorter runs.
     - Bench times recorded in the README. tx counts 5 to 8 codes; cal and the core bench on the
       extracted netlist still take longer than their budgets.
   * - R11
     - The ceiling of R at a 2.5 % step was misstated, and the exponent differs between corners.
     - high
     - Gate evaluated per corner with each corner's own exponent.
     - The a, S and R table in the design notes, schematic and extracted.
   * - R12
     - The pick was loaded and cal dropped on one clk edge, so a burst could follow the DAC step
       from the last candidate within 20 ns.
     - high
     - The pick is applied with cal high, settled for 2 clk cycles and counted once more; cal_ok
       comes from that count.
     - Logic bench cases pick_counted_before_cal_falls and the cal monitor (code constant for
       2 clk cycles before cal falls), tb/run_logic.sh, passing. benches/blocks/core_step.sp at
       fast_cold, run on the second cut before its resets were widened: a one-LSB step settles
       within 0.1 % in 66 ns, inside the 125 ns that the two settling cycles give.
   * - R13
     - The prescaler must divide at 1.1 x f(31) of the revised range, 5.5 GHz at typical and
       6.3 GHz at fast_cold.
     - high
     - Restorer ahead of the first TSPC stage (input inverters on p1 and n1, then a toggle set
       by the p1 peaks and reset by the n1 peaks), div allowed up to 250 MHz.
     - Logic bench case div_at_250_mhz, passing. prescaler_ring.sp divides by 32 at code 31 with
       the reference raised, at 1.112 x f(31) (slow_cold) to 1.132 x f(31) (fast_cold),
       schematic; design notes section 6.
   * - R14
     - A cal edge inside an open window sent a malformed burst.
     - medium
     - The glue latches !cal with data at the rising edge of sym and gates both drives with it.
     - Glue block bench (benches/blocks/glue.sp) with cal falling and rising 1 ns into a window:
       cal_in_window_errors = 0 at tt on the schematic, 2 on the first cut's glue.
   * - R15
     - cal rose only after the en synchroniser, so bursts could leave at the reset code after en
       rose, and an en pulse between clk edges was missed.
     - medium
     - cal is set asynchronously by rst_n low and by en low and cleared only by the end of a
       search; an en pulse between clk edges is caught by its own flop and restarts the search.
     - Logic bench cases en_low_at_reset, en_low_30ns_between_clk_edges and the cal monitor
       (cal high at once when en or rst_n falls, cal falls only at the end of a whole search),
       passing.

4 Third round
=============

The second cut was read once more and run outside its four corners and under mismatch. Findings
M7 to M13 come from those runs, M14 from the cal bench counting div at every code, R16 to R20
from the reading, and V1 to V5 from the reading of the revised plan. The table gives the
findings whose fix has landed in the circuits, the benches, the configurations or the records.
The circuit findings M8, M9, M12, R16, R18, R20 and V2 to V4 have no row yet.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 26 37

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M7
     - The fast process was taken only cold, while a current-starved ring runs fastest hot: at
       ff, 1.9 V, 70 C the extracted core reads f(0) = 3.90 GHz, and range_low fails there.
     - high
     - fast_hot (ff, 1.9 V, 70 C, low R and C, 10.5 uA) is a locked corner of both
       configurations. The DAC's PMOS diode is degenerated, so the table bends upwards (design
       notes, sections 11 and 14); S at code 0 falls from 1.42 to 1.31.
     - cal and core.toml at five corners: f(0) at most 3.514 GHz, f(31) at least 4.373 GHz on
       the extracted core (signoff sim, commit e055375); the five-corner a, S, R table in the
       design notes, section 11.4.
   * - R17
     - range_high was met by 0.6 % with no load for the route from the ring to the driver and
       prescaler inputs.
     - high
     - 3 fF on each of p1, n1, p2 and n2 in spice/blep_tx.spice and benches/core.sp, which take
       2.5 to 2.8 % off the second cut's table; the third cut's range is sized with them in
       place.
     - core.toml and cal range_high at five corners: 4.398 and 4.382 GHz at slow_cold, 2.3 and
       1.9 % to spare.
   * - V1
     - No single range lever closes the range.
     - high
     - Measured before sizing: the ring at a fixed reference at 18 points of process, supply and
       temperature, with its rail, swing and source headroom. Five changes of the ring and DAC
       were sized on the schematic; longer sources alone reach 1.118 of the 1.209 that the two
       ends need, a threshold-difference mirror 1.081, and a resistor-degenerated diode 1.14 to
       1.26, the larger resistors at the price of f(0) near 4.05 to 4.37 GHz where fast
       transistors meet high-resistance poly. The third cut keeps the second cut's ring with a
       192 ohm resistor and reaches 1.218 on the extracted core.
     - benches/blocks/ring_table.sp and benches/core.sp with CORE=schematic (design notes,
       sections 11.1 and 11.2); make core-sweeps for the extracted core at the crossings and
       with mismatch (section 11.5).
   * - M10
     - The model's -10 dB band was 8 to 29 % narrower than the mean spectrum of the transistor
       bursts, and nothing printed the transistors' band.
     - medium
     - The tx bench prints tx_bw10_ghz, the band of the mean spectrum of its own 50 Mpulse/s
       bursts (scripts/spectrum.py, burst_band), unjudged.
     - tests/test_spectrum.py (known Gaussian band on a simulator's uneven time grid, a factor
       of 2 in pulse length, empty, garbled and stalled waveforms, a span outside the record);
       the datasheet gives both bands at five corners (section 6).
   * - M11
     - CI cost about 280 CPU minutes, 350 with five corners, against the 200 that 120 minutes
       on 2 cores allow.
     - medium
     - Sweeps stop after the last crossing they use; the tx burst run's time step is capped at
       10 ps with trtol=15; every bench and .ci/run print their CPU time.
     - .ci/run's CPU line, recorded in the README with a run on 2 cores (taskset).
   * - M13
     - A valid run failed the tx bench with "time does not increase", because wrdata printed 7
       digits and the run stepped under 0.1 ps at 217 ns.
     - medium
     - Every bench that writes a waveform prints 16 digits (numdgt=15); the reader keeps its
       check.
     - tests/test_measure.py: a 1 fs edge at 217 ns written with each bench's digits is read,
       and the same record with 7 digits still fails the reader.
   * - M14
     - Codes 0 to 5 divided by 33 to 66 at fast_cold and fast_hot; the search then ended on
       code 6, cal_ok low.
     - high
     - Input inverters p 1.1, n 1.6 um; ckb inverter PMOS 2.5 um.
     - division miscount_codes at every corner; make prescaler-codes.
   * - M15
     - At ff, 1.9 V, 70 C, high R and C the table started at 4.114 GHz.
     - medium
     - The diode's degeneration follows the transistors alone (M16).
     - make core-sweeps, prescaler-codes and tx-crossings at ff_1v9_hot: f(0) 3.513 GHz.
   * - M16
     - At ss, 1.7 V, 0 C, low R and C the table ended at 4.168 GHz.
     - medium
     - An 18.1/0.15 um triode PMOS replaces R1 and its shunt.
     - make core-sweeps and prescaler-codes at ss_1v7_cold: f(31) 4.386 GHz.
   * - R19
     - The benches fed ibias outside the sensed supply, so the energy and disabled figures
       missed the host's reference current.
     - medium
     - The tx and idle benches draw ibias from the sensed supply. The pin still sinks the
       current while en is low (a circuit fix).
     - tx energy_pj and idle current_ua: the disabled current reads 9.5 to 16.2 uA (stretch,
       missed), the energy at typical 78.7 pJ.
   * - V5
     - The plan's own bench ceilings (cal 6, tx 8 minutes a corner) could not fit 200 CPU
       minutes with five corners and the faults that rerun cal and tx.
     - medium
     - Ceilings of cal 8, tx 6 and core.toml's bench 4 CPU minutes a corner, each on one thread.
     - Each bench's cpu_min figure (core.toml's bench prints its ngspice CPU time); the benches
       still over their ceiling stand in signoff/pending under bench_time.
