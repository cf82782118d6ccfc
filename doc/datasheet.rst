=====================================================
BLEP calibrated impulse-radio UWB transmitter macro
=====================================================

1 Description
=============

BLEP is a duty-cycled impulse-radio UWB transmitter macro on SKY130 for a subcutaneous
neural-recording implant. Each symbol opens a window of about 2.1 ns (1.93 to 2.26 ns over the
five corners) in which a gated two-stage differential ring runs near 4.0 GHz, and a BPSK driver
pushes the carrier with the data's sign into an LC shaping network and a 50 ohm antenna. A 5-bit
current DAC on a fixed base current sets the ring's frequency through the mirror that starves it.
The calibration logic blep_cal sets the DAC code at power-up and on request by a
successive-approximation search that counts the ring, divided by 32, over 4 us of the implant's 16
MHz reference.

The ring's reset transistors hold each stage at a known, fully unbalanced state while the ring is
disabled, and every device that would oppose them is switched off, so the ring itself draws
nothing in the hold and every burst starts with the same carrier phase. The keep-alive on the
starved rail, the bias network and the driver's restorers still draw 321 uA between bursts at
typical and 449 to 630 uA at the other corners (tx bench, extracted core). The keep-alive holds
the rail near its running voltage, and the first half period of a burst still runs 2.7 to 6.6 %
long (block bench ring_burst.sp, schematic core at code 16).

.. code-block:: text

                 ibias    code[4:0]                     cal, sym, data, en
                   |         |                                  |
                +--v---------v--+  pbias    +----------+  +-----v-----+
                |  dac          |---------->|  ring    |<-|  glue     |<--- win ---+
                |  base + 5 bit |           |  2 stage |  |  latch,   |            |
                +---------------+           +--+----+--+  |  gating   |--+   +----+-----+
                                      p1,n1    |    | p2,n2            |   |  window  |<-- sym
                           +-------------------+    |     +------------+   +----------+
                           v                        v     v drive_a, drive_b
                    +-------------+          +---------------+    +---------+
     div  <---------|  prescaler  |          |  driver       |--->| shaper  |---> txp, txn
    (to blep_cal)   |  TSPC /32   |          |  buf + 2 pairs|    |  LC     |     (50 ohm)
                    +-------------+          +---------------+    +---------+
    core = ring + dac (drawn)          blep_tx = every analog block   blep = blep_tx + blep_cal

The macro has two parts. blep_tx (spice/blep_tx.spice) holds the analog blocks and 100 pF of
decoupling. blep_cal (rtl/blep_cal.sv) is synthesised on sky130_fd_sc_hd and placed beside it.

2 Pins
======

The analog macro blep_tx has the following pins. Digital levels are 0 and VDD.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Dir
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - en
     - in
     - macro enable; low holds the ring in reset and cuts every bias but the reference
       diode's, which grounds the ibias pin, so the host's reference current flows on
   * - ibias
     - in
     - 10 uA reference current sourced into the macro, pin at 0.5 to 1.2 V
   * - cal
     - in
     - calibration mode, from blep_cal
   * - code0 to code4
     - in
     - DAC code, from blep_cal
   * - sym
     - in
     - symbol strobe, one rising edge a symbol, high and low for at least 3 ns
   * - data
     - in
     - BPSK bit, valid 0.5 ns before the rising edge of sym
   * - div
     - out
     - ring frequency divided by 32, rail to rail, to blep_cal; in some mismatch samples at
       fast_hot the lowest codes miscount (section 10)
   * - txp, txn
     - out
     - differential output into the 50 ohm load

The calibration logic blep_cal has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Dir
     - Description
   * - clk
     - in
     - 16 MHz reference
   * - rst_n
     - in
     - asynchronous reset, released synchronously
   * - en
     - in
     - the macro's enable
   * - cal_req
     - in
     - starts a calibration on its rising edge
   * - div
     - in
     - prescaler output, up to 250 MHz
   * - cal
     - out
     - set at once by rst_n low or en low, cleared only when a search ends with the picked code
       settled
   * - code[4:0]
     - out
     - DAC code, held between calibrations
   * - busy
     - out
     - high while cal is high, and from a request until the code is final
   * - cal_ok
     - out
     - the picked code's own final count lies within 8 of 500; low after a dead div

3 Operating conditions
======================

