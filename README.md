# ULURX

ULURX is a one-lane, source-synchronous, double-data-rate receiver macro for IHP SG13G2. It receives 800 Mbit/s of ground-referenced, single-ended data with a 400 mV swing, together with a forwarded differential clock of the same swing. A PMOS-input differential receiver turns the clock into a CMOS clock, a current-starved delay line skews it by one of 16 codes, and two PMOS-input StrongARM sense-amplifier flip-flops slice the data against an internal Vref on opposite clock edges. A delay-locked loop biases the delay line from a replica of 15 of its cells locked to one clock period, so each code step is a fifteenth of the period at every corner. Vref comes from an rppd ladder through a 32-way transmission-gate mux. The macro runs from sg13_lv devices on a 1.2 V supply (1.08 to 1.32 V, -40 to 125 C). A production test mode steps the delay and Vref codes from test logic on ckout, checks the received PRBS7 stream on chip and shifts out the edges of the passing window, which give the data mask.

```
              ckp ckn                 dcode[3:0]               vcode[4:0]
                 |  |                     |                        |
                 v  v                     v                        v
             +---------+  ck_rx     +-----------+  ck_dl     +-------------+
             |  clkrx  |-----+----->|   dline   |----------+ |   vrefgen   |
             +---------+     |      +-----------+          | +-------------+
                  ^ vbp      |        ^ vbn_dl vbp_dl      |        | vref
             +---------+     |      +-----------+          |        |
   ibias --->|  bias   |-----+----->|    dll    |<-- rst   |        |
             +---------+  vbn vbp   +-----------+          v        v
                                                     +-----------------------+
   din ----------------------------------------------|        sampler        |--> q1 (rising edge)
                                                     |  local clock buffers, |--> q2 (falling edge)
                                                     |  two StrongARM FFs    |--> ckout
                                                     +-----------------------+
```

## Results

Every figure below comes from the run `signoff run signoff/ulurx.toml` that `.ci/run` made on a clean clone of commit cffff0a, which exited 0 after 99 minutes, except the offset rows, which come from `signoff run signoff/offset.toml` in the same CI run. The sampler is drawn, so every bench that contains it simulates its extracted netlist. The other blocks, the loop among them, are schematics with estimated wire loads, and the model's figures come from the real-number model on tables that its bench builds from those transistors at the same corner. The margin is the distance to the limit at the worst corner, as a share of the limit.

