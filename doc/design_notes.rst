.. =============================================================================
.. design_notes.rst    Design failures met on BUDIQ, with cause and fix
.. =============================================================================

===================
BUDIQ design notes
===================

1 Failures and fixes
====================

Each design failure met so far is listed below in the order it was found. All
runs are schematic simulations of the first cut at the typical corner unless a
corner or the extracted core is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - LNA gain 20 dB and NF 3.4 dB in the first cut.
     - One 400 um RF instance per side. The rfmode=1 card adds about 40 ohm
       of gate resistance to every instance, whatever its finger count, and
       the device's Cgs was too large for the match.
     - Ten 15 um cells in parallel per side (150 um). NF 2.35 dB, gain 25 dB
       in the LNA's own bench.
   * - LNA drew 2.42 mA per side with a mirror ratio of exactly 25.
     - The series loss of Ls degenerates the input at DC, and the reference
       sees another drain voltage.
     - Reference width trimmed to 5.8 um (ratio 25.9).
   * - LNA precharge switch 4.8 kohm at slow_cold.
     - The 0.66 V gate bias leaves an NMOS switch 0.42 V of drive at 1.08 V.
     - Transmission gate with a 12 um PMOS (1.8 kohm at slow_cold).
   * - Output followers showed a gain above 1.
     - RF coupled through the tail gates into the undecoupled vbn line.
     - Separate RC-filtered copies of vbn for the drive and output tails.
   * - Output tails starved at vbo = 0.8 V (sources at 0.07 to 0.18 V).
     - The follower needs about 0.7 V of VGS at 0.75 mA.
     - vbo raised to 0.95 V at typical.
   * - Needed branch C spread (1.47:1 over corners and subbands) exceeded the
       first varactor's range (1.43:1).
     - Shunt plate capacitance and the series cmim dilute the varactor.
     - Cm1 = 3 pF, Cm2 = 6 pF, gate length 0.135 um, vw = 0.85 V.
   * - With r' = 110 ohm (R plus the inductor loss) the generator's own bench
       showed 3.9 to 4.1 degrees of phase error (IRR 29 dB).
     - About 60 fF on Y against a 210 to 280 fF branch, and the branch loss,
       are second-order terms that the first-order balance leaves out.
     - r' raised to 195 ohm in that bench.
   * - In the whole core r' = 195 ohm left -2.1 to -3.0 degrees and only 33 dB
       at the 5.20 GHz subband.
     - The drive followers' output impedance, which lies in the loop, depends
       on the LNA's drain impedance at their gates. The generator's bench
       drove them from 400 ohm.
     - r' retuned in the whole core by a sweep of its length (3.58 to 13 um):
       5 um (about 137 ohm) gives +0.3 to -0.4 degrees over the band and
       49.8 dB at the 5.20 GHz trim.
   * - Varactor precharge took 177 ns at slow_cold.
     - 0.5 um switches against the 49 kohm gate bias node.
     - 2 um NMOS and 4 um PMOS switches (45 ns).
   * - Bias start-up after en reached only 53 uA at 60 ns.
     - The cascode-bias diode pulled the PMOS cascode gates high before its
       sink carried current.
     - A kick signal, high in power-down and while starting, clamps the
       cascode gates to vss.
   * - dvw/dvdd of 0.24 V/V in the first bias cut.
     - The drain of the ratio-4 device followed vdd.
     - NMOS cascode with a regulating amplifier (0.011 V/V for the I*R
       level). The start-up lifts that cascode's gate while starting.
   * - vw as a PTAT current into rppd spread from 0.40 V (slow_cold) to 0.67 V
       (slow_hot), below the 0.75 to 1.1 V that keeps every trim off the VC
       rails.
     - A constant-gm current times a resistor of the same kind is roughly
       proportional to absolute temperature.
     - vw is now a VGS plus a PTAT drop, like vbo: 0.77 to 0.93 V over the
       four corners. The uncascoded source gives up some supply rejection on
       vw, which the irr bench's supply steps judge.
   * - The core drew 12 uA two microseconds after en fell at typical.
     - The LNA's gate bias node discharged only through its own mirror diode,
       so the input pair stayed weakly on.
     - A switch pulls ibias to vss in power-down.
   * - With a supply of 1 ohm and 0.5 nH, the core lost its image rejection
       (18.6 dB after trim) and 1.8 dB of gain in the ac bench, and
       oscillated near 6.07 GHz in a transient.
     - The LNA's cascode gates sat on vdd, and 6 pF of decoupling behind
       the supply's inductance left vdd far from an AC ground at 5.2 GHz.
       The earlier r' of 137 ohm had been tuned against that supply.
     - The cascode gates take vdd through a 10 kohm and 2 pF filter, the top
       level carries 20 pF of cap_cmim across the supply, and r' was swept
       again (6 to 11.5 um): 8.5 um (about 228 ohm) gives 46.8 dB at the
       5.20 GHz trim. No oscillation was seen in a 25 ns transient after
       the change.
   * - The wake bench gave 6.3 dB of gain where the ac bench gave 8.8 dB.
     - Gear integration at 12 ps steps damps the 5.2 GHz tone by 2.2 dB.
     - The RF transients use trapezoidal integration (8.52 dB against 8.64 dB
       at 4 ps in a check of the core alone).
   * - NF rose to 6.83 dB at typical after r' grew to 228 ohm.
     - The output followers and their tails, which the LNA's gain must
       bury, make most of the noise (section 2.3).
     - The LNA's differential load xr3 was lengthened from 4 to 8 um: gain
       from the pins to I 11.0 dB, NF 5.42 dB, S11 -22.9 dB and the trimmed
       image rejection unchanged at the 5.20 GHz subband (typical).
   * - The wake bench trimmed VC with the bias off.
     - With pd low and no clock edge the sequencer's registers are bistable,
       and the operating point settled in the reset state despite a nodeset.
     - The VC scan runs on an awake replica of the core with its own supply,
       and the macro shares that VC.
   * - Bias mirrors xmp1, xmp2, xmpib and xmpbn ran 21 mV inside triode at
       slow_cold (0.125 V against 0.146 V of vdsat) and 24 to 28 mV at
       slow_hot.
     - Mirror units of W/L 20 had 0.15 to 0.22 V of vdsat. The cascode bias
       drop came from the PTAT current alone, which falls by 40 % from
       slow_hot to slow_cold, while xmpc2 and the ibias cascode bound it
       within 50 mV at slow_hot.
     - Mirror units of W/L 120 (30 by 0.25 um), and a drop made by a
       weak-inversion PMOS diode (xmpcd) that shares the branch current with
       an rppd (xrcp), so that the drop grows when cold. Every current source
       keeps 67 mV or more at both slow corners (section 2.4).
   * - A resistor from pcasc to vss, tried first to flatten the drop over
       temperature, raised dvw/dvdd to 0.039 V/V at fast_cold.
     - Its current followed pcasc, so pcasc moved with only 0.6 of vdd. At
       1.32 V the larger drop pushed xmpc2 into triode and unbalanced the
       core's mirror.
     - The drop is made only by elements in series from vdd, so pcasc
       follows vdd.
   * - xmpw and xmpbo in triode at slow_hot, with vw moving 0.54 V and vbo
       0.71 V per volt of vdd.
     - vw and vbo sit within 0.17 and 0.13 V of vdd at slow_hot, which leaves
       no room for a cascoded source.
     - Each comes from a buffer. A sense PMOS compares the output with a level
       built up from vss, two mirrors fold its current onto the gate of a PMOS
       pass device, and the pass may enter triode. dvw/dvdd is 0.005 to
       0.010 V/V over the corners (section 2.5).
   * - The first buffer, a flipped voltage follower, left its sense device in
       triode at typical and fast_cold.
     - The sense drain was the pass gate, which sits one VSG below vdd and so
       climbs towards the output as vdd rises.
     - The sense current goes down into an NMOS diode and is folded back up
       by a PMOS mirror, so the pass gate no longer sets the sense drain.
   * - The buffers had 10 to 13 degrees of phase margin at typical.
     - The sense device's gate capacitance (about 0.7 pF) carried the output
       onto its 13 kohm reference, a second pole near 15 MHz, below the
       80 MHz crossover.
     - The reference is held by 1.5 pF, the sense device is shortened to
       0.5 um, and 2.5 to 3 pF on the pass gate brings the crossover down to
       25 to 61 MHz: 61.9 degrees or more at every corner, with precharge open
       and closed (section 2.5).
   * - vbo reached 1.03 V at slow_hot, which left the pass 40 mV, and
       dvbo/dvdd rose to 0.18 V/V.
     - A diode VGS and a PTAT drop each rise by 35 mV or more from typical to
       slow_hot, so no mix of them keeps vbo at 0.95 V at typical and below
       0.98 V at the slow corners.
     - vbo is 0.91 V at typical and 0.98 V at both slow corners, with a
       240 um pass: 86 mV of pass headroom and 0.018 V/V at slow_hot.
       gain_i_db is 8.4 dB at typical and 8.1 dB at slow_cold.
   * - The varactor well ended precharge 11 mV short of its settled level at
       slow_cold, and an ideal source in place of vw left it 12 mV short.
     - At slow_cold vw was 0.80 V. The PMOS half of the precharge switch
       (xm_pre_w_p) then has about 0.25 V of overdrive, some 2.6 kohm against
       the well's 6.1 pF, and the NMOS half is off.
     - vw is stacked on a weak-inversion NMOS diode (xmw_level), whose VGS
       rises when cold: vw is 0.94 V at slow_cold against 0.86 V at typical,
       and the well ends precharge within 0.13 mV. With the earlier vw, a
       12 um PMOS switch gave 0.7 mV.
   * - At slow_hot the well drifted 2.4 mV in the 40 ns after precharge.
     - The drive tails' bias was still settling through the generator's
       5.3 kohm and 3 pF filter, and Z, and the well with it through Cm2,
       followed the drive followers.
     - The vbn reference carries eight units (200 uA) into four tail units,
       which shortens that time constant: 0.5 mV 40 ns after precharge.
   * - Supply current in power-down rose from 7.3 to 9.0 uA at the fast
       corner and 85 C (stretch row powerdown_current).
     - The pass devices at L = 0.13 um leaked 0.8 uA from vdd into vw and
       vbo, which the power-down switches hold at vss. The buffers' sinks
       leak another 0.5 uA.
     - Pass devices at L = 0.25 um: 8.3 uA. The sinks' leakage remains.
   * - LVS of the first drawn core found la shorted to vss.
     - The Metal2 vss return under the drive columns crossed the lowest
       tail row, whose drain stripes rise on Metal2.
     - The return runs 1 um below that row.
   * - LVS found g shorted to vdd.
     - The n-well tap of the gate's precharge switch was strapped on Metal2
       across the varactor's gate column.
     - That switch moved 0.6 um to the right, off the column.
   * - LVS found the gates of the two dummy output followers on nets of
       their own.
     - The strap from a dummy's gate bar stopped short of its source bar.
     - A dummy's source bar is drawn out to the strap.
   * - LVS found the output followers' drains on a net of their own.
     - The via stacks to the supply line sat beyond the end of the drain
       bus.
     - The stacks moved onto the bus.
   * - The first extracted core (varactor m = 41) gave 45.2 dB at typical
       but 25.8 dB at slow_hot and 26.8 dB at slow_cold, with VC at the top
       of its range (ac bench on the extraction).
     - Magic found 47.5 fF between g and w. Each varactor row's gate bar ran
       0.24 um from the next row's well bar, and the poly bars' fringe adds
       to it. This lies across the varactor and uses up the trim's reach.
     - Rows drawn in pairs that face each other across one gate bar, and
       poly bars cut back to the fingers: 26.3 fF.
   * - In the same extraction the gate tracks of neighbouring output
       followers coupled by 6.4 fF and their output tracks by 4.3 fF. This
       mixes I and Q and loads the inner tracks more than the outer ones.
     - Tracks at 1 um pitch with nothing between them.
     - Tracks at 2 um pitch, all of one length, with vss shields between:
       1.3 fF and 0.4 fF of coupling, 21.4 to 22.1 fF on each gate node.
   * - After those two fixes the extracted core still gave 26.7 dB at
       slow_hot (VC 0.925 V) and 28.0 dB at slow_cold (VC on its rail),
       against 43.8 dB at typical and 35.3 dB at fast_cold.
     - The drawn core holds more than the estimated wire loads did: 40 fF on
       Y against 31 fF, 28 fF on Z against 10 fF, and 26 fF across the
       varactor, which no estimate held. At the slow corners the branch then
       needs less capacitance than the varactor's flat minimum.
     - Varactor multiplier from 41 to 35, chosen from the runs in section
       2.6: 35.5 to 43.8 dB over the four corners, VC 0.325 to 0.625 V.
   * - The fast_cold ac run on the m = 34 extraction stalled in a transient
       operating point on a singular matrix.
     - The smaller varactor array's guard ring no longer reached the tie of
       the right dummy beside r', which floated.
     - The dummies' ties run along the ring's edge to wherever the ring
       ends.
   * - The LNA passed common mode to I at +3.7 dB and to Q at -2.5 dB
       against its differential gain (ac bench, +4.7 dB to I at slow_cold).
     - The differential load xr3 does not load common mode, and the input
       pair had no shared source impedance. The generator converts common
       mode at dp and dn into I and Q because L and r' sit on opposite sides
       of its loop.
     - The two source inductors meet at a tail node with a 5 nH inductor to
       vss (rows below).
   * - The 5 nH tail inductor alone still left -5.9 dB at I.
     - Its 163 ohm at 5.2 GHz is a weak degeneration. Most of what it lets
       through is carried by the input pair's gate-drain overlap capacitance
       (73 fF a side), which passes the common-mode gate voltage to the
       cascodes whatever the tail does (2.4 mS at 5.2 GHz, against about
       0.8 mS through the resonated tail, by hand estimate).
     - A cap_cmim (xc5, 11 um) resonates the tail near the band, and xr3 is
       split with its centre tap grounded at RF by xc4, so that common mode
       sees the signal's drain load instead of the bare Ld tank. The
       capacitor alone gave -10.0 dB, both together -16.2 dB at typical and
       -15.2 dB at slow_cold.
   * - The deepest rejection came with the common-mode input resistance near
       zero, and a larger tail capacitor made it negative (-7.7 ohm near
       4.7 GHz with 17 um and 5 nH).
     - Above its resonance the tail is capacitive, and a capacitive source
       impedance appears at the gates of a degenerated pair as a negative
       resistance. The rejection peaks where the tail's capacitive current
       cancels the overlap current, close to where this begins.
     - An 11 um capacitor, which puts the tail's resonance at 4.7 to 5.1 GHz
       over the corners. The row common_mode_input_resistance judges the
       least resistance from 0.1 to 40 GHz, which stays 3.4 to 4.5 ohm, at
       9 to 12 GHz.
   * - With the tail in place the pair's current fell from 2.51 to 2.38 mA.
     - The tail's DC drop of about 80 mV comes off the pair's drain-source
       voltage, while the diode-connected reference does not see it.
     - Reference width 5.8 to 5.5 um (ratio 27.3), 2.51 mA again.
   * - With the tail alone the trimmed image rejection at the 5.20 GHz
       subband fell from 47.4 to 39.7 dB.
     - A differential drive leaves some common mode on dp and dn, because
       the loop loads them unequally. r' had been balanced against the
       previous LNA's common-mode response there, which the tail changed.
     - The centre-tapped load gave 46.7 dB again. r' has not been retuned
       against the new LNA.
   * - The tail raises the LNA's gate bias level ibias by 60 to 96 mV over the
       corners (0.71 V at slow_hot), which puts the bias block's output
       cascode xmpcib 51 mV into triode at slow_hot (175 mV against 226 mV
       of saturation voltage).
     - The input gates must sit a V_GS above the tail, and ibias carries that
       level to the bias block's PMOS output.
     - The ibias output is a single PMOS (xmpib) without its cascode, with
       350 mV of drain-source voltage against 154 mV of saturation voltage at
       slow_hot and 367 against 103 mV at slow_cold (operating point of the
       schematic).
   * - The extracted core held 212 RF devices, 140 of them varactor fingers,
       and the ac bench's deck at typical had 10,207 circuit equations and
       took 5.1 to 6.8 s for one operating point.
     - The extraction solves every rfmode=1 finger as a device of its own,
       and the NQS card gives each about 40 equations. The varactor was 35
       cells of four 0.7 um fingers.
     - Single-finger varactor cells of 2.8 by 0.15 um: 124 RF devices and
       6,411 equations at m = 52 (section 2.6). One ac run at typical
       took 5.0 min against 8.2 min before.
   * - With single-finger cells at m = 35 the ac bench on the extraction
       trimmed VC on its lower rail at typical (29.9 dB).
     - Four 0.7 um fingers simulated apart hold 1.43 times the capacitance
       of one 2.8 um finger and of the schematic's four-finger cell, so the
       earlier extraction had simulated 43 % more varactor than the
       schematic held. The coupling from g to w also fell from 22.6 to
       10.5 fF.
     - Varactor multiplier from 35 to 52, chosen from the runs in section
       2.6.
   * - With the new LNA and the single-finger varactor (m = 52) the irr bench
       on the extracted core gave 33.2 dB at fast_cold and 35.1 dB at
       slow_cold (nominal sample), with 0.6 to 2.5 degrees of phase error
       rising with frequency.
     - r' had been balanced on the schematic with estimated wire loads and
       the previous LNA. The drawn core holds more capacitance on Y and on
       the plates, and the LNA's drain impedance changed with its tail.
     - r' lengthened from 10.5 to 13.3 um (about 350 ohm): -0.7 to +0.5
       degrees. A longer r' also lowers the capacitance that the slow
       corners need, and at 12.8 um with m = 52 the trim ended on the upper
       VC rail in three and four subbands of the slow corners. The varactor
       multiplier went from 52 to 48, which leaves VC between 0.37 and 0.64 V
       and 40.6 to 44.6 dB at the four corners (irr bench, nominal sample,
       extracted core).
   * - The capacitor branch carried about 40 ohm of wiring that the
       extraction does not hold. A resistance extraction of the earlier
       layout (review finding E1, Magic's extresist) gave 2.5 ohm from the Y
       tap to Cm1, 21.4 ohm from Cm1 to the varactor gates, 10.0 ohm from the
       wells to Cm2 and 4.9 ohm from Cm2 to the Z tap. With these in the
       extracted netlist the trimmed image rejection over 5.15 to 5.35 GHz
       fell to 19.7, 21.1 and 18.1 dB at typical, slow_hot and fast_cold.
       The layout with 48 single-finger cells gives 41.5 ohm and 20.8 dB at
       typical in the 5.20 to 5.25 GHz subband (section 2.7).
     - Q is read from the Y tap to the Z tap, and both taps sat at the
       resistor heads, so the Y and Z tracks lay inside Q. The gate column
       and the well ring reached the plates through one or two cuts a level.
       The sign-off extraction is capacitance only and showed none of this.
     - The Y followers read Cm1's bottom plate and the Z follower Cm2's top
       plate, so the tracks of R and r' add to those resistors. Each pair of
       varactor rows shares a gate strap with full arrays of cuts from
       Metal1 to TopMetal1, which runs on into Cm1's top plate, and the
       wells are strapped in bars between the pairs, whose Metal5 joins
       Cm2's bottom plate. 0.66 ohm in all (section 2.7), held to 1 ohm by
       the own row branch_resistance.
   * - The first redraw stacked cuts up every source and drain stripe of the
       varactor to Metal5. It gave 0.55 ohm but 51.2 fF from g to w in the
       capacitance-only extraction, against 13.8 fF before.
     - The stacked stripes run beside every gate, and their edges couple to
       the gate poly below. A fixed capacitance across the varactor narrows
       its tuning ratio.
     - The wells are strapped only in the bars between the pairs of rows,
       with Metal5 bands over the outer half of each row: 30.0 fF from g to w
       and 0.66 ohm. With the C-V of one cell at typical (section 2.6) the
       varactor and this coupling span 1.54:1, against 1.58:1 before.
   * - With the n-well's junction to the substrate added to the benches, the
       irr bench on the extracted core (m = 48, r' = 13.3 um, nominal
       sample) trimmed slow_hot and slow_cold at VC = 0.96 to 0.98 V, on the
       flat end of C(VC), with 31.2 and 33.6 dB.
     - The junction loads w, between the varactor and Cm2, to ground. At the
       varactor's low-capacitance end the branch then holds more capacitance
       than the slow corners need at 5.30 GHz, and the phase error grew by
       about 1.5 degrees.
     - Varactor multiplier from 48 to 40 and r' from 13.3 to 15.0 um (about
       395 ohm), from nominal irr runs of m = 44, 42 and 40 at four corners
       (section 2.10). The trims lie between 0.29 and 0.58 V, with at least
       4 % of amplitude range to either end of C(VC) at every corner.
   * - The startup bench on the extracted core did not finish at slow_cold in
       30 minutes.
     - The extraction gives node w's whole diffusion (115 um2, 0.88 mm of
       edge) to one varactor finger. Its p+ junctions sit at zero bias in
       the RF model card, and below about 0.3 V of supply at ss and -40 C
       their near-zero charge held ngspice to steps of 0.3 ps under the
       default charge tolerance (10 fC). The same finger with rfmode=0, or
       with its own share of the diffusion, runs through in seconds.
     - A charge tolerance of 1 pC in the startup deck. At typical the
       reference currents agree within 0.01 % and the well errors within
       0.03 mV with those of the default tolerance.
   * - Varactor well 2.09 mV from its settled level when precharge ended at
       slow_cold, and 3.46 mV 40 ns later (own row well_precharge, at most
       2 mV), on the extracted core.
     - At ss and -40 C the bias reaches 55 % of its current when precharge
       starts, 60 ns after enable, and 96 % when it ended 80 ns later, so vw
       and w moved on after the switches opened.
     - Precharge lasts 12 cycles instead of 8, and ready rises 40 ns later.
       The well error is 0.26 mV or less at the four corners (startup bench,
       nominal sample).
   * - The wake bench stopped at slow_hot 94 ns into the run with "timestep
       too small", on the extracted core and on the schematic alike.
     - Precharge started 60 ns after the bias. The drive tails' turn-on
       stepped Z down, and Cm2 pulled the varactor well to -0.18 V, where
       the kit's n-well diode (xjw) begins to conduct and ngspice lost
       convergence. Without the diode the run went through.
     - Precharge starts one cycle after bias_en and lasts 17 cycles, so
       the switches hold the well while the tails turn on, and pre still
       ends 180 ns after bias_en. At slow_hot the wake bench then gave
       settle_ns 205.9, gain 9.57 dB and irr_ready_db 43.2 (one run of the
       slow_hot deck, extracted core), and the startup bench 0.21 mV of
       well error or less and 19.0 uA at slow_cold 60 ns after enable, the
       least of the four corners.
   * - One sample of the irr bench took 10 minutes on the extracted core, so
       its 80 samples would not fit a CI run.
     - The default Sparse solver spent 17 s reordering and 5 s factoring the
       extracted core's matrix in each .ac run.
     - KLU in every deck except the analysis of the noise deck (KLU breaks
       .noise). It gives the same phasors to seven digits and the same
       start-up figures, and an irr sample takes about 30 s. KLU aborts .ac
       where a nodeset lands on a node that only sources and inductors join
       (the RF pins), so only nodes inside the instances are seeded.
   * - The model gave its full gain while precharge was closed, where the
       transistors lose 1.8 dB to I at typical.
     - The model had no path for the closed switches' RF load on the
       coupling nodes.
     - benches/model_precharge.sp measures the outputs with the switches
       closed against open, and the model scales its outputs by that ratio
       while pre is high. Its VC sweep opens precharge before each point.
   * - The model's wake-up ran on a schedule that the sequencer no longer
       made, after precharge was retimed.
     - The model's wake-up testbench held the sequencer's edge times typed
       in.
     - The sequencer RTL itself, with the kit's clock gate model, drives
       the model in that testbench, and the bench prints ready's time
       (model_ready_ns), with a test.
   * - Trimmed image rejection fell to 28.1 dB at fast_cold and 31.3 dB at
       typical with the supply fed through 0.2 ohm and 50 pH (grid bench,
       extracted core, nominal sample).
     - The 20 pF of decoupling across the macro's supply resonates with
       50 pH near 4.9 GHz, and vdd then sees several ohms in the band. The
       RF current that the macro draws puts a signal on vdd that reaches
       I and Q (the gain at typical moved from 10.3 to 11.8 dB between the
       feeds), and the error it leaves is in phase, so the trim cannot
       remove it. With the fixture's 1 ohm and 0.5 nH the decoupling alone
       sets vdd's impedance.
     - One rppd of 1.5 ohm in series with the four 5 pF cap_cmim damps the
       resonance for every grid inductance from 20 to 200 pH: 40.0 to
       42.6 dB over the four corners (section 2.12).
   * - A whole CI run took 2987 s against 1907 s before, with the damping
       made of four rppd of 6 ohm, one behind each cap_cmim.
     - The first operating point of each bench, which has no nodeset, took
       about twice as long (21 to 26 s against 9 to 15 s for the ac bench's
       deck at typical, run alone), and most benches start with one.
     - One rppd of 1.5 ohm (160 by 0.65 um) behind all four capacitors:
       9 s. The figures agree with those of the four resistors to four
       digits (grid and chain benches at every corner).

   * - With VC trimmed at 27 C and held, image rejection fell to 29.8 dB at
       -40 C at typical and 30.7 dB at 85 C at slow_hot (temp bench,
       extracted core, nominal sample).
     - The trimmed VC follows the varactor's threshold, which falls with
       temperature. It rose by 0.54 to 0.57 mV/K at typical, 0.67 to
       0.73 mV/K at slow_hot and 0.12 to 0.38 mV/K at fast_cold, while vw
       fell by only 0.12 mV/K. vw's level was a weak-inversion VGS, a PTAT
       drop and the sense device's VSG, whose drifts nearly cancel.
     - The level device's VGS is multiplied by 1.33 (xrw_top and
       xrw_bottom) in place of the PTAT drop, and the device is 48 um wide
       instead of 32 um, so vw keeps 0.86 V at typical and falls by
       0.53 mV/K. In the design as built the held trim gives 38.3, 37.1
       and 41.6 dB at typical, slow_hot and fast_cold (section 2.15).
   * - With the new vw, image rejection from ready fell from 44.7 to 36.6 dB
       at slow_cold (wake bench, extracted core).
     - The drive tails' turn-on steps Y down, and Cm1 carries the step onto
       the varactor's gate g, 0.135 V below VC 70 ns after bias_en. With VC
       trimmed at 0.52 V, 40 mV higher than before, and vdd at 1.08 V, both
       halves of the gate's precharge switch had less drive than their
       thresholds, which their bodies at vss and vdd raise. g was still
       41 mV low when precharge ended and crept back through the 49 kohm
       gate resistor with a time constant of about 130 ns.
     - The switch's PMOS sits in its own n-well on vc, drawn in the core's
       script, which removes its body effect and changes no capacitance on
       g: 39.7 dB from ready at slow_cold and 48.5 dB or more at the other
       corners, with every trim within 10 mV of its value before. Four
       times wider switches settled g as well, but their
       capacitance on g cost 8 to 9 dB of trimmed image rejection at
       typical and fast_cold and put slow_hot's trim on the flat of C(VC).
   * - Behind the kit's pad, its ESD diodes and a 1 nH bond wire, S11 was
       -11.9 dB at typical and -11.3 dB at fast_cold, nearly flat across
       the band (package ac bench).
     - The bond wire adds about +j33 ohm at 5.2 GHz that nothing resonated.
       The bare match was centred near 5.0 GHz (S11 -33 dB there) and
       already leaned the same way.
     - Lg from 3.3 to 2.7 nH, which absorbs most of the bond wire's
       reactance. S11 is -16.6 dB or less behind the package and -15.4 dB
       or less at the bare pins at every corner, and the gain rose by
       0.2 dB at typical (section 2.16).
   * - ``make records-loads`` and ``make records-temperature`` stopped in
       tools/records_table.py, which found no run line.
     - signoff sim cuts a run's line short after about 30 figures
       ("... and 6 more"), and the table took the cut line for a note.
     - records_table reads a cut run's figures from the run's own log in
       the folder given to signoff sim --out, and fails if the log holds
       fewer than the line counts.