The macro is specified over the following conditions.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Junction temperature
     - 0
     - 27
     - 70
     - C
   * - ibias
     - 9.5
     - 10
     - 10.5
     - uA
   * - Pulse rate
     -
     - 50
     - 100
     - Mpulse/s
   * - Reference clk
     -
     - 16
     -
     - MHz
   * - Load across txp and txn
     -
     - 50
     -
     - ohm

Every figure in this datasheet comes from one of the five sign-off corners below, from the
crossings of section 7, or from the mismatch run of section 7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - R and C
     - ibias
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - nominal
     - 10 uA
   * - slow_hot
     - ss
     - 1.7 V
     - 70 C
     - high
     - 9.5 uA
   * - slow_cold
     - ss
     - 1.7 V
     - 0 C
     - high
     - 9.5 uA
   * - fast_cold
     - ff
     - 1.9 V
     - 0 C
     - low
     - 10.5 uA
   * - fast_hot
     - ff
     - 1.9 V
     - 70 C
     - low
     - 10.5 uA

A current-starved ring at a fixed current runs faster hot, so the fastest ring is at fast_hot,
not at fast_cold.

4 Calibration sequence and timing
=================================

blep_cal holds cal high whenever rst_n or en is low, so no burst leaves while the macro is
disabled or its bias is cut. When en rises the ring runs in calibration mode, the prescaler feeds
div to blep_cal and both driver tails stay off. The bias network settles within 0.55 us of en
rising (benches/blocks/wake.sp, schematic). The search starts 16 clk cycles (1 us) after en
rises, after a reset released with en high, or on a rising edge of cal_req.

The search takes nine steps of 69 clk cycles, 38.8 us in all. Each step applies a code, waits 2
cycles, counts div for 64 cycles and reads the count back 2 cycles after the count window
closes. Five steps set the bits from 4 down to 0 and keep a bit while its count is below 500.
Three steps count the final code and its two neighbours, clipped at 0 and 31, and keep the one
nearest 500 (the lower code on a tie). The last step counts the picked code once more with cal
still high, cal_ok comes from that count, and only then does cal fall. If en falls during a
search, the search stops and a new one starts 16 cycles after en returns.

The following table gives the timing seen by the host.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - en rising to cal falling
     - 39.84 us (model with blep_cal, every corner)
   * - cal_req rising to cal falling
     - the 38.8 us search and the request's synchroniser (not measured)
   * - sym high and low
     - at least 3 ns each
   * - data set-up to the rising edge of sym
     - 0.5 ns
   * - burst window (ring_en high) after the rising edge of sym
     - 1.93 to 2.26 ns at the five corners (section 5)
   * - pulse rate
     - 50 Mpulse/s, 100 Mpulse/s as a stretch goal

Bursts are sent only while cal is low. The glue latches cal together with data at the rising
edge of sym, so a cal edge inside an open window neither starts nor cuts a burst.

A calibration at typical is shown below (blep_cal around the model in the cal bench, `signoff
run` in `bash .ci/run`, commit 7f3d597). The code takes the five trial values 16, 8, 12, 14 and
13, then counts 12, 13 and 14, and settles on the pick (code 13).
cal falls at 39.8 us.

.. image:: cal_trace.png
   :width: 560

5 Electrical characteristics
============================

The following table gives the figures of the transmitter at the five corners after calibration.
Each comes from `signoff run signoff/blep.toml` in `taskset -c 0,1 bash .ci/run` on a fresh clone
of commit ed61e90 (2026-12-23, this machine, two cores). The last column names the bench and the netlist: "extracted
core" means the drawn core's extracted netlist (capacitance only) with the other blocks on their
schematics. Energy is judged at typical only, and the other corners are given for information. The
energy and the currents count the host's reference current, which the benches draw from the supply
they measure. The tank's coils are 2 x 0.23 nH with 2 x 0.578 ohm of series loss at every corner.
A carrier shift is given only where a burst holds the 14 crossings it needs.

