Design notes
============

Each entry is a design failure met on the way to the first working receiver, with its cause and the fix. Figures are from the schematic at the corner named, in the bench named.

Clock receiver
--------------

First cut too slow
   A single output stage on an 80 uA tail gave 359 ps from the clock pins to ck_rx at typical (``clkrx`` bench). The output node is driven by mirrored currents, and the large mirror drains slewed slowly. Denser devices and a 120 uA tail brought it to 278 ps. That is still over the 150 ps budget of the plan, so the insertion delay and its drift over corners (220 ps fast to 387 ps cold) are carried into the timing budget of the datasheet.

Duty cycle at the cold corner
   The single output stage had 2.6 % duty-cycle error at the cold corner (307 ps rise, 243 ps fall), because its pull-up passes one mirror more than its pull-down. Two mirror-image output stages now feed a weak cross-coupled inverter pair that averages the two edges, so each ck_rx edge sees one fast and one slow path. The error is 0.64 % at typical and 1.21 % at the cold corner.

Inverters straight on the diode loads
   Inverters driven directly from the diode-loaded drains were slower (350 to 480 ps), because the 0.3 V swing around their threshold gives little drive. A bleed current to keep the diodes on saved little delay for much static power. Neither was kept.

Operating point with the delay line attached
   The operating point stopped with 'timestep too small' once the real delay line loaded ck_rx. The bench now sets ``.nodeset v(ck_rx)=0``, the level that the clock inputs give at time zero.

Sampler
-------

Clock-to-Q of the first cut
   The first flip-flop gave 506 ps at 20 mV overdrive at typical (``c2q`` bench). The tail and input pair were small, the output inverters weak, and the local clock chain took 120 ps. Widening the tail and the input pair to 8 um and the inverter NMOS to 1 um brought it to 446 ps. A larger NAND latch made it slower, because the inverters then drive more load, so it was kept small.

Skew of the two sampling instants
   The odd chain first led the even chain by 15 ps. Its first stage is now 1.5/0.75 um, and the two instants lie half a period apart within 5 ps at every corner. A one-stage odd chain was faster but needed a weak NMOS to match, which gave clk1 a slow edge.

Cross-coupled PMOS in the offset
   The first mismatch runs showed offsets up to 20 mV. The cross-coupled PMOS sit in series with the input pair, so their threshold mismatch appears at the input almost one to one. They were widened to 8 x 0.13 um at no cost in clock-to-Q. A 4 x 0.26 um version cost 130 ps.

Offset of the first cut
   The first flip-flop missed the offset row: q1's offset read +12.6, -17.4 and -24.4 mV over three samples, a 3-sigma figure of -68.7 mV (``offset`` bench, ``--samples 3``). Exchanging the frozen device draws between the two flip-flops showed that the offset follows the devices, not the position, so the larger spread of q1 was the luck of three seeds. The tail was a full switch, so the input pair integrated at gm/ID 3.6 for about 50 ps and then went into triode, and the outputs stalled near 0.6 V behind a weak 1 um NMOS pair. The cross-coupled devices then made the decision on their own mismatch. The tail now limits the current (8 x 0.26 um), the input pair is 16 x 0.26 um (gm/ID about 5.2) and the cross-coupled NMOS are 4 x 0.26 um. Over 30 samples the sigma is 4.9 mV (q1) and 4.4 mV (q2).

Clock-to-Q against offset
   Every harder tail limit or longer cross-coupled PMOS tried after that took clock-to-Q at the cold corner over 900 ps (920 to 1162 ps), because the tail current also feeds the latch. The tail and the cross-coupled PMOS length were left as above, which gives 848 ps at the cold corner. The sampler draws 0.243 mW at typical, over its 0.15 mW budget, because of the larger input pair and NMOS. The tail was later shortened again (Sampler clock-to-Q before layout).

Offset bench pattern
   The high background first began in q2's test slot, so the q2 search from a high previous bit ran into the end of its range. The range check caught it, and the pattern now gives each test bit a previous bit and a previous sample of the same level on its own flip-flop.

ngspice control language
   Several traps cost runs: ``>`` inside ``if`` is a file redirection (use ``gt``), vectors made before a ``tran`` are not visible after it (search state is kept in ``set`` variables), and ``compose values`` reads two negative numbers as a subtraction.

Delay line
----------

Step spread over corners
   With 40 uA of starving current and 0.5/1 um switches, the step was 225 ps at the cold corner and 119 ps at the fast corner (``delay`` bench), so no single bias met both the span at fast and the step at slow. The inner switches conducted the starving current only late in a slow input ramp. Switches of 0.7/1.4 um at 60 uA centre the step between the two limits: 88 to 92 ps at fast, 162 to 167 ps at slow and 169 to 177 ps at cold.

Duty cycle of the line
   The tap buffer loaded only the output of each cell, so the two edges of a cell differed by 4 ps, and the duty-cycle error of ck_dl reached 68 to 80 ps after 16 cells. A three-quarter copy of the buffer's input now loads the inner node of every cell, and the error is 3.6 to 12 ps.

Select change outside the low phase
   From a leaf of the tree to ck_dl takes about 0.6 ns at the slow corner. A select register clocked in the middle of ck_dl's low phase therefore switched after the new tap had risen on a step down, which showed as a 5 ps step and a 228 ps duty-cycle error. The tree now has repeaters, and the select register is clocked from the root of the tree as the selected tap falls there.

dcode captured during its change
   With the select register clocked from the tree root, dcode launched on ckout landed on the capture edge at the slow and cold corners, and a step from 7 to 8 was taken as 0000 (``dstep`` bench). A capture register clocked 0.3 ns (fast) to 0.7 ns (slow) into ck_dl's low phase now takes dcode first and feeds the select register. A new code therefore takes effect two cycles after the ckout edge that launched it. dcode must be settled within 1.2 ns of ckout's rising edge, and the launch chain of the bench leaves 349 ps of margin at the cold corner.

Start-up runts
   At the operating point the registers came up at a random code, so the first select change jumped many codes. The delay benches start the clock high and set the slave latches of the registers with ``.ic``, and the ``dstep`` bench also resets its own flip-flops at the operating point.

Reference
---------

Settling of the full-scale step
   With 2 um NMOS switches the step from code 0 to code 31 took 247 ns at typical to settle to seven time constants (``vref`` bench), so the slow corner would have missed the 250 ns budget. The five switches in series added 4.4 kohm to the ladder's 10.5 kohm at tap 31. The NMOS switches are now 4 um and the decoupling is 2 x 1.01 pF, which gives 190 ns at typical and 244 ns at the slow corner.

Settling read from an unsettled level
   The ``vref`` bench took the settled level at 265 ns, before vref had settled at the slow corners, and the first crossing of the seven-time-constant band, so it read the settling time low (244 ns at the slow corner, 229 ns at the cold corner). A known-answer test on a synthetic vref showed the error. The bench now takes the level at 385 ns, checks that vref no longer moves between 345 and 385 ns, and takes the last crossing of the band. The corrected bench gave 255 ns at the cold corner, over the 250 ns row. Wider NMOS switches (8 um) alone gave 239 ns, so the ladder units were also shortened from 1.65 to 1.2 um, which keeps all 96 units equal and raises the ladder current from 25 to 33 uA at typical. Settling is now 152 ns at typical, 187 ns at the slow corner and 189 ns at the cold corner, and the error at code 31 is 3.9 mV at the fast corner.

Kickback measured before vref had settled
   A first version of the ``vref`` bench stepped the code back to 16 only 70 ns before measuring the kickback, and read 8.9 mV, most of it the tail of the step. The kickback is now measured at code 31, the tap with the highest source resistance, after the step has settled, and reads 2.2 mV.

