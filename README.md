# ULURX

ULURX is a one-lane, source-synchronous, double-data-rate receiver macro for IHP SG13G2. It receives 800 Mbit/s of ground-referenced, single-ended data with a 400 mV swing, together with a forwarded differential clock of the same swing. A PMOS-input differential receiver turns the clock into a CMOS clock, a current-starved delay line skews it by one of 16 codes, and two PMOS-input StrongARM sense-amplifier flip-flops slice the data against an internal Vref on opposite clock edges. Vref comes from an rppd ladder through a 32-way transmission-gate mux. The macro runs from sg13_lv devices on a 1.2 V supply (1.08 to 1.32 V, -40 to 125 C).

```
              ckp ckn                 dcode[3:0]               vcode[4:0]
                 |  |                     |                        |
                 v  v                     v                        v
             +---------+  ck_rx     +-----------+  ck_dl     +-------------+
             |  clkrx  |----------->|   dline   |----------+ |   vrefgen   |
             +---------+            +-----------+          | +-------------+
                  ^ vbp               ^ vbn vbp            |        | vref
             +---------+              |                    |        |
   ibias --->|  bias   |--------------+                    v        v
             +---------+
                                                     +-----------------------+
   din ----------------------------------------------|        sampler        |--> q1 (rising edge)
                                                     |  local clock buffers, |--> q2 (falling edge)
                                                     |  two StrongARM FFs    |--> ckout
                                                     +-----------------------+
```

## Results

Every figure below comes from the schematic, with estimated wire loads, in the run `signoff run signoff/ulurx.toml` that `.ci/run` made on a clean clone of commit 43603f6. No block is drawn yet, so the rows that the specification judges after extraction (clock-to-Q and aperture) are met on the schematic only. The margin is the distance to the limit at the worst corner, as a share of the limit.

| Row | Limit | Figure | Worst corner | Margin | Bench |
|---|---|---|---|---|---|
| Bit errors, PRBS7 at 800 Mbit/s, code 7, typical | 0 | 0 of 132 bits | tt | | prbs |
| Bit errors, PRBS7 at 800 Mbit/s, code 7, every corner | 0 | 0 | all four | | prbs |
| PRBS7 bits checked | at least 128 | 132 to 134 | tt, fast | 3 % | prbs |
| Bit errors with the clock 585 ps ahead, code 12, every corner | 0 | 0 (132 to 134 bits) | all four | | prbs |
| Bit errors at 1.2 Gbit/s (stretch) | 0 | 0 of 134 bits | tt | | prbs_fast |
| Total power at 800 Mbit/s | 2 mW | 1.101 mW | tt | 45 % | prbs |
| Clock-to-Q at 20 mV overdrive | 900 ps | 849.6 ps | cold | 5.6 % | c2q |
| Setup-plus-hold aperture | 300 ps | 44.2 ps | cold | 85 % | aperture |
| Offset of the rising-edge flip-flop, 3 sigma of 30 samples | +/-30 mV | -13.8 to +16.7 mV | tt | 44 % | offset |
| Offset of the falling-edge flip-flop, 3 sigma of 30 samples | +/-30 mV | -11.4 to +16.3 mV | tt | 46 % | offset |
| Smallest delay step (monotonic) | at least 1 ps | 87.1 ps | fast | | delay |
| Delay span | at least 1250 ps | 1385 ps | fast | 11 % | delay |
| Largest delay step | 200 ps | 178.7 ps | cold | 11 % | delay |
| ck_dl duty-cycle error | 50 ps | 15.4 ps | fast | 69 % | delay |
| ck_rx duty-cycle error | 2 % | 1.23 % | cold | 39 % | clkrx |
| Shortest ck_dl pulse while the code steps | at least 1000 ps | 1086 ps | cold | 8.6 % | dstep |
| dcode margin before its capture edge | at least 300 ps | 348 ps | cold | 16 % | dstep |
| Vref settling, code 0 to 31, seven time constants | 250 ns | 188.6 ns | cold | 25 % | vref |
| Vref error at code 31 with the sampler clocking | 5 mV | 3.95 mV | fast | 21 % | vref |

The first eleven rows are the specification's, the others are the project's own, taken from the budgets and the design review of the plan. The planted delay-line fault (two select bits swapped) fails the monotonic row at every corner in the same run. The model, the test logic and its flow are not built yet, so their rows are open. `signoff/pending` lists them with every other open item, among them the drift of the clock insertion delay over corners, which is far larger than its budget (see the datasheet).

Clock-to-Q at the cold corner leaves 5.6 % to its limit on the schematic, which extraction of the flip-flops' inner nodes will use up. The sampler must gain margin before it is drawn.

The plot below was made by `make plots` (`ulurx/plots.py`) from the same run.

![Delay per code at the four corners](doc/delay_per_code.png)

## Getting started

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, Python 3.11 (pytest for the tests, matplotlib for `make plots`) and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, run the receive bench at typical, which prints errors, bits and power:

