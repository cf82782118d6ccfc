# BLEP

BLEP is an impulse-radio UWB transmitter macro on SKY130 for a subcutaneous neural-recording
implant. Each symbol opens a 2.2 ns window in which a gated two-stage differential ring runs near
4.0 GHz and a BPSK driver pushes the carrier, with the data's sign, into an LC shaping network and
a 50 ohm antenna. A 5-bit current DAC sets the ring's frequency, and a successive-approximation
search (blep_cal) calibrates that code against the implant's 16 MHz reference by counting the ring
divided by 32.

```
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
   div  <---------|  prescaler  |          |  driver       |--->| shaper  |---> txp, txn (50 ohm)
  (to blep_cal)   |  TSPC /32   |          |  buf + 2 pairs|    |  LC     |
                  +-------------+          +---------------+    +---------+
  core = ring + dac                   blep_tx = all analog blocks     blep = blep_tx + blep_cal
```

## 1 Results

The table gives the state of every row of the specification. The core (ring, DAC, starving
mirror and its decoupling) is drawn (layout/core.tcl, doc/core_layout.png) and passes DRC and
LVS. Every blep_tx figure below runs on the core's extracted netlist (capacitance only) with the
other blocks on their schematics, and the last column names the bench and the netlist. The figures
come from `bash .ci/run` on a fresh clone of commit 570fc9b (2026-12-21, this machine), that is
`signoff run` of `signoff/blep.toml` (benches tx, cal, dac and idle) and of `signoff/core.toml`
(bench core). The model
does not exist yet. Rows that are not met stand in signoff/pending with their reasons.

| row | limit | tt | slow_hot | slow_cold | fast_cold | state | run, source |
|---|---|---|---|---|---|---|---|
| function_tt (tx.errors) | 0 | 0 | | | | met | tx, extracted core |
| function (tx.errors) | 0 | 0 | 0 | 0 | 0 | met | tx, extracted core |
| carrier (tx.carrier_ghz) | 3.8 to 4.2 GHz | 4.027 | 3.902 | 3.961 | 4.056 | met | tx, extracted core |
| range_low (cal.f_min_ghz) | at most 3.7 GHz | 3.189 | 2.986 | 2.751 | 3.445 | met | cal, extracted core |
| range_high (cal.f_max_ghz) | at least 4.3 GHz | 5.090 | 4.479 | 4.326 | 5.686 | met, 0.6 % margin at slow_cold | cal, extracted core |
| step (cal.step_max_pct) | at most 2.5 % | 2.36 | 2.36 | 2.27 | 2.32 | met | cal, extracted core |
| range_high of core.toml (core.f_max_ghz) | at least 4.3 GHz | 5.092 | 4.485 | 4.333 | 5.684 | met | core, extracted |
| dac_monotonic (dac.step_min_lsb) | at least 0, 30 samples | 0.891 (worst of 30) | | | | met | dac, schematic |
| startup (tx.settle_ns) | at most 1.0 ns | 0.510 | 0.626 | 0.630 | 0.408 | met | tx, extracted core |
| peak (tx.peak_mv) | at least 100 mV | 162.0 | 107.8 | 125.2 | 213.1 | met | tx, extracted core |
| correlation (tx.corr) | -1.0 to -0.9 | -0.992 | -0.939 | -0.965 | -0.992 | met | tx, extracted core |
| energy (tx.energy_pj) | at most 80 pJ | 78.3 | | | | met | tx, extracted core |
| energy_100 (tx.energy100_pj), stretch | at most 80 pJ | 71.3 | | | | met | tx, extracted core |
| disabled (idle.current_ua at 70 C), stretch | at most 1 uA | 0.46 | 0.038 | 0.038 | 5.65 | missed at fast_cold | idle, extracted core |
| logic_reset (logic.unknown_outputs) | 0 | 0 | | | | met | logic, Icarus |
| logic_bench, spectral rows, model_agreement | | | | | | open: no model |  |
| setup, hold and routing of blep_cal | | | | | | open: no flow |  |

The tx bench also prints, unjudged, the picked code (11, 17, 22 and 7), the window
(1.98 ns at fast_cold, just under the 2.0 ns of the window budget, to 2.26 ns at slow_cold), the crossings in the shortest window (13 or 14) and the supply current between
bursts (302 uA at typical). carrier_shift_pct needs 14 crossings in a window, which only
slow_cold (0.30 %) and fast_cold (-0.67 %) give; ring_burst.sp shows the shift of a 2.4 ns
burst at every corner (design notes section 4). The core configuration's own run of its bench
reads the core alone with its real next stages, slightly faster than blep_tx in calibration
mode. The prescaler divides by 32 at codes 0 and 31 at every corner and at 1.1 x f(31) of each
corner (benches/blocks/prescaler_ring.sp, schematic; design notes section 6). The crossings
(`make crossings`, schematic) and the mismatch run (`make mismatch`, 10 samples at typical,
extracted core, final cut) are recorded in design notes
section 7.