Benches
-------

Operating point of the whole receiver
   The ``prbs`` bench stopped with 'Transient op failed, timestep too small', although a plain ``op`` of the same deck converged. The bench now sets ``.nodeset v(xdut.ck_rx)=0``, as the clock receiver's own bench does, and the transient's operating point converges by gmin stepping.

Coincident breakpoints at 1.2 Gbit/s
   The ``prbs_fast`` bench stopped at 5 ns with a time step of 6e-23 s. At 1.2 Gbit/s the unit interval has no exact decimal value, so a data edge and a clock edge that should coincide differed by a fraction of a femtosecond. The stimulus generator now places every data edge 1 ps after its clock edge.

Maximum time step
   ``tran 20p 600n`` limits ngspice's internal step to 20 ps, and the ``vref`` bench took 3.5 CPU minutes. The benches now give the print step and the largest internal step separately, and leave the edges to breakpoints and the truncation-error control. The same run takes 45 s.

Measures read as figures
   ngspice's ``meas`` prints lines of the form ``name = value``, which the sign-off reads as figures. Figures that a row judges are printed once, under their own names, and every measure that feeds one is checked before it is used.

Measures that outlived a short run
   Known-answer tests run each bench's measures on a synthetic circuit (``tests/deckrun.py`` and the cases in ``tests/cases/``). They showed that a transient that stops early, as ngspice does on 'timestep too small', left the later measures with the values of the previous run. On a stand-in sampler whose aperture is 80 ps, the ``aperture`` bench printed 133.5 ps and exited 0, and the ``offset``, ``vref`` and ``dstep`` benches also gave figures from runs that had not finished. Every bench now checks that its run reached its stop time and that each measure ran, and exits 1 otherwise.

Offset against a drifting vref
   The ``offset`` bench referred all four thresholds to one mean of vref over every run. At typical vref sits 2.6 mV above its operating point at the first test and falls by 1.3 mV to the last, so the drift appeared as offset and hysteresis. A stand-in latch with 6.2 and -4.1 mV of offset and 3 mV of hysteresis read 7.2, -5.3 and 7 mV. Each threshold is now taken against the vref read at its own decision. At typical without mismatch the figures moved from 1.07, 2.07 and 1.0 mV to 0.85, 2.29 and 0.22 mV.

Phase of the clock receiver output
   The ``clkrx`` bench takes the delay from the time that ck_rx and the clock inputs disagree, which cannot tell a late output from an inverted one. An inverted ck_rx 0.85 ns late passed as a 400 ps delay. The bench now also requires ck_rx to hold its old level at every input edge, and fails when the run ends inside the measured cycles.

Code pair of the step bench
   The ``dstep`` bench counted the code changes but not the codes. With bits 2 and 3 stuck, base 7 stepped to 4 instead of 8 and still gave figures. The code at each capture must now be the base or the base with its mask bits flipped.

Planted fault at the fast corner
   With two select bits swapped, the ``delay`` bench failed the monotonic row at tt, slow and cold (smallest step -117, -179 and -197 ps) but gave no figure at the fast corner. The faulted line puts runt pulses on ck_dl, which clocked the bench's code counter on ckout, so the select register left the expected sequence and the bench stopped without figures. An error is not a catch. The bench now steps dcode from ideal sources through 50 ohm, two clock periods a code, so the code sequence no longer depends on ck_dl. A code that lands on a capture edge and is taken a period late still drives one whole high phase. ``ulurx/delay.py`` pairs each ck_dl edge with the ckp edge nearest to the previous code's delay rather than counting edges, and measures the last high phase that the select register holds at each code, so runts and swallowed pulses at a code change do not shift the result. Under the fault the smallest step is now -92 ps at fast, -118 ps at tt, -185 ps at slow and -209 ps at cold. The longer run costs about 1.3 times the CPU time of the old bench.

Simulation cost
   The whole sign-off run took 55 to 71 minutes, and receive runs at the fast corner ran into the sign-off's 30-minute stop. Each lever was measured on its own, one thread a run, at the corner named. The kit's default reltol of 1e-3 in place of 1e-4, with gear kept, took a receive run at typical from more than 21 CPU minutes to 12, and the block benches 1.3 to 2.1 times less, with clock-to-Q within 2 ps and the aperture within its 4 ps resolution. Receive runs now stop at 190 ns, which leaves 132 to 134 checked bits at every corner in both receive configurations. A 1 ns cap on the internal step of the receive run instead of 50 ps gave no gain that stood out from the load of the machine, and neither did the KLU solver (12.9 against 14.8 CPU minutes at the fast corner, with the same figures), so neither was kept. A larger step cap was kept on the ``offset`` bench only (40 ps in place of 20 ps, 10 to 25 % less), because every cap that saved time on the other block benches moved their figures by more than their resolution.

Delay figures under the looser tolerance
   With reltol at 1e-3 and a 1 ns step cap, the ``delay`` bench let the crossings of the starved ramps wander. The largest step at the slow corner read 198 ps where reltol 1e-4 gives 170 ps, and the duty error 27 ps where it gives 9 ps, which a full run on a clean clone showed. A 20 ps cap on the internal step brings every figure within 3 ps of the 1e-4 result (slow corner: smallest step 162.5 against 159.7 ps, largest 167.6 against 170.5 ps) for about 25 % more CPU time in a run on its own. In the whole sign-off run the four delay runs took 13.9 CPU minutes against 13.8 before, within the spread of machine load.

Insertion delay drift
   At a fixed code, the delay from the clock pins to ck_dl moves from -450 ps (fast) to +919 ps (cold) about typical at code 7, against a budget of +/-200 ps (``delay`` bench). The clock receiver alone moves from 220 to 387 ps, and the starved cells, whose switches follow the input ramp, move the rest. The receive rows hold at every corner because each run finds its own bit latency. The drift stays open until the replica-biased delay line of the later work.

Simulation cost with the drawn sampler
   Each lever was measured on its own at the cold corner, one thread a run, with other runs on the machine. A 20 ps cap on the ``dstep`` bench's internal step in place of 10 ps took its run from 435 to 291 s, with the shortest pulse 0.7 ps and the setup figure 0.7 ps lower. A 40 ps cap gave 238 s but moved the setup figure by 5.8 ps, so 20 ps was kept. A 40 ps cap on the ``aperture`` bench in place of 20 ps took it from 245 to 184 s and moved the aperture from 44.2 to 45.7 ps, within its 8.8 ps resolution. The ``offset`` bench now bisects +/-40 mV in six steps instead of +/-64 mV in seven, and tests both flip-flops on adjacent bits, eight bit slots a run instead of twelve. Two samples took 102 and 45 s against 162 and 73 s, with thresholds within 0.34 mV of the old bench. Receive runs skip 8 ns of start-up instead of 20 ns and stop at 180 ns instead of 190 ns. On the eight receive runs of the edge-aligned and skewed configurations the shorter skip left every error count and margin as it was (one instant at typical moved by 5 ps) and added 8 to 10 checked bits. With the extracted sampler a receive run at the fast corner took 15.6 minutes beside six other runs.