2 Records
=========

2.1 Varactor branch
-------------------

The series Cm1, varactor and Cm2 branch was characterised at 5.2 GHz in the
generator's own bench (schematic, ideal vw = 0.85 V), with results in the
following table.

.. list-table::
   :header-rows: 1

   * - VC (V)
     - 0.10
     - 0.30
     - 0.40
     - 0.50
     - 0.70
     - 1.00
   * - typical (fF)
     - 277
     - 265
     - 247
     - 220
     - 209
     - 203
   * - slow_hot (fF)
     - 270
     - 255
     - 235
     - 212
     - 204
     - 200
   * - slow_cold (fF)
     - 275
     - 247
     - 216
     - 210
     - 207
     - 202
   * - fast_cold (fF)
     - 284
     - 275
     - 259
     - 229
     - 214
     - 207

The lowest branch Q at 5.35 GHz over the whole VC range was 65 (typical and
slow_hot), 61 (slow_cold) and 63 (fast_cold), and 65 to 98 at the trimmed
points. The needed branch C runs from 205 fF (slow_hot, 5.35 GHz) to 278 fF
(fast_cold, 5.15 GHz), which leaves 2.3 to 2.9 % of C between the trim and the
end of the range at the slow and fast corners.

2.2 Balancing resistor shorted
------------------------------