The runs are long on the extracted core. With the four corners side by side on this machine, cal
took 14.5 minutes at slow_hot, 16 at slow_cold, 17 at typical and 20.5 at fast_cold, and tx about
10 to 16 minutes a corner, against the 6 and 8 minutes the architecture budgets. `bash .ci/run`
on a fresh clone of 570fc9b with an empty HOME exited 0 in 4355 s (73 minutes) on this 8-core
machine, over the 30 minutes aimed at; block benches ran beside it for its first 15 minutes, and
the run before it, on an idle machine, took 2969 s. signoff/blep.toml ended SIGNOFF OPEN (spec
12 of 23 items, every failing row pending; both faults caught) and signoff/core.toml SIGNOFF
PASS (DRC, LVS, range_high and its fault). Later commits change only the records.

## 2 Set-up

The tools are ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog and the SKY130 kit under
`$PDK_ROOT`, with Python 3 and numpy. The project needs `signoff`, the sign-off command installed
on the design machines; only its last line SIGNOFF PASS means signed off.

```
python3 -m pip install pytest numpy
make all
```

`make all` netlists the leaves, builds the logic and draws the core (`make layout`). `make test`
runs the measurement tests and the logic bench (pytest). `make tx` and `make cal` run the two
command benches at one corner (`CORNER=tt` by default) through `signoff sim`, and
`signoff run signoff/blep.toml` and `signoff run signoff/core.toml` run every bench at every
corner. `make crossings` runs each block's bench at the crossings of the ranges and `make
mismatch` the tx bench with 10 mismatch samples, both outside CI. `bash .ci/run` does the build,
the tests and both sign-off runs from a clean tree.

## 3 Ports

The analog macro blep_tx has these ports. Digital levels are 0 and VDD.

| port | dir | description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| en | in | macro enable; low holds the ring in reset and cuts every bias |
| ibias | in | 10 uA reference current into the macro, 0.5 to 1.2 V |
| cal | in | calibration mode from blep_cal |
| code0 to code4 | in | DAC code from blep_cal |
| sym | in | symbol strobe, one rising edge a symbol, high and low at least 3 ns |
| data | in | BPSK bit, valid 0.5 ns before the rising edge of sym |
| div | out | ring frequency divided by 32, rail to rail |
| txp, txn | out | differential output into the 50 ohm load |

The calibration logic blep_cal (rtl/blep_cal.sv) has these ports.

| port | dir | description |
|---|---|---|
| clk | in | 16 MHz reference |
| rst_n | in | asynchronous reset, released synchronously |
| en | in | the macro's enable |
| cal_req | in | starts a calibration |
| div | in | prescaler output, up to 250 MHz |
| cal | out | set at once by rst_n low or en low, cleared only when a search ends |
| code[4:0] | out | DAC code, held between calibrations |
| busy | out | high while cal is high, and from a request until the code is final |
| cal_ok | out | the picked code's own count within 8 of 500 |

## 4 Calibration sequence

blep_cal drives cal high at once whenever rst_n or en is low, so the glue sends no burst while
the macro is disabled or the bias is cut. When en rises, cal stays high and the ring runs in
calibration mode. The bias network settles within 0.55 us of en rising (benches/blocks/wake.sp,
schematic, starving gate within 0.2 mV of its final value: 478 ns at tt, 545 ns at slow_hot,
523 ns at slow_cold and 448 ns at fast_cold). The search starts 16 clk cycles (1 us) after en
rises, after a reset with en high, or on a rising edge of cal_req.

The search takes nine steps of 69 clk cycles each, 38.8 us in all. Each step applies a code,
waits 2 cycles, counts div for 64 cycles and reads the count back. Five steps set the bits from 4
down to 0, keeping a bit while the count is below 500. Three steps count the final code and its
two neighbours, and the one nearest 500 is kept, the lower one on a tie. The last step counts the
picked code once more with cal still high, and cal_ok comes from that count. Only then does cal
fall, so no burst sees the code change. If en falls during a search, the search stops, the code
returns to the last picked one, and a new search starts 16 cycles after en returns. An en low
pulse shorter than a clk period is caught by its own flop and restarts the search the same way.

Bursts are sent only while cal is low. The glue latches cal together with data at the rising edge
of sym, so a cal edge inside an open window neither starts nor cuts a burst.

## 5 Files

The tree holds the following folders.

| folder | holds |
|---|---|
| cells/ | xschem leaves: ring, dac, window, glue, driver, shaper, prescaler |
| spice/ | core.spice (ring and DAC) and blep_tx.spice (every block) |
| layout/ | core.tcl, the Magic script that draws the core, and plot.py |
| benches/ | the cal and tx command benches, the dac, idle and core decks, block benches in blocks/ |
| rtl/, tb/ | blep_cal.sv, its self-checking bench, reset test and table search |
| scripts/ | waveform measurements, with tests in tests/ |
| tests/ | measurement and logic tests, test inputs in cases/, planted faults in faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | the mismatch configuration run by make mismatch |
| doc/ | design review record, design notes and the layout picture |