.. list-table::
   :header-rows: 1
   :widths: 28 12 8 8 8 8 8 20

   * - Parameter
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
     - Bench, netlist
   * - Carrier after calibration, GHz
     - 3.8 to 4.2
     - 4.033
     - 3.983
     - 4.033
     - 4.032
     - 4.105
     - tx, extracted core
   * - Picked code
     - 
     - 13
     - 19
     - 22
     - 10
     - 5
     - tx and cal, extracted core
   * - cal_ok at the end of the search
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - tx and cal, extracted core
   * - Codes whose div period is not 32 ring cycles
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - cal, extracted core
   * - Lowest code frequency f(0), GHz
     - at most 3.7
     - 3.042
     - 2.869
     - 2.699
     - 3.237
     - 3.623
     - cal, extracted core
   * - Highest code frequency f(31), GHz
     - at least 4.3
     - 5.070
     - 4.470
     - 4.376
     - 5.556
     - 5.645
     - cal, extracted core
   * - Largest code step
     - at most 2.5 %
     - 2.33 %
     - 2.41 %
     - 2.30 %
     - 2.27 %
     - 2.25 %
     - cal, extracted core
   * - Start-up to 90 % of amplitude, ns
     - at most 1.0
     - 0.511
     - 0.621
     - 0.628
     - 0.406
     - 0.436
     - tx, extracted core
   * - Peak into 50 ohm, mV
     - at least 100
     - 162.9
     - 110.6
     - 125.0
     - 212.6
     - 185.9
     - tx, extracted core
   * - Correlation of '1' and '0' pulses
     - -1.0 to -0.9
     - -0.9938
     - -0.9949
     - -0.9970
     - -0.9998
     - -0.9994
     - tx, extracted core
   * - Energy per pulse at 50 Mpulse/s, pJ
     - at most 80 (tt)
     - 79.7
     - 68.2
     - 72.6
     - 92.0
     - 88.9
     - tx, extracted core
   * - Energy per pulse at 100 Mpulse/s, pJ (stretch)
     - at most 80 (tt)
     - 72.3
     - 
     - 
     - 
     - 
     - tx, extracted core
   * - Burst window, ns
     - 
     - 2.078
     - 2.156
     - 2.264
     - 1.984
     - 1.931
     - tx, extracted core
   * - Ring crossings in the shortest burst
     - 
     - 13
     - 13
     - 14
     - 14
     - 13
     - tx, extracted core
   * - Carrier shift, six cycles one half period earlier
     - 
     - 0.03 %
     - 
     - 0.28 %
     - -0.58 %
     - 
     - tx, extracted core
   * - Supply current between bursts, uA
     - 
     - 322
     - 458
     - 453
     - 497
     - 582
     - tx, extracted core
   * - Disabled current at 70 C, uA (stretch)
     - at most 1
     - 10.5
     - 9.54
     - 9.54
     - 16.2
     - 16.2
     - idle, extracted core
   * - Continuous frequency at the model's pick, 5 div periods, GHz
     - 
     - 3.989
     - 4.026
     - 4.022
     - 3.971
     - 4.024
     - cal, extracted core
   * - Model against that frequency
     - at most 1.5 %
     - 0.09 %
     - 0.14 %
     - 0.19 %
     - 0.10 %
     - 0.27 %
     - cal, model and extracted core
   * - Driver tail current, mA
     - 
     - 6.79
     - 5.68
     - 5.94
     - 7.38
     - 7.58
     - cal, schematic
   * - Tank capacitance across txp and txn, pF
     - 
     - 3.52
     - 3.94
     - 3.94
     - 3.12
     - 3.12
     - cal, schematic

The tx bench runs blep_cal's search on the continuous frequency, measured on blep_tx at each
code that the search visits, and the cal bench runs it on the whole table, as the model does.
The division bench runs every code until div's third edge after the ring has settled and counts
the ring cycles in div's first whole period there. It is 32 at every code at every corner, and
the frequency that blep_cal counts lies from 0.23 % under to 0.14 % over the continuous
frequency, which is taken over the ring's first cycles.

The frequency against code at the five corners (cal bench, extracted core) is shown below. Every
corner covers 3.7 to 4.3 GHz: f(0) is at most 3.623 GHz (fast_hot, 2.1 % to spare) and f(31) at
least 4.376 GHz (slow_cold, 1.8 % to spare). The DAC's PMOS diode is degenerated by a poly
resistor with a triode PMOS across it, so the table bends upwards and its temperature and corner spread is smaller than the
second cut's (section 9).

.. image:: frequency_code.png
   :width: 560

A burst at txp-txn (tx bench at typical, extracted core) is shown below. The ring leaves reset
when ring_en rises, which follows the rising edge of sym through the window and the glue, and
its first crossing comes about 0.46 ns later. The tank rings up within about 1 ns and decays
with its time constant of 0.24 ns after the window closes.

.. image:: burst.png
   :width: 560