With r' shorted at typical, the generator's own bench gave 10.2 to 10.7 degrees
of phase error and 20.6 to 20.9 dB of image rejection after trim, about twice
the error that the plan's review estimated.

2.3 Noise at slow_hot
---------------------

The noise bench at slow_hot (schematic, ss, 1.08 V, 85 C) gives an NF of 7.5 dB
at the I output, above the specification's 6.5 dB. The shares of the output
noise power at 5.2 GHz, from ngspice's device contributions over 5.19 to
5.21 GHz, are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Source
     - Share
   * - Output followers on I (xm_ip, xm_in)
     - 31 %
   * - Their tails (xm_tail_ip, xm_tail_in)
     - 27 %
   * - LNA input device on the driven side (xm1)
     - 13 %
   * - Loss of Lg on that side
     - 11 %
   * - LNA cascode (xm3)
     - 8 %
   * - Everything else
     - 10 %

The output stage, not the LNA, sets the noise figure at the slow corners. The
tail current noise of the output followers reaches the outputs directly, so
degenerated or longer tails are the first change for the corners.

2.4 Bias headroom
-----------------

Every current source of the bias block and its drain-source margin at ss and
1.08 V are listed in the following table, in mV. The values come from the
operating point of the loop bench (``signoff sim signoff/budiq.toml loop
--corner slow_hot`` and ``--corner slow_cold``, schematic), whose
loop_run.log lists Vds and vdsat of each device. The two pass devices are not
current sources. Their Vds is what the output level leaves of the supply, and
they may run in triode.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Vds, slow_hot
     - vdsat, slow_hot
     - Margin, slow_hot
     - Vds, slow_cold
     - vdsat, slow_cold
     - Margin, slow_cold
   * - xmp1, xmp2
     - core mirror
     - 221
     - 153
     - 67
     - 189
     - 102
     - 87
   * - xmpc1, xmpc2
     - core cascodes
     - 226
     - 154
     - 72
     - 307
     - 102
     - 205
   * - xmn2, xmnc2
     - ratio-4 device, regulated cascode
     - 232
     - 151
     - 82
     - 198
     - 97
     - 100
   * - xmpra, xmncb
     - amplifier load, cascode bias sink
     - 359
     - 195
     - 164
     - 297
     - 110
     - 186
   * - xmpib
     - ibias mirror, uncascoded
     - 350
     - 154
     - 196
     - 367
     - 103
     - 264
   * - xmpbn, xmpcbn
     - vbn mirror and cascode
     - 223
     - 153
     - 70
     - 191
     - 102
     - 88
   * - xmw_src, xmbo_src and cascodes
     - vw and vbo references
     - 224
     - 153
     - 70
     - 191
     - 102
     - 89
   * - xmw_mirror, xmw_pmirror, xmw_sink and the xmbo copies
     - buffer mirrors and sinks
     - 422
     - 221
     - 200
     - 478
     - 143
     - 334
   * - xmw_pass
     - vw pass, not a current source
     - 145
     - 157
     - -12
     - 129
     - 105
     - 24
   * - xmbo_pass
     - vbo pass, not a current source
     - 86
     - 146
     - -59
     - 93
     - 97
     - -3