| Row | Limit | Figure | Worst corner | Margin | Bench | Source |
|---|---|---|---|---|---|---|
| Bit errors, PRBS7 at 800 Mbit/s, edge-aligned, code 6, typical | 0 | 0 of 130 bits | tt | | prbs | extracted sampler |
| Bit errors, PRBS7 at 800 Mbit/s, code 6, every corner | 0 | 0 | all four | | prbs | extracted sampler |
| PRBS7 bits checked after the lock wait | at least 128 | 130 | all four | 1.6 % | prbs | extracted sampler |
| Clock-to-Q at 20 mV overdrive | 900 ps | 687.7 ps | cold | 24 % | c2q | extracted |
| Setup-plus-hold aperture | 300 ps | 19.8 ps | cold | 93 % | aperture | extracted, ck_dl through 50 ohm with 100 ps edges |
| Offset of the rising-edge flip-flop (q1), 3 sigma about the mean of 30 samples | +/-30 mV | -18.8 to +25.6 mV at fast, -14.0 to +20.2 mV at tt, -12.9 to +16.7 mV at slow, -12.4 to +14.3 mV at cold | fast | 15 % | offset | schematic |
| Offset of the falling-edge flip-flop (q2), 3 sigma about the mean of 30 samples | +/-30 mV | -20.9 to +24.9 mV at fast, -14.2 to +17.9 mV at tt, -11.2 to +13.8 mV at slow, -7.5 to +9.3 mV at cold | fast | 17 % | offset | schematic |
| Smallest delay step (monotonic) | at least 1 ps | 152.9 ps | slow | | delay | schematic |
| Delay span | at least 1250 ps | 2428.3 ps | fast | 94 % | delay | schematic |
| Largest delay step | 200 ps | 175.0 ps | slow | 12 % | delay | schematic |
| Total power at 800 Mbit/s | 2 mW | 1.928 mW | tt | 3.6 % | prbs | extracted sampler |
| Loop lock time, from rst and after a 100 ns clock gap | 150 ns | 115.3 ns | slow | 23 % | dll | schematic |
| Loop's settled phase error | +/-25 ps | -12.2 ps | slow | 51 % | dll | schematic |
| Loop's overshoot past its settled phase | 20 ps | 10.6 ps | fast | 47 % | dll | schematic |
| Model's clock-to-Q against the transistors, 15 points off the table's grid | 50 ps | 28.75 ps | tt | 42 % | model | model against extracted sampler |
| Failed checks of the logic bench, 7 cases | 0 | 0 | none (Icarus) | | logic | model |
| Unknown outputs after reset | 0 | 0 | none (Icarus) | | logic | RTL |
| Routing and antenna violations of the test logic | 0 | 0 | | | flow | routed layout |
| Setup slack of the test logic, 5 % derate | at least 0 | +0.086 ns | slow | 86 ps | flow | routed layout |
| Hold slack of the test logic, 5 % derate | at least 0 | +0.070 ns | fast | 70 ps | flow | routed layout |
| Bit errors at 1.2 Gbit/s, code 4 (stretch) | 0 | 0 of 130 bits | tt | | prbs_fast | extracted sampler |
| Scanned passing window at 800 Mbit/s, noiseless model (stretch) | at least 850 ps | 1219.5 ps, resolution 10.2 ps | tt | | model | model |
| Bit errors with the clock 585 ps ahead, code 2, every corner | 0 | 0 | all four | | prbs | extracted sampler |
| Bits checked with the clock 585 ps ahead | at least 128 | 132 | all four | 3.1 % | prbs | extracted sampler |
| Sampling margin, clock 585 ps ahead, code 2 | at least 200 ps | 234.7 ps | cold | 17 % | prbs | extracted sampler |
| Sampling margin, edge-aligned, code 6 | at least 200 ps | 232.0 ps | cold | 16 % | prbs | extracted sampler |
| Sampling instant against supply at code 6, tt | 1.0 ps/mV | 1.032 ps/mV | tt | missed | drift | schematic |
| Mean step at 1.08 V against 1.32 V, tt | 3 % | 0.272 % | tt | 91 % | drift | schematic |
| Shortest ck_dl pulse while the code steps | at least 1000 ps | 1050.2 ps | fast | 5.0 % | dstep | schematic |
| dcode setup against the 1.2 ns contract | at least 300 ps | 537.7 ps | fast | 79 % | dstep | schematic |
| ck_dl duty-cycle error | 50 ps | 37.6 ps | fast | 25 % | delay | schematic |
| ck_rx duty-cycle error | 2 % | 1.12 % | slow | 44 % | clkrx | schematic |
| Vref settling, code 0 to 31, seven time constants | 250 ns | 182.9 ns | cold | 27 % | vref | schematic |
| Vref error at codes 16 and 4 with the sampler clocking on toggling data | 5 mV | 3.21 mV | fast | 36 % | vref | extracted sampler |
| Largest departure of a Vref tap from k x vdd/96, 32 codes | 5 mV | 0.046 mV | fast | 99 % | vref_table | schematic |

The rows down to the scanned window are the specification's, the others are the project's own, taken from the budgets and the design reviews. The drawn sampler passes its own configuration, `signoff/sampler.toml`, with SIGNOFF PASS in the same run: DRC, LVS, and clock-to-Q of 688 ps at cold.

The offset rows come from `signoff run signoff/offset.toml` in the same run, which simulates the sampler and vrefgen as schematics, runs the locked rows' 30 mismatch samples at each of the four corners and ends SIGNOFF PASS. The sampler's reference input carries 50 ohm of rppd, the data source's resistance, so that the tail's kick reaches both input gates alike. Without it q1 read -41.8 to +8.7 mV at fast (commit c8f2fe8, design notes, Kick through unequal source impedances). The widest figure is now at fast, 15 % inside the row, where the length mismatch of the cross-coupled PMOS sets most of the spread.