The DAC is monotonic in all 30 mismatch samples of the dac bench (schematic, typical), with its
smallest step at 0.870 LSB. The disabled current, taken at 70 C with each corner's process and
supply, now counts the host's reference current, which the reference diode's switch still sinks
while en is low, so it reads 9.5 to 16.2 uA against the stretch goal of 1 uA. The energy per pulse
at typical is 79.7 pJ, 0.4 % under the 80 pJ row. At fast_cold (92.0 pJ) and fast_hot (88.9 pJ) it
is above 80 pJ, which the specification judges at typical only. The calibration logic has no
unknown output after reset, in RTL and on the synthesised netlist (section 8).

6 Spectrum
==========

The spectrum is taken from the real-number model (model/blep_tx_model.sv), because a record of
many pulses is too long for the transistor runs. At each corner the cal bench measures the
code table of blep_tx in calibration mode (extracted core), the ring's first half periods and its
frequency over 5 div periods at the picked code, the window after a sym edge, the driver's tail
current and the tank's capacitance, all on transistors. It writes them into the model's parameter
file, runs blep_cal around the model for a whole calibration against the 16 MHz reference and
then sends 64 BPSK pulses at 50 Mpulse/s with seeded data. scripts/spectrum.py takes the mean
periodogram of the record's 20 ns symbol periods and finds the band around the peak that lies
within 10 dB of it.

The following table gives the 64-pulse figures of the model (cal bench, model with parameters
from the extracted core and the schematic blocks) beside the -10 dB band of the mean spectrum of
the tx bench's own eight 50 Mpulse/s bursts on transistors (tx_bw10_ghz, unjudged), both from
the CI run of commit 7f3d597.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - Model's picked code
     - 
     - 13
     - 19
     - 22
     - 10
     - 5
   * - Centre of the -10 dB band, GHz
     - 3.7 to 4.3
     - 3.984
     - 3.960
     - 3.976
     - 4.011
     - 4.091
   * - -10 dB bandwidth, GHz
     - at least 0.5
     - 0.856
     - 0.852
     - 0.798
     - 0.800
     - 0.839
   * - Lower -10 dB edge, GHz
     - at least 3.1
     - 3.556
     - 3.534
     - 3.577
     - 3.611
     - 3.672
   * - Upper -10 dB edge, GHz
     - at most 10.6
     - 4.412
     - 4.386
     - 4.375
     - 4.411
     - 4.511
   * - Model's burst carrier, GHz
     - 
     - 3.977
     - 3.968
     - 4.004
     - 4.009
     - 4.071
   * - -10 dB band of the tx bench's 8 bursts, GHz
     - 
     - 0.912
     - 1.005
     - 1.124
     - 0.858
     - 0.935

The model's own search and the benches' searches run on the continuous table, and all pick the
same code at every corner. The model's burst carrier lies 0.4 to 1.4 % below the transistors' (tx bench). The
transistor bursts' band is 7 to 41 % wider than the model's, because the driver's tails switch on with
ring_en, before the ring's first crossing, and the step that enters the tank then is a
precursor that the model does not carry. The 64-pulse spectrum at typical is shown below
against the 3.1 to 10.6 GHz band.

.. image:: spectrum.png
   :width: 560

The long records are made outside CI by `make records`, which runs the model with each corner's
parameters from a sign-off run for a calibration and a 1024-pulse record (seed 1). The
following table gives the figures from the parameters of the CI run on commit 2e37446, whose
cal figures at these four corners are those of the table above; fast_hot was not a corner
then, and `make records` was not run again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - cal_ok
     - Carrier, GHz
     - Centre, GHz
     - -10 dB width, GHz
     - Edges, GHz
   * - tt
     - 11
     - 1
     - 3.988
     - 3.991
     - 0.853
     - 3.565 to 4.418
   * - slow_hot
     - 17
     - 1
     - 3.934
     - 3.926
     - 0.858
     - 3.498 to 4.355
   * - slow_cold
     - 22
     - 1
     - 3.973
     - 3.945
     - 0.802
     - 3.544 to 4.346
   * - fast_cold
     - 7
     - 1
     - 4.015
     - 4.030
     - 0.803
     - 3.628 to 4.431

Every calibration ended with cal_ok high. The 1024-pulse figures equal the 64-pulse ones to the
digits shown, because every burst of the model starts from the same reset state and differs from
the others only in its sign, so the mean periodogram does not depend on the record's length.