Sign-off run over 30 minutes
   The clean run of the drawn sampler took 31 minutes on eight cores. In a 40 ns cut of the skewed receive deck at fast, 11.7 thousand Newton steps at 12 ms each made the time, and 85 % of it was device evaluation, nearly all in the PSP transistors (ideal resistors in place of the 97 rppd units saved 5 %). KLU in place of the default sparse solver took that cut from 227 to 161 s: the operating point took 383 Newton steps instead of 3090 and the factor time fell from 18 to 6 s. With KLU an offset sample took 44.5 s against 57.6 s, an aperture run at fast 224 s against 247 s and a delay run at fast 246 s against 271 s, and every delay and offset figure came out the same to 0.01 ps and 2 uV. The other levers tried on the same cut left the count of Newton steps within 1 %: abstol 1e-10, vntol 1e-5, a 200 ps cap on the step or a 200 ps print step. trtol 10 saved 11 % of the steps by loosening the truncation error, and was not taken. On the delay bench a 40 or 50 ps cap on the step in place of 20 ps saved no time and moved the largest step from 95.4 to 99.3 ps and the duty error from 15.7 to 24.0 ps at fast, so the 20 ps cap stays. Both configurations now use KLU, and ``.ci/run`` runs the tests (one core, two minutes) and the two sign-off runs side by side, each to its own log. In the clean run that followed (1669 s), eight runs at a time each took as long as before, so KLU gained nothing measurable there, and the 190 s saved came from the side-by-side runs. The skewed receive run at fast still started 13 minutes in and ended at 24, and the planted fault's four delay runs added 3.6 minutes after it. Two benches were then cut. The ``offset`` bench bisects in five steps instead of six, which leaves each threshold within 1.25 mV, small against a 3-sigma figure of about 14 mV. The ``delay`` bench holds every code after code 0 for one and a half periods instead of two and stops at 70 ns instead of 85 ns. The select register then holds each code over one or two whole high phases, and the measure takes the last one. Against the two-period schedule the delay per code moved by 2 ps or less at fast and cold and the smallest step by 1.6 ps or less (88.1 against 87.0 ps at fast, 169.6 against 171.2 ps at cold), and a run at fast took 188 s against 214 s.

Kickback on toggling data
   The ``vref`` bench measured the kick at code 31 with din held at 0 V, where the vref-side input device is the weak side of each pair. It now holds code 16 and then code 4 while the sampler clocks on a repeating 1110010 pattern at 800 Mbit/s, and keeps the step from code 0 to code 31, unclocked, for settling. With the 2 pF decoupling the error at the slow corner read 4.3 mV at code 16 and 5.5 mV at code 4, against 5 mV, with 8.9 mV of ripple. Four capacitors (4 pF) on a ladder of half the resistance left 4.95 mV at fast, where the kick is sharpest. The ladder units are now 3 um wide (still all equal, 127 ohm each, 98 uA at typical), the mux switches 24 um and the decoupling 6 pF. With the retuned, drawn sampler the error is 3.35 mV at fast and 2.4 mV or less elsewhere, and settling takes 125 to 183 ns (cold). The peak of each kick falls on the time steps differently from cycle to cycle. In a 300 ns run held at code 4 at fast, 50 ns windows read peaks from 3.35 to 3.9 mV about a steady mean of +0.25 mV, so the bench reads code 4 over 100 ns (40 clock cycles).

Capture of dcode against its contract
   The ``dstep`` bench took dcode's setup to the arrival of its own launch chain, which settles about 0.55 ns after ckout at fast, not to the 1.2 ns that the datasheet promises the test logic. The figure is now the capture edge less the ckout rise before it less 1200 ps, and the chain's figure is only echoed. On the line of the first receiver this gives 290.6 ps at fast against the 300 ps row, where the old measure read about 950 ps.

Capture edge of dcode
   Against the 1.2 ns contract the capture edge left 290.6 ps at the fast corner, under the 300 ps row. The second delay gate of the capture clock is now a dlygate4sd3 in place of a dlygate4sd1, which moves the capture edge later by about 160 ps at fast. dcode_setup now reads 464 ps at fast, 627 ps at tt, 650 ps at cold and 920 ps at slow (``dstep`` bench). At slow the capture edge then comes 2.12 ns after ckout rises, 380 ps before the next ckout edge from which the contract lets dcode change.

Operating point of the delay bench with the drawn sampler
   In the first clean run with the extracted sampler, the ``delay`` bench's operating point failed at typical (gmin and source stepping both failed, 'timestep too small' at ibias), so the delay rows had no figure there and the planted fault could not be judged. The other corners and the six crossed corners converged. The bench now sets ``.nodeset`` on ck_rx and ck_dl at the high level that the clock inputs give at time zero, as the ``clkrx`` and ``prbs`` benches already did, and the run at typical converges with the same figures as before (smallest step 116.7 ps, span 1773 ps).

Vref read during the kick
   The ``offset`` bench read vref 110 ps after each test edge, which is inside the sampler's own kick, and moved each threshold by it. It now reads vref 50 ps before each test edge starts. A stand-in latch that kicks vref by 8 mV after every edge reads its true offsets (5.4 and -3.1 mV) with the new reading and -2.5 and -11.5 mV with the old one.

Sampler clock-to-Q before layout
--------------------------------

Headroom at the cold corner
   With the tail at 8 x 0.26 um the sampler gave 850 ps at the cold corner (``c2q`` bench), too close to the 900 ps limit for a latch whose inner nodes extraction will load. Of that, 170 ps was the local clock chain, 380 ps ran from the local clock falling to the winning output at vdd/2, and 290 ps went to the output inverter and the NAND latch. At ss and -40 C the cross-coupled PMOS and NMOS thresholds take most of the 1.08 V supply, so the outputs crawled up to the NMOS threshold while the tail sat below 1 V. A tail of 8 x 0.13 um saved 84 ps, and 3 um NMOS in the output inverters, which lower their threshold, saved 32 ps. The losing output still stays above 0.98 V at every corner. A 2 um set PMOS and 1.5 um series NMOS in the NAND latch and 0.75 um reset devices gave another 20 ps. Clock-to-Q is now 433 ps at typical, 667 ps at the slow corner, 294 ps at the fast corner and 712 ps at the cold corner, with the local clock chain unchanged.

Kickback offset against speed
   A faster candidate, which also had 6 um cross-coupled PMOS, a 12 um input pair and skewed first stages in both clock chains, gave 700 ps at the cold corner. Its offset without mismatch was -8 mV, and 8 mismatch seeds put its 3-sigma figure near 28 mV. The tail node steps from 0.6 V to 1.15 V under the input pair when the tail turns on, and vref, held only by its decoupling, rose by 10 mV while din is restored by its 50 ohm source (5 mV with the sizes kept). The faster the flip-flop decides, the more of that kick it sees, and a sharper local clock edge adds to it. The cross-coupled PMOS and the clock chain were therefore left at their old sizes. The harder tail alone still raises the mismatch sigma by about a quarter, since the input pair runs at a lower gm/ID. Over 30 samples the 3-sigma figures are -20.9 mV (q1) and -16.6 mV (q2), against about 15 mV before.

Sampler layout
--------------

The sampler is drawn by ``layout/sampler.py`` (``make layout``), which places the kit's PCells, wires them and writes ``build/gds/sampler.gds``. Every device size is in the table at the top of the script. The picture ``doc/sampler_layout.png`` is made by ``layout/render.py`` (``make layout-png``). Figures below are from the extracted sampler at the corner named (``c2q`` bench), unless the schematic is named.

Decision reversed after extraction
   The first drawn sampler gave no q edge at 20 mV overdrive at typical. In both rows of the input quad the tail track ran beside the xr track, and xr faced the input gate tracks on both sides, so xr carried 12.6 fF of wiring against 9.5 fF on xs. That imbalance outweighed the overdrive. The tail track now runs between xr and xs in each row, xr faces the inp channel and xs the inn channel, and the clock track of the resets runs between the r and s tracks. The two sides now differ by less than 0.2 fF on every node.

