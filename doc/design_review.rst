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
     - Logic bench case "preset change while ready" and the offset bench,
       which trims with the long preset loaded.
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
     - duty and offset benches (duty_trimmed, offset_trimmed). The duty row
       misses in 3 of its 12 runs and two offset samples stop with a
       detector error, both listed in signoff/pending.
   * - R5
     - A duty range set by an offset against an RC edge moved by a factor of
       2.5 over the corners.
     - serious
     - 7-bit corrector with at least 30 ps of range and at most 1.2 ps of LSB
       at every corner.
     - dcc unit bench, and the dcc_range row of the model bench at every
       corner.
   * - R6
     - The mean of two searches hid a failed calibration (stuck decision,
       stuck swap, offset beyond range).
     - serious
     - Four check decisions at the end codes before each loop, and at-limit
       when either search ends at an end code.
     - Logic bench cases: stuck decision, stuck swap and offset beyond
       range, each ending with its own error code.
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
     - offset bench, offset_trimmed.
   * - S1
     - The duty code is found once, at reset. A code found at 0 C that
       corrects 20 ps drifts with the load's RC when the junction warms to
       110 C (rsil rises by 37 %), leaving up to 7 ps against 3 ps.
     - serious
     - The corrector's step is set by a ratio of currents, not by an RC, and
       its drift from 0 C to 110 C is budgeted at 1 ps for a 20 ps
       correction. The duty bench adds a point trimmed at the cold corner
       and measured with that code at the slow corner.
     - dutydrift bench, duty_drift row of the project's own configuration
       (trimmed at the cold corner, measured with that code at 110 C).
   * - S2
     - Detector offset uses part of the duty range, so a 29 ps clock error
       with a 30.5 ps corrector stops bring-up with a detector error.
     - serious
     - The corrector is sized for 30 ps plus the 3-sigma detector offset at
       every corner. The logic bench closes the loop at +30 and -30 ps with
       that offset in both signs.
     - dcc_range row of the model bench at every corner, and the logic
       bench cases at +30 and -30 ps with a 3-sigma detector offset in both
       signs.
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
     - offset bench. Each sample's code comes from short block runs under
       the Verilated logic and is checked in one short transient.

3 Findings against the first transistor lane
============================================

