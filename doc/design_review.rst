Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it. Each finding below held for the plan, and the plan was changed as given. No limit of the specification was eased. The last column names the bench, row or test that covers the finding now, or the part still to be built that will.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model bench compared the model with the very points that filled its table, so its error was zero by construction. Between grid points near the setup edge a 75 ps miss would have passed.
     - serious
     - Compare at skews off the grid, some 80 ps or more above the optimum.
     - ``model`` bench, row ``model_agreement``. The comparison points lie between the grid points of the skew table, on both sides of the closed region, and some 80 ps or more above the optimum.
   * - R2
     - A ramp on the interleaved stream reported ramp thresholds, not the offsets of the two flip-flops. A sample with q1 at +12 mV and q2 at -12 mV read -10 and +10 mV.
     - serious
     - Bisect each flip-flop's threshold from a low and from a high previous bit, and take the mean less the run's vref.
     - ``offset`` bench, rows ``offset_rise`` and ``offset_fall`` over 30 samples. ``tests/test_offset.py`` runs the bench's measures on a stand-in latch with known offsets of both signs.
   * - R3
     - Code 16 is vdd/6, so fixed data levels of 180 and 220 mV give no overdrive at three corners.
     - minor
     - Every overdrive is taken from the vref node of the same run.
     - ``c2q`` bench, row ``clock_to_q``.
   * - R4
     - With the mirrors in the top cell, block benches could bias the delay line only from ideal voltages.
     - minor
     - A leaf cell ``bias`` that every bench feeds with 20 uA.
     - ``delay``, ``dstep``, ``clkrx`` and ``prbs`` benches.
   * - R5
     - A checker that locks on the first seven bits locks on all zeros, so a receiver stuck low passed.
     - serious
     - The receive measurement compares with the sequence that was sent. The logic checker locks only on a non-zero seed.
     - ``tests/test_receive.py`` (stuck low, stuck high, inverted, swapped). The ``logic`` bench cases ``all_zero`` and ``stuck``, row ``logic_bench``, and ``tests/test_logic.py``.
   * - R6
     - The first and last passing codes do not bound the eye once the line spans more than one unit interval, so a scan reported 1.5 ns for a 1250 ps unit interval.
     - serious
     - Bound the run of failing codes with passing codes on both sides. The width is one unit interval less that closed region.
     - ``logic`` bench, case ``straddle`` (closed regions at code 0, at code 15, and on codes 0 and 11), row ``logic_bench``.
   * - R7
     - A delay-code change glitched ckout, which clocks the logic that changed it (a 1.0 ns cycle from 15 to 0, a runt pulse from 7 to 8 in binary).
     - serious
     - A select register in Gray code, a tree wired in Gray order, and a code that moves one step a cycle. The select register is clocked from the root of the tree as the selected tap falls there, so the select change reaches the taps within their low phase at every corner (see C1 for the capture of dcode).
     - ``dstep`` bench, row ``dstep_min_pulse``. ``logic`` bench, case ``code_walk``, which checks dcode at every ckout edge.
   * - R8
     - On the hold side q never moved, a failed measure kept its old value, and the aperture read a few tens of ps.
     - serious
     - A one-bit pulse against a complementary background, leading edge for setup and trailing edge for hold, each clock-to-Q cleared before its measure, a run that stops before its last test failed, a missing edge counted as beyond the limit.
     - ``aperture`` bench, row ``aperture``. ``tests/test_aperture.py`` runs the bench's measures on a stand-in flip-flop with a known window, a flip-flop that never toggles and a run cut short.
   * - R9
     - Code 0 bypassed the starved cells while the other codes passed loaded cells, so the first step was about 240 ps.
     - serious
     - Tap k is the output of cell k+1, and every tap has the same buffer.
     - ``delay`` bench, row ``delay_step``.
   * - R10
     - A 1.5 ns span holds a whole 1100 ps window for only a third of trace skews, so the scanned width fell below 850 ps on most parts.
     - serious
     - Measure the closed region and derive the width. Scan the height with a smaller pattern, since the top of a 400 mV eye lies above code 31.
     - ``model`` bench, figures ``window_ps`` and ``height_mv``, stretch row ``scan_window``.
   * - R11
     - The offset run as a slow ramp took about 195 CPU minutes, more than CI has.
     - serious
     - Bisection for the offset, a CPU tally for every bench, and a measured figure for each.
     - CPU table in the README, CI time.
   * - R12
     - A 2 % duty-cycle error at 400 MHz alone is 50 ps, over the 60 ps first budgeted for the falling-edge flip-flop.
     - minor
     - 70 ps in the timing budget, and the duty cycle held at every corner.
     - ``delay`` bench, row ``delay_duty``, and the ``clkrx`` bench, row ``clkrx_duty``.