The loop now settles within 12.2 ps of a period at every corner (+1.3 ps at tt, +8.9 ps at fast, -12.2 ps at slow, -9.9 ps at cold), where it settled 37 ps late at slow and cold before, because the pump's down side now mirrors a copy of its up side and the two currents agree within 2 % (design notes, Pump current mismatch). It locks within 115.3 ns (slow) and locks again after a 100 ns clock gap, with at most 10.6 ps of overshoot (fast). The plot below (`make plots`, from the same run) shows the first lock at each corner.

![Loop lock from rst at the four corners](doc/dll_lock.png)

At code 6 the instant of the q1 flip-flop lies 1648 ps after the clock crossing at fast and 2229 ps at cold (``delay`` bench), and the receiver keeps at least 232 ps edge-aligned and 235 ps with the clock 585 ps ahead. The macro draws 1.93 mW at typical, 3.6 % under the row. That margin is thin for a schematic figure, because the wiring of the blocks still to be drawn adds to the switching current.

One row is missed and stands in `signoff/pending` with its figure: the instant at code 6 moves by 1.03 ps/mV with the supply against the project's 1.0 ps/mV (1.12 ps/mV before the pump's sides were matched). The fixed part of the clock path moves with the supply, and the design notes (Supply drift of the fixed part) give the analysis. With it open the sign-off of `signoff/ulurx.toml` ends SIGNOFF OPEN, 30 of 31 rows met.