din coupled into vref
   The din and vref tracks first ran side by side across the top of the block, and the two gate tracks of the lower input channel overlapped for most of the quad, which gave 5.2 fF from din into vref. A vdd track now runs between din and vref at the top, and between the two gate tracks of each input channel (tied to the dummies), which leaves 0.6 fF. The clock riser of each flip-flop was moved 0.45 um further from the vref riser, which took clk1 to vref from 0.6 to 0.37 fF.

Clock-to-Q at the cold corner
   The symmetric layout gave 867 ps at the cold corner against 848 ps on the schematic with its estimated wire loads. Removing one group of extracted capacitors at a time showed that clock-to-Q follows the coupling between nodes of the latch far more than their load to the rails. The 1.7 fF between xr and r cost 47 ps, the 0.85 fF between q and qb 19 ps, and 0.8 fF between r and s 13 ps, while the 5 fF from the tail to each of xr and xs cost 3 ps. The source and drain straps of the cross-coupled PMOS are now 1.4 um apart, the xr riser 1.3 um from the r riser, the latch tracks in the channel leave an empty level between rn or sn, qb and q, and the NAND stacks face each other with their vss and vdd stripes. Clock-to-Q is now 524 ps at tt, 814 ps at slow, 350 ps at fast and 830 ps at cold. The 70 ps left at cold is still short of the 15 % margin (765 ps) that the plan asks of the schematic before layout, which the schematic itself missed by 83 ps. Drawn at the retuned sizes (Sampler clock-to-Q before layout), the extracted sampler gives 415 ps at tt, 648 ps at slow, 273 ps at fast and 689 ps at cold, 23 % under the limit, in 1125 um2 (``signoff run signoff/sampler.toml``). It is faster than its schematic (712 ps at cold), whose estimated wire loads were larger than what the drawn wires carry.

First DRC and LVS runs
   One-finger gate strips fell under the Metal1 area rule (M1.d), lone via pads under the Metal2 area rule (M2.d), and a via pad on a narrower jumper left a notch (M1.b). Gate strips are now 0.32 um long at least, the inner pads of a via stack are stretched to their minimum area, and jumpers are as wide as the pads. In the first LVS run the vref label sat beside the end of its track, on a pad of its own.

Sampling instant and clock path
-------------------------------

Margin of the sampling instant
   The ``prbs`` bench names the bit in which the sampling instants lie at typical (deck parameter ``interval``, counted from the bit that starts at the data edge nearest the forwarded clock edge). ``ulurx/receive.py`` pairs the k-th fall of each flip-flop's local clock (``clk1``, ``clk2``) with the k-th forwarded clock edge of its polarity, counted from time zero, so an instant that drifts by a period is never paired with the next edge. The deck starts the code registers at the static code with ``.ic`` to keep that count exact. Each instant is measured to the crossings of vref by din that bound its named bit, and ``margin_ps`` is the least distance over the run, negative when an instant lies outside its bit. Where din does not cross at a bound (a repeated bit), the bound is placed where the crossing would have been: the nominal edge time plus the mean lag of the run's measured crossings. An instant outside its bit therefore reads negative whether or not the bits around it repeat. A run whose clocks lose or gain an edge, whose din does not follow the sent sequence, or whose forwarded clock edge lies within 20 ps of the middle of a bit fails without figures.

Margin at a fixed code
   With the clock path of the first receiver, the edge-aligned run at code 7 turns the tail of the q1 flip-flop on 1390 ps after its clock edge at fast, 1873 ps at typical, 2770 ps at slow and 2891 ps at cold (``prbs`` bench, schematic). Both receive configurations pass their error rows at every corner, because each run finds its own latency, but the margins are these:

   .. list-table::
      :header-rows: 1

      * - Run
        - tt
        - fast
        - slow
        - cold
      * - edge-aligned, code 7
        - 613 ps
        - 129 ps
        - -272 ps
        - -394 ps
      * - clock 585 ps ahead, code 12
        - 592 ps
        - -1 ps
        - -531 ps
        - -693 ps

   No single code holds 200 ps at every corner. The tail delay at code 0, taken as the delay at code 7 less seven steps of its corner, moves by about 920 ps between the fast and the cold corner, more than the 850 ps that a 1250 ps bit leaves after two margins of 200 ps.

Clock path, first attempt: parallel stages
   Sixteen starved stages in parallel, each two ramps (a falling and a rising one, so that both clock edges see the same pair) with a restorer and a gate cap that grows by one unit a code, behind a 16:1 tree. Only the graded caps set the step, and the gate delays of a stage fall into the fixed part. The code-0 delay was 1241 ps at typical (``delay`` bench on a scratch copy, schematic): the clock receiver 300 ps, the input buffer for sixteen stages 108 ps, the two ramps with their restorers and the inverter between them 504 ps, the tap driver and two tree switches 180 ps, and the output driver 140 ps. The ramps of the high stages took about 600 ps each and had not settled when their next ramp began, so the steps fell from 112 ps to 26 ps toward code 15, the duty error reached 103 ps, and at the cold corner the line stopped toggling above code 13. Sixteen stages toggling all the time also drew about 0.8 mA.

Clock path, second attempt: one stage with switched caps
   One pair of ramps in place of sixteen stages removes the tree. Each ramp node carries a binary bank of cap_cmim units switched at the bottom plate, and latches change a bank only while its node rests low, where a floating bottom plate sits at ground and the switch moves no charge. The starving currents come from a denser bias (20 uA/um for the NMOS diode, 10 uA/um for the PMOS). The code-0 delay was 811 ps at fast, 924 ps at typical, 1140 ps at slow and 1260 ps at cold (``delay`` bench, scratch copy), and the step grew from 58 ps at fast to 85 ps at cold. The span at fast was 878 ps, short of the 1250 ps row. Two causes were measured on a lone ramp. For 80 uA nominal, the NMOS sources gave 78 uA at cold and 88 uA at fast, and the PMOS sources 64 to 71 uA, because the NMOS leg that feeds the vbp diode sits at 0.35 V at cold and 0.66 V at fast, where the input diode sits at 0.60 and 0.49 V. The restorer lagged the crossing of vdd/2 by 118 ps at code 0 and 209 ps at code 15 at the cold corner, against 48 and 51 ps at fast. At 1.08 V and -40 C the two thresholds add up to about vdd, so an inverter fed a slow ramp barely conducts near vdd/2, and its lag grows with the ramp time, which is with the code. Above code 8 the steps at slow and cold became irregular.

Clock path, third attempt: gate caps that follow the threshold
   Half of each bank unit became an NMOS and a PMOS gate cap whose source and drain are driven to the off rail when the bit is clear. Their charge between a rail and vdd/2 falls as the threshold rises, which cancels the restorer lag: on a lone ramp pair the step was 83 ps at typical, 89 ps at cold, 87 ps at fast and 82 ps at slow, within 5 %. The off gate caps (depletion, about a fifth of the on value) added about 24 fF to each ramp node, so the code-0 delay rose to 1207 ps at typical, and the restorer switched 0.9 to 1.14 ns after the start of a code-15 ramp. A ramp node then no longer settled before its next ramp, and the bank latches missed their windows. In the ``delay`` bench the rising and falling edges parted above code 8 (duty error 225 ps at typical) and the slow and cold corners failed at code 13. Four ramps in series, each a quarter of the span, settled in time, but the code-0 delay from ck_rx was 1.21 ns at typical and moved by 570 ps over the corners.

