ULURX datasheet
===============

ULURX receives one lane of source-synchronous DDR data at 800 Mbit/s. The data pin carries a ground-referenced signal of 400 mV swing, and the forwarded clock arrives on ckp and ckn as a differential signal of the same swing near ground. The clock is received, delayed by one of 16 codes, and buffered to two StrongARM flip-flops that slice din against vref on the rising and the falling edge. Measured figures are in the results table of the README. The sampler is drawn (1125 um2) and its figures come from its extracted netlist. The other blocks are schematics with estimated wire loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - din
     - input
     - Data, 0 to 400 mV
   * - ckp, ckn
     - input
     - Forwarded clock, 0 to 400 mV each, complementary, 400 MHz at 800 Mbit/s
   * - ibias
     - input
     - 20 uA into the bias diode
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

The macro uses sg13_lv devices only and is specified from -40 to 125 C. It is verified at four corners.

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

Capturing q1 and q2
-------------------

Capture q1 on the falling edge of ckout and q2 on the rising edge. Each is then taken half a period after it was sampled, which leaves the flip-flops 1250 ps of clock-to-Q at 800 Mbit/s. The receive benches load q1, q2 and ckout with sg13g2_dfrbp_1 flip-flops in exactly this way.

Setting the delay code
----------------------

Launch dcode from ckout's rising edge. It must be settled within 1.2 ns of that edge, and it may change from the edge on. The delay line takes the code into a capture register in the low phase of ck_dl and passes it to the select register one cycle later, so a new code takes effect two cycles after the edge that launched it. Step the code by one a cycle at most. The select register is in Gray code and the tap tree is wired in Gray order, so a one-code step moves one select bit while both taps are low, and ck_dl carries no runt pulse.

The registers of the delay line have no reset. After the clock starts, the first code transfer can move the select by more than one code, so hold the logic on ckout in reset for the first four cycles.

Vref
----

vref comes from a ladder of 96 rppd units between vss and vdd, so it follows vdd (180 mV at 1.08 V and 220 mV at 1.32 V for code 16). The ladder draws about 98 uA at typical, and 6 pF of cap_cmim hold the sampler's kick within 3.4 mV at codes 16 and 4 on toggling data. After a code change, wait at least 250 ns before you rely on vref. Seven time constants of the full-scale step take at most 183 ns (cold corner, ``vref`` bench with the extracted sampler, clean-clone runs of faaca24 and b8df7da).

Choosing the delay code
-----------------------

The delay from the clock pins to ck_dl rises by about 118 ps a code at typical (87 to 95 ps at fast, 162 to 179 ps at the slow corners), on top of 917 ps at code 0, which includes the clock receiver (about 280 ps). The receive benches send the clock edge-aligned with the data and use code 7, which places q1's sampling instant near the middle of its bit at typical. Codes and delays of the runs named in the README are plotted in ``doc/delay_per_code.png``.

At a fixed code the insertion delay drifts far more over corners than the plan's budget of +/-200 ps. Measured in the ``delay`` bench (schematic):

.. list-table::
   :header-rows: 1

   * - Code
     - fast
     - tt
     - slow
     - cold
   * - 7
     - 1299 ps
     - 1743 ps
     - 2532 ps
     - 2657 ps
   * - 12
     - 1758 ps
     - 2336 ps
     - 3360 ps
     - 3534 ps

The receive rows still hold at every corner, because each run starts at its own corner and finds its own bit latency, and the sampling instant moves by close to a whole unit interval. The receive bench's ``margin_ps`` shows it: at code 7 the flip-flops' tails turn on at least 609 ps inside their bit at typical and up to 400 ps outside it at cold. A link that is trained at one temperature and then drifts to another will pass through the edge of the eye. The replica-biased delay line of the later work is meant to hold the step over supply and temperature, and this item stays open in ``signoff/pending`` until then.
