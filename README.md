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

The table gives the state of every row of the specification. Every figure comes from the
schematic (xschem netlists, estimated wire loads, no extraction) and names the run that made it.
The core is not drawn yet, so no figure is from an extracted layout, and the model does not
exist yet. Rows that are not met stand in signoff/pending with their reasons.

The figures below come from `signoff run signoff/blep.toml` on the schematic (benches cal, tx,
dac and idle, 2026-12-20 run on this machine). Rows marked open are in signoff/pending.

| row | limit | tt | slow_hot | slow_cold | fast_cold | state |
|---|---|---|---|---|---|---|
| function_tt (tx.errors) | 0 | 0 | | | | met |
| function (tx.errors) | 0 | 0 | 8 | 8 | 0 | open |
| carrier (tx.carrier_ghz) | 3.8 to 4.2 GHz | 3.908 | 3.482 | 3.416 | 3.875 | open |
| range_low (cal.f_min_ghz) | at most 3.7 GHz | 3.435 | 2.979 | 2.980 | 3.927 | open |
| range_high (cal.f_max_ghz) | at least 4.3 GHz | 4.459 | 3.574 | 3.508 | 5.334 | open |
| step (cal.step_max_pct) | at most 2.5 % | 1.58 | 1.42 | 1.31 | 1.61 | met |
| dac_monotonic (dac.step_min_lsb) | at least 0, 30 samples | 0.894 (worst of 30) | | | | met |
| startup (tx.settle_ns) | at most 1.0 ns | 0.403 | 0.441 | 0.449 | 0.410 | met |
| peak (tx.peak_mv) | at least 100 mV | 142.1 | 23.7 | 26.1 | 173.2 | open |
| correlation (tx.corr) | -1.0 to -0.9 | -0.989 | -0.987 | -0.997 | -0.551 | open |
| energy (tx.energy_pj) | at most 80 pJ | 63.1 | | | | met |
| energy_100 (tx.energy100_pj), stretch | at most 80 pJ | 55.9 | | | | met |
| disabled (idle.current_ua at 70 C), stretch | at most 1 uA | 0.33 | 0.025 | 0.025 | 3.84 | missed at fast_cold |
| logic_reset (logic.unknown_outputs) | 0 | 0 | | | | met |
| logic_bench, spectral rows, model_agreement | | | | | | open: no model |
| setup, hold and routing of blep_cal | | | | | | open: no flow |

At the slow corners the driver's input inverters do not switch on the ring's swing, so no burst
is sent, and the ring saturates near 3.6 GHz. The figures that the tx bench prints without a row
are, at typical: code 12, window 2.127 ns, 14 crossings in the window, and 328 uA drawn between
bursts (the DAC's standing current, the window's bias and the driver's bias leg). The prescaler
divides by 32 at code 31 at every corner in the tx bench. Its block bench
(benches/blocks/prescaler.sp, sine input through 100 ohm) divides up to 4.6 GHz at typical, short
of the 4.9 GHz that 1.1 x f(31) asks for.

## 2 Set-up

The tools are ngspice 45, xschem, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`, with Python
3 and numpy. The project needs `signoff`, the sign-off command installed on the design machines;
only its last line SIGNOFF PASS means signed off.

```
python3 -m pip install pytest numpy
make all
```

`make test` runs the measurement tests and the logic bench (pytest). `make tx` and `make cal` run
the two command benches at one corner (`CORNER=tt` by default) through `signoff sim`, and
`signoff run signoff/blep.toml` runs every bench at every corner. `bash .ci/run` does all of it
from a clean tree; on this 8-core machine it took 728 s (12 minutes) from a fresh clone, most of it in `signoff run`.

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

The calibration logic blep_cal (rtl/blep_cal.sv) has the ports clk, rst_n, en, cal_req, div,
cal, code[4:0], busy and cal_ok.

## 4 Files

| folder | holds |
|---|---|
| cells/ | xschem leaves: ring, dac, window, glue, driver, shaper, prescaler |
| spice/ | core.spice (ring and DAC) and blep_tx.spice (every block) |
| benches/ | the cal and tx command benches, the dac and idle decks, block benches in blocks/ |
| rtl/, tb/ | blep_cal.sv, its self-checking bench, reset test and table search |
| scripts/ | waveform measurements, with tests in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review record and design notes |