7 Crossings and mismatch
========================

The drawn core was run outside CI at four crossings and with 10 fixed-seed mismatch samples at
each end of its range (`make core-sweeps`, core bench, extracted core, on the tree of commit
37e6172). The following table gives its code range there.

.. list-table::
   :header-rows: 1

   * - Run
     - f(0), GHz
     - f(31), GHz
     - Largest step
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
   * - fast_hot, 10 mismatch samples
     - 3.481 to 3.709
     - 5.591 to 5.705
     - 2.19 to 2.33 %
   * - slow_cold, 10 mismatch samples
     - 2.602 to 2.762
     - 4.320 to 4.439
     - 2.26 to 2.33 %

At ff_1v9_hot fast transistors meet the poly resistor's high corner, and f(0) lies 4.1 % above
3.7 GHz. The table still holds 4.0 GHz between codes 1 and 2. Mismatch moves the whole table by
2.1 % (one standard deviation) at fast_hot and 0.8 % at slow_cold, so two fast_hot samples start
0.2 % above 3.7 GHz, and every slow_cold sample ends above 4.3 GHz.

The whole transmitter was run at the same four crossings (cal and tx benches, extracted core,
signoff sim of sweeps/tx_crossings.toml on the tree of commit 37e6172, whose cal rows now stand in
sweeps/prescaler_codes.toml, so that `make prescaler-codes` runs the cal and division benches
and `make tx-crossings` the tx bench).
The following table gives the search and the bursts there.

.. list-table::
   :header-rows: 1

   * - Run
     - Picked code
     - cal_ok
     - Carrier, GHz
     - Peak, mV
     - Correlation
     - Start-up, ns
   * - ff_1v7_hot
     - 8
     - 1
     - 4.063
     - 131.7
     - -0.9985
     - 0.496
   * - ss_1v9_cold
     - 18
     - 1
     - 4.017
     - 174.6
     - -0.9954
     - 0.528
   * - ff_1v9_cold
     - 7
     - 1
     - 4.056
     - 177.8
     - -0.9985
     - 0.401
   * - ff_1v9_hot
     - 2
     - 1
     - 4.126
     - 155.3
     - -0.9955
     - 0.433

At ff_1v9_hot the cal bench's table runs from 3.855 to 5.891 GHz with steps of at most 2.37 %, and
div divides by 32 at every code. The search picks code 2, and the bursts there carry 4.126 GHz, 1.8
% under 4.2 GHz, because at this crossing the bursts run 2.2 % faster than the continuous ring
(4.038 GHz at code 2). At the other three crossings the cal bench reads f(0) of 3.340, 2.871 and
3.442 GHz and f(31) of 5.430, 4.664 and 5.891 GHz, and div divides at every code at all four. The
tx bench was not run with mismatch at the slow corners.

Division over every code was run on this cut with the cal bench's sweep, which the division
bench now runs (`make prescaler-codes`, extracted core, commit 0ee3b5b). div holds 32 ring cycles a period at every code at
ff_1v7_hot, ss_1v9_cold and ff_1v9_cold. In the 10 fixed-seed mismatch samples at fast_hot, five
samples miscount at their 1 to 7 lowest codes (33 to 68 ring cycles a period) and five divide at
every code. In each sample the search on div's count still ends with cal_ok high, on codes 4 to
7, above the codes that miscount.

The runs that follow were made on the second cut, before fast_hot became a sign-off corner and
before the tx bench's burst run took its 10 ps time step. `make crossings` and `make mismatch` now
include fast_hot, and `make crossings` also ff_1v9_hot, and neither was run again. The crossings of
the specification's ranges were run once on each block's shortest bench, outside CI (`make
crossings`, schematic, commit 570fc9b): slow_cold, ff_1v7_hot (ff, 1.7 V, 70 C, high R and C),
ss_1v9_cold (ss, 1.9 V, 0 C, low R and C) and ff_1v9_cold (ff, 1.9 V, 0 C, high R and C). The
following table gives the main figures of each block there.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - ff_1v7_hot
     - ss_1v9_cold
     - ff_1v9_cold
   * - Ring f(0), GHz
     - 2.838
     - 3.564
     - 3.286
     - 3.722
   * - Ring f(31), GHz
     - 4.359
     - 5.217
     - 4.955
     - 5.768
   * - Largest measured step
     - 2.32 %
     - 2.37 %
     - 2.28 %
     - 2.41 %
   * - Prescaler at 1.1 x f(31) or above
     - divides (1.112)
     - divides (1.117)
     - divides (1.126)
     - divides (1.132)
   * - Window, ns
     - 2.33
     - 2.34
     - 2.13
     - 2.41
   * - Glue errors
     - 0
     - 0
     - 0
     - 0

