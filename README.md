# BLEP

BLEP is an impulse-radio UWB transmitter macro on SKY130 for a subcutaneous neural-recording
implant. Each symbol opens a window of about 2.1 ns in which a gated two-stage differential ring
runs near 4.0 GHz and a BPSK driver pushes the carrier, with the data's sign, into an LC shaping
network and a 50 ohm antenna. A 5-bit current DAC sets the ring's frequency, and a
successive-approximation search (blep_cal) calibrates that code against the implant's 16 MHz
reference by counting the ring divided by 32.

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

The datasheet, doc/datasheet.rst, gives every figure with the run and netlist that made it,
the calibration sequence and timing, the pins, the crossings and mismatch results, the layout
and application notes. The core (ring, DAC, starving mirror and its decoupling) is drawn
(layout/core.tcl) and passes DRC and LVS, and every blep_tx figure runs on its extracted netlist
(capacitance only) with the other blocks on their schematics. The following table gives the state
of every row of the specification at the five locked corners. The blep.toml rows and core.toml's
range_high come from `signoff sim` of their benches at the five corners on the tree of commit
e055375, and `signoff run` in `taskset -c 2,3 bash .ci/run` on a fresh clone of commit b91cf8c
(2026-12-24, this machine, two cores) gave the same figures. The logic and flow rows equal those
of eee2301.

| row | limit | tt | slow_hot | slow_cold | fast_cold | fast_hot | state | bench, source |
|---|---|---|---|---|---|---|---|---|
| function_tt, function (tx.errors) | 0 | 0 | 0 | 0 | 0 | 0 | met | tx, extracted core |
| carrier (tx.carrier_ghz) | 3.8 to 4.2 GHz | 4.016 | 3.966 | 4.029 | 4.047 | 4.063 | met | tx, extracted core |
| range_low (cal.f_min_ghz) | at most 3.7 GHz | 2.976 | 2.804 | 2.690 | 3.190 | 3.514 | met | cal, extracted core |
| range_high (cal.f_max_ghz) | at least 4.3 GHz | 4.987 | 4.422 | 4.373 | 5.481 | 5.531 | met | cal, extracted core |
| step (cal.step_max_pct) | at most 2.5 % | 2.30 | 2.40 | 2.31 | 2.27 | 2.21 | met | cal, extracted core |
| range_high of core.toml (core.f_max_ghz) | at least 4.3 GHz | 4.997 | 4.435 | 4.389 | 5.486 | 5.539 | met | core, extracted |
| dac_monotonic (dac.step_min_lsb) | at least 0, 30 samples | 0.870 (worst) | | | | | met | dac, schematic |
| startup (tx.settle_ns) | at most 1.0 ns | 0.510 | 0.621 | 0.628 | 0.406 | 0.437 | met | tx, extracted core |
| peak (tx.peak_mv) | at least 100 mV | 163.7 | 111.9 | 125.6 | 213.5 | 185.6 | met | tx, extracted core |
| correlation (tx.corr) | -1.0 to -0.9 | -0.9972 | -0.9963 | -0.9972 | -0.9990 | -0.9995 | met | tx, extracted core |
| spectral_centre (cal.model_centre_ghz) | 3.7 to 4.3 GHz | 3.970 | 3.942 | 3.970 | 4.023 | 4.053 | met | cal, model |
| bandwidth (cal.model_bw10_ghz) | at least 0.5 GHz | 0.855 | 0.855 | 0.799 | 0.801 | 0.841 | met | cal, model |
| band_low (cal.model_low_ghz) | at least 3.1 GHz | 3.542 | 3.515 | 3.571 | 3.623 | 3.633 | met | cal, model |
| band_high (cal.model_high_ghz) | at most 10.6 GHz | 4.398 | 4.370 | 4.370 | 4.424 | 4.474 | met | cal, model |
| model_agreement (cal.model_error_pct) | at most 1.5 % | 0.09 | 0.15 | 0.22 | 0.11 | 0.30 | met | cal, model and extracted core |
| prescaler_codes (division.miscount_codes), own row | 0 | 0 | 0 | 0 | 0 | 0 | met | division, extracted core |
| energy (tx.energy_pj) | at most 80 pJ, typical | 79.9 | 68.0 | 72.6 | 92.2 | 88.8 | met | tx, extracted core |
| energy_100 (tx.energy100_pj), stretch | at most 80 pJ, typical | 72.3 | | | | | met | tx, extracted core |
| disabled (idle.current_ua at 70 C), stretch | at most 1 uA | 10.5 | 9.54 | 9.54 | 16.2 | 16.2 | missed | idle, extracted core |
| logic_bench (logic.failures) | 0 | 0 of 264 checks | | | | | met | logic, model, Icarus |
| logic_reset (logic.unknown_outputs) | 0 | 0 | | | | | met | logic, Icarus |
| setup_slow, hold_slow (flow) | at least 0 ns | 0.361, 0.536 | | | | | met | flow, routed blep_cal |
| setup_fast, hold_fast (flow) | at least 0 ns | 2.713, 0.196 | | | | | met | flow, routed blep_cal |
| routing (flow.route_violations) | 0 | 0 | | | | | met | flow, routed blep_cal |

