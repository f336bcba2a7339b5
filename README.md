# ULURX

ULURX is a one-lane, source-synchronous, double-data-rate receiver macro for IHP SG13G2. It receives 800 Mbit/s of ground-referenced, single-ended data with a 400 mV swing, together with a forwarded differential clock of the same swing. A PMOS-input differential receiver turns the clock into a CMOS clock, a current-starved delay line skews it by one of 16 codes, and two PMOS-input StrongARM sense-amplifier flip-flops slice the data against an internal Vref on opposite clock edges. Vref comes from an rppd ladder through a 32-way transmission-gate mux. The macro runs from sg13_lv devices on a 1.2 V supply (1.08 to 1.32 V, -40 to 125 C). A production test mode steps the delay and Vref codes from test logic on ckout, checks the received PRBS7 stream on chip and shifts out the edges of the passing window, which give the data mask.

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

Every figure below comes from the run `signoff run signoff/ulurx.toml` that `.ci/run` made on a clean clone of commit f652d76. The sampler is drawn, so every bench that contains it simulates its extracted netlist. The other blocks are schematics with estimated wire loads, and the model's figures come from the real-number model on tables that its bench builds from those transistors at the same corner. The run ended SIGNOFF OPEN and `.ci/run` exited 0. The margin is the distance to the limit at the worst corner, as a share of the limit.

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
| Model's clock-to-Q against the transistors, 15 points off the table's grid | 50 ps | 12.99 ps | tt | 74 % | model | model against extracted sampler |
| Failed checks of the logic bench, 7 cases | 0 | 0 | none (Icarus) | | logic | model |
| Unknown outputs after reset | 0 | 0 | none (Icarus) | | logic | RTL |
| Routing and antenna violations of the test logic | 0 | 0 | | | flow | routed layout |
| Setup slack of the test logic, 5 % derate | at least 0 | +0.086 ns | slow | 86 ps | flow | routed layout |
| Hold slack of the test logic, 5 % derate | at least 0 | +0.070 ns | fast | 70 ps | flow | routed layout |
| Scanned passing window at 800 Mbit/s (stretch) | at least 850 ps | 1243.1 ps, resolution 6.9 ps | tt | 46 % | model | model |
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
| Largest departure of a Vref tap from k x vdd/96, 32 codes | 5 mV | 0.046 mV | fast | 99 % | vref_table | schematic |

The first nineteen rows are the specification's, the others are the project's own, taken from the budgets and the design reviews. The drawn sampler passes its own configuration, `signoff/sampler.toml`, with SIGNOFF PASS: DRC, LVS, and clock-to-Q of 415 ps at tt, 647 ps at slow, 273 ps at fast and 688 ps at cold. The ulurx run ends SIGNOFF OPEN with 26 of its 28 binding rows met: the two failed rows are the sampling-margin rows, which are listed in `signoff/pending`.

Each planted fault turned a met row into a failure in that run. The delay-line fault (two select bits swapped) fails `delay_step` with 825 ps at slow and 871 ps at cold. The reference fault (vcode bits 0 and 1 swapped at the first tree level) fails `vref_table` with 11.3 to 13.8 mV at the four corners. The controller fault (the low edge of a failing run reported one code early) fails `logic_bench` with 5 failed checks. The layout fault (a missing via on the tail device) fails LVS in the sampler's configuration.

The two sampling-margin rows are missed. Each run receives without error because it finds its own bit latency, but with the clock path of the first receiver the instant at which a flip-flop's tail turns on moves by about 1.5 ns between the fast and the cold corner at a fixed code, so it leaves its bit at the slow corners. margin_ps is +610, +125, -279 and -398 ps at tt, fast, slow and cold (edge-aligned, code 7), and +593, -11, -540 and -702 ps with the clock 585 ps ahead (code 12). Three attempts at a current-defined delay step did not hold the delay rows and are recorded in the design notes (Clock path). The rows stay open with their figures in `signoff/pending`.

The plot below was made by `make plots` (`ulurx/plots.py`) from the same run, with the delay from ckp to ck_dl at every code and corner (schematic).

![Delay per code at the four corners](doc/delay_per_code.png)

## Production test mode