```
make receive
```

Run the tests:

```
make test
```

`.ci/run` installs what the project needs, builds the sizing tables, runs `make test`, prints `signoff/pending` and then runs `signoff run` on every configuration in `signoff/`.

## Blocks

| Block | Function | Budget at typical |
|---|---|---|
| `bias` | NMOS diode on ibias, mirror gates vbn and vbp | 20 uA in, 0.1 mW |
| `clkrx` | PMOS-input differential pair with NMOS loads, two mirror-image output stages and an inverter chain | 0.35 mW, 150 ps |
| `dline` | 16 cells of two current-starved inverters, a buffer on every tap, a 16:1 transmission-gate tree in Gray order, capture and select registers | 100 ps step, 0.3 mW |
| `vrefgen` | 96 rppd units from vss to vdd, taps at k x vdd/96 for k = 0 to 31, a 5-level transmission-gate tree, 2 pF of cap_cmim | 25 uA |
| `sampler` | odd and even local clock chains and two StrongARM flip-flops (`saff`), each closed by a NAND latch | 300 ps clock-to-Q, 0.15 mW |
| `ulurx` | top cell, connects the blocks with estimated wire loads | 2 mW in all |

Each block is one subcircuit in `cells/`, sized from the gm/ID and delay tables that `make tables` builds under `build/tables/`. The clock receiver is slower than its budget (278 ps at typical), and the delay line (0.44 mW) and the sampler (0.24 mW) draw more than theirs. The reference ladder draws 33 uA at typical rather than 25 uA, because shorter units were needed for settling at the cold corner, and it stays within its 0.04 mW share of the power budget. The design notes give the reasons.

## Benches

Each bench is a plain ngspice deck in `benches/`, named in `signoff/ulurx.toml`. Where a reduction is long, a Python post script reads the waveforms that the deck writes (`ulurx/receive.py` for prbs, `ulurx/delay.py` for delay). The CPU minutes below are the wall times of the one-thread runs in the clean-clone run of commit 43603f6, in which eight runs shared eight cores, summed over the runs of each bench. The sign-off writes no run time, so each is the time between the run's command file and the last write of its log. The budget is the one of the plan.

| Bench | What it runs | Runs | CPU minutes | Longest run | Budget |
|---|---|---|---|---|---|
| prbs | whole macro, 800 Mbit/s PRBS7 edge-aligned at code 7, 190 ns | 4 corners | 43.9 | 14.1 (fast) | 40 |
| prbs | the same with the clock 585 ps ahead at code 12 | 4 corners | 39.1 | 12.1 (fast) | none |
| prbs_fast | whole macro at 1.2 Gbit/s, 134 ns | tt | 8.0 | 8.0 | 8 |
| c2q | sampler and vrefgen, 20 mV overdrive from the run's own vref | 4 corners | 1.5 | 0.4 | 4 |
| aperture | sampler, one-bit pulse against a complementary background | 4 corners | 18.1 | 4.7 | 16 |
| offset | sampler and vrefgen, bisection of each threshold | 30 samples | 41.7 | 1.6 | 30 |
| delay | bias, clkrx and dline into the sampler, codes stepped from ideal sources | 4 corners | 13.9 | 3.9 | 8 with dstep |
| dstep | the same, with dcode stepped from ckout by standard cells | 4 corners | 26.5 | 7.1 | |
| clkrx | bias and clkrx into the delay line | 4 corners | 4.3 | 1.2 | none |
| vref | vrefgen settling and kickback into the sampler | 4 corners | 3.2 | 0.8 | none |
| planted fault | delay bench on the faulted line | 4 corners | 15.2 | 4.3 | 20 |

The whole `.ci/run` took 34 minutes on eight cores: 1.5 for the tables and tests, 28.1 for the rows and 4.4 for the planted fault. That is over the 30 minutes that CI aims at, although the runs add up to about 215 CPU minutes, within the 240 that eight cores give in 30 minutes. The sign-off starts the runs in the order of the rows and runs the planted fault last. The project's own rows are ordered longest run first, which started the skewed receive runs about five minutes earlier than before and saved about a minute of the whole. The levers that were measured, one at a time, are in the design notes (Simulation cost).

The tests (`make test`) check every measure that a deck or a post script writes. `tests/deckrun.py` runs a deck's control block on a synthetic circuit from `tests/cases/` whose answer is known (ideal edges, or a stand-in flip-flop built from XSPICE code models), and the post scripts are tested on synthetic waveforms. A missing edge, a run cut short and a garbled waveform must each make the bench fail.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Ports, operating conditions, measured figures and the timing and voltage budgets |
| `doc/design_review.rst` | Findings of the design review, their fixes and the runs that cover them |
| `doc/design_notes.rst` | Design failures met on the way, with cause and fix |
| `signoff/pending` | Every row not met yet and every part not built yet |
