.. =============================================================================
.. design_review.rst    Review findings against the BUDIQ plan
.. =============================================================================

=====================
BUDIQ design review
=====================

1 Findings
==========

The plan was read by reviewers who had no part in it, working concrete cases by
hand against the kit's model cards. A second reading of the plan against the
specification added the cases S1 and S2. Each finding is listed below with its
failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two follower inputs, a plate, the switch and wiring put 25 to 40 fF on Y,
       which costs 3 to 5 degrees that no trim removes (27 to 31 dB at typical
       and slow_hot).
     - high
     - Balancing rppd r' = R + R_L between the capacitor branch and the second
       drive follower, so Y is the loop's resistive midpoint and its
       capacitance only scales Q.
     - The irr bench with 50 fF loads at every corner and 20 seeds (row
       image_rejection), and one typical run with r' shorted in the design
       notes.
   * - R2
     - With the well on a follower output, the varactor only depletes and
       stops near 195 fF at slow_cold and 5.35 GHz, against 228 fF needed.
     - high
     - Varactor between two cap_cmim, gate from VC and well from the
       vss-referenced vw of budiq_bias, sized so the needed C lies inside the
       reach of VC at every corner. VC is scanned over its whole range.
     - The irr bench prints each subband's VC and the count on a rail; C(VC)
       at each corner in the design notes.
   * - R3
     - The capacitor branch's loss leads Q by 1/Q_C, 0.8 to 1.5 degrees, and
       rfmode=0 hides the gate resistance.
     - high
     - rfmode=1 on every RF device, varactor sized for Q of 60 or more.
     - The irr bench (row image_rejection); the branch Q at each corner in the
       design notes.
   * - R4
     - A sized follower makes the RLC section cost 4 to 5 dB, and the gain at
       slow_hot falls to 3 to 5 dB.
     - high
     - About +25 dB in the LNA, budgets from sized devices with a slow_hot
       column.
     - The ac bench at every corner (rows gain_i, gain_q) and the wake bench
       (rows function_typical, function).
   * - R5
     - Two output followers per output add 150 to 430 ohm of noise resistance
       at each tap, so NF reaches 6.4 to 7.3 dB at slow_hot.
     - high
     - Gain ahead of the taps, output followers neither wider nor hungrier.
     - The noise bench at every corner (row noise_figure).
   * - R6
     - The well followed vdd, so 40 mV of supply shake cost about 1.5 % of
       amplitude per 10 mV.
     - medium
     - vss-referenced vw. The irr bench holds the trimmed VC while vdd steps
       by 30 mV each way.
     - The irr bench's supply steps (row image_rejection).
   * - R7
     - A dead macro still gives ``|Q/I| = 1/wRC``, so the irr bench could print
       30 dB or more for a bias at zero current.
     - medium
     - The irr bench prints the bias current and the gain and gives no irr_db
       for a failed run, a reference below 10 uA or a gain below 0 dB.
     - tests/test_irr_dead.py runs the irr bench with the bias enable held
       low and expects no irr_db.
   * - R8
     - Power-down acting only on clock edges leaves 13 mA on with the clock
       stopped or through a supply ramp.
     - medium
     - pd clears the sequencer's flip-flops asynchronously, only the release
       is synchronised.
     - The logic bench on the RTL and the gate netlist: pd with the clock
       stopped high and low, a pd pulse shorter than a cycle, pd in each
       phase of the wake-up, pd high from power-up with rst_n unknown and no
       clock, rst_n falling mid-sequence, and no rising edge of the gated
       clock while pd is high. A high phase in progress when pd rises ends
       with the clock's own fall, as the latch of any glitch-free clock gate
       makes it, so only a rising edge counts as a failure. The standby
       bench runs with the clock stopped.
   * - R9
     - Cascode gates pulled to vdd in power-down leave a second zero-current
       state when en rises at slow_cold.
     - medium
     - Cascode gates to vss in power-down, start-up into the NMOS side.
     - The startup bench releasing en from the fully pulled state at every
       corner (row bias_startup), and the planted fault that disables the
       start-up.
   * - R10
     - Toggling flip-flops draw about 10 uA in power-down at fast and 85 C.
     - low
     - The sequencer's clock is gated by the kit's sg13g2_lgcp_1 while pd is
       high.
     - The standby bench (stretch row powerdown_current).
   * - R11
     - The wake transient takes 4 to 8 minutes a corner and irr 30 to 50
       core-minutes.
     - low
     - The wake bench saves only the nodes that its measures read, and faults
       aim at short benches.
     - The run time that .ci/run prints.
   * - S1
     - Ready can rise before gain and I/Q phase have settled while every row
       still passes, because settle_ns alone is judged against 300 ns.
     - medium
     - The wake bench withholds settle_ns, so that row wake_time fails, at any
       corner where ready rises before the output has settled.
     - tools/wake_settle.py in the wake bench at every corner.
   * - S2
     - An alterparam and reset loop over VC can redraw the kit's mismatch at
       each step, so the trim picks the luckiest of many samples.
     - medium
     - VC and vdd are stepped with alter on their sources, never alterparam
       and reset. The fine scan repeats the first coarse VC, and the supply
       steps repeat each trimmed VC, and both must reproduce the phasors of
       the earlier run.
     - tools/budiq_bench.py and tools/irr_bench.py fail the run when a
       repeated VC gives other phasors. tests/test_trim.py checks the trim
       against a known answer.