The range rows hold at every crossing. The window at ff_1v9_cold is 0.01 ns over its
2.2 +- 0.2 ns budget, which no row of the specification judges. The driver follows the ring up
to about 4.5 GHz. At code 31 (4.3 to 5.7 GHz) its gate drive collapses at every crossing, so
the top codes are not driven. The search picks 3.8 to 4.2 GHz, where the driver switches fully.

The mismatch run (`make mismatch`, tx bench at typical, extracted core, 10 fixed-seed samples,
commit 00dce43, whose netlists equal those of 570fc9b) gave the following spread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Samples
     - Limit
   * - Errors
     - 0
     - 0 in every sample
     - 0
   * - Picked code
     - 11
     - 10 to 14
     -
   * - Carrier, GHz
     - 4.027
     - 3.972 to 4.079
     - 3.8 to 4.2
   * - Peak, mV
     - 162.0
     - 159.0 to 162.6
     - at least 100
   * - Correlation
     - -0.992
     - -0.914 to -0.998
     - -1.0 to -0.9
   * - Energy per pulse, pJ
     - 78.3
     - 77.0 to 79.3
     - at most 80 (typical)

The DAC is monotonic in all 30 mismatch samples of the dac bench (schematic), with the smallest
step at 0.891 LSB.

8 Layout
========

The core (ring, DAC, starving mirror and its 40 pF of decoupling) is drawn by one Magic script,
layout/core.tcl, and measures 283 x 161 um (45544 um2 as signoff reads it). The ring's eight
inverters stand in columns with each PMOS over its NMOS, the two stages mirrored about the
axis of the differential pair, and the ring nodes run on metal3. The DAC's 85 units form a
common-centroid array of 7 by 13 with a ring of dummies. The mirror's degeneration resistor is
drawn by the kit's generator, with its guard ring, above the vdd rail over the PMOS diode, and
the triode PMOS across it stands right of the diode's pull-up.

.. image:: core_layout.png
   :width: 600

The following table gives the extracted capacitance of the ring nodes against the estimates that
the schematic carried (signoff extract, capacitance only).

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Schematic estimate
   * - p1, n1, p2, n2
     - 16.1, 17.8, 16.4, 16.4 fF
     - 15 fF each
   * - pbias (starving gate)
     - 2.13 pF of wiring and plates, beside the 40 pF
     - 10 fF

signoff/core.toml checks the core's DRC (KLayout, the kit's deck) and LVS (Magic and netgen)
and runs its own range_high row on the extracted netlist at every corner. Only the core is
drawn; the window, glue, driver, shaper and prescaler are simulated as schematics with
estimated wire loads, and the whole of blep_tx has no layout.

blep_cal is taken through the kit's stock OpenROAD flow on sky130_fd_sc_hd (flow/run.sh,
flow/config.mk, flow/constraint.sdc). The SDC sets clk at 16 MHz and div as its own clock at 250
MHz, and bounds the three crossings (the count window into the div domain, the counter's clear,
and the Gray-coded count back into the clk domain) to one div period. The routed design is timed
in OpenROAD at the library's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners, one
corner a session, with parasitics extracted by OpenRCX and a 5 % derate. The following table gives
the figures of the flow bench (`signoff run` in `bash .ci/run`, commit 676ed58).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Setup slack, slow corner
     - at least 0
     - 0.361 ns
   * - Hold slack, slow corner
     - at least 0
     - 0.536 ns
   * - Setup slack, fast corner
     - at least 0
     - 2.713 ns
   * - Hold slack, fast corner
     - at least 0
     - 0.196 ns
   * - Violations left by the router
     - 0
     - 0
   * - Standard cells, without taps and fill
     -
     - 657
   * - Cell area
     -
     - 6521 um2

The slowest path is the div counter's increment into its Gray copy at the slow corner. The
reset test runs on the synthesised netlist with the kit's Verilog cell models in Icarus, and no
output is unknown after reset.

9 Application notes
===================