The real-number model (`model/ulurx_model.sv`) runs in Icarus and takes every parameter from tables that the `model` bench builds at its corner from the transistors: Vref per code from 32 operating points of vrefgen, the delay per code from ckp to each flip-flop's tail turn-on through bias, clkrx and dline, and the extracted sampler's clock-to-Q against overdrive and against the skew of a full-swing din edge. Each flip-flop decides once its aperture has passed, from the signed skew to the nearest crossing of vref by din, so a crossing near the instant gives a late output or the old bit as the transistors do. The bench then drives the model and the transistors with the same din at 15 skews off the table's grid, on both sides of the decision, 6 of them 80 ps or more above the optimum. The worst difference is 12.99 ps at typical (q1, falling din 55 ps after the tail turn-on). The bench measured an offset of +3.19 mV on both extracted flip-flops, which the model carries. The plots below come from the model bench of the same run, with the model as lines and the transistors as points.

![Clock-to-Q against skew, model and transistors](doc/c2q_skew.png)

The test logic (`rtl/`, top `ulurx_test`) holds a PRBS7 checker that locks only on a non-zero seed and a mask-scan controller on ckout. The controller steps dcode by one code at most every second cycle, waits 16 cycles after a delay step and 256 after a Vref step, checks 256 bits a code and shifts out the edges of the passing window. Its pins and serial frame are in the datasheet. The `logic` bench runs it in Icarus around the model on the tables in `tests/cases/model_tt` (written from a typical run of the model bench) and checks seven cases against answers computed from those tables: a full scan, a closed region narrower than one step, closed regions at both ends of the code range and across it, +8 mV on q1 with -8 mV on q2 (Vref codes 6 to 22 together, 4 to 22 and 6 to 24 alone), an all-zero stream, a stuck receiver, and a walk of dcode checked at every ckout edge. All seven pass, and the reset test finds no unknown output. The `flow` bench takes the logic through the kit's stock OpenROAD flow (2.25 ns with a 950 ps low phase, dcode and vcode settled 1.2 ns after ckout rises, slow and fast corners, 5 % derate): 0 violations, setup slack +0.086 ns at slow and +0.165 ns at fast, hold slack +0.225 ns at slow and +0.070 ns at fast, in 473 s of wall time. The flow extracts its parasitics once and times both corners with them; its GDS is not checked by the kit's DRC or LVS.

The mask scan of the `model` bench steps the data phase in fractions of a delay step and scans every delay code at each phase, then scans the Vref codes with a 56.25 to 293.75 mV pattern at the code farthest from the closed region. On the model at typical the passing window is 1243.1 ps (resolution 6.9 ps), so the mask is 6.9 ps wide, and the mask height is 0 mV at a resolution of 12.5 mV: codes 5 to 23 pass, as many as the pattern allows. The model carries no noise or jitter, so these are the model's figures, and the `.noise` estimates in the datasheet (1.2 mV and 1.2 ps rms at typical) widen the mask on silicon. The shmoo below shows the scan.

![Mask scan on the model](doc/shmoo.png)

## Sampler layout

The sampler is drawn by `layout/sampler.py`, a KLayout script that places the kit's PCells one at a time and wires them (`make layout` writes `build/gds/sampler.gds`). Each input pair is a common-centroid quad with dummies, the cross-coupled pairs sit side by side with symmetric wiring, the two flip-flops mirror each other about the clock buffers, and the clock reaches both on wires of equal length. `signoff run signoff/sampler.toml` passes DRC and LVS (60 devices, 8 ports) and clock_to_q on the extracted sampler at all four corners. The sampler takes 1125 um2 (`sampler.area_um2`, 33.3 by 33.8 um) and carries 132 fF of extracted wiring. In `signoff/ulurx.toml` the sampler has its layout key, so every bench that contains it simulates the extracted netlist. The picture below was made by `make layout-png` (`layout/render.py`).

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

## Sweeps outside CI

Each of these make targets runs outside CI and writes under `build/`. Their results are in the datasheet.