The first lane was read as a designer reads netlists and waveforms, with its
block benches rerun at the locked corners and at crossed corners. No binding
row failed. The findings below are faults that the rows did not show, with
the change made and the bench that now covers each one. A finding whose
covering figure still misses stands in signoff/pending with that figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - Internal CML swing followed rsil, 0.21 to 0.48 V over the locked and
       crossed corners, with HBT VCE down to 0.23 V.
     - serious
     - Latches, muxes, clock buffers, net drivers and the level converter
       have rppd loads and fixed tails, and Nx follows the peak-fT current
       at the lowest VCE.
     - headroom bench, swing and cml_vce rows at the four locked corners,
       and the same rows at four crossings in signoff/crossed.toml. The
       bias block holds the unit current within 3.6 % by a copy loop, and
       the locked corners meet every swing row. Some crossings still miss
       by up to 2 %, where rppd's own spread and the unit's residual pull
       the same way, and stand in signoff/pending.
   * - R12
     - The chain clock's delay from cap-loaded buffers moved by 23 ps over
       the corners, leaving 29.4 ps of tap mux margin at slow.
     - serious
     - The delay is three rppd-loaded limiting buffers behind the select
       driver's twin, and the select net feeds the duty replica.
     - lane bench, mux_margin. It misses 40 ps at the fast corner by
       0.8 ps after three recorded attempts and stands in signoff/pending.
       The third trim search on the chain delay is the next step.
   * - R13
     - The level converter's lv pair saw 1.24 to 1.36 V of VDS.
     - serious
     - The cascode base sits one VBE above vdd.
     - headroom bench, lv_voltage_max. The converter's drives run on local
       rails, and the offset DAC, sign and duty code drives are sg13_hv.
       The bias start-up inverter still reaches 1.2609 V at the fast
       corner after three recorded attempts, listed in signoff/pending.
   * - R14
     - Lane energy 64.7 pJ/bit against a 53 pJ/bit budget.
     - minor
     - Follower pairs removed from every latch and mux, one level shift per
       clock net, delay capacitors only where a delay is wanted, chain
       latches at Nx = 2.
     - lane bench, lane_energy, and the README figure.
   * - R15
     - Size reasons quoted fT at VCE = 1 V for devices at 0.25 to 0.5 V and
       a VDSsat from a table without one.
     - minor
     - The device tables cover VCE from 0.4 to 1.2 V, VDS from 0.3 to
       1.2 V with VDSsat, and the tail mirror at the four corners. The CML
       blocks' reasons were read again against them.
     - Reading at the next review. The driver's pairs run past peak-fT
       density at the VCE floor and stand in signoff/pending.
   * - R16
     - The lane cost 7.5 CPU s a launched bit, so CI took 36.6 minutes with
       two benches.
     - serious
     - Kit buffers in place of the launch flip-flops, 160 bits, clocks that
       start while the driver settles.
     - lane bench, cpu_s_per_bit, and the CI time printed by .ci/run. It
       costs 1.8 to 2.5 CPU s a bit on a lightly loaded machine and more
       under the full load of CI, which stands in signoff/pending.
   * - R17
     - The block testbenches could not run from the tree.
     - minor
     - `make block NAME=... CORNER=...` runs any of them through signoff.
     - The make target from a fresh clone.
   * - R18
     - The driver netlist came from a generator, and the tap table was typed
       in three places.
     - minor
     - Hand-written driver with a tail-unit subcircuit and nested binary
       groups. One tap table, channel/taps.txt.
     - launch bench figures equal to the generated netlist's, and reading
       at the next review.
   * - R19
     - An RC-CR quadrature split gives 50 ps only for a sine.
     - serious
     - Not used. The chain delay is rppd-loaded limiting buffers (R12).
     - lane bench, mux_margin.
   * - R20
     - A latch replica in the select path could not drive the select pairs.
     - serious
     - Not used. The duty replica hangs on the select net itself.
     - duty bench, duty_trimmed.
   * - R21
     - 2.3 mA per emitter is past peak fT at the VCE floor.
     - serious
     - rppd loads with fixed tails, Nx set against the peak-fT current at
       the lowest VCE (1.36 mA per emitter at 0.4 V in the kit model).
     - headroom bench, cml_vce_min, and the size reasons.
   * - R22
     - The CPU budget broke its own cap.
     - serious
     - Each bench is budgeted from its measured CPU time, and .ci/run prints
       the CPU minutes of every sign-off run.
     - .ci/run output.
   * - R23
     - A driver HBT reached 1.51 V at ff MOS with wcs passives, 1.26 V and
       0 C.
     - minor
     - The predriver's level shift is 0.27 V across rsil and rppd in series,
       with bleeds on the selector emitters.
     - hbt_vce_design row at the four locked corners and crossed_hbt_vce in
       signoff/crossed.toml.
   * - R24
     - The lane's start depended on its load.
     - serious
     - Smooth supply ramps, a faster bias start-up and clocks that start
       early.
     - The long-channel lane at every corner at 4 ps on the extracted
       driver, and the short channel with its preset. At a 10 ps step limit the slow and fast corners stop
       on a NaN in the HBT thermal limiter, listed in signoff/pending.

4 Findings against the trained slice and the drawn driver
=========================================================

