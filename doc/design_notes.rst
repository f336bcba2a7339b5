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

Offset bench pattern
   The high background first began in q2's test slot, so the q2 search from a high previous bit ran into the end of its range. The range check caught it, and the pattern now gives each test bit a previous bit and a previous sample of the same level on its own flip-flop.

ngspice control language
   Several traps cost runs: ``>`` inside ``if`` is a file redirection (use ``gt``), vectors made before a ``tran`` are not visible after it (search state is kept in ``set`` variables), and ``compose values`` reads two negative numbers as a subtraction.

Reference
---------

Settling of the full-scale step
   With 2 um NMOS switches the step from code 0 to code 31 took 247 ns at typical to settle to seven time constants (``vref`` bench), so the slow corner would have missed the 250 ns budget. The five switches in series added 4.4 kohm to the ladder's 10.5 kohm at tap 31. The NMOS switches are now 4 um and the decoupling is 2 x 1.01 pF, which gives 190 ns at typical and 244 ns at the slow corner.

Kickback measured before vref had settled
   A first version of the ``vref`` bench stepped the code back to 16 only 70 ns before measuring the kickback, and read 8.9 mV, most of it the tail of the step. The kickback is now measured at code 31, the tap with the highest source resistance, after the step has settled, and reads 2.2 mV.

Benches
-------

Maximum time step
   ``tran 20p 600n`` limits ngspice's internal step to 20 ps, and the ``vref`` bench took 3.5 CPU minutes. The benches now give the print step and the largest internal step separately, and leave the edges to breakpoints and the truncation-error control. The same run takes 45 s.

Measures read as figures
   ngspice's ``meas`` prints lines of the form ``name = value``, which the sign-off reads as figures. Figures that a row judges are printed once, under their own names, and every measure that feeds one is checked before it is used.