2 Findings on the first cut
===========================

The first cut was read and re-simulated at single corners, and the fixes
were read once more before they were built. The findings and the fixes as
built are listed in the following table. The later findings D1 to D3, on
the fixes themselves, are folded into the rows they changed.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Both RF pins driven in phase reach I with 1.23 times and Q with 0.57
       times the differential gain at typical, because the LNA's load does
       not load common mode and its pair has no shared source impedance.
       A current-source tail lacks headroom and gives a negative input
       resistance (D3).
     - high
     - The source inductors meet at a tail node with a 5 nH tail inductor,
       resonated near the band by a cap_cmim, and the differential load is
       split with a centre tap grounded at RF. The reference diode sits on
       the tail, so its DC drop is in the mirror.
     - Own rows common_mode_i and common_mode_q (at most -6 dB) and
       common_mode_input_resistance (positive from 0.1 to 40 GHz) in the ac
       bench at every corner, and the record of a source 1 dB and 5 degrees
       out of balance in the design notes.
   * - C2
     - The varactor well shares charge with vw's 0.5 pF and then settles
       through 20 kohm, so image rejection at ready is 29.1 dB at typical
       while gain and phase pass.
     - high
     - vw comes from a buffer with a PMOS pass device, stacked on a diode so
       that the precharge switch conducts at slow_cold, and the drive tails'
       bias settles before precharge ends. Precharge now starts one cycle
       after the bias and lasts 17 cycles, because a later start let the
       drive tails' turn-on pull the well 0.18 V below ground through Cm2 at
       slow_hot. It ends once the bias has settled at slow_cold.
     - Own rows well_precharge (startup bench, at most 2 mV at the end of
       precharge and 40 ns later) and image_rejection_at_ready (wake bench,
       at least 30 dB from ready on, against an awake copy's settled record).
   * - C3
     - At -20 dBm the loop's peak current exceeds the drive tails' current at
       slow_cold, the drive followers cut off, and image rejection falls to
       25.1 dB. The drive tails must carry 1.5 times the loop's peak current
       at -30 dBm and stay saturated at its peak (D1).
     - medium
     - The maximum input is stated as -30 dBm, the receiver maximum input
       level of IEEE 802.11a, and the drive tails are checked there.
     - The large-input record (``make records-level``) at typical, slow_hot
       and slow_cold in the design notes.
   * - C4
     - The output followers' tails had 9 mV above saturation at slow_cold and
       none at slow_hot, and no transistor tail fits under a gate at vbo
       (D2).
     - medium
     - The output followers have 300 ohm rppd tails, which need no headroom.
     - The noise and ac benches at every corner, and the operating-point
       record of the drive tails in the design notes.
   * - C5
     - Bias mirrors in triode at slow_cold, xmpw and xmpbo in triode at
       slow_hot, and vw moving 0.54 V per volt of vdd.
     - medium
     - Mirror units of W/L 120, a cascode drop that grows when cold, vw and
       vbo from feedback buffers. The LNA's bias output is uncascoded
       because its level rose with the tail of C1.
     - The loop bench prints dvw_dvdd and dvbo_dvdd at every corner, and the
       phase margin of each buffer (row bias_amplifier_margin). The headroom
       record is in the design notes.


3 Findings on the changed design
================================

The changes for C1 to C5 (the LNA's tail and centre-tapped load, the rppd
output tails, the new bias block, the longer varactor gate with its trim in
10 mV steps, and the drawn core) were read by one reviewer who had no part in
them, working from the specification and the design as built. The reviewer
simulated variants of the project's own benches on the extracted core and
measured the layout. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The capacitor branch carried about 39 ohm of wiring (Magic's
       resistance extraction of the drawn core), which the capacitance-only
       extraction leaves out. It leads Q by about 12 degrees, and the
       trimmed image rejection falls to 18 to 21 dB at every corner.
     - high
     - The Y and Z taps sit at the plates of Cm1 and Cm2, and the varactor's
       gates and wells reach the plates through full via arrays and wide
       straps.
     - Own row branch_resistance of signoff/budiq_qgen.toml (at most 1 ohm,
       from tools/branch_resistance.py on the drawn core).
   * - E2
     - At fast_cold the phase error after trim rose to 2.4 degrees at
       5.35 GHz, and the worst of 20 seeds left 30.9 dB, because r' was
       balanced before the layout and the LNA's tail changed the drains'
       common-mode response.
     - medium
     - r' and the varactor multiplier were re-centred on the extracted core
       at every corner (design notes, section 1).
     - The irr bench over 20 seeds at every corner (row image_rejection).
   * - E3
     - The varactor's n-well junction to the substrate (about 36 fF) is in
       neither the kit's MOS model nor the extraction, and w is not at AC
       ground. Added at fast_cold it takes the worst seed below 30 dB.
     - medium
     - The benches add the junction at w with the kit's deep n-well diode
       as a stand-in, sized to the drawn well. r' and the varactor are tuned
       with it in place.
     - Every bench that includes benches/core_fixture.inc, and the wake
       bench. tests/test_layout.py checks the size against the drawn well.
   * - E4
     - At slow_hot the 5.30 GHz subband trimmed on the flat end of C(VC),
       where 10 mV moves the amplitude by 0.01 %, and the rail count did not
       show it.
     - medium
     - A trim where the amplitude ratio's slope is below a tenth of its
       steepest counts as on a rail, and the varactor multiplier was set so
       that no corner trims there.
     - rail_subbands of the irr bench and vc_on_rail of the decks
       (tools/budiq_bench.py), with tests/test_trim.py.
   * - E5
     - The startup bench did not finish within 30 minutes on the extracted
       core at slow_cold, so bias_startup and well_precharge went unmeasured.
     - medium
     - The bench's time step is no longer held at 0.5 ns over its 6 us.
     - The run time of the startup bench in CI.
   * - E6
     - The ibias output cascode sat 12 mV inside triode at slow_hot after the
       LNA's tail raised ibias.
     - low
     - The ibias output is uncascoded.
     - The headroom record in the design notes.
   * - E7
     - The large-input record probed a device that the extraction renames,
       and no record was kept.
     - low
     - The record runs on the schematic and says so, and both records are
       kept in doc/records.
     - ``make records-level`` and ``make records-crossed``.
   * - E8
     - A trim kept from 27 C leaves 30.3 dB at 85 C at typical, because the
       trimmed VC moves by about 0.7 mV/K.
     - low
     - VC must be trimmed again after a temperature change of about 30 K,
       which the README states.
     - Not covered by a bench. The figure comes from the reviewer's runs.


4 Findings on the model, the sequencer's checks and the datasheet
==================================================================

The real-number model, its command bench, the sequencer's bench and the
datasheet's generator were read against the specification and run at the
typical corner and at the corners named below. The findings are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model left the closed precharge switches out of its RF path, so
       it gave the full gain while pre was high. On transistors the closed
       switches take 1.8 dB off the gain to I at typical (model bench,
       pre_gain_i_db -1.796, extracted core with the schematic LNA and
       bias), so the model's gain during precharge was not the
       transistors'.
     - medium
     - benches/model_precharge.sp measures each output with the switches
       closed against open, and the model scales its outputs by that ratio
       while pre is high.
     - The model bench at every corner (row model_agreement, and the
       printed pre_gain_i_db); tests/test_model_sv.py.
   * - M2
     - The model's sweep over VC held precharge closed so that the
       varactor's gate followed each step at once. With M1 in the model the
       records would have shown the loaded response.
     - medium
     - Precharge closes for 40 ns after each VC step and opens again before
       the points are taken.
     - ``make records-model`` (doc/records/model_vc.rst), and the model
       bench's table of image rejection against VC, model against
       transistors, which the datasheet plots.
   * - M3
     - The model's wake-up testbench held the sequencer's edge times typed
       in. When precharge was retimed (one cycle after bias_en, 17 cycles)
       they went stale, and the model's settling time was taken for a
       schedule that the RTL no longer made.
     - medium
     - The sequencer RTL, with the kit's clock gate model, drives the model
       in that testbench, from pd's release with a 100 MHz clock, and the
       bench prints ready's time as model_ready_ns.
     - tests/test_model_params.py (ready 245 ns after the release); the
       model bench at every corner (its settle_ns). The logic bench runs
       the RTL and the gate netlist around the model (row sequencer_bench).
       The startup deck drives en and pre itself, and tests/test_decks.py
       holds its precharge window and well readings to the RTL's counts.
   * - M4
     - The model's wake-up block deck (benches/model_settle.sp) stopped at
       slow_hot on the varactor well's junction diode, which the loop's
       fall takes 0.17 V below vss.
     - low
     - The deck leaves the diode out (0.03 pF of the well's 6 pF) and keeps
       its own precharge timing. The macro's benches keep the diode.
     - The wake bench with the diode at every corner (row wake_time). The
       model's timing is not checked against a deck with the diode.
   * - M5
     - The model's block decks characterised the LNA, the followers and the
       precharge switches at the fixture's VC of 0.6 V, not at the trim, so
       the load on each block was not the trimmed one.
     - low
     - The model bench trims VC first and runs the block decks at the
       trimmed VC. The capacitor branch alone is tabulated over VC.
     - Row model_agreement at the trimmed VC at every corner; the VC is
       written in the parameter file's header.


5 Findings on the release
=========================

The release was read as a designer reads it and simulated at single corners
in cases that no bench applied: low-loss supply grids, the gain chain, a trim
held over temperature, pads and bond wires, and unequal mixer loads. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the supply fed through 0.2 ohm and 50 pH, a low-loss on-chip
       grid, the macro's 20 pF of decoupling resonated near 4.9 GHz, and
       image rejection trimmed with that feed in place fell to 28.1 dB at
       fast_cold and 31.3 dB at typical. The error is in phase, so no trim
       removes it.
     - high
     - The decoupling carries 1.5 ohm in series (one rppd behind its four
       cap_cmim), which damps the grid's resonance. The grid bench
       gives 40.0 to 42.6 dB over the four corners, where the undamped
       decoupling gave 28.1 dB at fast_cold (design notes, section 2.12).
     - Own row supply_grid (grid bench, at least 30 dB at every corner):
       VC trimmed for every subband with the fixture's feed and with
       0.2 ohm and 20, 50 and 200 pH in place. ``make records-grid`` runs
       it over 20 mismatch samples at fast_cold.
   * - F2
     - r' of 395 ohm was taken to cost 4 to 6 dB of gain against its
       first-order value, by an ideal-element calculation, and the LNA's
       gain that makes it up sets IIP3 at -14.7 dBm.
     - medium
     - None to the loop. On the extracted core the present loop with r' at
       110 ohm gains only 0.8 dB and trims 22 dB. The two followers on Y and
       L resonate, and R carries about 2.7 times the current of r', so r'
       costs little gain. The loop with L beside C gave 10.55 dB against
       10.60 dB. IIP3 was taken as far as three recorded attempts allow
       and stays missed (design notes, section 2.11).
     - The gain-chain record (``make records-chain``), the stretch row iip3
       and the level record to -20 dBm (``make records-level``).
   * - F3
     - A VC trimmed at 27 C leaves 28.8 dB at -40 C and 32.6 dB at 85 C at
       typical.
     - medium
     - vw falls with the varactor's threshold (about -0.5 mV/K), because
       its level device's VGS is multiplied by 1.33 in place of a diode and
       a PTAT drop. The trimmed VC now drifts by -0.26 to 0.41 mV/K against
       0.12 to 0.73 mV/K, and a trim held from 27 C gives 37.1 dB or more
       at -40 and 85 C (design notes, section 2.15). E8's re-trim rule
       is no longer needed.
     - Own row temperature_hold (temp bench at typical, slow_hot and
       fast_cold: VC trimmed at 27 C, held at -40 and 85 C, at least
       30 dB). ``make records-temperature`` gives the trimmed VC against
       temperature and the held trim over 8 mismatch samples at slow_hot.
   * - F4
     - With the kit's pad, ESD diodes and a 1 nH bond wire on each RF pin,
       S11 is -10.5 dB at typical and -10.1 dB at fast_cold.
     - low
     - Lg from 3.3 to 2.7 nH, which centres the match between the bare pins
       and the pins behind a pad and a bond wire. With them S11 is -16.6 dB
       or less at every corner, and -15.4 dB or less at the bare pins
       (design notes, section 2.16).
     - ``make records-package`` (ac, noise and irr benches behind
       benches/package.inc at every corner); the row s11 at the bare pins.
   * - F5
     - The I pair loaded 5 % more than Q leaves 35.3 dB against 37.5 dB at
       typical.
     - low
     - None to the circuit. The datasheet states the allowed difference
       between the I and Q mixer loads, 10 % of the 60 fF load, from a
       record that trims with the loads apart by 5 and 10 % both ways
       (35.3 dB or more at every corner on the nominal sample).
     - ``make records-loads`` (load bench at every corner).
   * - F6
     - The datasheet named the sign-off run by a folder of the machine that
       made it, and two tools fell back to a fixed kit path when PDK_ROOT
       was unset.
     - low
     - The datasheet names a run by its command and commit. Every tool
       stops with a message when PDK_ROOT is unset.
     - tests/test_datasheet.py (no absolute path in the generated text) and
       tests/test_kit.py (PDK_ROOT unset).
   * - F7
     - The documents did not name the well diode (ddnwpsub at w) that every
       bench of image rejection adds, so a simulation without it misses
       their figures.
     - medium
     - Datasheet sections 4 and 7 and the README name it.
     - Documents only.