Where the clock path stands
   None of the three lines held the delay rows at every corner, so the clock path of the first receiver is kept, and the margin rows are missed (see Margin at a fixed code). A line that meets them needs a step within a few percent of constant up to code 15 with each ramp settled inside half a period, and a fixed part of about 560 ps at typical. The measurements above point at three pieces of work: a clock receiver at its 150 ps budget (it takes about 280 ps at typical and moves by 170 ps over the corners), a restorer whose lag does not grow with the ramp time at 1.08 V and -40 C, and a vbp whose NMOS leg sees the same drain voltage at every corner.

Fixed part of the clock path
----------------------------

The loop holds the cells, so the sampling instant moves over the corners with the rest of the path: clkrx, the tap buffer, the tap selection and the sampler's odd chain. Figures in this section are segment delays at code 0 from the forwarded clock's crossing to the q1 flip-flop's local clock falling through vdd/2 (a copy of the ``delay`` bench with the code held and the internal nodes saved, extracted sampler, schematic clock path, ck_rx also loading the replica's first cell).

Transmission-gate tree
   The first line selected its tap through a tree of transmission gates, buffered after the second level by a repeater and at the root by two inverters. The tap buffer took 105 ps at typical, the tree 172 ps, the repeater 113 ps and the output driver 150 ps, because each inverter after a pair of gates started from the slow RC edge of the tree. The tap buffer, the tree and the driver together (540 ps) grew to 875 ps at the cold corner. Wider gates and inverters (0.8/1.6 um tap stage, 2/4 um repeater, 3/6 um driver) saved 23 ps, and the same tree without its repeaters lost 33 ps, so the gates were replaced.

Static mux levels
   Four levels of inverting 2:1 mux gates (OAI and AOI by turns, so that a level whose inputs rest at the same level during a select change passes no runt) took 86 to 107 ps a level at typical, because every path has two devices in series and each level drove the next one and its wire. From the tap to ck_dl they took 476 ps, 64 ps less than the transmission gates and 134 ps more than the selection that was kept.

Tristate group wires
   Sixteen tristate inverters, four on each group wire, followed by a second level of four tristates onto a root wire and an inverter to ck_dl, took 123 ps on the group wire and 140 to 154 ps on the root wire. Each wire carries the drains of four drivers, which limits the speed of every size. The second level is now a NAND-NAND gate, which has no shared wire, and its root gate drives ck_dl without an inverter. From the tap to ck_dl the path takes 342 ps at typical, where the first line took 540 ps.

Edge balance
   The single-inverter tap buffer is faster on its falling output than on its rising one (70 and 83 ps), and with equal tristate and gate ratios the ck_dl edges from the two ckp edges parted by 31 ps, which put the q2 instant 30 ps late. The first-level NMOS and the root PMOS were widened until the two instants lay within 10 ps of half a period at typical. In the version with a tristate second level, 0.9 um first-level NMOS and 3.4 um second-level PMOS overcorrected and put q2 39 ps early.

Select timing
   The select register was clocked from the tree root, which fell 0.25 to 0.45 ns after the leaves. With the shorter tap selection ck_dl follows the taps by about 0.35 ns at typical, so the register is clocked from ck_dl through the capture register's clock inverter, and the select change still lands inside the low phase of both taps.

Clock receiver after the output stages
   The clock receiver took 277 ps at typical on its rising edge, 108 ps of it to the output stage nodes and 170 ps in three inverters. The output stage nodes ramp over about 110 ps (20 to 80 %), because each edge fights a mirror whose diode node decays slowly, so the inverters after them are slow whatever their size. Removing one inverter alone gained nothing on the rising edge (283 ps with the cross-coupled pair on the first inverters). The 1:1 PMOS mirror (120 uA into its diode) then gained about 25 ps, a cross-coupled pair at a third of the first inverter rather than a half another 6 ps. In that version the rising edge took 8 ps (typical) to 27 ps (cold) longer than the falling one, the opposite of the first cut, and the line's duty error at the cold corner rose to 49.96 ps against the 50 ps of delay_duty (``delay`` bench). A first inverter of 2 um NMOS and 1.6 um PMOS switches early on the slow rising ampa and restores the first cut's sign (the rising edge 20 ps faster at typical, 15 ps at the cold corner). On its rising edge the clock receiver now takes 233 ps at typical (277 before) and 316 ps at the cold corner (387 before), with a duty-cycle error of 0.82 % at typical, 1.07 % at the slow corner and 0.59 % at the cold corner. The mirror adds 60 uA, so the bench's power rose from 0.38 to 0.45 mW at typical.

Clock receiver changes that did not help
   Cross-coupled NMOS across the diode loads, or cross-coupled PMOS across the mirror diodes, pulled the idle side below its threshold and added 25 to 90 ps, because each edge then started from a mirror that was fully off. Twice the output stage current (4 um pull-down, 8 um pull-up) gained 10 ps for 0.13 mW. A weak latch across the output stage nodes gained under 10 ps and raised the duty-cycle error at the cold corner to about 2 %. A 25 % larger tail with every device scaled gained another 6 ps for 0.09 mW and was not kept.

Step at the group boundaries
   With the root gate's four pull-down devices in one stack, the group at the top of the stack reached ck_dl first and each lower group later, so the steps from code 3 to 4 and from 7 to 8 were 131 and 135 ps at typical against 113 to 121 ps elsewhere (``delay`` bench). Four stacks with each input once at each height took 13 to 25 ps longer on group 0, because of their twelve internal nodes. The pull-down is now two stacks in opposite order, so every group sits at the same mean height. The largest step at typical is 123 ps, at code 11 to 12, within the spread of the others (112 to 121 ps). At the cold corner the steps into group 1 and group 3 are 179 and 167 ps against 167 to 178 ps elsewhere, but the step from code 11 (group 3, at the top and the bottom of the stacks) to code 12 (group 2, in the middle of both) is still 191 ps. A middle input is slower than an outer one, so two stacks balance the mean height and not the delay. Group 0 takes 12 ps longer at typical than with one stack and group 3 3 ps less, and the code-0 figures include that cost.

Model and test mode
-------------------

Figures in this section are from the ``model`` bench at tt (extracted sampler, schematic clock path), the ``logic`` bench in Icarus and the ``flow`` bench, each run alone with ``signoff sim``.

Crossings placed in a hold
   The model first took the crossing of vref by din from the last two changes of din. After a held level, that put the crossing hundreds of ps before the edge, and Vref codes 5 and 23 failed in height scans near a data edge. The model now interpolates only between changes at most 10 ps apart and treats din as a step otherwise, and the benches drive din on a 1 ps grid along each edge.

Offset of the extracted sampler
   Both flip-flops of the extracted sampler decide at about +3.2 mV above vref, and a falling din edge flips the decision 3 to 5 ps later than a rising one. With one signed column per q edge, no sign was right in the gap between the two flips, and the 5 mV overdrive point decided the wrong way against vref. Overdrive and skew are now taken from each flip-flop's own threshold, the model runs with those offsets, and the positive and negative entries of a column are read as two curves, with zero where the flip-flop makes no such q edge.

Late din edges in the skew runs
   A din edge through 50 ohm crossed vref 1 to 6 ps later than planned, by an amount that depended on the data before it, so bisections of the flip point stalled at about 4 ps. Each edge is now placed with the lag measured on the nearest edge of its own kind, after two settled periods and a lead-in edge, and an edge within 3 ps of a flip stands behind a settled preset, so an unexpected decision cannot change the state that the next edge starts from.

Clock path delay under step control
   With the time step left to truncation control (40 to 100 ps), the delay per code came out 21 to 67 ps long, growing with the code, because the starved ramps were integrated too coarsely. A 20 ps step limit agrees with ``trtol=1`` within 6 to 16 ps at 55 % of its cost, and the model bench keeps it. The sampler runs keep ``trtol=1``, whose clock-to-Q scatter is 2.5 ps.