The tx bench also prints the -10 dB band of its own bursts (tx_bw10_ghz, unjudged): 0.908,
0.997, 1.123, 0.857 and 0.930 GHz at the five corners, against the model's 0.799 to 0.855 GHz
(datasheet section 6). The energy and the disabled current count the host's 10 uA reference
current, which the benches now draw from the supply they measure. While en is low the macro
still sinks it, so the disabled current misses its stretch goal at every corner. Two rows are
met by less than 2 %: range_high at slow_cold (4.373 GHz, 1.7 %) and energy at typical
(79.9 pJ, 0.2 %). Outside CI the prescaler miscounts at the lowest codes in 5 of 9 measured
mismatch samples at fast_hot, the code range misses in one fast_hot and two slow_cold mismatch
samples, the prescaler divides at 1.1 x f(31) at slow_cold with 0.4 % to spare, and at ss, 1.7 V,
0 C with low R and C the bursts hold fewer than six whole cycles (datasheet section 10,
signoff/pending).

The following table gives the CI runs, each `bash .ci/run` on a fresh clone with a copy of
shared beside it and an empty HOME, on this 8-core machine. The runs of 676ed58 had the same
benches and figures as 91e44af, whose .ci/run counts its CPU time in its own shell and runs
`signoff run` on at most four cores. The wall and CPU times are those of /usr/bin/time around
.ci/run, children included, and the 91e44af run printed the same CPU time itself. CI aims at
30 minutes.

| run | commit | cores | wall | CPU | blep.toml | core.toml |
|---|---|---|---|---|---|---|
| `bash .ci/run` | eee2301 | 8 | 2464 s (41 min) | 100 min | SIGNOFF OPEN | SIGNOFF PASS |
| `taskset -c 0,1 bash .ci/run` | c8c975f | 2 | 3519 s (59 min) | 102 min | SIGNOFF OPEN | SIGNOFF PASS |
| `bash .ci/run` (four simulations side by side) | 91e44af | 8 | 2554 s (43 min) | 102 min | SIGNOFF OPEN | SIGNOFF PASS |
| `taskset -c 0,1 bash .ci/run` | 676ed58 | 2 | 5288 s (88 min) | 158 min | SIGNOFF OPEN | SIGNOFF PASS |
| `taskset -c 2-7 bash .ci/run` | 676ed58 | 6 | 4527 s (75 min) | 210 min | SIGNOFF OPEN | SIGNOFF PASS |
| `bash .ci/run` | 03dce51 | 8 | 8088 s (135 min) | 479 min | SIGNOFF FAIL | SIGNOFF PASS |
| `taskset -c 0,1 bash .ci/run` | ed61e90 | 2 | 5313 s (89 min) | 161 min | SIGNOFF OPEN | SIGNOFF PASS |
| `taskset -c 0,1 bash .ci/run`, six other simulations on the other cores | b5d8fcf | 2 | 5707 s (95 min) | 169 min | SIGNOFF OPEN | SIGNOFF PASS |
| `taskset -c 2,3 bash .ci/run` | b91cf8c | 2 | 5210 s (87 min) | 159 min | SIGNOFF OPEN | SIGNOFF PASS |

On eee2301 and c8c975f, blep.toml passed 22 of 23 spec items (model_agreement fails at fast_hot
and stands in signoff/pending) and 3 of 4 faults (window_fault, a listed miss). The runs printed
`ci: cpu 99.8 min (user 98.5, system 1.2), limit 200` and `ci: cpu 102.0 min (user 100.8, system
1.1), limit 200`, equal to /usr/bin/time's figures. cal took 4.5 to 6.0 and 4.4 to 5.3, tx 2.5 to
3.6 and 2.3 to 3.3, and core.toml's bench 2.3 to 3.1 and 2.5 to 3.9 CPU minutes a corner. On
676ed58, blep.toml passed 21 of 23 spec items (range_low and model_agreement failed at fast_hot
and stood in signoff/pending) and 3 of 4 faults (window_fault, a listed miss). The 6-core run shared the
machine with the 2-core run for most of its spec group, so up to eight simulations ran side by
side. A bench's CPU time depends on what runs beside it, by a factor of up to 3 on this machine.
The following table gives the CPU minutes a corner that the benches printed.

