ULURX datasheet
===============

ULURX receives one lane of source-synchronous DDR data at 800 Mbit/s. The data pin carries a ground-referenced signal of 400 mV swing, and the forwarded clock arrives on ckp and ckn as a differential signal of the same swing near ground. The clock is received, delayed by one of 16 codes, and buffered to two PMOS-input StrongARM flip-flops that slice din against vref on the rising and the falling edge. A delay-locked loop holds each code step at a fifteenth of the clock period at every corner, so the 16 codes cover one period in equal steps. vref comes from an rppd ladder through a 32-way transmission-gate mux. A production test mode steps the delay and Vref codes, checks the received PRBS7 stream on chip, and shifts out the edges of the passing window.

Every figure below names the run that made it and whether it comes from the schematic, the extracted sampler or the real-number model. The sampler is drawn, and every bench that contains it simulates its extracted netlist. The other blocks are schematics with estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - din
     - input
     - Data, 0 to 400 mV, from a 50 ohm source
   * - ckp, ckn
     - input
     - Forwarded clock, 0 to 400 mV each, complementary, 400 MHz at 800 Mbit/s
   * - ibias
     - input
     - 20 uA into the bias diode
   * - rst
     - input
     - Loop reset, CMOS level, high at power-up and while the forwarded clock is absent (see Start-up)
   * - dcode[3:0]
     - input
     - Delay code, binary, CMOS levels, timed to ckout (see below)
   * - vcode[4:0]
     - input
     - Vref code, vref = vcode x vdd/96 (200 mV at code 16 and 1.2 V), CMOS levels
   * - q1
     - output
     - Bit sampled when ck_dl rises, held for one clock period
   * - q2
     - output
     - Bit sampled when ck_dl falls, held for one clock period
   * - ckout
     - output
     - Buffered copy of q1's sampling clock, rises when q1 is sampled
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

The macro uses sg13_lv devices only and is specified from -40 to 125 C and 1.08 to 1.32 V. It is signed off at four corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 1.2 V
     - 25 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - cold
     - ss
     - 1.08 V
     - -40 C
     - wcs

Start-up
--------

Hold rst high while the supply comes up and for as long as the forwarded clock is absent. While rst is high the loop holds the delay line at its shortest delay. Release rst once the clock runs. The loop locks within the time given under Performance, and q1, q2 and ckout are not valid while rst is high and until then. Do not raise rst while the clock runs, because the loop then jumps to its shortest delay within a cycle and ck_dl carries a pulse far shorter than half a period. If the clock stops and comes back with rst low, the loop restarts by itself once it has seen two clock edges with no edge from its replica between them, and locks again within the same time.

The loop's first lock from rst at each corner is plotted below, as the replica's delay less one period for each clock edge (``make plots``, clean-clone run of commit cffff0a, schematic). The slow corner locks last, in 115 ns.

.. image:: dll_lock.png

Performance
-----------

The figures below come from ``signoff run signoff/ulurx.toml`` in the clean-clone CI run of commit cffff0a, worst over the four corners unless a corner is named, and the offset from ``signoff run signoff/offset.toml`` in the same run. Clock-to-Q and aperture are from the extracted sampler, and every run that contains the sampler simulates it extracted. Their benches contain neither the clock path nor the loop, and drive ck_dl from a source through 50 ohm with 100 ps edges. In the macro ck_dl comes from the delay line's root gate with a slower edge, so the aperture there is wider than the bench's figure. The offset is from the schematic mismatch run, with the sampler and vrefgen as schematics, 30 samples at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Measured
     - Worst corner
     - Source
   * - Bit errors, 800 Mbit/s PRBS7, 400 mV, Vref code 16, 130 bits after lock
     - 0
     - 0
     - all four
     - transistors, extracted sampler
   * - Bit errors at 1.2 Gbit/s (stretch)
     - 0
     - 0
     - tt
     - transistors, extracted sampler
   * - Least distance of a sampling instant to the data edges, code 6, edge-aligned
     - at least 200 ps
     - 232 ps
     - cold
     - transistors, extracted sampler
   * - Loop lock time from rst falling, and after a 100 ns clock gap
     - at most 150 ns
     - 115.3 ns
     - slow
     - schematic
   * - Loop's settled phase error (replica delay less one period)
     - +/-25 ps
     - -12.2 ps (+1.3 ps at tt, +8.9 ps at fast, -9.9 ps at cold)
     - slow
     - schematic
   * - Loop's overshoot past its settled phase
     - at most 20 ps
     - 10.6 ps
     - fast
     - schematic
   * - Clock-to-Q at 20 mV overdrive, clock pin to q
     - 900 ps
     - 688 ps
     - cold
     - extracted
   * - Setup-plus-hold aperture
     - 300 ps
     - 19.8 ps
     - cold
     - extracted, ck_dl through 50 ohm with 100 ps edges
   * - Input-referred offset of q1, 3 sigma about the mean of 30 samples
     - +/-30 mV
     - -18.8 to +25.6 mV (tt -14.0 to +20.2, slow -12.9 to +16.7, cold -12.4 to +14.3)
     - fast
     - schematic
   * - Input-referred offset of q2, 3 sigma about the mean of 30 samples
     - +/-30 mV
     - -20.9 to +24.9 mV (tt -14.2 to +17.9, slow -11.2 to +13.8, cold -7.5 to +9.3)
     - fast
     - schematic
   * - Delay span over 16 codes
     - at least 1250 ps
     - 2428 ps
     - fast
     - schematic
   * - Smallest and largest delay step
     - above 0, at most 200 ps
     - 153 ps, 175 ps
     - slow, slow
     - schematic
   * - Power at 800 Mbit/s, without test logic and load flip-flops
     - 2 mW at tt
     - 1.93 mW (1.80 at slow, 1.78 at cold, 2.37 at fast)
     - tt
     - transistors, extracted sampler
   * - Model's clock-to-Q against the transistors
     - 50 ps
     - 28.75 ps
     - tt
     - model against extracted sampler
   * - Scanned passing window (stretch), noiseless model
     - at least 850 ps
     - 1219.5 ps
     - tt
     - model