The four planted faults failed their rows in that run (693 s on the sign-off's fault stage). The delay-line fault (two select bits swapped) failed `delay_step` at slow and cold, the vrefgen tree fault failed `vref_table`, the controller fault failed `logic_bench`, and the pump-swap fault failed `dll_startup` at every corner, each patched run stopping at 30.05 ns with vbn_dl between 0.72 and 1.21 V. The sampler's layout fault failed LVS in `signoff/sampler.toml`.

The plot below was made by `make plots` (`ulurx/plots.py`) from the same run, with the delay from ckp to ck_dl at every code and corner (schematic clock path, extracted sampler).

![Delay per code at the four corners](doc/delay_per_code.png)

## Production test mode

The real-number model (`model/ulurx_model.sv`) runs in Icarus and takes every parameter from tables that the `model` bench builds at its corner from the transistors: Vref per code from 32 operating points of vrefgen, the delay per code from ckp to each flip-flop's tail turn-on through bias, clkrx, the loop and dline after the loop has locked, and the extracted sampler's clock-to-Q against overdrive and against the skew of a full-swing din edge. Each flip-flop decides once its aperture has passed, from the signed skew to the nearest crossing of vref by din, so a crossing near the instant gives a late output or the old bit as the transistors do. The bench then drives the model and the transistors with the same din at 15 skews off the table's grid, on both sides of the decision, 7 of them 80 ps or more above the optimum. The worst difference is 28.75 ps at typical (q1, rising din 51.7 ps after the tail turn-on, next to its flip, where clock-to-Q climbs steeply, clean-clone run of cffff0a). The bench measured an offset of +3.19 mV on both extracted flip-flops, which the model carries. Its sampler runs drive vref from a source at the tap voltage, which stands for the 6 pF that hold vref through a decision. The plots below come from the model bench of the same run, with the model as lines and the transistors as points.

![Clock-to-Q against skew, model and transistors](doc/c2q_skew.png)

The test logic (`rtl/`, top `ulurx_test`) holds a PRBS7 checker that locks only on a non-zero seed and a mask-scan controller on ckout. The controller steps dcode by one code at most every second cycle, waits 16 cycles after a delay step and 256 after a Vref step, checks 256 bits a code and shifts out the edges of the passing window. Its pins and serial frame are in the datasheet. The `logic` bench runs it in Icarus around the model on the tables in `tests/cases/model_tt` (written from a typical run of the model bench) and checks seven cases against answers computed from those tables: a full scan, a closed region narrower than one step, closed regions at both ends of the code range and across it, +8 mV on q1 with -8 mV on q2 (Vref codes 6 to 22 together, 4 to 22 and 6 to 24 alone), an all-zero stream, a stuck receiver, and a walk of dcode checked at every ckout edge. All seven pass, and the reset test finds no unknown output. The `flow` bench takes the logic through the kit's stock OpenROAD flow (2.25 ns with a 950 ps low phase, dcode and vcode settled 1.2 ns after ckout rises, slow and fast corners, 5 % derate): 0 violations, setup slack +0.086 ns at slow and +0.165 ns at fast, hold slack +0.225 ns at slow and +0.070 ns at fast, in 473 s of wall time. The flow extracts its parasitics once and times both corners with them; its GDS is not checked by the kit's DRC or LVS.

The mask scan of the `model` bench steps the data phase in fractions of a delay step and scans every delay code at each phase, then scans the Vref codes with a 56.25 to 293.75 mV pattern at the code farthest from the closed region. On the model at typical the passing window is 1219.5 ps at a resolution of 10.2 ps, and codes 5 to 23 pass, as many as the pattern allows (clean-clone run of cffff0a). These figures are the resolution of a noiseless model with the nominal offset, a closed region below 10.2 ps and a height below one 12.5 mV code, and not a mask. The model carries no noise, jitter or offset spread yet, and the `.noise` estimates in the datasheet (1.2 mV and 1.2 ps rms at typical, first clock path) give the order by which a part's mask is larger. The shmoo below shows the scan.

![Mask scan on the model](doc/shmoo.png)

## Sampler layout

The sampler is drawn by `layout/sampler.py`, a KLayout script that places the kit's PCells one at a time and wires them (`make layout` writes `build/gds/sampler.gds`). Each input pair is a common-centroid quad with dummies, the cross-coupled pairs sit side by side with symmetric wiring, the two flip-flops mirror each other about the clock buffers, and the clock reaches both on wires of equal length. The 50 ohm rppd of the reference input sits above the top tracks, with its lower head on the track that feeds both flip-flops. `signoff run signoff/sampler.toml` passes DRC and LVS (61 devices, 8 ports) and clock_to_q on the extracted sampler at all four corners. The sampler takes 1174.5 um2 (`sampler.area_um2`, 33.3 by 35.0 um) and carries 135 fF of extracted wiring. In `signoff/ulurx.toml` the sampler has its layout key, so every bench that contains it simulates the extracted netlist. The picture below was made by `make layout-png` (`layout/render.py`).

![Sampler layout](doc/sampler_layout.png)

## Crossed corners

The figures of this section were made with the open-loop delay line and the first clock path, before the delay-locked loop, and have not been made again since. They stand as the record of that line.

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

Each of these make targets runs outside CI and writes under `build/`. Their results are in the datasheet. `make pump-balance` and `make area` were run on the current loop. `make cell-sweep` was last run on the cell with 0.5 um PMOS sources, before they were shortened to 0.25 um, and `make crossed`, `make drift` and `make noise` on the open-loop line and the first clock path. Their figures stand for those designs and were not made again.

| Target | What it runs | Last result |
|---|---|---|
| `make crossed` | the shortest bench of each block at six crossed corners, and one receive run | every block row holds, margin rows fail at ss_bcs (see above) |
| `make drift` | the delay bench at typical process at five supplies and four temperatures | at code 7 the delay falls by 2.4 ps/mV (3.3 ps/mV between 1.08 and 1.14 V) and moves 46 ps over -40 to 125 C, commit 7b6bcfe, schematic |
| `make noise` | `.noise` estimates of the sampler's input noise and the clock path's jitter at the four corners | input noise 1.0 to 1.6 mV rms, clock jitter at code 7 1.0 to 1.6 ps rms, worst at slow, commit bf5f1ed, schematic |
| `make area` | the drawn sampler's bounding box and estimates of the other blocks from their schematics | 1174.5 um2 drawn, about 17600 um2 in all, of which the loop takes 5685 um2 and the line 3240 um2, schematics of commit 3a97176 |
| `make cell-sweep` | one delay cell against its starving gate voltage at tt, fast and cold | 167 ps a cell at 35 uA (tt), about 30 uA (fast) and 64 uA (cold, 37 mV of saturation margin), 0.5 um PMOS sources, schematic; the table is in the design notes |
| `make pump-balance` | the loop's detector and pump with the replica dropped and the loop node held at its lock level, both inputs through a starved cell, at the four corners | balanced at +0.7 ps (tt), -7.2 ps (slow), +15.3 ps (fast) and -10.3 ps (cold), the error at which the pump's charge per cycle crosses zero, schematic, commit 24f0092 |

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

`.ci/run` installs what the project needs, checks that the tools which no package provides are there (ngspice, signoff, Icarus, Yosys, OpenROAD, KLayout and the flow's platform), builds the sizing tables, prints `signoff/pending`, draws the sampler (`make layout`, which needs KLayout and the PDK's KLayout set-up) and then runs `make test` and `signoff run` on every configuration in `signoff/` side by side, each to a log under `build/ci/` that it prints when all have ended. The offset configuration gets three cores, so that its short runs fill the gaps beside the long receive runs. Any of them failing fails CI. `make crossed` runs the crossed corners, which CI leaves out.

## Blocks

| Block | Function | Budget at typical |
|---|---|---|
| `bias` | NMOS diode on ibias, mirror gates vbn and vbp | 20 uA in, 0.1 mW |
| `clkrx` | PMOS-input differential pair with NMOS loads, two mirror-image output stages and an inverter chain | 0.35 mW, 150 ps |
| `dline` | 16 cells of two current-starved inverters, a buffer on every tap, a 16:1 tap selection in Gray order (tristate inverters onto four group wires, then a NAND-NAND gate), capture and select registers | T/15 step (167 ps at 800 Mbit/s), 0.3 mW |
| `dll` | replica of 15 cells of dline behind two input cells, a phase-frequency detector of kit flip-flops, a charge pump of 1.25 cell currents steered into a copy of the loop node (its down side mirrors a copy of its up side), a leg of four starved stages that gives vbp_dl, a start level and a restart on a lost edge | locks within 150 ns, 0.4 mW |
| `vrefgen` | 96 equal rppd units (3 by 1.2 um) from vss to vdd, taps at k x vdd/96 for k = 0 to 31, a 5-level transmission-gate tree, 6 pF of cap_cmim | 25 uA |
| `sampler` | odd and even local clock chains, two StrongARM flip-flops (`saff`), each closed by a NAND latch, and 50 ohm of rppd in the vref path, drawn in `layout/sampler.py` | 300 ps clock-to-Q, 0.15 mW |
| `ulurx` | top cell, connects the blocks with estimated wire loads | 2 mW in all |
| `ulurx_test` | PRBS7 checker and mask-scan controller on ckout, in `rtl/` | 1644 cells (261 flip-flops), 28000 um2 of cells on a 253 by 253 um die in the flow |
| `ulurx_model` | real-number model of the macro, in `model/` | tables from the `model` bench |

Each block is one subcircuit in `cells/`, sized from the gm/ID and delay tables that `make tables` builds under `build/tables/`. The clock receiver is slower than its budget (about 233 ps at typical), and the sampler (0.25 mW) draws more than its budget. The reference ladder draws 98 uA at typical rather than 25 uA (0.12 mW), because its resistance was cut to a third so that 6 pF of decoupling, which holds the sampler's kick on toggling data, still settles within 250 ns. The design notes give the reasons.

## Benches

Each bench is a plain ngspice deck in `benches/`, named in `signoff/ulurx.toml` (the offset deck in `signoff/offset.toml`), except five command benches in Python (`model`, `vref_table`, `logic`, `drift`) and shell (`flow`). Where a reduction is long, a Python post script reads the waveforms that the deck writes (`ulurx/receive.py` for prbs, `ulurx/delay.py` for delay, `ulurx/dll.py` for dll). Every deck that contains dline releases rst at time zero and judges nothing before the lock wait of `benches/lock_wait.inc` (55 ns at 1.2 and 1.32 V, 100 ns at 1.08 V). The budget is the one of the plan.

| Bench | What it runs | Runs | CPU minutes | Longest run | Budget |
|---|---|---|---|---|---|
| prbs | whole macro with the loop, 800 Mbit/s PRBS7, lock wait and 168 ns, edge-aligned at code 6 and with the clock 585 ps ahead at code 2 | 8 | 187.3 | 32.8 (fast) | 69, and about 40 more for the loop |
| prbs_fast | whole macro at 1.2 Gbit/s, lock wait and 112 ns | tt | 22.0 | 22.0 | 6 |
| c2q | extracted sampler and vrefgen, 20 mV overdrive from the run's own vref | 4 corners | 3.1 | 0.8 | 38 for c2q, aperture and offset |
| aperture | extracted sampler, one-bit pulse against a complementary background | 4 corners | 18.2 | 5.1 | |
| offset | schematic sampler and vrefgen, bisection of each threshold in five steps, `signoff/offset.toml` on three cores | 30 samples at 4 corners | 118.3 | 1.3 | |
| delay | bias, clkrx, the loop and dline into the sampler, codes stepped after the lock wait | 4 corners | 65.5 | 18.1 (cold) | 40 for delay, dstep, clkrx and vref |
| dstep | the same, with dcode stepped from ckout by standard cells, three runs a corner | 4 corners | 111.9 | 33.5 (cold) | |
| clkrx | bias and clkrx into two first cells | 4 corners | 3.6 | 1.1 | |
| vref | vrefgen with the sampler clocking at codes 16 and 4, settling from code 0 to 31 | 4 corners | 10.8 | 2.9 | |
| dll | clkrx, the loop and dline, lock from rst, 100 ns clock gap and lock again, 420 ns | 4 corners | 114.3 | 31.2 (fast) | 15 with its fault |
| drift | two delay runs at tt, 1.08 and 1.32 V, side by side | 2 | about 25 (12.6 wall) | 12.6 | 6 |
| model | tables from the extracted sampler and the clock path, comparison at 15 skews, mask scan on the model | tt | 17.4 | 17.4 | 6 |
| vref_table | 32 operating points of vrefgen | 4 corners | 0.4 | 0.1 | 2 |
| logic | logic bench (7 cases) and reset test in Icarus | 1 | 3.1 | 3.1 | 2 |
| flow | stock OpenROAD flow on the test logic, two threads | 1 | about 24 (12.1 wall) | 12.1 | 10 |
| planted faults | delay_step at slow and cold, vref_table at four corners, logic_bench, dll_startup at four corners | 11 | 11.6 wall for the fault stage | | 8 |
| sampler configuration | DRC, LVS, extraction and c2q on the drawn sampler, and its planted fault | 1 | under 2 | | 2 |

The figures are the wall times of the one-thread runs of the clean-clone run of commit cffff0a, in which eight or more runs shared eight cores, taken as the time between the first and the last write in a run's folder, since the sign-off writes no run time. The runs came to about 700 CPU minutes before the faults (582 in `signoff/ulurx.toml` and 118 in `signoff/offset.toml`), nearly three times the 240 that eight cores give in 30 minutes. The offset configuration ended 40 minutes after `.ci/run` started. The last run other than the faults (dstep at cold) ended after 88 minutes, the fault stage took 12 minutes more, and `.ci/run` exited after 99 minutes, within CI's 120 but more than three times its 30-minute aim. The pump-swap fault's four runs stop at 30 ns and take about two minutes each. The longest single runs (dstep at cold 34 minutes, prbs at fast 33, dll at fast 31) are over the 15 minutes that a run should keep, so the long benches carry `minutes = 60`. The levers left are a `dstep` that locks once for its three code pairs (design notes, Simulation cost of the lock wait), a shorter lock at 1.08 V, where the wait is 100 ns, and a `dll` bench whose two settled stretches are shorter than the 16 cycles after lock that it now waits at the slowest corner.

The tests (`make test`, 387 tests) check every measure that a deck or a script writes. `tests/deckrun.py` runs a deck's control block on a synthetic circuit from `tests/cases/` whose answer is known (ideal edges, or a stand-in flip-flop built from XSPICE code models), and the post scripts are tested on synthetic waveforms. The model is tested on small hand-written tables (`tests/cases/model_small`), the checker on known PRBS7 streams with flipped bits, the scan scripts on tables typed from the typical figures (`tests/cases/logic_typed`), and the flow's report reading on short report files. A missing edge, a run cut short, a garbled waveform, table or report must each make the bench fail.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Ports, operating conditions, performance, area, delay drift and training, noise and jitter estimates, the test logic's pins and frame, and the mask |
| `doc/design_review.rst` | Findings of the design review, their fixes and the runs that cover them |
| `doc/design_notes.rst` | Design failures met on the way, with cause and fix |
| `signoff/pending` | Every row not met yet and every part not built yet |