Cases of the second review
--------------------------

A second reading of the plan worked five more cases through it. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - dcode had no timing contract. A controller on ckout stepping from 7 to 8 at the slow corner could land its four bit changes on the capture edge, so the register took 0000 or 1111 and ck_dl carried a runt pulse.
     - serious
     - dcode must settle within 1.2 ns of ckout's rising edge and may change from that edge on. A capture register takes it in ck_dl's low phase and feeds the select register, so a code takes effect two cycles after its launch edge.
     - ``dstep`` bench at every corner, with dcode launched from ckout through a chain of standard cells, rows ``dcode_setup`` and ``dstep_min_pulse``. The ``flow`` bench times dcode and vcode with an output constraint of 1.2 ns after ckout rises, row ``flow_setup_slack``.
   * - C2
     - The receive bench used one clock skew, centred near a low code, where the line drifts little. A link that needs code 12 sees the step drift of twelve cells over corners.
     - serious
     - Run the receive bench also with the clock 585 ps ahead of the data, so that typical needs code 12, at every corner.
     - Row ``receive_skewed``, met with no error at every corner. The drift of the insertion delay at code 12 (-582 to +1202 ps about typical) is far over its budget and stays open in ``signoff/pending``.
   * - C3
     - The controller on ckout sees a cycle one step shorter at each downward code step (about 2320 ps at the cold corner), while the flow times it at 2.5 ns.
     - serious
     - Time the test logic at the shortest cycle, less jitter, with a 1000 ps low phase for half-cycle paths.
     - ``flow`` bench, 2.25 ns period with a 950 ps low phase, rows ``flow_setup_slack`` and ``flow_hold_slack``.
   * - C4
     - The width scan needs a failing run with passing codes on both sides. When the closed region straddles the ends of the code range, it flags both edges as not found although the whole passing window was seen.
     - serious
     - Also accept a passing run with failing codes on both sides, and take the width from the delay between its edges.
     - ``logic`` bench, case ``straddle``, and the scan of the ``model`` bench.
   * - C5
     - The height scan starts at 0 mV. A part whose two flip-flops both have a positive offset passes at code 0, so the lower edge is never found.
     - serious
     - Scan the height with a pattern whose low level lies above the largest offset (50 to 300 mV).
     - ``logic`` bench, case ``offset``, and the height scan of the ``model`` bench, whose pattern runs from 56.25 to 293.75 mV.

Timing over corners
-------------------

