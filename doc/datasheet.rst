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
starved rail, the bias network and the driver's restorers still draw 323 uA between bursts at
typical and 455 to 600 uA at the other corners (tx bench, extracted core). The keep-alive holds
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
sim` on the tree of commit e055375). The code takes the five trial values 16, 8, 12, 14 and 15,
then counts 13, 14 and 15, and settles on the pick (code 14).
cal falls at 39.8 us.

.. image:: cal_trace.png
   :width: 560

5 Electrical characteristics
============================

The following table gives the figures of the transmitter at the five corners after calibration.
Each comes from `signoff sim` of signoff/blep.toml at the five corners (cal, tx, division, idle
and dac benches) on the tree of commit e055375, and `signoff run` in `taskset -c 2,3 bash .ci/run`
on a fresh clone of commit b91cf8c gave the same figures. The last column names the bench and the netlist: "extracted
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
     - 4.016
     - 3.966
     - 4.029
     - 4.047
     - 4.063
     - tx, extracted core
   * - Picked code
     - 
     - 14
     - 20
     - 22
     - 11
     - 6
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
     - division, extracted core
   * - Lowest code frequency f(0), GHz
     - at most 3.7
     - 2.976
     - 2.804
     - 2.690
     - 3.190
     - 3.514
     - cal, extracted core
   * - Highest code frequency f(31), GHz
     - at least 4.3
     - 4.987
     - 4.422
     - 4.373
     - 5.481
     - 5.531
     - cal, extracted core
   * - Largest code step
     - at most 2.5 %
     - 2.30 %
     - 2.40 %
     - 2.31 %
     - 2.27 %
     - 2.21 %
     - cal, extracted core
   * - Start-up to 90 % of amplitude, ns
     - at most 1.0
     - 0.510
     - 0.621
     - 0.628
     - 0.406
     - 0.437
     - tx, extracted core
   * - Peak into 50 ohm, mV
     - at least 100
     - 163.7
     - 111.9
     - 125.6
     - 213.5
     - 185.6
     - tx, extracted core
   * - Correlation of '1' and '0' pulses
     - -1.0 to -0.9
     - -0.9972
     - -0.9963
     - -0.9972
     - -0.9990
     - -0.9995
     - tx, extracted core
   * - Energy per pulse at 50 Mpulse/s, pJ
     - at most 80 (tt)
     - 79.9
     - 68.0
     - 72.6
     - 92.2
     - 88.8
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
     - 2.079
     - 2.156
     - 2.264
     - 1.985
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
     - 
     - 
     - 0.28 %
     - -0.57 %
     - 
     - tx, extracted core
   * - Supply current between bursts, uA
     - 
     - 323
     - 462
     - 455
     - 502
     - 600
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
     - 3.970
     - 4.007
     - 4.017
     - 3.984
     - 3.976
     - cal, extracted core
   * - Model against that frequency
     - at most 1.5 %
     - 0.09 %
     - 0.15 %
     - 0.22 %
     - 0.11 %
     - 0.30 %
     - cal, model and extracted core
   * - Driver tail current, mA
     - 
     - 6.80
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
the frequency that blep_cal counts lies from 0.25 % under to 0.14 % over the continuous
frequency, which is taken over the ring's first cycles.

The frequency against code at the five corners (cal bench, extracted core) is shown below. Every
corner covers 3.7 to 4.3 GHz: f(0) is at most 3.514 GHz (fast_hot, 5.0 % to spare) and f(31) at
least 4.373 GHz (slow_cold, 1.7 % to spare). The DAC's PMOS diode is degenerated by a
minimum-length triode PMOS, so the table bends upwards, and the degeneration follows the
transistors' corner as the ring does, which narrows the spread between the corners (section 9).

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
at typical is 79.9 pJ, 0.2 % under the 80 pJ row. At fast_cold (92.2 pJ) and fast_hot (88.8 pJ) it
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
`signoff sim` on the tree of commit e055375.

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
     - 14
     - 20
     - 22
     - 11
     - 6
   * - Centre of the -10 dB band, GHz
     - 3.7 to 4.3
     - 3.970
     - 3.942
     - 3.970
     - 4.023
     - 4.053
   * - -10 dB bandwidth, GHz
     - at least 0.5
     - 0.855
     - 0.855
     - 0.799
     - 0.801
     - 0.841
   * - Lower -10 dB edge, GHz
     - at least 3.1
     - 3.542
     - 3.515
     - 3.571
     - 3.623
     - 3.633
   * - Upper -10 dB edge, GHz
     - at most 10.6
     - 4.398
     - 4.370
     - 4.370
     - 4.424
     - 4.474
   * - Model's burst carrier, GHz
     - 
     - 3.960
     - 3.950
     - 3.998
     - 4.009
     - 4.031
   * - -10 dB band of the tx bench's 8 bursts, GHz
     - 
     - 0.908
     - 0.997
     - 1.123
     - 0.857
     - 0.930

The model's own search and the benches' searches run on the continuous table, and all pick the
same code at every corner. The model's burst carrier lies 0.4 to 1.4 % below the transistors' (tx bench). The
transistor bursts' band is 6 to 41 % wider than the model's, because the driver's tails switch on with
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

The drawn core was run outside CI at five crossings and with 10 fixed-seed mismatch samples at
each end of its range (`make core-sweeps`, core bench, extracted core, signoff sim on the tree of
commit e055375). The following table gives its code range there.

.. list-table::
   :header-rows: 1

   * - Run
     - f(0), GHz
     - f(31), GHz
     - Largest step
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
   * - fast_hot, 10 mismatch samples
     - 3.290 to 3.758
     - 5.444 to 5.589
     - 2.20 to 2.36 %
   * - slow_cold, 10 mismatch samples
     - 2.541 to 2.883
     - 4.262 to 4.467
     - 2.16 to 2.37 %

The range rows are met at every crossing. The top of the range is lowest at ss_1v7_cold, where
slow transistors meet the poly's low corner (2.0 % to spare), and the bottom is highest at
fast_hot and at ff_1v9_hot, which read alike because no part of the mirror's degeneration is poly
(5.1 % to spare). Mismatch moves the whole table by 3.7 % (one standard deviation of f(0)) at
fast_hot and 1.5 % (f(31)) at slow_cold, so one fast_hot sample starts at 3.758 GHz, 1.6 % above
3.7 GHz, and two slow_cold samples end at 4.262 and 4.297 GHz, under 4.3 GHz (section 10).

The whole transmitter was run at four of the crossings (cal and tx benches, extracted core,
signoff sim of sweeps/prescaler_codes.toml and sweeps/tx_crossings.toml on the tree of commit
e055375; `make prescaler-codes` runs the cal and division benches and `make tx-crossings` the tx
bench). The following table gives the search and the bursts there.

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
     - 14
     - 1
     - 4.097
     - 129.8
     - -0.9987
     - 0.496
   * - ss_1v9_cold
     - 15
     - 1
     - 4.047
     - 174.7
     - -0.9893
     - 0.528
   * - ff_1v9_cold
     - 11
     - 1
     - 4.045
     - 178.9
     - -0.9978
     - 0.401
   * - ff_1v9_hot
     - 6
     - 1
     - 4.085
     - 160.3
     - -0.9966
     - 0.433

At these four crossings the cal bench reads f(0) of 3.034, 3.024, 3.195 and 3.516 GHz, f(31) of
5.062, 4.880, 5.497 and 5.539 GHz and steps of at most 2.27 %, and its search picks the codes of
the tx bench with cal_ok high. The division bench counts 32 ring cycles a div period at every code
at all five crossings.

At ss_1v7_cold the bursts hold fewer than six whole cycles. The cal bench's transistor runs there
give a window of 2.06 ns and a first crossing 0.58 ns after ring_en rises (code 22), so a burst
holds 12 ring crossings, and the model's record stops at its first burst, which needs 13 for the
carrier of the last six cycles. The cal bench therefore ends without figures at this crossing,
and the tx bench is not run there. Its sweep printed a table from 2.687 to 4.368 GHz with steps
of at most 2.28 % and a search that ends on code 22 with cal_ok high, before the model stopped
(section 10).

In the 10 fixed-seed mismatch samples at fast_hot (signoff sim on the tree of commit e055375) the
division bench finds 5 of 9 samples that miscount at their 1 to 7 lowest codes (34 to 66 ring
cycles a period), and the other four divide at every code. In sample 8 the simulation of the even
codes stalled at code 26: it reached the bench's 38-minute limit, and a second run stood at code
26 for 9 minutes before it was stopped, so that sample has no division figure. In the other nine,
blep_cal's search (tb/pick_code.sh) on the sample's counted table ends with cal_ok high on code 6,
7 or 8, which divides by 32 and runs 4.00 to 4.05 GHz. The tx bench in the same samples (signoff
sim of sweeps/mismatch.toml at fast_hot; the typical half of make mismatch was not run), whose
search reads the continuous frequency, picks codes 4 to 8 with cal_ok high, sends 4.039 to 4.107
GHz with no symbol error and peaks at 174 to 189 mV.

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

At ff_1v9_cold f(0) is 3.722 GHz, 0.6 % above 3.7 GHz, so that cut missed range_low there, and
the other three crossings met the range rows. The crossing ss_1v7_cold (ss, 1.7 V, 0 C, low R and
C) was not among these runs; the first table of this section gives its range on the current
core. The window at ff_1v9_cold is 0.01 ns over its 2.2 +- 0.2 ns budget, which no row of the
specification judges. The driver follows the ring up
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
layout/core.tcl, and measures 283 x 148 um (42004 um2 as signoff reads it). The ring's eight
inverters stand in columns with each PMOS over its NMOS, the two stages mirrored about the
axis of the differential pair, and the ring nodes run on metal3. The DAC's 85 units form a
common-centroid array of 7 by 13 with a ring of dummies. The triode PMOS that degenerates the
mirror's PMOS diode stands right of the diode's pull-up, its drains on metal2 to the diode's
source comb.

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
  ring's starving mirror is degenerated by an 18.1/0.15 um triode PMOS of about 185 ohm at
  typical. It follows the transistors' corner and not the poly's, so the code range at ss, 1.7 V
  and 0 C ends within 0.1 % of the same figure at either poly corner (section 7).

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
     - In 5 of 9 fixed-seed mismatch samples at fast_hot the prescaler miscounts at its
       lowest 1 to 7 codes (34 to 66 ring cycles a period). blep_cal's search on each sample's
       counted table still ends with cal_ok high on a code that divides. The tenth sample's
       division run stalls at code 26 and has no figure (section 7).
   * - Prescaler at 1.1 x f(31), slow_cold
     - The prescaler divides 4.830 GHz at slow_cold and miscounts at 4.868 GHz. The cal bench's
       f(31) there is 4.373 GHz, so 1.1 x f(31) holds by 0.4 %. Its block bench on the schematic
       core, whose f(31) is 4.488 GHz there, miscounts at its raised point of 4.992 GHz.
   * - Code range under mismatch
     - One of 10 fixed-seed samples at fast_hot starts at 3.758 GHz, 1.6 % above 3.7 GHz, and
       two of 10 at slow_cold end at 4.262 and 4.297 GHz, under 4.3 GHz (core bench, extracted
       core, section 7).
   * - Bursts at ss, 1.7 V, 0 C, low R and C
     - A crossing, not a sign-off corner: the window (2.06 ns) and the ring's late start (0.58
       ns) leave 12 ring crossings in a burst, fewer than six whole cycles, so the carrier over
       the last six cycles cannot be taken. The cal bench stops in its model record there, and
       its rows at this crossing are unmeasured (section 7). The code range there covers 2.69 to
       4.39 GHz (core bench).
   * - Energy margin
     - 79.9 pJ at typical, 0.2 % under the 80 pJ row.
   * - Disabled current at 70 C (stretch)
     - 9.5 to 16.2 uA against at most 1 uA, since the host's reference current flows on while en
       is low. A stretch row gates nothing.
   * - Window fault
     - The planted doubling of the window's timing capacitor is not caught. It lengthens the
       window from 2.07 to 2.78 ns at typical, because the capacitor's ramp is about 0.7 ns of
       the window and the rest is gate delay, and the model's bandwidth stays at 0.617 GHz,
       above the 0.5 GHz row. It is kept as a listed miss in signoff/pending.
   * - Bench time
     - CI took 87 minutes and 159 CPU minutes on 2 cores (commit b91cf8c), within the 110
       minutes and 200 CPU minutes allowed and over the 30 minutes aimed at. The division bench
       takes 8.4 to 11.7 CPU minutes a corner and has no ceiling in the plan (README section 1,
       signoff/pending).
   * - Driver at the top codes
     - At code 31 (4.3 to 5.7 GHz) the driver's gate drive collapses at every crossing. The
       picked carrier is 3.8 to 4.2 GHz, so no row is missed.
   * - Window at ff_1v9_cold
     - 2.41 ns, 0.01 ns over the 2.2 +- 0.2 ns budget of the window; no row judges it.
