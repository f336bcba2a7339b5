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

Every figure below comes from the run `signoff run signoff/ulurx.toml` that `.ci/run` made on a clean clone of commit b8df7da. The sampler is drawn, so every bench that contains it simulates its extracted netlist. The run ended SIGNOFF OPEN and `.ci/run` exited 0. The other blocks are schematics with estimated wire loads. The margin is the distance to the limit at the worst corner, as a share of the limit.

| Row | Limit | Figure | Worst corner | Margin | Bench | Source |
|---|---|---|---|---|---|---|
| Bit errors, PRBS7 at 800 Mbit/s, code 7, typical | 0 | 0 of 134 bits | tt | | prbs | extracted sampler |
| Bit errors, PRBS7 at 800 Mbit/s, code 7, every corner | 0 | 0 | all four | | prbs | extracted sampler |
| PRBS7 bits checked | at least 128 | 134 | all four | 4.7 % | prbs | extracted sampler |
| Bit errors at 1.2 Gbit/s (stretch) | 0 | 0 | tt | | prbs_fast | extracted sampler |
| Total power at 800 Mbit/s | 2 mW | 1.179 mW | tt | 41 % | prbs | extracted sampler |
| Clock-to-Q at 20 mV overdrive | 900 ps | 688.3 ps | cold | 24 % | c2q | extracted |
| Setup-plus-hold aperture | 300 ps | 23.7 ps | cold | 92 % | aperture | extracted |
| Offset of the rising-edge flip-flop, 3 sigma of 30 samples | +/-30 mV | -14.7 to +14.8 mV | tt | 51 % | offset | extracted |
| Offset of the falling-edge flip-flop, 3 sigma of 30 samples | +/-30 mV | -11.4 to +13.3 mV | tt | 56 % | offset | extracted |
| Smallest delay step (monotonic) | at least 1 ps | 88.1 ps | fast | | delay | schematic |
| Delay span | at least 1250 ps | 1386.6 ps | fast | 11 % | delay | schematic |
| Largest delay step | 200 ps | 177.5 ps | cold | 11 % | delay | schematic |
| Bit errors with the clock 585 ps ahead, code 12, every corner | 0 | 0 | all four | | prbs | extracted sampler |
| Bits checked with the clock 585 ps ahead | at least 128 | 134 | tt, fast | 4.7 % | prbs | extracted sampler |
| Sampling margin, edge-aligned, code 7 | at least 200 ps | -397.6 ps | cold | missed | prbs | extracted sampler |
| Sampling margin, clock 585 ps ahead, code 12 | at least 200 ps | -701.5 ps | cold | missed | prbs | extracted sampler |
| Shortest ck_dl pulse while the code steps | at least 1000 ps | 1084.2 ps | cold | 8.4 % | dstep | schematic |
| dcode setup against the 1.2 ns contract | at least 300 ps | 464.3 ps | fast | 55 % | dstep | schematic |
| ck_dl duty-cycle error | 50 ps | 14.7 ps | fast | 71 % | delay | schematic |
| ck_rx duty-cycle error | 2 % | 1.21 % | cold | 39 % | clkrx | schematic |
| Vref settling, code 0 to 31, seven time constants | 250 ns | 182.8 ns | cold | 27 % | vref | schematic |
| Vref error at codes 16 and 4 with the sampler clocking on toggling data | 5 mV | 3.35 mV | fast | 33 % | vref | extracted sampler |

The first eleven rows are the specification's, the others are the project's own, taken from the budgets and the design reviews. The drawn sampler passes its own configuration, `signoff/sampler.toml`, with SIGNOFF PASS: DRC, LVS, and clock-to-Q of 415 ps at tt, 647 ps at slow, 273 ps at fast and 688 ps at cold. The planted delay-line fault (two select bits swapped) fails the monotonic row, and the planted layout fault (a missing via on the tail device) fails LVS. The ulurx run ends SIGNOFF OPEN: every failed item is listed in `signoff/pending`.

The two sampling-margin rows are missed. Each run receives without error because it finds its own bit latency, but with the clock path of the first receiver the instant at which a flip-flop's tail turns on moves by about 1.5 ns between the fast and the cold corner at a fixed code, so it leaves its bit at the slow corners. Three attempts at a current-defined delay step did not hold the delay rows and are recorded in the design notes (Clock path). The rows stay open with their figures in `signoff/pending`. The model, the test logic and its flow are not built yet, so their rows are open too.

The plot below was made by `make plots` (`ulurx/plots.py`) from the same run, with the delay from ckp to ck_dl at every code and corner.

![Delay per code at the four corners](doc/delay_per_code.png)

## Sampler layout