The slice with its logic, link model, trim benches, crossed corners and drawn
driver was read again, with block benches rerun at the slow and fast corners
and the driver extracted once with resistance. No locked row failed. The
table below gives each finding, the change made and the run or bench that
covers it. Where a covering part is not built or its figure still misses, the
entry says so and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R25
     - A preset change during traffic stopped with an offset detector error,
       because the first check decision came 3 clocks after the change,
       while the sense filter still held the traffic's level.
     - serious
     - A rerun from READY sends 1100 and starts the offset loop 5 clocks
       after the change, so its first decision comes 38 ns after the traffic
       has left the pads at typical. The model carries the lane's 3.6 ns
       from d32 to the pads.
     - Logic bench cases preset_change_from_ones and _from_zeros and their
       variants with detector offsets, each ending ready with the offset
       trimmed and checked for 25 ns from the traffic leaving the pads to
       the first decision; directed check of the 8-clock rerun.
   * - R26
     - The check at both end codes took a residual smaller than the
       detector's offset at one end code for a broken detector (-15 mV and
       -47 ps with a 3-sigma detector offset).
     - serious
     - The detector passes when its decision reverses with the swap at one
       end code at least. A stuck or chop-deaf detector still fails.
     - Logic bench cases at -15 mV and -47 ps, ending trimmed; the stuck
       decision and stuck swap cases, ending in errors 2 and 5.
   * - R27
     - At-limit stopped the bring-up, so a -51 ps duty error that the
       corrector brings to -1.58 ps left the offset untrimmed.
     - serious
     - At-limit is a STATUS flag for each loop (duty, chain delay, offset).
       The loop keeps its mean code and the sequence goes on.
     - Logic bench case duty_minus51, ending ready with the duty flag and
       the offset trimmed; directed checks of both flags.
   * - R38
     - Code 0 against the top code in each swap state is the same too strict
       test as R26.
     - serious
     - The reversal at one end code at least of R26.
     - The logic bench cases of R26 and R27.
   * - R28
     - The lane ran ck5g at 50 % duty with no mismatch, so the logic returned
       the mid codes at every corner and the lane checked no trim on
       transistors.
     - serious
     - The lane and the model inside it run with ck5g at 45 % duty, and the
       lane prints the even/odd UI difference on the select net and the pad
       offset at the logic's codes.
     - Rows lane_duty and lane_offset in the .ci/run of bc2fee5: 0.13 to 1.38
       ps and 0.09 to 0.53 mV at duty codes 86 to 96. The offset code stays
       at 31 because the corners carry no mismatch.
   * - R29
     - tx_lane held no sense block, so the select net and the pads were
       lighter than on the chip.
     - serious
     - tx_lane holds both sense paths, the duty replica on the select net and
       the offset filter on the pads, with static chop and sa_clk.
     - mux_margin at every corner: 37.94 ps at fast against 39.19 before, in
       signoff/pending.
   * - R30
     - No fixed chain delay meets the mux margin: 20.8 ps of spread against a
       20 ps window.
     - serious
     - A third search in the logic after the duty loop, with its CHAIN_CODE
       register, at-limit flag, time-out and sense_sel. The chain delay with
       a 5-bit interpolating code (29.8 to 42.6 ps of range, at most 2.00 ps
       a step at the locked corners) and its detector are built, and the
       model closes the third loop on their block runs. The lane does not
       use the chain code yet.
     - Logic bench cases for the third loop against a typed-in plant;
       make block NAME=chain_delay at the four locked corners; the model
       bench's chain_code at every corner. mux_margin and chain_delay_trim
       stand in signoff/pending.
   * - R37
     - An XOR of the select net and one chain-clocked latch has no gain.
     - serious
     - A two-latch toggle whose outputs are combined by an XOR, then an XOR
       with the select net, read through the duty sense path (chain_detect,
       cml_xor and sense_select). Its gain is 37.13 and -42.33 mV/ps at
       typical with chop 0 and 1.
     - The chain sense path bench inside the model bench at every corner.
       The lane does not hold the detector yet (chain_delay_trim in
       signoff/pending).
   * - R31
     - The bias start-up inverter reached 1.2609 V at fast against the 1.26 V
       bound of an sg13_lv device.
     - minor
     - A thick-oxide cascode (sg13_hv_nmos, 24 um, gate on vdd) under the
       start-up NMOS, which keeps nbias settled by 3.6 ns at fast and 3.4 ns
       at slow. The duty, offset and launch decks carry a gmin floor of 100
       pS across every junction, and a duty or offset deck that still fails
       runs again at 1 nS, so that every draw finds its operating point with
       the cascode (design notes, Sections 23 and 26).
     - lv_voltage_max at fast, 1.2600 V with the start-up NMOS at 0.70 V.
       crossed_lv_max at the four headroom crossings, 1.1435 to 1.2600 V.
       The bias block bench at slow and fast. The duty bench at typical,
       12 runs from 0.041 to 1.617 ps, and the offset bench, 8 samples
       from 0.001 to 0.824 mV. The lane at slow, 0 errors in 136 bits and
       203.5 mV of eye.
   * - R32
     - The 1.25 GHz net driver ran at its peak-fT current with its pair at
       0.333 V of VCE at ffmos_wcs_high_hot, and its size comment quoted a
       VCE floor the device does not have.
     - minor
     - The net driver runs at Nx = 4, 1.0 mA an emitter, with an npn13G2
       Nx = 2 diode across its shift resistor that clamps the shift when
       hot (cml_clkdrv_clamp). Every net driver's size comment quotes its
       VCE at slow and at the crossings (design notes, Section 23).
     - Crossed headroom at the four crossings, where the pair keeps 0.4403 V
       at ffmos_wcs_high_hot, and 0.4713 V at slow. crossed_cml_vce_min moves
       to a latch of a 1.25 GHz retimed mux at 0.3720 V and stays in
       signoff/pending, with clkdrv_pair_density for the 2.5 GHz and chain
       net drivers' current density.
   * - R33
     - The drawn driver passed each bit's tail current through single cuts
       and 0.3 um tracks. With resistance extracted it swung 211 mVppd at
       typical against 1059 with capacitance only, and the main tap was not
       monotonic.
     - serious
     - Every tail unit carries its own share of its bit's switch, cut
       straight into a Metal2 ground plane, with TopMetal1 collector lines
       and gnd rails. The layout script sizes each path from its current by
       the kit's current rules and prints its figures.
     - The paths bench of signoff/tx_driver.toml and its six rows (0.378 mA a
       cut, 1.999 mA/um of Metal2 to Metal5, 1.709 mV of drop), the
       references' paths included. make driver-rc gave 1053.7 and 1162.9
       mVppd at typical and slow against 1052.2 and 1181.5 with capacitance
       only before the references' own paths were sized, and 1024.7 and
       1147.6 against 1052.1 and 1181.6 (2.6 and 2.9 % low) after, with the
       main tap monotonic in both. The last shortfall and the script's length
       stand in signoff/pending.
   * - R34
     - The driver's on segments sat at 0.388 V of VCE at slow, and off
       segments at 0.14 V with their base-collector junctions forward.
     - serious
     - Each tap's predriver is sized for the bases it drives (12, 8.4 and 6
       mA) with a level shift of 0.30 V on the main and first post-cursor
       taps and 0.32 V on the others, which keeps the on segments over 0.4 V
       without taking the largest VCE past 1.4 V. Off segments are bounded by
       their base-collector bias, under 0.715 V, where the kit model passes 1
       uA at 110 C.
     - Rows driver_vce_on_min and driver_vbc_off_max at the four locked
       corners and at the headroom crossings: 0.4154 V and 0.3326 V at worst.
       The high level sits 0.33 V under vcc at typical and 0.43 V at slow,
       not 0.4 V at every corner, because of that window.
   * - R35
     - The tail of an off tap whose inputs toggle reached 1.4058 V at
       ssmos_bcs_high_hot, where the static all-off point gave 1.3652 V.
     - serious
     - The launch bench adds a long-preset point with every tap toggling, and
       its VCE figure is the largest over its three points. The pending text
       of crossed_path_vce_max says what was measured.
     - hbt_vce, hbt_vce_design and their crossed rows: 1.3534 V at
       ssmos_bcs_high_hot on the long-preset point.
   * - R36
     - Crossed headroom rows left out ffmos_wcs_high_hot, which the headroom
       bench already ran, and no crossed row read the predriver swing.
     - minor
     - Every crossed headroom row runs at the four crossings that the bench
       runs, and crossed_predriver_swing_low and _high hold the predriver.
     - signoff run signoff/crossed.toml. The level converter, duty corrector
       and predriver swings miss at the high-supply ff MOS crossings and
       stand in signoff/pending.
   * - R39
     - An off segment cannot reach 0.4 V of VCE within the 24 mA and 1.4 V
       bounds.
     - serious
     - The bound of R34 on the base-collector bias.
     - driver_vbc_off_max at every locked and crossed headroom corner.
   * - R40
     - A current-density rule alone allows 14 to 32 mV of drop over four via
       levels against the tail units' 0.2 V of degeneration.
     - serious
     - Each path is also sized for at most 4 mV from a tail unit to the gnd
       rail at the kit's high-corner via and sheet resistances.
     - The drop row of the paths bench, 1.709 mV, and the make driver-rc run
       of R33.
   * - R41
     - Time-outs at twice the idle CPU time fail under the load already
       measured.
     - minor
     - Every bench's time-out is at least three times the largest CPU time of
       one of its runs in the fresh-clone .ci/run of 66df80e.
     - The minutes of each bench in the configurations.
   * - R42
     - The pin tables left cmp_vld and bias_ok undriven and hid the chain
       loop's error 8 on tx_lane.
     - minor
     - Datasheet Section 3.3 gives each connection.
     - Block runs of strongarm and bias. The logic has not run on tx_lane.
   * - R43
     - The drawn driver's ground plane had 0.4 um slits between strips wider
       than 10 um over runs of more than 10 um, under the 0.6 um of Mn.f.
       The kit's deck measures Mn.f between separate shapes only, and a slit
       is a notch of one shape, so signoff's DRC passed it.
     - serious
     - The slits are 0.6 um, the rule's space (SLIT in layout/tx_driver.py).
     - None in CI, since the kit's deck does not measure a notch against
       Mn.f. make layout passes DRC and LVS with the wider slits.