Every figure of the table meets its limit. The power leaves 3.6 % at typical, which the wiring of the blocks not yet drawn can take up, and the offset of q1 leaves 15 % at the fast corner.

Area
----

The sampler is drawn and takes 1174.5 um2 (33.3 by 35.0 um, bounding box of ``build/gds/sampler.gds``). The other blocks are not drawn, so their areas are estimates from their schematics by ``make area`` (``ulurx/area.py``, commit 3a97176): each transistor's outline (width plus 0.6 um a finger, by length plus 0.6 um) is scaled by the ratio of the drawn sampler, less its resistor's outline, to its transistor outlines (1.34), the rppd units and cap_cmim plates are counted with their heads and edges, and standard cells at their LEF size.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - sampler
     - 1174.5 um2
     - drawn
   * - vrefgen
     - 7055 um2, of which 4440 um2 is the 6 pF of cap_cmim
     - estimate
   * - dline
     - 3240 um2, of which 630 um2 is standard cells
     - estimate
   * - clkrx
     - 435 um2
     - estimate
   * - bias
     - 30 um2
     - estimate
   * - dll
     - 5685 um2, of which 470 um2 is standard cells
     - estimate
   * - total
     - about 17600 um2, before the blocks are placed and wired together
     - estimate

Capturing q1 and q2
-------------------

Capture q1 on the falling edge of ckout and q2 on the rising edge. Each is then taken half a period after it was sampled, which leaves the flip-flops 1250 ps of clock-to-Q at 800 Mbit/s. The receive benches load q1, q2 and ckout with sg13g2_dfrbp_1 flip-flops in exactly this way, and the test logic captures them so.

Setting the delay code
----------------------

Launch dcode from ckout's rising edge. It must be settled within 1.2 ns of that edge, and it may change from the edge on. The delay line takes the code into a capture register in the low phase of ck_dl and passes it to the select register one cycle later, so a new code takes effect two cycles after the edge that launched it. Step the code by one a cycle at most. The select register is in Gray code and the taps are wired to the tap selection in Gray order, so a one-code step moves one select bit while both taps are low, and ck_dl carries no runt pulse.

The registers of the delay line have no reset. After the clock starts, the first code transfer can move the select by more than one code, so hold the logic on ckout in reset for the first four cycles. A downward code step shortens one ckout cycle by a step (at most 178 ps, slow corner), so time logic on ckout at 2.25 ns, which also leaves 50 ps for jitter.

Vref
----

vref comes from a ladder of 96 rppd units between vss and vdd, so it follows vdd (180 mV at 1.08 V and 220 mV at 1.32 V for code 16). The ladder draws about 98 uA at typical, and 6 pF of cap_cmim hold the sampler's kick within a few mV on toggling data. After a code change, wait at least 250 ns before you rely on vref.

The taps lie within 0.05 mV of k x vdd/96 at every code and corner (``vref_table`` bench, 32 operating points, schematic). With the sampler clocking on toggling data, vref stays within 3.21 mV of its tap at codes 16 and 4 (fast corner), and seven time constants of the step from code 0 to code 31 take at most 183 ns (cold corner), both from the ``vref`` bench with the extracted sampler.