A clean run of the first receiver on transistors showed that its rows held at the corners for reasons that would not hold between them. The plan was amended for each finding below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At code 7 the sampling instant moved by about +1.0 ns from typical to cold and -0.45 ns to fast. Each receive run found its own bit latency, so the rows held by wrapping into the next bit, and at an ss supply and temperature inside the range the tail turned on within a few tens of ps of the data crossing.
     - serious
     - Each sampling instant must lie in the unit interval that the deck names, at least 200 ps from both of its crossings, at every corner, in both receive configurations.
     - ``prbs`` bench, rows ``receive_margin`` and ``receive_skewed_margin``. The receive run at a crossed corner (``make crossed``).
   * - A2
     - A margin taken to the nearest crossing works modulo the unit interval, so an instant that drifts by one interval keeps its typical margin.
     - serious
     - The deck names the unit interval of the instants at typical, and the margin is taken against that interval's crossings, negative once an instant has left it.
     - ``tests/test_receive.py``, with an instant one interval late that must read negative.
   * - A3
     - A step set by gate thresholds drifts like a plain gate, and a fixed clock path of about 890 ps at typical drifts by about +530 ps at cold on its own.
     - serious
     - A current-defined delay step and a fixed path of about 560 ps at typical, with clkrx at 150 ps. The step's growth at ss, 1.32 V with wcs capacitance is checked at the crossed corners.
     - ``delay`` and ``prbs`` benches at the locked corners, ``make crossed`` at the crossed ones.
   * - A4
     - A few long rppd resistors in place of the upper 64 units move tap 31 by about 6 mV at fast and slow, because their heads follow neither the sheet corner nor its temperature coefficient.
     - serious
     - The ladder's units stay equal in geometry (now 3 um by 1.2 um, all 96).
     - ``vref`` bench, row ``vref_error``.
   * - A5
     - The CPU plan did not close, and a receive run came near the sign-off's 30-minute stop.
     - serious
     - Each lever is measured on its own, the tally with the extracted sampler must fit 240 CPU minutes, and no run may take more than 15 minutes.
     - CPU table in the README, and the time of the whole ``.ci/run``.
   * - A6
     - The drawn sampler had no locked limits file, and kind analog accepts typical and two extremes, which could leave out the cold corner where clock-to-Q is worst.
     - minor
     - A locked limits file for the sampler with all four corners and the row ``clock_to_q``.
     - ``signoff/sampler.toml``, which includes ``signoff/sampler.limits.toml``.
   * - A7
     - A stop time chosen at typical loses the last bit pair at the cold corner with the clock leading, which leaves 126 bits.
     - minor
     - Receive runs stop once 128 bits are in at the slowest corner.
     - Rows ``receive_bits`` and ``receive_skewed_bits``.

Reading of the benches
----------------------

A second reader, given the netlists, benches and sign-off files of the first receiver, looked for defects that the figures would hide. The findings were in the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - vref_error was measured at code 31 with din held low, where the vref-side input device carries little of the tail's charge. On toggling data at code 16 the kick was estimated at 6 to 8 mV against 5 mV.
     - serious
     - Measure the kick at code 16 and at a low code with toggling data, keep code 31 for settling, and grow the decoupling if the row fails.
     - ``vref`` bench at codes 16 and 4, row ``vref_error``. The row failed at 5.5 mV, and the decoupling grew to 6 pF (design notes, Kickback on toggling data). ``tests/test_vref.py``.
   * - B2
     - dcode_setup was taken to the bench's own launch chain, which settles 0.55 ns after ckout at fast, rather than to the 1.2 ns contract.
     - minor
     - The capture edge less ckout's rise less 1200 ps, at every corner.
     - ``dstep`` bench, row ``dcode_setup``. ``tests/test_dstep.py``.
   * - B3
     - The offset bench read vref 110 ps after each test edge, during the kick, and referred the threshold to that reading.
     - minor
     - Read vref before the edge.
     - ``offset`` bench. ``tests/test_offset.py`` with a stand-in latch that kicks vref.
   * - B4
     - The clkrx bench loaded ck_rx with 5 fF, where the top cell and the delay benches use 8 fF.
     - minor
     - The same 8 fF.
     - ``clkrx`` bench, row ``clkrx_duty``.
   * - B5
     - The skewed receive run was judged on errors alone, so a run that lost most of its bit pairs would have passed.
     - minor
     - A bits row for the skewed run.
     - Row ``receive_skewed_bits``.
   * - B6
     - Offset was judged at tt, extracted. On the schematic at fast q1 read -41.8 to +8.7 mV, as din's 50 ohm and vref's 6 pF took the tail's kick differently.
     - serious
     - 50 ohm in the sampler's vref path.
     - ``signoff/offset.toml``, every corner.

