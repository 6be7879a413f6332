..  --------------------------------------------------------------------------
..  design_review.rst: findings against the glowtap plan
..  --------------------------------------------------------------------------

====================================
glowtap design review of the plan
====================================

1 Scope
=======

The plan was read by reviewers who had no part in it and who got only the
requirements and the plan. They worked concrete cases through it without
simulation. Every finding was checked against the kit's model files and the
plan was changed. No limit was eased. A second reading of the changed plan
found the cases S1 to S4.

2 Findings
==========

The table below gives each finding, its severity, the fix in the plan and the
bench or run that covers it. Where the covering part is not built yet, the
entry says so and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Even and odd 5 Gb/s streams change together, but the chain's retime
       latches sampled them 100 ps apart, so PRBS7 was sent out of order at
       one skew in two.
     - serious
     - Both streams are captured on the same chain clock edge, one latch on
       the even stream and two on the odd. The tree's retimed muxes use the
       same three-latch form.
     - lane bench, lane_bits and lane_errors at every corner. The skew sweep
       of `make sweep` is not built yet.
   * - R2
     - The offset loop ran with every tail off, so the driver's own offset
       was never trimmed and a preset change kept a stale code.
     - serious
     - The preset loads before the trims, and a preset change reruns the
       offset loop.
     - Not built yet (logic and offset benches), listed as pending.
   * - R3
     - An off tail left about 1.8 V across a base-switched HBT tail
       (BVCEO 1.4 V).
     - serious
     - Every tail is switched in its emitter leg. Every HBT is held between
       0.4 V and 1.4 V in the on, off and reset states.
     - launch bench, hbt_vce at FFE off and with every tail off.
   * - R4
     - The sense followers sat outside the swap, leaving 3.7 mV (sigma) of
       follower mismatch against a 0.7 mV budget.
     - serious
     - The swap encloses the replica, filter, followers and StrongARM.
     - Not built yet (duty and offset benches), listed as pending.
   * - R5
     - A duty range set by an offset against an RC edge moved by a factor of
       2.5 over the corners.
     - serious
     - 7-bit corrector with at least 30 ps of range and at most 1.2 ps of LSB
       at every corner.
     - dcc unit bench. The dcc_range row of the model bench is not built yet.
   * - R6
     - The mean of two searches hid a failed calibration (stuck decision,
       stuck swap, offset beyond range).
     - serious
     - Four check decisions at the end codes before each loop, and at-limit
       when either search ends at an end code.
     - Not built yet (logic bench), listed as pending.
   * - R7
     - Trim benches of 4.8 us on the driver would take about 1,500 CPU
       minutes.
     - serious
     - Three-pole sense filters near 130 MHz and short steps. Every bench is
       budgeted from the measured CPU time per simulated ns.
     - CPU seconds per simulated ns of the lane and launch benches are
       recorded in the README.
   * - R8
     - A tap mux let go of a stream as that stream changed, with about 10 ps
       of margin.
     - serious
     - The chain runs on a delayed copy of the select clock, so each chain
       output changes in the middle of its deselected half.
     - lane bench, mux_margin row of the project's own configuration. It
       misses 40 ps at the slow and fast corners and stands in
       signoff/pending.
   * - R9
     - With 50 ohm of back-termination the fast corner left 0.79 Vppd at the
       UI centre.
     - minor
     - 55 ohm back-termination, and the launch figure is the settled swing.
     - launch bench, launch_swing.
   * - R10
     - A one-pole sense filter left a ripple that the decisions sample at a
       fixed phase.
     - minor
     - Three-pole filter.
     - Not built yet (offset bench), listed as pending.
   * - S1
     - The duty code is found once, at reset. A code found at 0 C that
       corrects 20 ps drifts with the load's RC when the junction warms to
       110 C (rsil rises by 37 %), leaving up to 7 ps against 3 ps.
     - serious
     - The corrector's step is set by a ratio of currents, not by an RC, and
       its drift from 0 C to 110 C is budgeted at 1 ps for a 20 ps
       correction. The duty bench adds a point trimmed at the cold corner
       and measured with that code at the slow corner.
     - Not built yet (duty bench), listed as pending.
   * - S2
     - Detector offset uses part of the duty range, so a 29 ps clock error
       with a 30.5 ps corrector stops bring-up with a detector error.
     - serious
     - The corrector is sized for 30 ps plus the 3-sigma detector offset at
       every corner. The logic bench closes the loop at +30 and -30 ps with
       that offset in both signs.
     - Not built yet (dcc range over corners, logic bench), listed as
       pending.
   * - S3
     - The retime rule let tree data reach the transparent even retime latch
       on the tap mux select edge, so the pre-cursor's even bits were late.
     - serious
     - Tree data must settle at least 90 ps before the retime sampling edge
       and hold 50 ps after it, at every corner.
     - lane bench, retime_setup_ps and retime_hold_ps rows of the project's
       own configuration.
   * - S4
     - The offset bench budgeted at the driver bench's CPU cost is 350 CPU
       minutes, 44 minutes a run against the 30-minute limit.
     - serious
     - In CI each sample's code is found from short block runs with the real
       search logic, and the trimmed offset is checked in a transient of
       about 60 ns. The full transistor search becomes a recorded sweep.
     - Not built yet (offset bench), listed as pending.