The sampler's reference input carries 50 ohm of rppd, the data source's resistance, so the kick of each tail turn-on reaches both inputs of a flip-flop alike. The offset figures hold for a data source of 50 ohm. A source of 35 or 65 ohm moves the offset by up to 5 mV at the fast corner and 2.5 mV at typical (``offset`` deck without mismatch, schematic). Vref trim takes such a shift out to within half a code (6.25 mV).

Choosing the delay code
-----------------------

The delay-locked loop holds each code step at a fifteenth of the clock period, 167 ps at 800 Mbit/s and 111 ps at 1.2 Gbit/s, so the 16 codes cover one period and every phase of the bit can be reached in equal steps. The mean step is 161.9 to 163.4 ps over the four corners, the smallest 152.9 ps and the largest 175.0 ps (both at slow), and the span from code 0 to code 15 is 2428 to 2451 ps (``delay`` bench of the clean-clone run of commit cffff0a, schematic clock path and loop, extracted sampler). The steps at the boundaries between the four groups of the tap selection lie furthest from the mean, 154.6 ps from code 7 to 8 and 169.2 ps from code 11 to 12 at typical. The delay from the clock pins to ck_dl at code 0 is 774 ps at typical (612 ps at fast, 1048 ps at cold), of which about 250 ps is the clock receiver. Codes and delays of the four corners are plotted below (``make plots``, from the same run).

.. image:: delay_per_code.png

The loop does not hold the fixed part of the clock path, which is the clock receiver, the first cell's tap buffer, the tap selection and the sampler's clock chain, about 740 ps from ckp to the q1 flip-flop's tail turn-on at typical. At code 6 that instant lies 1648 ps after the clock crossing at fast, 1870 ps at typical, 2203 ps at slow and 2229 ps at cold (``delay`` bench). At typical process it moves by 1.03 ps/mV of supply (``drift`` bench, 1.08 and 1.32 V), while the mean step changes by 0.27 % over the same range. At the ss corner and 1.08 V it moves by 26 ps between -40 and 125 C (``delay`` bench at cold and at slow).

A link that is trained at its own supply places the instant within half a step of the middle of its bit. It keeps 200 ps to both data edges as long as the instant moves by less than half a bit less 200 ps less half a step, about 340 ps. Train the link again whenever its supply has moved by more than 165 mV from the supply at which it was trained (half of 340 ps at 1.03 ps/mV), or after a change of process corner. The other half covers temperature (26 ps over the full range) and the loop's static error at code 6 (at most 6 ps, seven steps of a replica that settles within 12.2 ps of a period). A code chosen at typical for an edge-aligned clock (code 6) keeps at least 232 ps to both data edges at all four corners without training (``prbs`` bench, cold corner).

Noise and jitter
----------------

ngspice has no periodic noise analysis and its devices are silent in transient, so both figures are estimates from ``.noise`` at operating points (``make noise``, ``ulurx/noise.py``, schematic). The rppd resistor makes thermal noise in ngspice (15.6 kohm gave 16 nV/sqrt(Hz), as 4kTR does), so the ladder is counted.

The sampler's input-referred noise is taken with the tail on and the latch nodes r and s held at 0.2 V below the NMOS latch threshold, as they are while the input pair integrates. The differential current into r and s, referred to din, is integrated from 10 MHz to 1/(2 T), where T is the time from the tail turn-on to r reaching 0.35 V. The ladder's noise on vref is added in full, since its 6 pF leave it far below that band.

The clock path's jitter is summed over its stages as independent sources. Each stage is a node charged by a constant current I for its delay t, and its current noise density S (from ``.noise``, with the node held at vdd/2 through a noiseless sense) gives a jitter of sqrt(S t / 2) / I. The path at code 7 has the clock receiver's first stage, 16 starved stages and 12 plain inverters. Transmission gates are not counted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Integration time
     - Sampler noise
     - vref noise
     - Clock receiver
     - Starved stage
     - Clock path at code 7
   * - tt
     - 114 ps
     - 1.19 mV rms
     - 0.03 mV rms
     - 0.56 ps rms
     - 0.26 ps rms
     - 1.23 ps rms
   * - slow
     - 189 ps
     - 1.56 mV rms
     - 0.03 mV rms
     - 0.70 ps rms
     - 0.33 ps rms
     - 1.61 ps rms
   * - fast
     - 72 ps
     - 1.02 mV rms
     - 0.02 mV rms
     - 0.47 ps rms
     - 0.21 ps rms
     - 0.96 ps rms
   * - cold
     - 197 ps
     - 1.25 mV rms
     - 0.02 mV rms
     - 0.58 ps rms
     - 0.33 ps rms
     - 1.51 ps rms