Stale lock status
   The controller cleared the checker and read its lock in the same cycle, so it saw the previous code's lock. At Vref code 24 it then waited for a stream that never locks, and the bench ran into its cycle bound. The status is now ignored in the cycle of the clear, and a code whose checker loses lock while it counts fails.

Setup at the slow corner
   On the first controller the flow missed setup by 0.109 ns at the slow corner (2.25 ns, 5 % derate). The path ran from the scan mode through the code target mux and the dcode comparison of the APPLY step into the wait counter, seven gate levels. Synthesis against the slow library, a shorter target period for ABC and a larger setup margin did not close it. The code targets are now registers, the comparisons are registered a cycle ahead of the step that acts on them, and dcode moves every second cycle, which gives +0.086 ns.

Clock low phase after global routing
   The stock global-route step writes its SDC from the clock period alone, so from routing on the 950 ps low phase became 1.125 ns. The flow reads the constraints again in its post-global-route hook, and every later SDC keeps the waveform.

Errors in the timing script
   OpenROAD fed a Tcl script on its standard input carries on after an error and exits 0. The flow writes the timing script to a file and runs it, which exits 1 on an error.

Input noise at the latch's balance point
   The first ``.noise`` estimate of the sampler used the operating point with din equal to vref and the tail on. The latch then sits at its balance with r and s at 0.53 V, which leaves the input pair with 30 mV across it in triode, and the estimate read 7 mV rms. Holding r and s at 0.2 V through noiseless senses, as they are while the pair integrates, gives 1.2 mV rms at tt.

Delay-locked loop
-----------------

The loop (``cells/dll.spice``) sets vbn_dl, the gate voltage of the NMOS current sources of the delay line, from a replica of 15 of the line's cells fed by ck_rx through two more cells. A phase-frequency detector of kit flip-flops compares each edge that leaves the replica with the next edge out of the input cells, and a charge pump drives vbn_dl, whose load is the gates of every NMOS source of both lines (about 5.5 pF). A leg of four starved stages, each sinking into a PMOS source wired as a diode, turns vbn_dl into vbp_dl. Each side of the pump mirrors 1.25 cell currents, runs all the time, and is steered into vbn_dl while the detector pumps and into a copy of the loop node (a diode of two NMOS sources fed by two PMOS sources on vbp_dl) while it does not. These are design notes of the attempts on the way. The figures are from ``dll`` runs of 90 ns at each corner (schematic), unless another run is named.

Cell sweep
   ``make cell-sweep`` (``ulurx/cell_sweep.py``) runs one cell of the line between two others, every output loaded by a tap buffer, against vbn at each corner, with vbp from a starved stage whose PMOS source is wired as a diode. The current is that of a held stage at the start of a falling edge, and the margin is the NMOS source's drain voltage less its saturation voltage in that stage. The table holds the cell with 0.5 um sources on both sides (schematic); the slow corner was not swept.

   ======  ==================  ===========  ============  =================
   Corner  Cell delay          vbn          Current       Margin
   ======  ==================  ===========  ============  =================
   tt      167 ps              0.338 V      35 uA         297 mV
   tt      78 ps, fully on     1.2 V        249 uA
   fast    167 ps              0.31 V       about 30 uA   about 480 mV
   fast    52 ps, fully on     1.0 V        407 uA
   cold    167 ps              0.470 V      64 uA         37 mV
   cold    125 ps, fully on    1.08 V       145 uA
   ======  ==================  ===========  ============  =================

   At the lock point the replica's delay moves by about 40 ps/mV of vbn at fast, 23 ps/mV at tt and 13 ps/mV at cold. Sources of 0.25 um on both sides needed 86 uA at the cold corner for 167 ps, 43 mV out of saturation, so only the PMOS sources were shortened, which cuts the gate area on vbp_dl to a quarter and keeps the loop node's capacitance.

Start level
   A start level from a diode that carries 140 uA put the cold corner's start at 0.8 of a period (133 ps a cell, 183 mV out of saturation), with no margin. The loop now pulls vbn_dl to vdd for the first two cycles of its hold, which recharges the loop node quickly after a clock gap, and then to a diode level of about 0.8 V, which saves the pump part of its slew. At release the replica is 0.82 of a period long at the cold corner (-442 ps), 0.83 at slow, 0.52 at tt and 0.35 at fast. The cold and slow figures are over the 0.8 of a period that the start was meant to keep, and with the cells fully on (vbn_dl at vdd) the cold corner was 0.80. The pairing of edges does not rest on it, because the detector is released just after a ck_rx edge (see Arming at the cold corner), but the margin to a period is 18 % rather than 20 %.

Pump that follows the cell current
   With a fixed 40 uA pump from the bias cell the loop gain K = Kd x Icp / C came to about 0.3 at fast and 0.1 at cold from the sweep, and a 30 ns run at tt slewed vbn_dl by only 8 mV a cycle. A pump that mirrors the cell current scales Icp with the lock current, 30 uA at fast and 64 uA at cold, so K at the cold corner is about twice what a fixed pump gives for the same K at fast. This is why the pump's currents come from the loop's own bias and not from the bias cell. Twice the cell current rang at fast (an overshoot of 114 ps), 1.67 cell currents overshot by 55 ps at fast and 21 ps at tt in a full ``dll`` run, and 1.25 cell currents settle without overshoot at fast. At 1.25 the slow corner locks last, in about 90 ns, because its replica is close to its fully-on delay at the lock point and its delay per volt is about a tenth of the fast corner's.

Detector reference
   ck_rx feeds the replica through two cells, and the detector takes its reference from the second. Both detector inputs are then outputs of cells driven by a starved edge, with one load each. With ck_rx itself as the reference the detector compared a sharp edge with a starved one. With the start register's four flip-flops on the reference buffer as well, that buffer was slower than the replica's, and the loop settled 52 ps late at tt and 154 ps late at cold. The start register now runs from its own buffer of ck_rx.

Arming at the cold corner
   The first detector held its reference flip-flop in reset until a flip-flop clocked by the first replica edge armed it. At the cold corner the replica starts at 0.8 of a period, so the arming flip-flop released the reference flip-flop about as late as the next reference edge, and the replica edge was left unpaired, which restarted the loop every six cycles. The start register now releases the detector just after a ck_rx edge, and that edge's own reference edge, one input-cell delay later, is missed, so the pairing is right from the first replica edge without arming.

Restart after a clock gap
   The first restart watched for two edges on one detector input with none on the other. In a run of 300 ns at tt the clock stopped for 100 ns, the pump drove vbn_dl to 0 V, and when the clock came back the cells were starved, so neither detector input toggled and the loop never restarted. The watch now runs on ck_rx: two flip-flops clocked by ck_rx and held in reset while neither pump side is on restart the loop when it pumps through two ck_rx edges. In full ``dll`` runs the loop then locked again after the gap within 3 ns of its first lock at every corner.