ibias
  The host sources 10 uA within 5 % into ibias. Every bias of the macro is mirrored from it, so
  the carrier at a fixed code moves with ibias, and the calibration takes that spread out. The
  ring's starving mirror is degenerated by a 384 ohm poly resistor with a triode PMOS across it,
  about 190 ohm in all. The PMOS follows the transistors' corner, so the poly's own spread moves
  the range about half as much as a resistor alone would. Where fast transistors meet
  high-resistance poly at 70 C (ff, 1.9 V, high R and C) the code range starts at 3.85 GHz, 4.1 %
  above 3.7 GHz, and still holds 4.0 GHz (section 7).

Decoupling
  blep_tx holds 100 pF of MIM decoupling on vdd. The benches feed vdd through 1 nH and 0.5 ohm,
  and the supply droops by about 40 mV during a burst; the ring follows it only through its
  starving gate, which is decoupled to vdd by 40 pF. The supply path of the application should
  not be weaker than that.

50 ohm load
  txp and txn drive a differential 50 ohm antenna or balun directly. The shaper's coils return
  the tail current to vdd, so the load must not carry a DC path to ground. The peak figures of
  section 5 assume exactly 50 ohm.

Integrating blep_cal
  Connect blep_cal's cal and code[4:0] straight to blep_tx, div from blep_tx to blep_cal, and the
  macro's en to both. Send sym only while cal is low, or accept that the glue drops those
  symbols. blep_cal must be clocked whenever en is high; a stopped div leaves cal_ok low.
  Request a new calibration (cal_req) after a supply or temperature change large enough to move
  the carrier by more than one DAC step, about 2.4 %.

10 Unmet and open rows
======================

Every binding row of the specification is met at the five corners. The following items are not
met, not measured, or not built.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - Prescaler under mismatch at fast_hot
     - In 5 of 10 fixed-seed mismatch samples at fast_hot the prescaler miscounts at the lowest
       1 to 7 codes (33 to 68 ring cycles a period at codes 0 to 6). The search still ends with
       cal_ok high on a code that divides, in every sample (section 7).
   * - Prescaler at 1.1 x f(31), slow_cold
     - The prescaler divides 4.830 GHz at slow_cold, 1.103 x the extracted f(31) of 4.378 GHz, and
       miscounts at 4.868 GHz, so the margin over 1.1 is 0.3 %. Its block bench on the schematic
       core, whose f(31) is 4.488 GHz there, miscounts at its raised point of 4.992 GHz.
   * - Code range at ff, 1.9 V, 70 C, high R and C
     - A crossing, not a sign-off corner: the starving mirror's poly resistor at its high corner
       with fast transistors puts f(0) at 3.850 GHz, 4.1 % above 3.7 GHz (core bench, extracted
       core, section 7). The table still holds 4.0 GHz. The search picks code 2 with cal_ok high, and the
       bursts carry 4.126 GHz, 1.8 % under 4.2 GHz (tx bench).
   * - Code range under mismatch at fast_hot
     - Two of 10 fixed-seed samples start at 3.709 GHz, 0.2 % above 3.7 GHz (core bench,
       extracted core, section 7).
   * - Energy margin
     - 79.7 pJ at typical, 0.4 % under the 80 pJ row.
   * - Disabled current at 70 C (stretch)
     - 9.5 to 16.2 uA against at most 1 uA, since the host's reference current flows on while en
       is low. A stretch row gates nothing.
   * - Window fault
     - The planted doubling of the window's timing capacitor is not caught. It lengthens the
       window from 2.07 to 2.78 ns at typical, because the capacitor's ramp is about 0.7 ns of
       the window and the rest is gate delay, and the model's bandwidth stays at 0.616 GHz,
       above the 0.5 GHz row. It is kept as a listed miss in signoff/pending.
   * - Bench time
     - CI took 89 minutes and 161 CPU minutes on 2 cores (commit ed61e90), within the 110
       minutes and 200 CPU minutes allowed and over the 30 minutes aimed at. The division bench
       takes 7.8 to 11.8 CPU minutes a corner, and core.toml's bench 4.08 at typical, over its
       ceiling of 4 (README section 1, signoff/pending).
   * - Driver at the top codes
     - At code 31 (4.3 to 5.7 GHz) the driver's gate drive collapses at every crossing. The
       picked carrier is 3.8 to 4.2 GHz, so no row is missed.
   * - Window at ff_1v9_cold
     - 2.41 ns, 0.01 ns over the 2.2 +- 0.2 ns budget of the window; no row judges it.