At 14 sigma the input noise is 22 mV at the slow corner, against 14 mV in the voltage budget of the plan, which the budget's 96 mV of margin covers. The clock path's 14 sigma is 23 ps at the slow corner, within the 30 ps of the timing budget.

Production test mode
--------------------

The test logic (``rtl/``, top module ``ulurx_test``) runs on ckout with an asynchronous reset. A PRBS7 checker (x^7 + x^6 + 1) takes q1 and q2 as one stream, two bits a cycle, seeds itself from the received bits and locks only on a non-zero seed. The mask-scan controller steps the delay or the Vref code, waits, re-locks the checker, counts errors over 256 bits, and records pass or fail for each code. It then shifts out the edges of the passing window.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ckout
     - input
     - The only clock, from the macro's ckout
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - q1, q2
     - input
     - From the macro, q1 captured on ckout falling and q2 on ckout rising
   * - start
     - input
     - A scan starts when it rises (two-flop synchroniser), and done stays high until it falls
   * - mode
     - input
     - 0 for a width scan, 1 for a height scan, static while a scan runs
   * - scan_vcode[4:0]
     - input
     - Vref code of a width scan
   * - scan_dcode[3:0]
     - input
     - Delay code of a height scan
   * - dcode[3:0], vcode[4:0]
     - output
     - To the macro, launched from ckout's rising edge, dcode one code a cycle at most
   * - sout, sframe
     - output
     - Serial result, one bit a cycle, changing on ckout's rising edge, sframe high for each of the 62 bits
   * - busy, done
     - output
     - Scan running, frame sent

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Hold-off after reset
     - 4 cycles
   * - Wait after a delay step
     - 16 cycles
   * - Wait after a Vref step
     - 256 cycles
   * - Bits checked per code
     - 256
   * - Width scan
     - about 2800 cycles
   * - Height scan
     - about 11700 cycles

The frame is sent bit 0 first, and each field least significant bit first. An edge that was not found has its flag at 0, and its code must not be used.

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
   * - 0
     - Mode (1 for height)
   * - 1 to 5
     - The fixed code (vcode of a width scan, dcode of a height scan)
   * - 6, 7
     - Failing run found: low edge, high edge
   * - 8 to 12
     - First failing code of the first failing run that follows a passing code
   * - 13 to 17
     - Last failing code of that run
   * - 18, 19
     - Passing run found: low edge, high edge
   * - 20 to 24
     - First passing code of the first passing run that follows a failing code
   * - 25 to 29
     - Last passing code of that run
   * - 30 to 61
     - Pass map, code 0 first (a width scan sends 0 above code 15)

A width scan is run at each data phase that the tester sets. A failing run bounded by passing codes is a closed region, and the mask width is the closed region's width in time, found by stepping the data phase against the clock in fractions of a step. Where the closed region straddles the ends of the code range, the passing run bounded by failing codes gives the window from the delay between its edges. A height scan is run at the delay code farthest from the closed region with a pattern of 56.25 to 293.75 mV, whose levels lie between Vref codes. The mask height is the pattern's swing less the passing Vref range.

Mask
----

The mask scan runs on the model in the ``model`` bench at typical, on tables built in that run from the extracted sampler and the clock path (clean-clone run of commit cffff0a). The model carries the +3.19 mV offset that the bench measured on both flip-flops, and no noise or jitter. The tester steps the data phase by an eighth of a step and then by a 32nd when no code fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Resolution
   * - Passing window at 800 Mbit/s
     - 1219.5 ps
     - 10.2 ps
   * - Passing Vref codes at dcode 13, 56.25 to 293.75 mV pattern
     - 5 to 23
     -

These are not a mask. A noiseless model with the nominal offset closes its window over less than the scan's 10.2 ps resolution, and passes every Vref code between the pattern's levels, so its height is below one 12.5 mV code. The scan shows only that the model and the test logic find the window's edges. A mask that a part will meet needs the model's noise, jitter and offset spread, which it does not carry yet. The ``.noise`` estimates above (14 sigma: 17 mV and 17 ps at typical) and the offsets of the part, which the height scan reads directly, give its order. The shmoo below shows every delay code at every data phase (black fails) and the height scan.

.. image:: shmoo.png

The clock-to-Q tables of the model come from the extracted sampler, measured from the flip-flop's tail turn-on. Against overdrive, with data settled:

.. image:: c2q_overdrive.png

Against the skew of a full-swing din edge, with the model's tables as lines, the transistor points that filled them, and the 15 comparison points off the grid (crosses for the transistors, plus signs for the model):

.. image:: c2q_skew.png