Power of the loop
   With a copy node of four cell currents and a pump of 1.67 with floors of 20 uA from the bias cell, a receive run at tt read 2.21 mW against the 2 mW row (schematic clock path, extracted sampler), about 0.9 mW more than before the loop. The floors were dropped and the copy node and the pump cut to two and 1.25 cell currents, which left 2.03 mW in the clean-clone run of commit 8ff9326. A 100 ns ``dll`` run at tt with each block on its own supply then drew 0.32 mA in the clock receiver, 0.68 mA in the loop and 0.34 mA in the line. The loop's standing currents were the leg (four cell currents), the copy node (two) and the pump's up side (1.25), about 0.4 mA at a lock current of about 55 uA a cell, and the rest is the replica's 17 cells with their tap buffers and the loop's flip-flops (six kit flip-flops clocked at 400 MHz drew 38.6 uA at tt). The copy node now carries half a cell current, the down side's reference adds 0.63 of one, and the start register's clock stops once the loop runs, so the receive run at tt reads 1.93 mW (clean-clone run of commit 24f0092, schematic clock path and loop, extracted sampler). That is 3.6 % under the row, which the wiring of the drawn blocks can take up, so the next power must come from the replica's and the line's dynamic current, not from the standing currents.

Fault run that did not stop
   The planted pump swap was first caught by a stop at vdd less 50 mV. A patched run at tt went past 10 CPU minutes without stopping, because the reversed loop parks vbn_dl near 0.9 V, where the down sink's current matches the up source's. The deck then stopped once vbn_dl passed 0.6 vdd after each start-up had had 30 ns, a level that a healthy loop has left by then at every corner (at most 0.50 V). That stop still never fired: the deck saves its vectors by name and left out the watch source, so ngspice reported ``v(watch): no such node`` at every step and ran on, and in the after-stop CI of commit 2252eba the sign-off took every ``dll`` run's log as a run without a value. The watch is now saved. In the fault stage of the clean-clone run of commit 24f0092 the patched runs stopped at 30.05 ns at every corner, with vbn_dl between 0.72 and 1.21 V, and failed ``dll_startup``.

Static phase error
   With the pump switched at its sources, the down side's current followed the drop across its switch, and the settled phase error moved with the corner from +37 ps (fast) to +94 ps (cold) at equal pump mirrors, and from -55 to -15 ps with the up side 1.4 times stronger (``dll`` runs of 90 ns, schematic). A pump switched at the sources on both sides moved from -8 ps at tt to +160 ps at cold. With both sides at rail-sourced mirrors and steered into the copy of the loop node, the error no longer follows the switch drop, and the detector's reference load accounted for most of what was left (see Detector reference). Larger switches (6 um up, 3 um down) with the short clear of one AOI gate left a positive error that grows at the slow corners, +20 ps at tt and +106 ps at cold. Stronger gate drive on the switches made it larger (+75 ps at tt, +171 ps at cold), and a delay gate in the clear path with small switches made it smaller at cold (+47 ps) but slowed the lock at the slow corner to over 100 ns. Steering the up side through an NMOS switch made it worse (+345 ps at slow), since the loop node at 0.3 to 0.5 V leaves an NMOS switch little more overdrive than a PMOS one. That pump (1.25 cell currents, 6 um up and 3 um down switches, the down mirror on vbn_dl) settled at +1 ps at tt, -14 ps at fast and +37 ps at slow and cold in the clean-clone run of commit 8ff9326.