Where a row holds two or more devices, it gives at each corner the one with
the least margin. The xmpib row comes from an operating point of the
schematic, taken after its cascode was removed. The start-up sense device xmps works as a comparator and
sits in triode once the reference runs, by design.

2.5 Bias outputs and loops
--------------------------

The bias block's outputs, supply rejection and loops at each corner are
listed in the following table. vw, vbo, their change per volt of vdd (from
operating points at vdd 30 mV above and below the corner's), the peak loop
gain of the reference and the worst phase margin of its amplifiers (the
regulated cascode and the two buffers, with precharge open and closed) come
from ``signoff sim signoff/budiq.toml loop --corner C``. The well's distance
from its settled level when precharge ends and 40 ns later, and the LNA's
reference current 60 ns after the power-down release, come from
``signoff sim signoff/budiq.toml startup --corner C``. All are schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - vw (V)
     - vbo (V)
     - dvw/dvdd (V/V)
     - dvbo/dvdd (V/V)
     - Loop gain (dB)
     - Margin (degrees)
     - Well at precharge end (mV)
     - Well 40 ns later (mV)
     - iref at release + 60 ns (uA)
   * - typical
     - 0.860
     - 0.908
     - 0.0057
     - 0.0059
     - -3.98
     - 65.4
     - 0.10
     - 0.29
     - 74.4
   * - slow_hot
     - 0.921
     - 0.980
     - 0.0095
     - 0.0181
     - -4.16
     - 72.2
     - 0.06
     - 0.47
     - 69.3
   * - slow_cold
     - 0.942
     - 0.977
     - 0.0091
     - 0.0104
     - -3.72
     - 70.0
     - 0.13
     - 0.80
     - 30.0
   * - fast_cold
     - 0.797
     - 0.834
     - 0.0050
     - 0.0052
     - -3.65
     - 61.9
     - 0.13
     - 0.20
     - 69.1

The worst margin is the vbo buffer's with precharge closed at fast_cold. The
ac bench (``signoff sim signoff/budiq.toml ac --corner C``, schematic) gives
gain_i_db of 8.41, 8.64, 8.10 and 7.93 dB at typical, slow_hot, slow_cold
and fast_cold with these outputs.

2.6 Drawn core
--------------

The core is drawn by layout/budiq_qgen.py, which ``make`` runs, and judged by
signoff/budiq_qgen.toml. It is 149.8 um wide and 161.8 um tall (0.0242 mm2),
with zero DRC errors and an LVS match, and the planted layout fault is caught
by LVS. The varactor is 48 cells of one 2.8 by 0.15 um finger, in two pairs
of rows of 12 inside its well ring. The rows of a pair face each other across
a gate strap, and the two cells of a column share one poly pad. Magic's
extraction (``signoff extract signoff/budiq_qgen.toml``, capacitance only)
gives the wiring capacitance of the loop nodes in the following table.

.. list-table::
   :header-rows: 1

   * - Node
     - Total (fF)
     - To vss (fF)
     - Largest coupling (fF)
   * - la
     - 43.3
     - 18.1
     - 13.3 to vdd
   * - lb (X)
     - 12.1
     - 5.8
     - 1.9 to fg_ip
   * - y
     - 44.4
     - 25.6
     - 4.4 to g
   * - g
     - 47.5
     - 10.1
     - 30.0 to w
   * - w
     - 80.9
     - 39.4
     - 30.0 to g
   * - z
     - 26.6
     - 13.4
     - 6.8 to w
   * - d_n
     - 49.9
     - 22.8
     - 13.2 to vdd
   * - fg_ip, fg_in, fg_qp, fg_qn
     - 21.1 to 22.0
     - 13.7 to 14.7
     - 1.3 to the next gate track
   * - i_p, i_n, q_p, q_n
     - 11.7 to 13.0
     - 8.5 to 9.8
     - 0.4 to the next output track

Before the branch was strapped for low resistance (section 2.7), the same
extraction gave 40.5 fF on y, 28.4 fF on g, 61.5 fF on w and 27.7 fF on z,
with 13.8 fF between g and w. The taps' TopMetal1 adds 3.9 fF to y, and the
gate straps and well bars add 16.2 fF between g and w.

Every rfmode=1 finger is extracted as a device of its own, which the NQS card
solves with about 40 circuit equations. The cost of the drawn core is listed
in the following table, from an operating point of the ac bench's typical
deck with the extracted core, followed by ngspice's ``rusage all``. The three
operating points were run one after another, and their times vary by about
30 % with the load of the machine.

.. list-table::
   :header-rows: 1

   * - Varactor
     - RF devices
     - Varactor devices
     - Circuit equations
     - Operating point (s)
   * - 35 cells of four 0.7 um fingers
     - 212
     - 140
     - 10,207
     - 6.8
   * - 35 cells of one 2.8 um finger
     - 107
     - 35
     - 5,683
     - 3.3
   * - 52 cells of one 2.8 um finger
     - 124
     - 52
     - 6,411
     - 3.2

The varactor cells were compared alone at typical, with the well at 0.86 V
and VC swept from 0.1 to 1.1 V in 10 mV steps at 5.35 GHz (schematic, ngspice
ac of one cell). The results are listed in the following table. The C-V of
one 2.8 um finger matches that of the four-finger device within 1.5 %, but
the same width cut into four 0.7 um fingers, each simulated apart as the
extraction does, holds 1.43 times as much. The earlier multiplier of 35 had
been sized on that extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Cmax (fF)
     - Cmin (fF)
     - Cmax/Cmin
     - Least Q
   * - one device of four 0.7 um fingers (ng = 4)
     - 7.44
     - 4.66
     - 1.60
     - 37.9
   * - four single 0.7 um fingers, as extracted before
     - 10.77
     - 6.69
     - 1.61
     - 28.2
   * - one 2.8 um finger (ng = 1)
     - 7.54
     - 4.66
     - 1.62
     - 28.2

The single finger has the lower Q in inversion (52 against 83 at VC = 0.1 V)
and the higher Q in depletion (78 to 91 against 49 to 69 from 0.6 to 1.1 V).
Its least Q, in the transition, equals that of the fingers extracted before.

The multiplier was chosen from the trimmed image rejection of the ac bench on
the extracted core. The runs of the following table scanned VC in 20 mV steps
with a copy of the bench's deck that prints every step, which is not part of
the project. At m = 54 the branch at slow_hot needs less capacitance than the
varactor's flat minimum, and the trim lands near the top of the range.

.. list-table::
   :header-rows: 1

   * - m
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - 35
     - 29.9 dB, 0.10 V (rail)
     - not run
     - not run
     - not run
   * - 52
     - 38.0 dB, 0.48 V
     - 41.6 dB, 0.62 V
     - 34.7 dB, 0.52 V
     - 35.4 dB, 0.38 V
   * - 53
     - not run
     - 42.9 dB, 0.68 V
     - 35.3 dB, 0.54 V
     - not run
   * - 54
     - 38.2 dB, 0.50 V
     - 42.5 dB, 0.92 V (flat)
     - 35.7 dB, 0.60 V
     - 35.0 dB, 0.40 V

m = 52 keeps every trim between 0.38 and 0.62 V. The slow corners then trim on
the steep part of the C-V curve, which leaves room towards lower capacitance
for the upper subbands. At m = 53 slow_hot trims at 0.68 V, where the curve
has begun to flatten. The ac bench at the bench's own 10 mV steps (``signoff sim
signoff/budiq_qgen.toml ac --corner typical,slow_hot,slow_cold,fast_cold -j
2``) gives the figures in the following table for m = 52. The macro's own ac
bench, which still simulates the schematic (``signoff sim signoff/budiq.toml
ac --corner slow_hot,slow_cold``), trims at 0.60 and 0.51 V with m = 52, at
33.0 and 34.3 dB, with gain_i_db of 6.96 and 6.58 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - irr_trim_db (dB)
     - VC (V)
     - gain_i_db (dB)
     - gain_q_db (dB)
     - s11_db (dB)
   * - typical
     - 38.04
     - 0.48
     - 9.15
     - 9.20
     - -20.6
   * - slow_hot
     - 42.32
     - 0.61
     - 9.25
     - 9.31
     - -22.1
   * - slow_cold
     - 35.07
     - 0.51
     - 8.86
     - 8.93
     - -26.8
   * - fast_cold
     - 35.39
     - 0.38
     - 8.83
     - 8.93
     - -20.9