The sampler is drawn by `layout/sampler.py`, a KLayout script that places the kit's PCells one at a time and wires them (`make layout` writes `build/gds/sampler.gds`). Each input pair is a common-centroid quad with dummies, the cross-coupled pairs sit side by side with symmetric wiring, the two flip-flops mirror each other about the clock buffers, and the clock reaches both on wires of equal length. `signoff run signoff/sampler.toml` passes DRC and LVS (60 devices, 8 ports) and clock_to_q on the extracted sampler at all four corners. The sampler takes 1125 um2 (`sampler.area_um2`, 33.3 by 33.5 um) and carries 132 fF of extracted wiring. In `signoff/ulurx.toml` the sampler has its layout key, so every bench that contains it simulates the extracted netlist. The picture below was made by `make layout-png` (`layout/render.py`).

![Sampler layout](doc/sampler_layout.png)

## Crossed corners

`make crossed` runs the shortest bench of each block once at the supply, temperature and passive corners that the specification's ranges allow but the locked corners do not pair, through `signoff/crossed/ulurx.toml` (the locked corners plus six crossings), and then the receive bench at the crossing where the delay at code 7 lies furthest from typical. It is not part of CI. The clkrx and delay runs used the clock path of commit 698821a, whose capture-clock change landed while they ran and does not touch the delay from ckp to ck_dl. Delays are from ckp to ck_dl, clock-to-Q is extracted, and the rest is schematic.

| Crossing | Process | vdd | Temp | R, C | clkrx delay | clkrx duty error | Delay at code 7 | Step, min to max | Span | ck_dl duty error | Clock-to-Q | Vref settling | Vref error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| wcs | ss | 1.32 V | -40 C | wcs | 289 ps | 0.79 % | 1781 ps | 121.6 to 125.7 ps | 1848 ps | 8.2 ps | 403 ps | 174 ns | 2.43 mV |
| bcs | ff | 1.08 V | 125 C | bcs | 269 ps | 0.33 % | 1654 ps | 108.5 to 111.8 ps | 1655 ps | 21.3 ps | 406 ps | 129 ns | 2.50 mV |
| tt_low_hot | tt | 1.08 V | 125 C | typical | 314 ps | 0.60 % | 2031 ps | 131.7 to 136.3 ps | 2008 ps | 10.7 ps | 508 ps | 154 ns | 2.03 mV |
| tt_high_cold | tt | 1.32 V | -40 C | typical | 254 ps | 0.55 % | 1525 ps | 104.5 to 108.9 ps | 1607 ps | 3.7 ps | 335 ps | 148 ns | 2.79 mV |
| ff_wcs | ff | 1.32 V | -40 C | wcs | 226 ps | 0.35 % | 1321 ps | 92.8 to 97.1 ps | 1415 ps | 16.7 ps | 273 ps | 171 ns | 2.80 mV |
| ss_bcs | ss | 1.08 V | 125 C | bcs | 367 ps | 0.87 % | 2488 ps | 159.6 to 166.4 ps | 2447 ps | 1.5 ps | 647 ps | 134 ns | 2.14 mV |

Every block row holds at every crossing. The delay at code 7 lies furthest from typical (1726 ps) at ss_bcs, where the receive bench gave no error in 134 bits (edge-aligned, code 7) and 136 bits (clock 585 ps ahead, code 12) at 0.95 mW. Its margin rows fail there as at the slow and cold corners: margin_ps is -229 ps edge-aligned and -471 ps skewed, because the clock path's insertion delay follows the gate thresholds. The clock-to-Q figures come from the sampler of commit 555ed6e, whose sizes and layout are the ones signed off. The vref figures come from a later run of the `vref` bench alone at the six crossings (`signoff sim signoff/crossed/ulurx.toml vref`, commit f446bc4, schematic, with the extracted sampler kicking the reference), after the sampler's retune and the bench's repair; the worst vref error is 2.80 mV at ff_wcs and the slowest settling 174 ns at wcs.

## Getting started

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, KLayout, Python 3.11 (pytest for the tests, matplotlib for `make plots`) and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, run the receive bench at typical, which prints errors, bits and power:

```
make receive
```

Run the tests:

```
make test
```