Pump current mismatch
   Both detector outputs are high together for the detector's reset time, the clock-to-Q of the later flip-flop, the clear gate and the reset-to-Q of both. ``make pump-balance`` (``ulurx/pump_balance.py``) runs the detector and pump of ``cells/dll.spice`` with the replica dropped, the loop node held at its lock level by a source, and both inputs driven through a starved cell each, and reads the charge that the source absorbs per cycle. Both outputs stay high for 375 ps at tt and 596 ps at slow, so a pump whose sides differ by 10 % settles about 40 to 60 ps off. A DC sweep of the old pump with both switches on showed the cause: the up side mirrors vbp_dl and the down side mirrored vbn_dl, and the leg balances the cells' PMOS and NMOS sources at other drain voltages than the pump's, so the down current ran from 0.89 (0.3 V) to 1.31 (0.55 V) times the up current at tt, 1.17 at the slow corner's lock level and 1.14 at the cold corner's. The down side now mirrors a copy of one finger of the up side (a PMOS finger on vbp_dl and half-width switches that are always on, into an NMOS diode whose drain sits behind its switch as the pump's does). The two sides then agree within 2 % from 0.25 to 0.5 V at tt, slow and cold (within 3.2 % up to 0.55 V), which takes in the lock levels of every corner (0.34 to 0.50 V). A quarter-size copy (3.75 um fingers against the pump's 7.5 um) read 16 to 30 % high, so the copy takes one whole finger. With the loop node held at 0.5 V at tt the pump balanced at +20 ps before and at -6 ps after the change. In full ``dll`` runs the settled error is now within about 12 ps at every corner (see the README for the run).

Copy node and leg after the current fix
   The copy of the loop node carried two cell currents. While both pump sides are off, or both on, the up side's current into the copy matches the down side's out of it, so the copy needs only a small current of its own, and it now carries half a cell current with a 20 um2 gate to hold it through the one-sided part of a pulse. This saved 0.10 mA at tt (0.68 to 0.58 mA for the loop in a 100 ns ``dll`` run). A leg of three stages rather than four would have saved another cell current, but it put the vbp_dl pole at 77 MHz at fast (2.1 ns, small-signal, loop node held), and the replica then overshot its settled delay by 32.5 ps at fast against 20 ps. vbp_dl was still rising 5 ns after vbn_dl had settled (``dll`` runs at each corner, schematic), so the leg keeps four stages. A pump of 1.0 cell currents with the three-stage leg, meant to lower the overshoot with the loop gain, never locked within its band at the slow corner (``lock_ns`` read the 420.9 ns run length, settled error -19.2 ps, ``signoff sim`` on a copy), so it was not kept either. With the down side a copy of the up side, the loop no longer pulls the loop node down from its start level with the stronger current that the old down mirror gave above the lock point, and the slow corner locks in about 115 ns rather than 90 ns.

Benches with the delay-locked loop
----------------------------------

Lock wait
   Every bench that contains dline also contains the loop, which holds vbn_dl at its start level while rst is high. Each such bench drives rst from vdd to 0 V at time zero, through 50 ohm with a 100 ps edge, and judges nothing before its lock wait. The wait is set once, in ``benches/lock_wait.inc``, which ``prbs.sp``, ``prbs_fast.sp``, ``delay.sp`` and ``dstep.sp`` include, and ``LOCK_WAIT`` in ``ulurx/model_bench.py`` holds its value at 1.2 V for the model's delay deck, which runs at tt only. The loop settles in about 40 to 50 ns at 1.2 and 1.32 V and in 60 to 90 ns at 1.08 V (``dll`` runs of 90 ns, schematic), so the wait is 55 ns above 1.15 V and 100 ns below. The ``delay`` bench and the model's delay deck round it up to whole clock periods, so that every code change keeps its place in the clock cycle. The receive benches write it beside their waveform together with the named interval, and ``ulurx/receive.py`` counts bits, instants and power only after it. The ``delay`` bench writes it to ``delay_lock.txt``, and ``ulurx/delay.py`` measures only high phases of ck_dl that rise after it. A settings or lock file that is missing, repeated or unreadable fails the run.

Pairing through the lock
   The delay measure paired the first ck_dl edge with the first ckp edge and then jumped straight to the last phase at code 0. While the loop locks the delay at code 0 moves, and once it has moved by more than half a period the jump pairs the locked edge with the wrong ckp edge. ``ulurx/delay.py`` now follows every ck_dl edge through the lock wait, each from the delay of the one before, and the model's delay table does the same. A synthetic line whose delay at code 0 grows by 1600 ps during the lock reads its locked delays within 1 ps, where the jump paired the first locked edge with the next ckp edge and the run failed.

Receive codes
   The loop makes every step T/15 (167 ps at 800 Mbit/s and 111 ps at 1.2 Gbit/s), so the codes of the open-loop line (7 edge-aligned and 12 with the clock 585 ps ahead) no longer centre the instants. The codes and named intervals of the three receive runs are one line each in ``benches/receive_codes.inc``. To choose them:

   1. Run ``signoff sim signoff/ulurx.toml delay --corner tt``. Its post script prints ``instant_code_K_ps``, the time from the ckp crossing to the q1 flip-flop's tail turn-on (clk1 falling through vdd/2) at code K after lock, and ``mean_step_ps``.
   2. The middle of named interval n lies (n + 1/2) x UI + lead + 1 ps after the forwarded clock crossing, where the lead is 0 or 585 ps and the 1 ps is the offset of the data edges in the stimulus.
   3. Take the code and interval whose instant lies nearest that middle. At 1.2 Gbit/s first scale each instant to the faster clock: instant(K) less (K + 1) x mean step x (1 - 800/1200), since tap K is the output of cell K + 1 and the fixed part does not follow the rate.

   ``python3 -m ulurx.receive --choose build/signoff/ulurx.sim.delay/spec/delay/tt/post.log --lead-ps 585`` (with ``--rate 1200`` for ``prbs_fast``) does this and prints ``dcode``, ``interval`` and ``centring_error_ps``. The q2 flip-flop turns its tail on half a period later within 20 ps, so one code centres both. The include holds the codes chosen this way from a ``delay`` run at tt with the loop and the faster clock path (schematic clock path, extracted sampler): 6 in interval 1 edge-aligned (0.5 ps early), 2 in interval 0 with the clock 585 ps ahead (7 ps late), and 4 in interval 1 at 1.2 Gbit/s (22 ps late). With a constant step a high code no longer stands for a large drift, so the run with the clock ahead takes the code that centres it rather than one of 12 or more.

Drift bench
   The ``drift`` command bench runs ``benches/delay.sp`` on the sign-off's header and netlist at typical process and temperature, once at 1.08 V and once at 1.32 V, and reads each run with ``ulurx/delay.py``. ``instant_ps_per_mv`` is the change of the q1 tail turn-on after ckp at the edge-aligned receive code (``aligned_code`` of ``benches/receive_codes.inc``) over the 240 mV, and ``step_change_pct`` is the mean step at 1.08 V against the one at 1.32 V. Both are magnitudes. Rows of the project's own hold them to 1.0 ps/mV and 3 % at tt only, because the locked corners pair their own supplies with process and temperature. Both supplies first ran one after the other. On eight cores shared with the four corners of ``dll`` and three receive runs, the two runs took more than the sign-off's default 30 minutes, and the bench timed out during the 1.32 V run. The two runs now go side by side, one ngspice thread each, and the bench has 60 minutes like the other long ones (13.5 minutes in the clean-clone run of commit 24f0092).

Supply drift of the fixed part
   In the clean-clone run of commit 8ff9326 the mean step changed by 1.9 % between 1.08 and 1.32 V, but the instant at code 6 moved by 1.12 ps/mV against the 1.0 ps/mV row. The loop holds the seven cells before tap 6, and what moves is the fixed part of the path, about 740 ps of gates from ckp to the tail turn-on at typical (the clock receiver, one cell's tap buffer, the tap selection and the sampler's clock chain), whose delay changes by about 0.15 % a mV. With the pump's sides matched (see Pump current mismatch) the loop's static error no longer follows the supply, the mean step changes by 0.27 %, and the instant moves by 1.03 ps/mV (``drift`` bench, schematic, clean-clone run of commit 24f0092). That is the first attempt on this row. Meeting it needs the fixed part below about 720 ps at typical or a part of it whose delay does not follow the supply, and the clock receiver (251 ps with the top cell's 16 fF on ck_rx, against its 150 ps budget) has most to give. The row stays in ``signoff/pending``.

Simulation cost of the lock wait
   The lock wait lengthens every run that contains dline, and the loop's replica adds about a fifth to the devices that toggle. Each bench was first run at tt with the loop standing in as two resistors from the bias cell's gates, which put the ``dstep`` bench at 12 CPU minutes against 4.2 before the loop, because each of its three code pairs is a run of its own and locks again. Run in one transient, with the code pairs in turn after one lock (run held low while the base moves, each pair judged in its own window), it would save two lock waits a corner. Its synthetic cases would then need three windows each, and that is not done yet. The times of the clean-clone run with the loop are in the README's CPU table.
Sampler offset on the schematic mismatch run
--------------------------------------------

The figures of this section are from ``signoff sim signoff/offset.toml offset`` (schematic sampler and vrefgen, 30 samples where a spread is given), and from copies of its deck with seven bisection steps for the single-device shifts.

Kick through unequal source impedances
   The offset rows were first judged at typical on the extracted sampler. On the schematic mismatch run at the fast corner, the sampler of commit c8f2fe8 read -41.8 to +8.7 mV (q1) and -31.8 to +18.2 mV (q2) at three sigma about their means of -16.6 and -6.8 mV. As the tail turns on, it pulls about 20 fC into both input gates within some 30 ps. din gave that charge back through its 50 ohm source and rose by 30 mV during the integration, while the 6 pF on vref held its share to 3 mV. The difference reached the decision as offset (-14.3 mV for q1 at fast without mismatch) and as 2.7 mV of hysteresis, and the fast corner, with the sharpest tail edge, had the most. The sampler now has 50 ohm of rppd between vref and both flip-flops, the data source's resistance, so the two gates take the same kick. Without mismatch the offset is 0.7 to 0.9 mV and the hysteresis 0.1 to 0.3 mV at every corner, and clock-to-Q at cold is 688 ps extracted, as before. A data source of 35 or 65 ohm moves the offset by up to 5 mV at fast (q1) and 2.5 mV at typical.

Tail drain to vss
   A first attempt gave each tail an NMOS to vss on the local clock, so that the resetting flip-flop's tail would fall while the sampling one's rose and their charges would cancel on the shared din and vref. Without mismatch it moved the offsets at fast to -2.9 mV (q1) and +8.4 mV (q2), because the cancellation depends on how the two local clock chains line up. It was not kept.

Spread at the fast corner
   With the kick balanced, the spread at fast is 7.4 mV (q1) against 5.7 mV at typical. A shift of one device at a time showed that a 2 nm longer cross-coupled PMOS (one sigma of the kit's length mismatch on 0.13 um) moves the offset by 4.4 mV at fast and by almost nothing at cold, ahead of the input pair's length (2.5 mV) and the thresholds of the cross-coupled PMOS (2.0 mV), the cross-coupled NMOS (1.5 mV) and the input pair (1.0 mV). Cross-coupled PMOS of 11 x 0.18 um took the spread at fast only to 6.9 mV and cost 77 ps of clock-to-Q at cold on the schematic, so they stay at 8 x 0.13 um. The rows hold with 15 % (q1) and 17 % (q2) at fast.

Model bench reference
   The model bench (``signoff sim signoff/ulurx.toml model --corner tt``, extracted sampler) drove vref from a source through 50 ohm. Once the sampler carried its own 50 ohm, the reference side saw twice the data side's resistance, and the bench found q1's threshold above the +9 mV of its coarse levels at typical and stopped. With vrefgen at code 16 in its sampler runs, the offsets read +4.69 and +3.56 mV, but one comparison point 0.5 ps past q2's flip gave an edge in the transistors and none in the model, and ``c2q_error_ps`` read 1250 ps. There vref drifts with the data history of each run, which the model does not carry. The sampler runs now drive vref straight from a source at the tap voltage, which stands for the 6 pF that hold it through a decision.