The same bench with the four-finger cells gave the figures of the following
table, at 25 mV steps. The m = 41 runs follow the fixes of the paired rows and
the shielded tracks. The m = 34 runs at the slow corners were made before the
fix of the floating dummy.

.. list-table::
   :header-rows: 1

   * - m
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - 41
     - 43.8 dB, 0.725 V
     - 26.7 dB, 0.925 V
     - 28.0 dB, 0.975 V (rail)
     - 35.3 dB, 0.400 V
   * - 37
     - 38.0 dB, 0.500 V
     - 36.1 dB, 0.925 V
     - 35.4 dB, 0.925 V
     - 35.2 dB, 0.350 V
   * - 35
     - 38.2 dB, 0.475 V
     - 43.8 dB, 0.625 V
     - 35.5 dB, 0.375 V
     - 35.6 dB, 0.325 V
   * - 34
     - 35.8 dB, 0.475 V
     - 41.3 dB, 0.575 V
     - 34.8 dB, 0.350 V
     - 35.6 dB, 0.300 V

The macro's irr bench was run once on the extraction of the four-finger cells
with m = 35, nominal sample only, from a copy of signoff/budiq.toml with the
layout key added that is not part of the project. Its results, worst over
5.15 to 5.35 GHz and the supply steps, are listed in the following table. No
subband trimmed on a rail. It has not been run on the single-finger cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - irr_db (dB)
     - VC over the subbands (V)
   * - typical
     - 34.94
     - 0.475 to 0.500
   * - slow_hot
     - 42.05
     - 0.600 to 0.850
   * - slow_cold
     - 35.34
     - 0.375 to 0.400
   * - fast_cold
     - 33.70
     - 0.325

2.7 Branch resistance
---------------------

Q is read across Cm1, the varactor and Cm2, so any wiring resistance in that
branch leads Q, and no trim removes it. The capacitance-only extraction holds
none of it. tools/branch_resistance.py therefore extracts the drawn core again
with Magic's resistance extraction, at the kit's typical sheet and via values,
and solves the resistor network of each branch net between its device
terminals. Each varactor cell draws an equal share of the current, which
leaves the cell through its source and drain, because the well itself has no
resistance in the extraction. The bench branch of signoff/budiq_qgen.toml runs
it, and the own row branch_resistance holds the sum to 1 ohm. The parts before
and after the redraw are listed in the following table, from ``signoff sim
signoff/budiq_qgen.toml branch`` and from the same script on the layout before
the redraw.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (ohm)
     - After (ohm)
   * - Y tap to Cm1's bottom plate
     - 2.51
     - 0.04
   * - Cm1's top plate to the varactor gates
     - 23.84
     - 0.33
   * - varactor sources and drains to Cm2's bottom plate
     - 10.17
     - 0.28
   * - Cm2's top plate to the Z tap
     - 4.94
     - 0.01
   * - total
     - 41.46
     - 0.66

Magic lumps each capacitor plate into one node at its centre, joined to the
plate's wiring by about half a square of its metal (0.045 ohm on Metal5), and
that resistor is nearly all of the Y part. The gate part is mostly the via
arrays of the two gate straps and the TopMetal1 between them and Cm1. The well
part is the via arrays of the bars, the Metal5 bands and spine, and the plate
resistor.

The ac bench on the redrawn core (``signoff sim signoff/budiq_qgen.toml ac
--corner typical,fast_cold -j 2``, capacitance-only extraction), which trims
the 5.20 to 5.25 GHz subband, gives the figures in the following table,
beside the layout before the redraw under the same command. To show the wiring, the four parts were also inserted as
resistors in series with Cm1 and Cm2 in a copy of each run's extracted
netlist, outside the project, and the trim was repeated with
tools/trimmed_deck.py. r' and m were not changed.

.. list-table::
   :header-rows: 1

   * - Layout
     - Corner
     - irr_trim_db, capacitance only (dB)
     - VC (V)
     - irr_trim_db with the branch resistance (dB)
     - VC (V)
     - gain_i_db (dB)
   * - before
     - typical
     - 52.89
     - 0.48
     - 20.78
     - 0.50
     - 10.42
   * - before
     - fast_cold
     - 44.22
     - 0.37
     - 19.16
     - 0.39
     - 10.50
   * - after
     - typical
     - 50.68
     - 0.54
     - 48.17
     - 0.54
     - 10.49
   * - after
     - fast_cold
     - 42.32
     - 0.42
     - 40.70
     - 0.42
     - 10.56

The trimmed VC rose by 50 to 60 mV, because the 16.2 fF added between g and w
takes the place of varactor capacitance, and the subband's image rejection
fell by 1.9 to 2.2 dB on the capacitance-only extraction. The remaining
0.66 ohm costs another 1.6 to 2.5 dB in this subband. r' and m have not been
centred again on this extraction.

The varactor's n-well, which is node w, measured 469.6 um2 with 86.9 um of
edge (printed by the same bench), against 398.1 um2 and 79.8 um before,
because the gate straps and the bars between the pairs are taller than those
they replaced. Its junction to the substrate is in neither the models nor the
extraction, so the benches add the kit's deep n-well diode sized to the drawn
well. With m = 40 the well measures 409.6 um2 with 81.7 um of edge, which
tests/test_layout.py checks against every bench that carries the diode.

2.8 Common-mode rejection
-------------------------