`.ci/run` installs what the project needs, builds the sizing tables, prints `signoff/pending`, draws the sampler (`make layout`, which needs KLayout and the PDK's KLayout set-up) and then runs `make test` and `signoff run` on every configuration in `signoff/` side by side, each to a log under `build/ci/` that it prints when all have ended; any of them failing fails CI. `make crossed` runs the crossed corners, which CI leaves out.

## Blocks

| Block | Function | Budget at typical |
|---|---|---|
| `bias` | NMOS diode on ibias, mirror gates vbn and vbp | 20 uA in, 0.1 mW |
| `clkrx` | PMOS-input differential pair with NMOS loads, two mirror-image output stages and an inverter chain | 0.35 mW, 150 ps |
| `dline` | 16 cells of two current-starved inverters, a buffer on every tap, a 16:1 transmission-gate tree in Gray order, capture and select registers | 100 ps step, 0.3 mW |
| `vrefgen` | 96 equal rppd units (3 by 1.2 um) from vss to vdd, taps at k x vdd/96 for k = 0 to 31, a 5-level transmission-gate tree, 6 pF of cap_cmim | 25 uA |
| `sampler` | odd and even local clock chains and two StrongARM flip-flops (`saff`), each closed by a NAND latch, drawn in `layout/sampler.py` | 300 ps clock-to-Q, 0.15 mW |
| `ulurx` | top cell, connects the blocks with estimated wire loads | 2 mW in all |

Each block is one subcircuit in `cells/`, sized from the gm/ID and delay tables that `make tables` builds under `build/tables/`. The clock receiver is slower than its budget (about 280 ps at typical), and the delay line (0.44 mW) and the sampler (0.25 mW) draw more than theirs. The reference ladder draws 98 uA at typical rather than 25 uA (0.12 mW), because its resistance was cut to a third so that 6 pF of decoupling, which holds the sampler's kick on toggling data, still settles within 250 ns. The design notes give the reasons.

## Benches

Each bench is a plain ngspice deck in `benches/`, named in `signoff/ulurx.toml`. Where a reduction is long, a Python post script reads the waveforms that the deck writes (`ulurx/receive.py` for prbs, `ulurx/delay.py` for delay). The CPU minutes below are the wall times of the one-thread runs in the clean-clone run of commit b8df7da, in which up to eight runs shared eight cores, summed over the runs of each bench. The sign-off writes no run time, so each is the time between the run's command file and the last write of its log. The budget is the one of the plan.

| Bench | What it runs | Runs | CPU minutes | Longest run | Budget |
|---|---|---|---|---|---|
| prbs | whole macro, 800 Mbit/s PRBS7 edge-aligned at code 7, 180 ns | 4 corners | 35.5 | 11.3 (fast) | 40 |
| prbs | the same with the clock 585 ps ahead at code 12 | 4 corners | 33.4 | 11.0 (fast) | none |
| prbs_fast | whole macro at 1.2 Gbit/s, 124 ns | tt | 6.1 | 6.1 | 8 |
| c2q | extracted sampler and vrefgen, 20 mV overdrive from the run's own vref | 4 corners | 2.9 | 0.8 | 4 |
| aperture | extracted sampler, one-bit pulse against a complementary background | 4 corners | 13.6 | 3.6 | 16 |
| offset | extracted sampler and vrefgen, bisection of each threshold in five steps | 30 samples | 21.2 | 0.9 | 30 |
| delay | bias, clkrx and dline into the sampler, codes stepped from ideal sources | 4 corners | 9.9 | 2.7 | 8 with dstep |
| dstep | the same, with dcode stepped from ckout by standard cells | 4 corners | 14.8 | 4.1 | |
| clkrx | bias and clkrx into the delay line | 4 corners | 3.8 | 1.0 | none |
| vref | vrefgen with the sampler clocking at codes 16 and 4, settling from code 0 to 31 | 4 corners | 11.4 | 2.9 | none |
| planted fault | delay bench on the faulted line | 4 corners | 12.3 | 3.3 | 20 |
| sampler configuration | DRC, LVS, extraction and c2q on the drawn sampler, and its planted fault | 1 | under 2 | | 15 |

The whole `.ci/run` took 25 minutes (1510 s) on eight cores, within the 30 minutes that CI aims at, with about 165 CPU minutes of runs, within the 240 that eight cores give in 30 minutes. The longest single run took 11.3 minutes, under the 15 allowed. A second clean run, of commit af992cc, took 27 minutes (1610 s), with its longest run at 12.3 minutes (edge-aligned receive at fast), so the whole run varies by about 7 % from one run to the next on this machine and leaves about 3 minutes to the 30-minute aim. The tests and the sampler's configuration run beside the ulurx sign-off, which keeps all eight cores busy for its first 20 minutes. The sign-off starts the runs of the locked rows first, in the order of the rows, so the skewed receive runs start about 9 minutes in, and the planted fault's runs take the last 3.3 minutes. The levers that were measured, one at a time, are in the design notes (Simulation cost, Simulation cost with the drawn sampler, and Sign-off run over 30 minutes). The model, the test logic and its flow are still to come, with 25 CPU minutes in the plan, and two more planted faults.

The tests (`make test`) check every measure that a deck or a post script writes. `tests/deckrun.py` runs a deck's control block on a synthetic circuit from `tests/cases/` whose answer is known (ideal edges, or a stand-in flip-flop built from XSPICE code models), and the post scripts are tested on synthetic waveforms. A missing edge, a run cut short and a garbled waveform must each make the bench fail.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Ports, operating conditions, measured figures and the timing and voltage budgets |
| `doc/design_review.rst` | Findings of the design review, their fixes and the runs that cover them |
| `doc/design_notes.rst` | Design failures met on the way, with cause and fix |
| `signoff/pending` | Every row not met yet and every part not built yet |