Review of the test mode plan
----------------------------

Before the model and the test logic were built, their plan was read by a reviewer who had no part in it, with the measured receiver and the sign-off's rules for command benches, faults and flows. The plan was amended for each finding below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A fault that moves the model could not be caught. A swap of vcode bits 0 and 1 at the first tree level leaves codes 0, 4, 16 and 31, the only ones measured, as they were, and a stretch row catches no fault.
     - serious
     - A short command bench writes the model's vref table from 32 operating points of vrefgen and holds every tap within 5 mV of k x vdd/96. The model bench builds its table with the same code, and the planted fault is the tree-bit swap.
     - ``vref_table`` bench, row ``vref_table``, at every corner. Planted fault ``tests/faults/vrefgen_tree_swap.patch``.
   * - D2
     - The model decided from din at the tail turn-on, so a crossing inside the aperture was taken as the old level at full overdrive and optimum clock-to-Q, 80 ps or more from the transistors near the closed region.
     - serious
     - Each sample is decided after the aperture, from the signed skew to the nearest crossing, through a table that gives the bit and the clock-to-Q against skew from the tail turn-on.
     - ``model`` bench, row ``model_agreement``, with comparison points on the setup and the hold side.
   * - D3
     - A delay step (88 to 178 ps) is coarser than the closed region, so most trace skews put no code in it, and the height levels of 50 and 300 mV fell on codes 4 and 24 at 1.2 V.
     - serious
     - The tester steps the data phase against the clock in fractions of a step, and the height pattern runs from 56.25 to 293.75 mV, between codes. Both figures carry their resolution.
     - ``model`` bench scan, ``logic`` bench case ``narrow``.
   * - D4
     - With three faults each rerun gets two cores, and the delay-line fault's four runs of the delay bench landed at the end of a run of 30 to 32 minutes.
     - serious
     - The delay-line fault names ``delay_step`` (slow and cold, two runs) and the model fault the short ``vref_table`` row.
     - CPU table in the README, and the time of the whole ``.ci/run``.
   * - D5
     - Benches share no results, so a logic bench that read the model bench's tables had none, in a clean run and in the logic fault's rerun.
     - serious
     - The logic bench reads tables of its own from ``tests/cases/model_tt``, written from a typical run of the model bench.
     - ``logic`` bench, row ``logic_bench``, and the planted fault ``tests/faults/mask_scan_closed_edge.patch``.
   * - D6
     - The flow's clock was still 2.5 ns, and the 950 ps low phase had no jitter taken off.
     - minor
     - 2.25 ns with a 950 ps low phase.
     - ``flow/constraint.sdc``, ``flow`` bench.
   * - D7
     - With +8 mV on both flip-flops, a checker that ignores q2 reports the same Vref range as one that checks both.
     - minor
     - +8 mV on q1 and -8 mV on q2, so that both together pass a narrower range than either alone.
     - ``logic`` bench, case ``offset``, which checks the exact Vref codes.

Review of the delay-locked loop plan
------------------------------------