The two source inductors meet at a tail node, which a 5 nH inductor (xlt)
returns to vss. A cap_cmim (xc5) resonates the node at 4.7 to 5.1 GHz over
the corners (4.85 GHz at typical), so that the tail presents 440 to 790 ohm
to common mode across the band (the ac bench's common-mode drive with the
tail's voltage and the current through the two Ls printed, schematic). The
reference diode xm0 sits on the tail and mirrors its DC drop. The
differential load xr3 is split in two halves whose centre tap is grounded at
RF, which gives common mode the signal's drain load instead of the bare Ld
tank and leaves the differential load as it was. The halves were then
lengthened from 3.86 to 6 um (3.2 kohm in all), which adds 0.9 dB of gain at
every corner.

The figures of the previous LNA and of the new one are listed in the
following table. All come from the schematic, one run of each bench at each
corner (``signoff sim signoff/budiq.toml ac --corner C``, likewise noise, and
psrr with ``--samples 0``), the previous LNA under the same ac bench.
irr_trim_db is the ac bench's trimmed image rejection at the 5.20 GHz
subband, with r' as it was tuned for the previous LNA.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - cm_i_db, previous (dB)
     - +3.70
     - +4.35
     - +4.71
     - +2.97
   * - cm_i_db (dB)
     - -15.9
     - -15.8
     - -15.1
     - -15.9
   * - cm_q_db, previous (dB)
     - -2.47
     - -1.48
     - -1.48
     - -3.64
   * - cm_q_db (dB)
     - -22.2
     - -21.6
     - -21.4
     - -22.6
   * - cm_rin_min_ohm, previous (ohm)
     - 13.1
     - 12.6
     - 13.0
     - 13.5
   * - cm_rin_min_ohm (ohm)
     - 4.07
     - 3.71
     - 3.37
     - 4.52
   * - gain_i_db, previous (dB)
     - 8.62
     - 8.53
     - 7.28
     - 7.89
   * - gain_i_db (dB)
     - 9.57
     - 9.35
     - 8.37
     - 9.01
   * - gain_q_db, previous (dB)
     - 8.66
     - 8.58
     - 7.33
     - 8.00
   * - gain_q_db (dB)
     - 9.57
     - 9.41
     - 8.43
     - 9.07
   * - s11_db, previous (dB)
     - -22.8
     - -24.8
     - -28.7
     - -23.1
   * - s11_db (dB)
     - -20.6
     - -22.5
     - -27.2
     - -20.7
   * - nf_db, previous (dB)
     - 5.20
     - 6.06
     - 5.66
     - 4.62
   * - nf_db (dB)
     - 4.38
     - 5.22
     - 4.70
     - 3.84
   * - rejection_db, previous (dB)
     - 46.8
     - 44.8
     - 44.6
     - 48.8
   * - rejection_db (dB)
     - 47.7
     - 45.6
     - 45.7
     - 49.9
   * - irr_trim_db, previous (dB)
     - 47.4
     - 51.5
     - 45.3
     - 42.0
   * - irr_trim_db (dB)
     - 44.2
     - 48.8
     - 45.6
     - 45.0

The tail alone lowered the noise figure by 0.4 dB at every corner, because
half of the uncorrelated noise of the LNA's two halves is common mode, which
the previous LNA passed on to I and Q. The longer load gave another 0.4 dB.

A source imbalance was recorded once at typical, with the EMFs on the two pins
1 dB and 5 degrees apart during the trim (``signoff sim signoff/budiq.toml ac
--corner typical --at rf_skew_db=1 --at rf_skew_deg=5``, schematic). The
trimmed image rejection at the 5.20 GHz subband is 42.9 dB against 44.2 dB
with a balanced source, and 45.2 dB with the imbalance reversed (-1 dB,
-5 degrees). The previous LNA gave 44.4 and 42.9 dB against 47.4 dB, so the
imbalance now costs 1.3 dB where it cost 4.5 dB.

The mismatch runs below used the new LNA with r' unchanged (``signoff sim
signoff/budiq.toml irr --corner C`` with its 20 seeds, and psrr with its 10
seeds at slow_cold, schematic). The input and cascode devices now draw their
mismatch one instance at a time, where each side of the previous LNA drew one
value for all ten. The last whole sign-off run, on the previous LNA, gave
28.5 dB at slow_hot (sample 18). The results are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - irr_db, worst seed (dB)
     - irr_db, best seed (dB)
     - rejection_db, worst seed (dB)
   * - typical
     - 36.4 (sample 16)
     - 39.1
     - not run
   * - slow_hot
     - 37.0 (sample 5)
     - 46.2
     - not run
   * - slow_cold
     - 38.4 (sample 10)
     - 48.5
     - 45.3 (sample 2)
   * - fast_cold
     - 35.9 (sample 9)
     - 40.7
     - not run

At slow_hot some seeds still found VC on its upper rail in the 5.25 and
5.30 GHz subbands.
2.9 Varactor branch of the drawn core
-------------------------------------