| Target | What it runs | Last result |
|---|---|---|
| `make crossed` | the shortest bench of each block at six crossed corners, and one receive run | every block row holds, margin rows fail at ss_bcs (see above) |
| `make drift` | the delay bench at typical process at five supplies and four temperatures | at code 7 the delay falls by 2.4 ps/mV (3.3 ps/mV between 1.08 and 1.14 V) and moves 46 ps over -40 to 125 C, commit 7b6bcfe, schematic |
| `make noise` | `.noise` estimates of the sampler's input noise and the clock path's jitter at the four corners | input noise 1.0 to 1.6 mV rms, clock jitter at code 7 1.0 to 1.6 ps rms, worst at slow, commit bf5f1ed, schematic |
| `make area` | the drawn sampler's bounding box and estimates of the other blocks from their schematics | 1125 um2 drawn, about 13100 um2 in all |

## Getting started

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, KLayout, Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME` (platform ihp-sg13g2), Python 3.11 (pytest for the tests, matplotlib for `make plots`) and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, run the receive bench at typical, which prints errors, bits and power:

```
make receive
```

Run the tests:

```
make test
```

`.ci/run` installs what the project needs, checks that the tools which no package provides are there (ngspice, signoff, Icarus, Yosys, OpenROAD, KLayout and the flow's platform), builds the sizing tables, prints `signoff/pending`, draws the sampler (`make layout`, which needs KLayout and the PDK's KLayout set-up) and then runs `make test` and `signoff run` on every configuration in `signoff/` side by side, each to a log under `build/ci/` that it prints when all have ended; any of them failing fails CI. `make crossed` runs the crossed corners, which CI leaves out.

## Blocks

| Block | Function | Budget at typical |
|---|---|---|
| `bias` | NMOS diode on ibias, mirror gates vbn and vbp | 20 uA in, 0.1 mW |
| `clkrx` | PMOS-input differential pair with NMOS loads, two mirror-image output stages and an inverter chain | 0.35 mW, 150 ps |
| `dline` | 16 cells of two current-starved inverters, a buffer on every tap, a 16:1 tap selection in Gray order (tristate inverters onto four group wires, then a NAND-NAND gate), capture and select registers | 100 ps step, 0.3 mW |
| `vrefgen` | 96 equal rppd units (3 by 1.2 um) from vss to vdd, taps at k x vdd/96 for k = 0 to 31, a 5-level transmission-gate tree, 6 pF of cap_cmim | 25 uA |
| `sampler` | odd and even local clock chains and two StrongARM flip-flops (`saff`), each closed by a NAND latch, drawn in `layout/sampler.py` | 300 ps clock-to-Q, 0.15 mW |
| `ulurx` | top cell, connects the blocks with estimated wire loads | 2 mW in all |
| `ulurx_test` | PRBS7 checker and mask-scan controller on ckout, in `rtl/` | 1644 cells (261 flip-flops), 28000 um2 of cells on a 253 by 253 um die in the flow |
| `ulurx_model` | real-number model of the macro, in `model/` | tables from the `model` bench |

Each block is one subcircuit in `cells/`, sized from the gm/ID and delay tables that `make tables` builds under `build/tables/`. The clock receiver is slower than its budget (about 280 ps at typical), and the delay line (0.44 mW) and the sampler (0.25 mW) draw more than theirs. The reference ladder draws 98 uA at typical rather than 25 uA (0.12 mW), because its resistance was cut to a third so that 6 pF of decoupling, which holds the sampler's kick on toggling data, still settles within 250 ns. The design notes give the reasons.

## Benches

Each bench is a plain ngspice deck in `benches/`, named in `signoff/ulurx.toml`, except four command benches in Python (`model`, `vref_table`, `logic`) and shell (`flow`). Where a reduction is long, a Python post script reads the waveforms that the deck writes (`ulurx/receive.py` for prbs, `ulurx/delay.py` for delay). The CPU minutes below are the wall times of the one-thread runs in the clean-clone run of commit f652d76, in which up to eight runs shared eight cores, summed over the runs of each bench. The sign-off writes no run time, so each is the time between the run's command file and the last write of its log. The flow runs on two threads, and its figure is the CPU time that it measures itself. The budget is the one of the plan.

| Bench | What it runs | Runs | CPU minutes | Longest run | Budget |
|---|---|---|---|---|---|
| prbs | whole macro, 800 Mbit/s PRBS7 edge-aligned at code 7, 180 ns | 4 corners | 34.8 | 11.2 (fast) | 69 for both |
| prbs | the same with the clock 585 ps ahead at code 12 | 4 corners | 33.2 | 10.6 (fast) | |
| prbs_fast | whole macro at 1.2 Gbit/s, 124 ns | tt | 7.6 | 7.6 | 6 |
| c2q | extracted sampler and vrefgen, 20 mV overdrive from the run's own vref | 4 corners | 2.8 | 0.8 | 38 for c2q, aperture and offset |
| aperture | extracted sampler, one-bit pulse against a complementary background | 4 corners | 13.4 | 3.6 | |
| offset | extracted sampler and vrefgen, bisection of each threshold in five steps | 30 samples | 20.7 | 0.8 | |
| delay | bias, clkrx and dline into the sampler, codes stepped from ideal sources | 4 corners | 11.1 | 3.2 | 40 for delay, dstep, clkrx and vref |
| dstep | the same, with dcode stepped from ckout by standard cells | 4 corners | 14.2 | 4.2 | |
| clkrx | bias and clkrx into the delay line | 4 corners | 3.0 | 0.9 | |
| vref | vrefgen with the sampler clocking at codes 16 and 4, settling from code 0 to 31 | 4 corners | 8.2 | 2.2 | |
| model | tables from the extracted sampler and the clock path, comparison at 15 skews, mask scan on the model | tt | 7.8 | 7.8 | 6 |
| vref_table | 32 operating points of vrefgen | 4 corners | 0.3 | 0.1 | 2 |
| logic | logic bench (7 cases) and reset test in Icarus | 1 | 2.3 | 2.3 | 2 |
| flow | stock OpenROAD flow on the test logic, two threads | 1 | 11.2 (7.9 wall) | 7.9 | 10 |
| planted faults | delay_step at slow and cold, vref_table at four corners, logic_bench, each on 2 cores | 7 | about 8.5 | 2.9 wall (delay line) | 8 |
| sampler configuration | DRC, LVS, extraction and c2q on the drawn sampler, and its planted fault | 1 | under 2 | | 2 |

The whole `.ci/run` took 25 minutes (1493 s) on eight cores, within the 30 minutes that CI aims at, with about 180 CPU minutes of runs, within the 240 that eight cores give in 30 minutes. The longest single run took 11.2 minutes (edge-aligned receive at fast), under the 15 allowed. A second clean run, of commit 668cdc4 (documents only since f652d76), took 26 minutes (1554 s) with the same verdicts and figures. Earlier clean runs of the receiver alone took 25 to 27 minutes, so the whole run varies by about 7 % from one run to the next on this machine and leaves about 4 minutes to the 30-minute aim. The tests and the sampler's configuration run beside the ulurx sign-off, which keeps all eight cores busy for its first 21 minutes. The sign-off starts the runs of the locked rows first, in the order of the rows, so the model, logic and flow benches start about 9 minutes in, the skewed receive runs after them, and the three planted faults take the last 2.9 minutes on two cores each. The model bench and the flow each take more than the plan gave them (7.8 against 6, and 11.2 against 10 CPU minutes), and prbs_fast more than its 6, which the run absorbs because they start early and end before the skewed receive runs. The levers that were measured, one at a time, are in the design notes (Simulation cost, Simulation cost with the drawn sampler, Sign-off run over 30 minutes, and Model and test mode).

The tests (`make test`, 296 tests) check every measure that a deck or a script writes. `tests/deckrun.py` runs a deck's control block on a synthetic circuit from `tests/cases/` whose answer is known (ideal edges, or a stand-in flip-flop built from XSPICE code models), and the post scripts are tested on synthetic waveforms. The model is tested on small hand-written tables (`tests/cases/model_small`), the checker on known PRBS7 streams with flipped bits, the scan scripts on tables typed from the typical figures (`tests/cases/logic_typed`), and the flow's report reading on short report files. A missing edge, a run cut short, a garbled waveform, table or report must each make the bench fail.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Ports, operating conditions, performance, area, delay drift and training, noise and jitter estimates, the test logic's pins and frame, and the mask |
| `doc/design_review.rst` | Findings of the design review, their fixes and the runs that cover them |
| `doc/design_notes.rst` | Design failures met on the way, with cause and fix |
| `signoff/pending` | Every row not met yet and every part not built yet |