| bench | 8-core run | 2-core run, faults | 2-core run, spec | 6-core run, spec | ceiling |
|---|---|---|---|---|---|
| cal | 3.7 to 5.7 | 5.5 to 8.5 | 7.3 to 10.0 | 9.4 to 14.0 | 8 |
| tx | 2.5 to 3.6 | 3.6 to 5.0 | 4.8 to 6.7 | 5.6 to 7.7 | 6 |
| core (core.toml) | 2.8 to 3.4 | | 2.7 to 3.5 | 4.5 to 5.5 | 4 |

The two runs of 676ed58 printed `ci: cpu 0.0 min`, because that .ci/run called times in a pipe,
which runs it in a child shell.

From bb21248 to 03dce51 the cal sweep counted div at every code, so cal took 11 to 17 CPU minutes
a corner, and the window fault, which runs cal at the five corners one after another, reached
signoff's 60-minute time-out. In the run of 03dce51 the shaper fault timed out as well, so
blep.toml failed. From ed61e90 the division bench counts div at every code, and the cal sweep
and the tx search read the ring alone, one simulation at a time on two cores. That run passed 24
of 24 spec items in 3039 s and 3 of 4 faults in 1667 s (window_fault, a listed miss), and
printed `ci: cpu 160.6 min (user 159.1, system 1.5), limit 200`. cal took 3.95 to 5.61, tx 2.86
to 3.79, division 7.79 to 11.8 and core.toml's bench 2.6 to 4.1 CPU minutes a corner. The run of
b91cf8c, whose benches and figures equal those of e055375 (the fifth cut), passed 24 of 24 spec
items in 3179 s and 3 of 4 faults in 1441 s (window_fault, a listed miss), and core.toml's spec
in 569 s, and printed `ci: cpu 158.8 min (user 157.4, system 1.5), limit 200`. cal took 4.39 to
6.24, tx 2.98 to 4.59, division 8.41 to 11.7 and core.toml's bench 2.57 to 3.45 CPU minutes a
corner. The run of b5d8fcf, with the same benches, shared the machine with six other simulations
and took 5707 s. CI still misses its aim of 30 minutes (signoff/pending, bench_time).

## 2 Set-up

The tools are ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`, with Python 3,
numpy and pytest (matplotlib for the plots). The project needs `signoff`, the sign-off command
installed on the design machines; only its last line SIGNOFF PASS means signed off.

```
python3 -m pip install pytest numpy
make all
```

The following table gives the make targets.

| target | does |
|---|---|
| all | netlists the leaves, builds the logic and draws the core |
| test | measurement, spectrum, model and logic tests (pytest) |
| tx, cal, division | the three command benches at one corner (`CORNER=tt` by default) through `signoff sim` |
| logic | the logic bench around the model and the reset test |
| flow | blep_cal through the stock OpenROAD flow into build/flow, with its slack |
| crossings | each block's shortest bench at the crossings of the ranges (outside CI) |
| mismatch | the tx bench with 10 mismatch samples at typical and at fast_hot (outside CI) |
| prescaler-codes | the cal bench's code range and search and the division bench's count of div at every code at the five crossings, and the count in 10 mismatch samples at fast_hot (outside CI) |
| tx-crossings | the tx bench's search and bursts at four of the crossings, without ss_1v7_cold, whose bursts hold fewer than six whole cycles (outside CI) |
| records | the model's 1024-pulse record and calibration at every corner, from the cal bench's parameters of a sign-off run (`RUN=build/signoff/blep`, outside CI) |

`signoff run signoff/blep.toml` and `signoff run signoff/core.toml` run every bench at every
corner, and `bash .ci/run` does the build, the tests and both sign-off runs from a clean tree.
`python3 scripts/plots.py --run build/signoff/blep --label RUN` writes the datasheet's plots from a
sign-off run (doc/core_layout.png comes from layout/plot.py).

## 3 Files

The tree holds the following folders.

| folder | holds |
|---|---|
| cells/ | xschem leaves: ring, dac, window, glue, driver, shaper, prescaler |
| spice/ | core.spice (ring and DAC) and blep_tx.spice (every block) |
| layout/ | core.tcl, the Magic script that draws the core, and plot.py |
| benches/ | the cal, division and tx command benches, the dac, idle and core decks, block benches in blocks/ |
| model/ | the real-number model of blep_tx and its calibration and record testbench |
| rtl/, tb/ | blep_cal.sv, its self-checking bench, reset tests and table search |
| flow/ | the OpenROAD flow configuration, SDC and run script of blep_cal |
| scripts/ | waveform and spectrum measurements, long records and plots, with tests in tests/ |
| tests/ | measurement, model and logic tests, test inputs in cases/, planted faults in faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | the configurations of the mismatch and crossing runs made by make mismatch, core-sweeps, prescaler-codes and tx-crossings |
| doc/ | datasheet, design review record, design notes and plots |