The series branch of Cm1, the varactor (48 single-finger cells of 2.8 by
0.15 um) and Cm2 was characterised at 5.35 GHz with the bias block giving vw
at each corner (``signoff sim records/records.toml branch --corner C
--schematic``, schematic devices without the layout's wiring). Its
capacitance in fF against VC is listed in the following table, with the
least Q over the range and the capacitance at the VC that the irr bench
trimmed on the extracted core (nominal sample) for the 5.30 and 5.15 GHz
subbands.

.. list-table::
   :header-rows: 1

   * - VC (V)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - 0.1
     - 310
     - 306
     - 312
     - 315
   * - 0.2
     - 306
     - 302
     - 309
     - 309
   * - 0.3
     - 297
     - 295
     - 300
     - 296
   * - 0.4
     - 274
     - 280
     - 273
     - 260
   * - 0.5
     - 230
     - 246
     - 218
     - 217
   * - 0.6
     - 210
     - 212
     - 207
     - 211
   * - 0.7
     - 207
     - 205
     - 206
     - 210
   * - 0.9
     - 206
     - 203
     - 205
     - 208
   * - Least Q
     - 31.5
     - 30.5
     - 28.2
     - 29.4
   * - Trimmed VC (V)
     - 0.47 to 0.49
     - 0.59 to 0.64
     - 0.50 to 0.52
     - 0.37 to 0.38
   * - Needed C (fF)
     - 235 to 244
     - 209 to 216
     - 216 to 218
     - 267 to 271

The longer gate (0.15 um against the first cut's 0.135 um) gives a tuning
ratio near 1.5 in place of 1.4, at the cost of Q. The least Q lies in the
steep part of the curve, where every corner trims, and is 28 to 32 against
the 60 that the plan asked for. Its phase lead of about 2 degrees is
cancelled by r' at the trimmed points. The slow corners trimmed within 5 % of
the flat end of the curve, so a varactor larger by more than that ended on
the upper rail there, as m = 52 did. The table holds m = 48 without the
well's junction. Section 2.10 gives the varactor and r' chosen once the
junction was added.

2.10 Varactor and r' on the extracted core with the well junction
-----------------------------------------------------------------

With the n-well's junction added, the varactor multiplier and r' were chosen
from nominal runs of the irr bench at the four corners (``signoff sim
signoff/budiq.toml irr --corner typical,slow_hot,slow_cold,fast_cold
--samples 0``, extracted core, on copies of the tree, with the junction sized
to the earlier 469.6 um2 well). The worst image rejection over 5.15 to
5.35 GHz and the range of the trimmed VC are listed in the following table. A
subband is flagged where its trim lies within two scan steps of a VC rail or
on the flat part of C(VC).

.. list-table::
   :header-rows: 1

   * - m, r'
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - 48, 13.3 um
     - 37.1 dB, 0.52 to 0.54 V
     - 31.2 dB, 0.96 to 0.98 V, flagged
     - 33.6 dB, 0.96 to 0.98 V, flagged
     - 33.8 dB, 0.40 V
   * - 44, 13.3 um
     - 35.7 dB, 0.47 to 0.49 V
     - 40.5 dB, 0.61 to 0.70 V, one flagged
     - 36.7 dB, 0.51 to 0.52 V
     - 33.8 dB, 0.36 to 0.37 V
   * - 42, 15.0 um
     - 37.2 dB, 0.48 to 0.49 V
     - 41.9 dB, 0.64 to 0.93 V, two flagged
     - 38.5 dB, 0.52 to 0.54 V
     - 35.0 dB, 0.36 to 0.37 V
   * - 40, 15.0 um
     - 37.0 dB, 0.44 to 0.45 V
     - 41.2 dB, 0.56 to 0.58 V
     - 37.3 dB, 0.47 to 0.48 V
     - 36.1 dB, 0.29 to 0.32 V

At m = 40 the amplitude ratio reaches 1.045 at the slow_hot corner's
low-capacitance end in the 5.30 GHz subband and falls to 0.960 at the
fast_cold corner's high-capacitance end in the 5.15 GHz subband, so g = 1 lies
at least 4 % inside the varactor's range at every corner. The phase error at
the trimmed points is 0.7 to 1.8 degrees.

The whole sign-off run of the final design (``.ci/run`` on a clean clone,
2026-12-21, extracted core with the well junction at 409.6 um2) gave the
image rejection over the 20 mismatch samples of each corner listed in the
following table. No sample of the 80 trimmed a subband on a rail or on the
flat part of C(VC).

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst sample
     - Best sample
     - Trimmed VC, every sample and subband
   * - typical
     - 35.56 dB (sample 11)
     - 43.6 dB
     - 0.43 to 0.48 V
   * - slow_hot
     - 38.0 dB (sample 11)
     - 48.23 dB
     - 0.54 to 0.61 V
   * - slow_cold
     - 35.2 dB (sample 11)
     - 42.9 dB
     - 0.46 to 0.51 V
   * - fast_cold
     - 34.79 dB (sample 8)
     - 43.81 dB
     - 0.27 to 0.35 V

2.11 Stretch rows
-----------------

Both stretch rows are missed, and neither gates. IIP3 was worked in three
recorded attempts after the decoupling was damped (section 2.12). Every run
below is one run of a bench at its corner on a copy of the tree, with the
generator's core extracted and the LNA and bias as schematics, and none of
the copies is part of the project.

IIP3 (at least -10 dBm at typical). The iip3 deck at typical (VC 0.45 V, two
tones of -35 dBm) was run once more with its nodes recorded, and the
intercept was computed at each node, referred to the input, with
tools/iip3_post.py. The results are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Node
     - Input-referred IIP3 (dBm)
   * - RF pins (rf_p - rf_n)
     - -2.4
   * - LNA drains (dp - dn)
     - -12.3
   * - Drive followers' outputs (la - d_n)
     - -11.9
   * - I tap (lb - y)
     - -13.6
   * - Q tap (y - z)
     - -12.4
   * - I followers' gates (fg_ip - fg_in)
     - -13.7
   * - I output (i_p - i_n), the row's figure
     - -15.0
   * - Q output (q_p - q_n)
     - -13.1

The LNA's drains and everything after them distort in proportion to the
swing that they carry. With the varactor replaced by a linear 150 fF
capacitor the intercept at I was -16.1 dBm, so the varactor's C-V curve is
not what limits it. The three attempts are listed in the following table
(ac, noise and iip3 benches).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain to I, typical (dB)
     - Gain to I, slow_hot (dB)
     - NF, typical (dB)
     - NF, slow_hot (dB)
     - IIP3, typical (dBm)
   * - As built, load halves of 6 um (3.2 kohm)
     - 10.77
     - 10.57
     - 3.71
     - 4.44
     - -15.0
   * - 1. LNA load halves of 3 um (about 1.8 kohm)
     - 8.88
     - 8.85
     - 4.37
     - 5.12
     - -13.0
   * - 1. LNA load halves of 1.5 um (about 1.0 kohm)
     - 6.12
     - 6.22
     - 5.65
     - 6.45
     - -10.8
   * - 2. Loop with L beside C, r' about 33 ohm, m = 90
     - 10.55
     - not run
     - not run
     - not run
     - not run
   * - 3. Output followers 1.5 times wider, tails of 200 ohm
     - 10.95
     - not run
     - 3.40
     - not run
     - not run

Attempt 1 trades the LNA's gain for the intercept almost decibel for
decibel. IIP3 plus the gain stays within -4.2 to -4.7 dBm, so -10 dBm leaves
no more than 6 dB of gain at typical, which is the binding gain rows' limit
at every corner, and the noise figure at slow_hot then exceeds 6 dB.

Attempt 2 was to free gain in the loop for the LNA to give up. It reorders
the loop as la, R, Y, Cm2, varactor, Cm1, Z, L, r', d_n, so that Y is a
virtual ground at resonance and the followers on it draw no current. It was
simulated on a copy of the extracted core with its nets renamed by hand.
The wiring of Z and of the varactor's gate, Cm1's bottom plate and the Q-
follower then load the Z side with about 100 fF, so L and r' carry about
1.4 times the current of R, and Y
only becomes a virtual ground with r' cut to about 33 ohm (90 ohm left
7.7 degrees of phase error). The branch needs 2.25 times the varactor cells
to reach 1/wC = R, because the shunt current on Y no longer scales Q down.
The gain was 10.55 dB at 48.2 dB of trimmed image rejection (5.20 GHz
subband), against 10.60 dB for the present loop on the same copy before the
decoupling was damped. The present loop itself with r' at 110 ohm gave
11.4 dB, with the trim on its lower VC rail at 22.0 dB. At the trim, R
carries 2.7 times the current of r', because L resonates with the shunt on
Y, so r' costs at most 0.8 dB and not the 4 to 6 dB of an ideal-element
calculation. No gain is freed, and the reordered loop would add about 50
RF devices to every bench, so the loop was not changed.

Attempt 3 spends most of the supply power that is left (17.4 mW of 20 mW
at typical) on the output followers, which lose 6.8 dB from the taps to the
outputs. Their tails would draw about 1.5 mA more (estimated from the tail
resistance, not simulated). They gained 0.2 dB, because their larger input
capacitance takes back what their larger current gives.

IIP3 therefore stays at the design as built, -15.0 dBm at typical after the
decoupling was damped (the row's figure of the last whole run is in
section 4 of the README). Reaching -10 dBm with 9 dB of gain needs an
output-referred intercept about 3 dB above the -4.2 dBm that the chain
gives, from stages that already swing in proportion to their gain, within
the supply power that is left.

Power-down current (at most 1 uA at fast_cold and 85 C, 8.32 uA). The standby
deck at that corner (vdd 1.32 V, pd high, clock stopped) was solved at its
operating point with a 0 V source in the supply of each block, on the
extracted core, and once more with the generator's schematic to read its
devices. The supply current divides as follows: the generator 6.12 uA, the
bias 1.24 uA, the LNA's load inductors 0.66 uA and the sequencer 0.31 uA. In
the generator, the two drive followers' tails (200 um at L = 0.5 um each)
carry 2.99 uA each: the followers' gates reach vdd through the LNA's load
inductors, so the followers stay on and hold the tails' drains at 1.06 V with
their gates at vss. Meeting 1 uA would need that leakage cut by more than
ten times and the bias's own 1.24 uA as well, for example with a switch that
opens the followers' drains in power-down, which costs headroom in the RF
path at 1.08 V.

2.12 Supply grid
----------------

The grid bench (tools/grid_bench.py) trims VC for every subband with each
supply feed in place and prints the worst image rejection over 5.15 to
5.35 GHz for each feed. The own row supply_grid holds the worst of the four
feeds to 30 dB at every corner. Each figure below comes from that bench on
the extracted core with the LNA and bias as schematics, nominal sample.

Before the decoupling was damped the bench gave the figures in the
following table (``signoff sim signoff/budiq.toml grid --corner
typical,fast_cold``, on a copy of the tree with the bench added).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 ohm, 0.5 nH (dB)
     - 0.2 ohm, 20 pH (dB)
     - 0.2 ohm, 50 pH (dB)
     - 0.2 ohm, 200 pH (dB)
   * - typical
     - 37.53
     - 45.10
     - 31.28
     - 37.23
   * - fast_cold
     - 36.46
     - 49.31
     - 28.09
     - 35.74

The damping was chosen from the runs of the following table, each on a copy
of the tree with an ideal resistor, which gives the worst over the four
feeds. A damping network added beside the undamped 20 pF was compared with
the 20 pF itself put behind a resistor, which costs no area.

.. list-table::
   :header-rows: 1

   * - Decoupling
     - typical (dB)
     - slow_hot (dB)
     - slow_cold (dB)
     - fast_cold (dB)
   * - 20 pF, and 10 pF behind 2 ohm added
     - 38.76
     - not run
     - not run
     - 38.31
   * - 20 pF, and 20 pF behind 1 ohm added
     - 40.14
     - not run
     - not run
     - 39.65
   * - 20 pF, and 40 pF behind 1 ohm added
     - 41.41
     - not run
     - not run
     - 41.00
   * - 20 pF behind 1 ohm
     - 39.90
     - 39.37
     - 41.81
     - 38.35
   * - 20 pF behind 1.5 ohm
     - 42.42
     - 40.90
     - 42.03
     - 40.27
   * - 20 pF behind 2.2 ohm
     - 40.31
     - not run
     - not run
     - 38.59

1.5 ohm lies near the characteristic impedance of 50 pH against 20 pF
(1.6 ohm), and it is one rppd (160 by 0.65 um) behind the four cap_cmim.
With it the bench gives the figures in the following table (``signoff sim
signoff/budiq.toml grid --corner typical,slow_hot,slow_cold,fast_cold -j
4``).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 ohm, 0.5 nH (dB)
     - 0.2 ohm, 20 pH (dB)
     - 0.2 ohm, 50 pH (dB)
     - 0.2 ohm, 200 pH (dB)
     - Gain to I or Q, least over the feeds (dB)
   * - typical
     - 43.50
     - 44.64
     - 42.39
     - 45.13
     - 10.31
   * - slow_hot
     - 46.16
     - 46.03
     - 40.97
     - 42.59
     - 10.16
   * - slow_cold
     - 44.28
     - 44.80
     - 42.60
     - 46.05
     - 10.28
   * - fast_cold
     - 42.31
     - 47.18
     - 39.98
     - 43.80
     - 10.36

Without the damping the gain at typical moved from 10.28 to 11.77 dB between
the feeds, and with it by 0.5 dB. These tables were taken before the
changes of sections 2.15 and 2.16, which left the grid bench at 40.31 dB or
more at fast_cold. Over 20 mismatch samples at fast_cold (``make
records-grid``, doc/records/grid.rst, with those changes) the worst feed
left 34.40 to 41.15 dB, the least in sample 14 with 0.2 ohm and 50 pH. With
20 and 50 pH some samples trimmed the 5.15 GHz subband within three steps of
the lower VC rail (0.16 V at the least), because the stiff grid asks for
more capacitance there.

2.13 Gain chain
---------------

The gain of each stage at 5.2 GHz, with VC trimmed for the 5.20 GHz subband,
is listed in the following table in dB, from ``make records-chain``
(doc/records/chain.rst, extracted core with the LNA and bias as schematics,
with the vw, Lg and gate switch of sections 2.15 and 2.16). Each figure is the ratio of two
differential voltages: the RF pins to the LNA's drains, the drains to the
drive followers' outputs, those outputs to the I tap (X to Y) and to the Q
tap (Y to Z), and the taps to the outputs.

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA
     - Drive followers
     - Loop to I
     - Loop to Q
     - Output followers, I
     - Output followers, Q
     - Pins to I
     - Pins to Q
   * - typical
     - 28.82
     - -3.52
     - -7.57
     - -7.57
     - -6.73
     - -6.69
     - 11.00
     - 11.04
   * - slow_hot
     - 28.40
     - -3.60
     - -7.45
     - -7.45
     - -6.67
     - -6.63
     - 10.67
     - 10.71
   * - slow_cold
     - 28.55
     - -3.85
     - -7.67
     - -7.70
     - -6.37
     - -6.33
     - 10.65
     - 10.67
   * - fast_cold
     - 29.27
     - -3.49
     - -7.72
     - -7.73
     - -6.99
     - -6.94
     - 11.08
     - 11.12

The loop loses 7.4 to 7.7 dB from the drive followers' outputs to the taps,
against 14 dB for R alone in a series loop of R, R_L and r' (505 ohm),
because L resonates with the shunt capacitance on Y (the two followers'
inputs and Cm1's plate), so that R carries 2.7 times the current of r'
(section 2.11). The output
followers, with their 200 fF coupling capacitors and 300 ohm tails into
60 fF, lose almost as much, and the drains-to-I figure of -17.7 to -18.2 dB
is what the LNA's 28 dB makes up.

2.14 Input level
----------------

Image rejection against input level, with VC trimmed for the 5.20 GHz
subband, is listed in the following table in dB, from ``make
records-level`` with the changes of sections 2.15 and 2.16
(doc/records/level.rst, extracted core). The ratio of the drive tails' current to the loop's peak
current at -30 dBm comes from the schematic (doc/records/level_tail.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 dBm
     - -35 dBm
     - -30 dBm
     - -25 dBm
     - -20 dBm
     - Tail ratio at -30 dBm
   * - typical
     - 49.07
     - 45.52
     - 39.07
     - 32.44
     - 25.37
     - 2.22
   * - slow_hot
     - 48.93
     - 50.19
     - 49.13
     - 45.29
     - 34.91
     - 2.34
   * - slow_cold
     - 52.42
     - 51.50
     - 46.50
     - 34.55
     - 28.28
     - 1.62

At -20 dBm image rejection is 25.4 dB at typical and 28.3 dB at slow_cold,
short of 30 dB. The loop's peak current then exceeds the drive tails'
current (a tail ratio of 0.51 to 0.65), so the drive followers cut off on
the signal's peaks. The stated maximum input stays -30 dBm, where every
corner keeps 39.1 dB or more.


2.15 Temperature
----------------

The temp bench (tools/temp_bench.py) trims VC for every subband at 27 C,
then holds it while only the temperature moves to -40 and 85 C, with the
corner's process and supply. The own row temperature_hold holds the worst
image rejection over the band at either end to 30 dB at typical, slow_hot and
fast_cold. Before the change the bench gave the figures in the following
table, in dB (``signoff sim signoff/budiq.toml temp --corner
typical,slow_hot,fast_cold --samples 0``, extracted core, nominal sample).
The middle columns hold the new vw with Lg at 3.3 nH, the last ones the
design as built, with Lg at 2.7 nH (section 2.16) and the gate switch of
section 1 on its own well.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, -40 C
     - Before, 85 C
     - New vw, -40 C
     - New vw, 85 C
     - As built, -40 C
     - As built, 85 C
   * - typical
     - 29.81
     - 31.97
     - 38.29
     - 38.73
     - 38.33
     - 38.39
   * - slow_hot
     - 32.23
     - 30.66
     - 37.05
     - 36.94
     - 37.07
     - 38.41
   * - fast_cold
     - 37.11
     - 40.24
     - 40.40
     - 43.27
     - 41.55
     - 43.37

The trimmed VC against temperature was recorded by the temp_trim bench of
records/records.toml, which trims again at -40, -10, 27, 55 and 85 C, and
fits a line through the five trims of each subband. Its slopes before the
change, and from ``make records-temperature`` after it
(doc/records/temperature.rst), are listed in the following table in mV/K.
The trims are found in 10 mV steps, so each slope is good to about
0.1 mV/K.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, 5.15 to 5.30 GHz
     - As built, 5.15 GHz
     - 5.20 GHz
     - 5.25 GHz
     - 5.30 GHz
   * - typical
     - 0.54 to 0.57
     - 0.09
     - 0.06
     - 0.16
     - 0.16
   * - slow_hot
     - 0.67 to 0.73
     - 0.25
     - 0.32
     - 0.32
     - 0.41
   * - fast_cold
     - 0.12 to 0.38
     - -0.26
     - -0.16
     - -0.10
     - 0.00

The trimmed VC sits near vw less the varactor's threshold, which falls by
about 0.7 mV/K, so vw must fall with it. Its level was a weak-inversion
VGS of the level device (-0.25 mV/K), a PTAT drop of 58 mV across an rppd
(+0.22 mV/K) and the VSG of the sense device (-0.1 mV/K). Each variant in
the following table was solved at -40, 27 and 85 C with the bias block alone
(its schematic, en high), at typical. The slope is taken from -40 to 85 C.

.. list-table::
   :header-rows: 1

   * - Variant
     - vw at 27 C (V)
     - Slope (mV/K)
   * - As before: level device 32 um, PTAT drop, sense device 80 um
     - 0.860
     - -0.12
   * - Sense device 320 um
     - 0.774
     - -0.42
   * - No PTAT drop
     - 0.803
     - -0.34
   * - Level device 128 um
     - 0.791
     - -0.39
   * - VGS times about 1.33, level device 80 um
     - 0.829
     - -0.66
   * - VGS times about 1.5, level device 80 um
     - 0.869
     - -0.74
   * - VGS times about 1.5, level device 120 um
     - 0.844
     - -0.84
   * - VGS times about 1.27, level device 32 um
     - 0.868
     - -0.39
   * - VGS times about 1.27, level device 40 um
     - 0.853
     - -0.46
   * - VGS times about 1.33, level device 48 um, as built
     - 0.859
     - -0.53

The first three changes each add about 3.7 mV/K of fall for every volt of
level that they take away, because the drop and the weak-inversion terms
scale alike with temperature, so none of them can give the fall at the same
level. Multiplying the VGS carries more of the level device's threshold into
vw for the same level. The multiplier was set to take out about 0.4 mV/K at
every corner: -0.53 mV/K at typical, -0.58 mV/K at slow_hot and
-0.47 mV/K at fast_cold, where the varactor's own drift is smallest, so the
fast corner's trims now fall slightly with temperature. vw at 27 C moved
from 0.930 to 0.943 V at slow_hot and from 0.792 to 0.779 V at fast_cold,
and at slow_cold (-40 C) it is 0.979 V. In the CI run of the design as
built the startup bench's well error stays at 0.23 mV or less and its
reference current at 18.8 uA or more, and the loop bench's margins at
61.4 degrees or more at the four corners.

The temp bench over 8 mismatch samples at slow_hot, the worst corner
(``make records-temperature``, doc/records/temperature_samples.rst), gave
35.43 to 37.04 dB, the least in sample 6 at 85 C.

The same record trims at one end of the range and holds the trim at 27 C
and at the other end (benches temp_cold_trim and temp_hot_trim), nominal
sample. The results are listed in the following table, in dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed at -40 C, held at 27 C
     - Trimmed at -40 C, held at 85 C
     - Trimmed at 85 C, held at 27 C
     - Trimmed at 85 C, held at -40 C
   * - typical
     - 42.38
     - 37.79
     - 36.40
     - 32.13
   * - slow_hot
     - 36.76
     - 32.16
     - 37.57
     - 33.33
   * - fast_cold
     - 42.53
     - 41.30
     - 44.54
     - 40.00

A trim held over 58 to 67 K keeps 36.4 dB or more on the nominal sample,
and one held over the whole 125 K keeps 32.1 dB, which leaves too little for
mismatch, whose 8 samples cost up to 1.6 dB against the nominal one at
slow_hot. The re-trim rule stated in the datasheet is therefore: VC holds
within 70 K of the temperature at which it was trimmed, so a trim at 27 C
covers the whole range.

2.16 Pads, ESD diodes and bond wires
------------------------------------

benches/package.inc puts each RF pin behind a 1 nH bond wire with 0.3 ohm
of skin-effect loss, the kit's bondpad, and the kit's diodevdd_2kv and
diodevss_2kv to the macro's supply. The kit's bondpad subcircuit is an
empty placeholder, so its capacitance to the substrate is given beside it
as a cparasitic of 86.8 fF, from the kit's nominal extraction rules for
Metal3, the pad's lowest layer (6400 um2 at 12.0 aF/um2 and 320 um at
31.4 aF/um). trimmed_deck.py and irr_bench.py take --package, which makes the
deck's rf_p and rf_n the package pins.

Lg was swept with the ac bench at the bare pins and behind the package, at
typical and fast_cold, with the new vw. The results are listed in the
following table, in dB.

.. list-table::
   :header-rows: 1

   * - Lg (nH)
     - S11 bare, typical
     - S11 bare, fast_cold
     - S11 package, typical
     - S11 package, fast_cold
     - Gain to I bare, typical
     - Gain to I package, typical
   * - 3.3
     - -17.44
     - not run
     - -11.90
     - -11.33
     - 10.77
     - 9.93
   * - 2.9
     - -21.64
     - -21.90
     - -15.86
     - -15.06
     - 11.05
     - 11.04
   * - 2.7, as built
     - -18.30
     - -18.26
     - -18.09
     - -17.78
     - 11.00
     - 11.56
   * - 2.5
     - -14.76
     - -14.74
     - -19.27
     - -19.69
     - 10.84
     - 12.04

2.7 nH gives both about -18 dB at these corners. The noise figure with it is
3.67 dB at typical and 4.41 dB at slow_hot at the bare pins (noise bench),
and 3.49 and 4.21 dB behind the package. Gain from the package pins is 0.4
to 1.0 dB above the bare pins' gain, because the bond wire and the pad form
a step-up. The common-mode input resistance at the package pins falls to
0.43 to 0.51 ohm over 0.1 to 40 GHz, which is still positive.
``make records-package`` (doc/records/package.rst) gives every corner.

2.17 Mixer loads
----------------

The load bench (tools/load_bench.py) raises the load of the I or the Q pair
by 5 or 10 % of the fixture's 60 fF, trims VC for every subband with the
unequal loads in place, and prints the worst image rejection over the band
for each case. ``make records-loads`` (doc/records/loads.rst) gave the
figures in the following table in dB, nominal sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Equal
     - I + 5 %
     - I + 10 %
     - Q + 5 %
     - Q + 10 %
   * - typical
     - 43.12
     - 39.10
     - 36.11
     - 43.15
     - 38.61
   * - slow_hot
     - 45.79
     - 43.80
     - 38.89
     - 40.45
     - 36.76
   * - slow_cold
     - 43.73
     - 39.48
     - 36.31
     - 44.25
     - 39.83
   * - fast_cold
     - 41.55
     - 37.98
     - 35.35
     - 42.65
     - 38.55

Loads 10 % apart in either direction keep 35.3 dB or more at every corner,
which is the allowed difference that the datasheet states. The cases were
not combined with the mismatch samples.