The plan of the delay-locked loop was read by a reviewer who had no part in it, with the measured first receiver, the cell sweep and the simulation cost of the benches. The plan was amended for each finding below. The last column names the bench, row or test that covers the finding in the clean-clone run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A replica-bias leg of about 20 uA drove 5 to 9 pF on vbp_dl, a pole near 25 ns inside a loop with a time constant of 5 to 12 ns, which overshoots by about half the step and settles in about 160 ns.
     - serious
     - The pump drives vbn_dl itself, so the gates of the NMOS sources are the loop capacitor. The PMOS sources are 0.25 um long, which cuts the gate area on vbp_dl to a quarter, and the leg of four starved stages carries four cell currents.
     - ``dll`` bench, rows ``dll_stability`` and ``dll_startup`` at every corner.
   * - E2
     - A replica of 24 cells needs 104 ps a cell at the cold corner, where the sources are out of saturation above about 100 uA, so the loop could settle at two periods and fail the step row.
     - serious
     - Fifteen cells, a step of T/15. The cell sweep (``make cell-sweep``) records the sources' saturation margin at the lock point. The loop starts with the cells fully on, at 0.82 of a period at the cold corner (0.80 with vbn_dl at vdd), 2 % over the 0.8 that was planned, which the design notes record.
     - Cell sweep in the design notes, ``dll`` bench (``phase_error_ps`` reads about +2500 ps at two periods), rows ``delay_step`` and ``delay_monotonic``.
   * - E3
     - One growth factor for the whole fixed part hid that clkrx grows by 0.60 of its typical delay over the corners and the rest by 1.02, which left less than 200 ps at the end of the bit at the cold corner.
     - serious
     - A part-by-part budget, 0.60 x clkrx + 1.02 x the rest at most about 657 ps at typical, met by a static tap selection in place of the transmission-gate tree and a faster clock receiver.
     - Rows ``receive_margin`` and ``receive_skewed_margin`` at every corner.
   * - E4
     - A forwarded clock that stops leaves the detector pumping the loop to its longest delay, and when the clock returns the loop can settle at two periods. A phase error counted from edges after reset reads such a lock as zero.
     - serious
     - The detector restarts the loop from its start-up state when it pumps through two ck_rx edges with no replica edge between them, watched on ck_rx because the detector's own inputs are starved while the loop node is low. The phase error is the sum of the replica's cell delays of one edge less one period, and the bench stops the clock for 100 ns after lock.
     - ``dll`` bench, ``lock_ns`` and ``phase_error_ps`` after the clock gap. ``tests/test_dll.py`` (a lock to two periods).
   * - E5
     - The CPU tally of the loop came to about 400 CPU minutes against 240.
     - serious
     - Fifteen replica cells, a start from the cells fully on, a lock wait per supply, a dll bench whose faulty run stops at a rail, and each lever measured on its own.
     - CPU table in the README and the time of the whole ``.ci/run``.
   * - E6
     - A lock band tighter than the allowed static error, and an overshoot taken from zero, let a loop that settles at +22 ps pass the phase error row, never lock, and read 22 ps of overshoot.
     - minor
     - ``lock_ns`` and ``overshoot_ps`` are taken from the settled mean with a 10 ps band.
     - ``tests/test_dll.py`` (a loop that settles at +22 ps locks and shows no overshoot).
   * - E7
     - The planted pump swap leaves the loop unlocked, and a bench that ends in an error catches nothing.
     - minor
     - A loop that never locks prints ``lock_ns`` as the planned run length, and the deck stops once vbn_dl passes 0.6 vdd after a start-up.
     - ``tests/test_dll.py`` (a loop that never locks, a run stopped before the clock gap). The planted fault ``tests/faults/dll_pump_swap.patch`` fails ``dll_startup`` in the fault stage of the sign-off, with each patched run stopped at about 30 ns.
   * - E8
     - A replica cell with a whole tap buffer input on its inner node runs about 2.5 % slower than the line's cells and moves the code-15 instant by about 40 ps.
     - minor
     - The replica's cells are instances of the line's own cell subcircuit, and each output is loaded by an instance of the line's tap buffer.
     - ``delay`` bench, ``mean_step_ps`` against T/15, rows ``delay_step`` and ``delay_span``.
   * - E9
     - rst raised while the clock runs cuts about 1 ns from the code-15 delay within a cycle, a ck_dl phase of about 200 ps against the 1000 ps of dstep.
     - minor
     - rst is a power-up and clock-loss reset only, and q1, q2 and ckout are not valid while it is high and until lock.
     - Start-up sequence in the datasheet.
