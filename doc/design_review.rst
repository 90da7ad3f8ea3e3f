Design review
=============

The plan was reviewed before design work, by reading it and the specification with concrete cases; nothing was simulated for the review itself. The findings below are the ones that held when their shortest simulation was run on this design, each with the fix and the test or run that covers it. Findings R1 to R13 came from the first reading and S1 to S4 from a second one (Cases from a second review of the plan), which was taken into the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The OTA output and the bottom plate of Cf- were one net in the drawn core, so a probe at OUT broke only the load and the pseudo-resistor path. The measured loop crossed near the high-pass corner and hid the real crossover near 100 kHz.
     - blocker
     - The core brings ``ota_out`` and ``out`` out as separate ports. ``rudbioamp_open`` keeps them apart and ``rudbioamp`` joins them.
     - ``loop`` bench at every corner and both loads. It prints ``pm_deg`` only when the crossover lies between 30 and 300 kHz.
   * - R2
     - With the K device's body on VSS, weak inversion gives I_ref R_B = UT ln K, so Gm2 = ln K / (n R_B). The planned unit count left R_C Gm2 near 0.7 and PM at ff_hot and 4 pF just under 60 degrees.
     - major
     - R_C is cut from the R_B unit and M6 copies the reference unit, with the count taken at the operating inversion level (six units against fourteen for R_B, because both devices sit in moderate inversion). Two M6 copies lift the second pole to sigma above 3.
     - ``phase_margin`` row at every corner. PM with the tracking R_C against an ideal fixed one is compared outside CI (see the outside-CI notes).
   * - R3
     - During the 10 us supply ramp the pseudo-resistors pass nothing, so the summing nodes follow the capacitor divider to about 0.1 V and stay there for seconds.
     - blocker
     - ``rudbio_ctrl`` runs a settle pulse after reset release, EN rise and every mode change. It holds sump and sumn at VCM through T-switches with driven middle nodes and OUT at VCM through its own switch, with no unity-gain loop closed.
     - ``startup`` row, whose figure includes sump, sumn and OUT.
   * - R4
     - A startup figure that compares the run with itself passes a dead reference, and a pfet_01v8 plus nfet_01v8 start-up leg needs about 1.68 V at ss_cold.
     - major
     - The startup figure compares supply current, vbp, sump, sumn and OUT with the operating point of the same corner. The start-up pull-up has its gate at full VDD, so it conducts at 1.62 V and 0 C.
     - ``startup`` row at every corner, and the planted fault ``startup_leg_cut``, which ties the start-up device's gate to en_b and must fail that row.
   * - R5
     - The noise budget was worked at 27 C and nominal Cin. At ff_hot the flicker term, the noise gain and a 5e11 ohm pseudo-resistor brought the total to 7.7 uVrms.
     - major
     - Pseudo-resistor at least 1e12 ohm at ff_hot, flicker area sized with the mirror at 1.4 times the pair's area.
     - ``noise`` row at every corner with each contributor's share, and the project row ``pseudo_res``.
   * - R6
     - ngspice puts gmin across every junction, so a biased junction on a summing node is a 1 pA source and gmin caps the pseudo-resistor near 1e12 ohm.
     - major
     - Every junction on a summing node sees millivolts (wells on their own terminals, T-switch middle nodes driven to VCM), and gmin is 1e-15 S.
     - Operating-point check in every bench and ``f_low_hz`` of the ``ac`` bench. The gmin 1e-15 against 1e-16 comparison runs outside CI.
   * - R7
     - Tail headroom at ss_cold was 0.19 to 0.25 V, because the lvt threshold rises with ss and cold.
     - major
     - The pair sits in its own n-well on its common source and the tail works in weak inversion.
     - Every row at ss_cold, and the crossing at ss, 0 C, 1.62 V outside CI.
   * - R8
     - The slew budget left out Cc, which M7 charges together with the load once M6 cuts off.
     - minor
     - Budget corrected. The step bench measures both edges.
     - ``test_step`` row, worse edge.
   * - R9
     - The test-mode loop closes partly through the 10 kohm VCM source.
     - minor, checked
     - None. Only the three-unit imbalance between the two sides acts, worth about one degree.
     - ``step`` bench, which runs with INP and INN open and VCM on 10 kohm.
   * - R10
     - MODE reaches the switches only through the clocked synchroniser, so with CLK idle or RST_N low the tester cannot enter test mode.
     - minor
     - The tester procedure runs CLK and releases RST_N from power-up, and the settle pulse after each mode change absorbs the park step.
     - ``step`` bench, which follows the procedure.
   * - R11
     - A two-element pseudo-resistor reaches -54 to -69 dB HD3 at 0.8 Vpp.
     - minor
     - Four symmetric back-to-back elements.
     - ``thd`` row.
   * - R12
     - A 1 MHz CLK with 1 ns edges puts a breakpoint in every microsecond.
     - minor
     - CLK is stopped in the THD deck. The function deck runs with CLK, cut from 2 ms to 1.06 ms, what its sine fit needs; in version 2, with the longer sequence, to 640 us, where the fit takes half a period (Clocked benches and the settle sequence, Run lengths).
     - CI wall time, recorded in the README.
   * - R13
     - pfet_01v8 switches have no overdrive at 0.8 V from 1.62 V at ss and 0 C.
     - minor
     - Switches that pass VCM-level signals use pfet_01v8_lvt with nfet_01v8, or lvt PMOS alone on the summing nodes.
     - ``test_step`` row at ss_cold.
   * - S1
     - While settle holds the summing nodes, the first-stage output sits at the mirror's gate voltage, so M6 would sink about 40 times I_ref from VCM and pull the held nodes 0.2 V low.
     - major
     - M6's gate is clamped to VSS while the output is held (``settle_out``), so only M7's current flows into the hold. The summing nodes are released one cycle before the output.
     - Project row ``settle_hold_current`` (at most 1 uA) at every corner.
   * - S2
     - Settle stores the live input on Cin and does not store the OTA offset, so after release OUT's baseline is off by 20 times the input at release plus 26 times the offset, for seconds.
     - major
     - Systematic offset removed by a 3.6% wider M4. The live-input and mismatch parts need a timed phase with the loop closed through a lower resistance after the hard settle, which is not built yet.
     - Project rows ``settle_baseline`` (quiet and live input) and ``settle_baseline_mismatch``. Both are listed as unmet.
   * - S3
     - No settle count works over a 1 to 20 MHz CLK. At 20 MHz the count ends while VCM and the bias are still rising.
     - major
     - CLK is specified as 1 MHz plus or minus 10% whenever settle can run, and 20 MHz stays only as the logic's timing constraint. RST_N is released only after VDD and VCM are final.
     - ``startup`` bench, which releases RST_N at 12 us after a 10 us ramp.
   * - S4
     - The tester procedure samples OUT from a pin, but OUT drives only 1 to 4 pF and a tester channel is 20 pF or more.
     - minor
     - The procedure reads the step through the chip's own ADC, with OUT loaded by at most 4 pF. No test buffer is added.
     - ``step`` bench with 4 pF on OUT.

Review of the settle hold and the mirror change
-----------------------------------------------

Two changes to the OTA were reviewed before they were run at every corner, by a reviewer with no part in them who was given the specification, the plan and the change. The first holds M6's gate at a replica of the reference branch (XMR1, XMR2) while OUT is held, in place of the clamp to VSS. The second replaced each mirror device by two L = 20 um devices in series at gm/ID 7, for the noise stretch row. The reviewer ran the project's benches on three copies of the tree (the change, the old OTA, and the hold alone) and its own decks at crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The stacked mirror raised d1 from 0.69 V to 0.80 to 0.85 V, leaving M1 157 to 250 mV at the hot corners. The offset changed sign between ss_cold and ff_hot, and settle stored it 26 times: the quiet baseline reached 11 mV at ss_cold and 21 mV at ff_hot, where settle_kick failed with 21.7 mV.
     - major
     - The single-device mirror was kept, and the noise stretch row stays listed.
     - ``settle_kick`` and ``settle_baseline`` (the quiet case, read from the first sequence of live = 2) at every corner.
   * - H2
     - With the same offset, the startup row failed at fs, 70 C, 1.98 V: OUT stayed 68 mV from its operating point after the settle pulse.
     - major
     - Same as H1. The crossing fs, 70 C, 1.98 V was added to the crossings run.
     - ``make crossings`` (runs outside CI).
   * - H3
     - The hold current became so small at ss_cold (0.0004 uA) that sign-off took the figure for one printed in the wrong unit and reported the row as not measured.
     - minor
     - The settle bench lists hold_ua as printed in uA.
     - ``settle_hold_current`` at every corner.
   * - H4
     - The stacked mirror's pole fell from about 12 to 4 times the crossover and cost about 4 degrees of phase margin.
     - minor
     - Same as H1.
     - ``phase_margin`` at every corner and both loads.

The reviewer found the hold itself sound: the current into the hold was 0.02, 0.0004 and 0.15 uA at tt, ss_cold and ff_hot, OUT's excursion after release no larger than its final offset, the test step settled in 10.5 us at ss_cold with its edges 0.002 mV apart, and the replica adds 0.37 uA of supply current.

Repairs after the review of the first cut
-----------------------------------------

The first cut met every binding row on the schematic, and a review of it asked for eight repairs before the core was drawn. Each is listed with the test or run that covers it; the figures are in the README (CI) and in the notes on the runs outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Item
     - Finding
     - Repair
     - Covered by
   * - 1
     - OUT jumped by 250 to 390 mV each time the output hold opened, and the tail was still moving when the step bench stepped TSTEP.
     - M6's gate is held at a replica of the reference branch during settle (reviewed above, H1 to H4); TSTEP steps at 60 us, well after the hold opens.
     - Project rows ``settle_kick`` (at most 20 mV, quiet inputs), ``settle_hold_current`` and ``step_edges`` (edges equal within 0.2 mV) at every corner; ``make crossings``.
   * - 2
     - The transistor-level logic left the RTL's schedule under integration (skipped counts, early pulses), and only the first settle pulse was checked.
     - The clocked benches integrate with trtol 1 at a 20 ns step limit; ``logic_check.inc`` checks every settle pulse of a run.
     - Every clocked bench prints ``logic_error_us`` and no figure when an edge is over 0.2 us off; ``make timing-reference`` runs the startup bench at a 1 ns limit.
   * - 3
     - The small-signal benches checked op's point but not their own analysis's; false converged points passed a 50 mV acceptance; op-gmin unresolved.
     - ``point_run.inc`` checks the point each ac and noise analysis used and retries with a larger gmin; 20 mV acceptance and 5 mV between the summing nodes; each retry from a reset circuit.
     - ``ac``, ``loop``, ``noise`` and ``cmrr`` benches print their analysis's own point error and gmin; the effect of the larger gmin at tt is a run outside CI (``-D gmin=...``), and op-gmin stays on the open list with it.
   * - 4
     - The pseudo-resistors' noise was counted as none.
     - The bench adds the shot noise of their leakage as an equivalent thermal current from their operating-point conductances, a contributor of its own.
     - ``noise`` row, share ``pseudo_res_leak``; the ``injected`` case of the noise tests.
   * - 5
     - The mirror gave 69% of the noise power at tt.
     - One attempt with a stacked low gm/ID mirror, rejected by the review above (H1, H2, H4).
     - ``noise_stretch`` stays listed with its figure.
   * - 6
     - Common-mode rejection at 50 Hz was 52 to 65 dB.
     - A bench and two project rows; the redesign of the first stage comes after the specification is built.
     - Project rows ``cmrr`` (every corner) and ``cmrr_mismatch`` (20 samples at tt); ``cmrr`` listed where missed.
   * - 7
     - The corner crossings predated the logic-timing fix.
     - Run again on the extracted core from ``make crossings``, with the slow-against-fast and fast-against-slow crossings added.
     - ``make crossings``, recorded with its command in the notes on the runs outside CI.
   * - 8
     - The untrimmed output offset was not reported.
     - The ac bench prints OUT's offset from VCM.
     - Project rows ``output_offset_mean`` and ``output_offset_sigma`` over 20 samples at every corner; the README gives both per corner.

Version 2: feedback resistance set by a bias, and the settle sequence
---------------------------------------------------------------------

The plan for version 2 was reviewed before design work (findings V1 to V5). The table gives each finding with what the design does about it and the row or run that covers it. The bias-set feedback stack (cells feedback_stack and hp_bias) is the amplifier's feedback resistance. Its HPF, settle and fast inputs are not yet connected, and the rows that need them are listed as open items.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A biased element passes at most about 2 UT G, so a fast path of such elements slewed a 0.4 pC error away over hundreds of microseconds, and SETTLE after a 300 mV electrode step needed milliseconds.
     - blocker
     - SETTLE runs the whole sequence (hard, then fast). The fast path is a separate lvt device in each half-element, with its gate on a second follower of the element's middle, so its Vsg holds over the swing and six elements share 0.4 V.
     - ``settle_baseline`` with ``live`` 1 (the input returns 20 mV during the fast phase) and ``live`` 2 (SETTLE after a 300 mV step up on INP), which meet their limit only once the fast path is connected.
   * - V2
     - An off parallel element's junctions leaked 0.65 to 2 pS at ff_hot against 0.31 pS for 0.05 Hz.
     - major
     - Minimum-junction devices; the slow and fast device of each side share one outer diffusion; HPF = 0 at 0.1 Hz.
     - ``stack_leakage`` at every corner; ``f_low`` at every corner and ``f_low_mismatch``.
   * - V3
     - Each element's n-well sits 0.8 V above the substrate and leaks tens of femtoamperes at 70 C, which no bench saw, and which saturates a stack at HPF = 0.
     - major
     - Every element's well carries its n-well diode in the simulated netlist. Measured with the diodes in place, six wells on the elements' middles carried 180 fA at ff_hot through a stack that passes at most about 200 fA at HPF = 0, and the amplifier's point fell to ground. Each well is therefore driven from VDD by a unity-gain amplifier that copies the element's middle, so its leakage no longer flows through the stack. Version 1's pseudo-resistors had the same exposure (row N1 below).
     - ``feedback_stack`` bench (conductance per setting at every corner, with the diodes in place); in the amplifier, the ``wells_level``, ``wells_gain`` and ``wells_settled`` rows at ff_hot.
   * - V4
     - The cascoded tail does not fit at ss, 0 C, 1.62 V.
     - major
     - Belongs to the first stage, which is not part of this change.
     - Open with the first stage.
   * - V5
     - A 256-cycle fast phase broke CI's 30 minutes.
     - major
     - 96 cycles; the sequence ends 124.5 us after reset release; the settle rows come from the settle bench, which runs the sequence once a case. After CI on bf8527e took 8202 s: the quiet case is read from live = 2's first sequence, the mismatch samples run the settle_mc bench without the flip-flops, the function bench fits half a period and the start-up fault runs only the supply ramp (Design failures, CI over its time limit).
     - CI's wall time in the README; still over 30 minutes, listed as ci-wall-time.

Review of the feedback stacks, hp_bias and the sequence
-------------------------------------------------------

The circuit chosen for version 2 was reviewed by one reviewer with no part in it, given the specification, the plan, the findings V1 to V5 and the change, before the change ran at every corner. It ran small decks of the reference, hp_bias and the stacks at tt, ss_cold and ff_hot, the project's pseudo_res, stack_leakage, loop and settle benches at some corners, and worked the loop's phase lag, the charge estimates and the logic by hand. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With the followers' bodies on VSS, Vsg grew with the element's middle: 486 fA at +0.4 V against -78 fA at -0.4 V at ss_cold, HPF = 0. With 0.8 Vpp at 1 Hz the stacks pumped OUT's mean by -135 to -177 mV. The THD bench read -65 dB at HPF = 1.
     - major
     - Each follower sits in its own p-well tied to its source. THD at HPF = 1 went to -79.7 dB at tt. The reviewer still measured -25 to -49 mV of pumping at 1 and 10 Hz afterwards.
     - THD at HPF = 1 run outside CI with the stack in the amplifier; the remaining shift is listed as open work (``pumping``).
   * - W2
     - With EN low the well drivers are off and the wells float. At EN rise the hard settle pulled every gate to 0.08 V and coupled the wells down to 0.29 V, and they recovered at 0.7 to 3.5 mV/us, so through the fast phase the fast devices ran forward-biased at 210 nS instead of 63 nS, and the loop's phase margin with fast on fell to 59.5 deg in a deck with that conductance.
     - major
     - The well drivers' tail is ten times larger (2 nA), and during the hard settle the sinks take vwn (about 1 nA) instead of being driven fully on, so the gates move far less.
     - Open until the fast path is connected; a case of the fast phase right after EN rises is not yet a bench.
   * - W3
     - The fast replica loop was railed at ff_hot (ef at 37 mV), so the fast conductance was the followers' floor, 147 nS.
     - major
     - Removed by the source-tied followers: ef sits at 0.22 V and the fast path is 93 nS at ff_hot.
     - ``feedback_stack`` bench figure ``g_fast_ns``; the loop with the fast path on (70.5 and 63.2 deg with 4 pF at ss_cold and ff_hot) was run outside CI.
   * - W4
     - The sign-off posts of the function and step benches still used version 1's windows, inside the fast phase.
     - major
     - The posts follow the new schedule.
     - ``function`` and ``test_step`` rows.
   * - W5
     - .noise gives the stack 0.03 to 0.3 of 4kT G.
     - major
     - A noise bench that adds each stack's 4kT G from its operating-point conductance was run outside CI; the row stays listed.
     - ``pseudo_res_noise`` listed.
   * - W6
     - The followers, driven fully on through the hard settle, drew 0.2 to 0.4 mA for 24 us at every sequence.
     - minor
     - The sinks take vwn during the hard settle.
     - Supply current during the sequence is not yet a row.
   * - W7
     - stack_leakage printed no figure at tt; the baseline was read while the stacks' inner nodes were still 55 to 110 mV off VCM.
     - minor
     - Listed; see the open items.
     - ``stack_leakage`` listed.
   * - W8
     - The source-tied followers need p-wells in deep n-well, whose diodes were not in the netlist.
     - minor
     - Not added: with the kit's pw2dn card ngspice no longer finds the operating point. The junction's current at 70 C, about 0.08 pA, is under a tenth of the followers' current and lands on the gate lines that they drive.
     - Open with the drawn elements.

The reviewer found sound: the slow conductance set by the bias (0.60, 0.75 and 0.67 pS at HPF = 0 and 3.0, 3.8 and 4.5 pS at HPF = 1 at ss_cold, tt and ff_hot), a live-input baseline of 0.89 mV after the whole sequence at ss_cold, the fast phase's margin (70.5 and 63.2 deg with 4 pF at ss_cold and ff_hot), the well drivers' DC tracking (1 to 5 mV from 0.43 to 1.28 V at ss_cold), the replica loops (no ringing, within 5% of final 340 to 360 us after EN), and the logic's phases, asynchronous EN and re-triggers.

Review of the stacks in the amplifier
-------------------------------------

Version 1's pseudo-resistors were replaced in the amplifier by the bias-set stacks, with hp_bias's HPF, settle and fast inputs tied low (row N1). The change was reviewed by one reviewer with no part in it, given the specification, the plan, the findings V1 to V5 and the change. It ran the wells, ac and pumping benches and a deck of one stack with hp_bias at ff_hot and at the crossings ff_70c_1v62 and ff_rchigh_70c_1v62, about eleven runs of the amplifier, with the wells at their drawn area and at ten times it. It did not run tt, ss_cold in the whole amplifier, mismatch, fs_70c_1v98 or tt_rchigh_70c_1v8, nor the noise, thd, step, loop, startup and settle benches.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Version 1's pseudo-resistor wells, on sump, sumn and inner nodes, leaked more at 70 C than the stacks pass: summing nodes 0.22 V low at ff_hot.
     - blocker
     - Bias-set stacks, wells driven from VDD.
     - ``wells_*`` rows at ff_hot.
   * - N2
     - At ff, 70 C and 1.62 V each well sits about 1.9 mV below its element's middle (0.14 mV above at ff_hot), because XWN's extra width cancels the drivers' drain-voltage difference only at 1.98 V. The junctions then hold the summing nodes 39 and 54 mV below VCM at ff_70c_1v62 and ff_rchigh_70c_1v62, with OUT within 2 mV and the gain at 26.01 dB, and the ac bench's point check rejects that point. With an ideal well follower the error was 1.2 mV.
     - major
     - An lvt cascode on each input device of the driver, with its gate on the well, so both input drains sit one Vgs below the well whatever VDD is. A driver alone then stays within 0.5 mV for w from 0.3 to 1.2 V at every corner, and the wells bench read 0.28 to 4.0 mV at the four 70 C crossings.
     - ``wells_*`` rows at ff_hot; the 70 C crossings outside CI (Runs outside CI).
   * - N3
     - At ff_rchigh_70c_1v62 the off devices on es and vbn (XCS 4.0 pA, XOFS 1.7 pA, XSN5 1.7 pA) take 7.4 of the 25.2 pA target, so the stack's conductance falls to 0.39 pS and the high-pass corner to 0.040 Hz against 0.05 Hz (0.049 Hz at tt_rchigh_70c_1v8). Without those three devices it read 0.070 Hz.
     - major
     - Not fixed; belongs with the integrating capacitors of hp_bias (open item ``hp-bias-integrators``).
     - ``f_low`` at the crossings, outside CI; listed.
   * - N4
     - At ff_70c_1v62 the off fast path (lvt, L = 0.35 um, gate at VDD) conducts 128 pS in an element whose stack is held at 1.2 V, so the stack passes +699 fA at +0.4 V against -151 fA at -0.4 V (+208 and -181 fA at ff_hot).
     - major
     - Not fixed; belongs to the pumping row, already unmet for the followers' Vgs.
     - ``pumping`` listed.

The reviewer found sound: every well-bias device in saturation at ss_cold with the stack at VCM (the tail at 0.24 V against a 0.035 V saturation voltage), and the summing nodes unmoved by ten times the well area (1.17 mV at ff_hot, 39.4 mV at ff_70c_1v62 against 39.2 mV). With the stack held at 0.4 V at ss_cold the drivers' tail enters triode and the element's conductance falls to 0.32 pS, which belongs to the pumping row's cause.

The cascodes of N2 were reviewed in turn by a second reviewer with no part in them, given the specification and the change. It ran decks of one driver and one element at ss, 0 C, 1.62 V and ff, 70 C, 1.62 V, and the wells, thd, noise, startup and pumping benches at ff_70c_1v62 or ff_hot, each with the cascodes and in a copy without them. It did not run mismatch, the ac, loop, step and settle benches, THD at ss_cold or the other three 70 C crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N5
     - With the cascodes' gates on the well, the driver's output carried a diode-connected device. After a 0.6 V step up on w the well overshot by 133.5 mV at ss, 0 C, 1.62 V and 60.5 mV at ff, 70 C, 1.62 V, rang 18.3 and 9.6 mV below w, and took 83 and 44 us to settle within 1 mV (34 and 23 us without the cascodes). After a 0.6 V fall it went 46 and 53 mV below w, against 31 and 36 mV.
     - major
     - The cascodes' gates are on w. The same deck then read 23.2 and 16.5 mV over after the step up, 34 and 39 mV below after the fall, and 42 and 29 us to 1 mV; the DC offset and the wells bench at ff_hot and ff_70c_1v62 were unchanged to 0.01 mV.
     - Decks of one element outside CI. No bench steps w on its own.
   * - N6
     - XCP's drain sits on wk, VDD less the mirror's Vsg (0.744 V at ss, 0 C, 1.62 V), so above w = 1.12 V XCP leaves saturation and the offset reaches -1.20 mV at w = 1.2 V (-0.46 mV at ff, 70 C, 1.62 V). The cell's comment claimed 0.5 mV up to 1.2 V.
     - minor
     - The comment gives the measured range. At 0 C the junctions conduct far less than the stacks, so the offset there does not move the summing nodes.
     - None.
   * - N7
     - The point check refused points off VCM, and the drivers' offsets put OUT -94 to +76 mV off at ff_hot.
     - major
     - The check asks for the settled start's end; every sample met gain at 1e-15 S.
     - ``gain_mismatch``; run A22.

The second reviewer found sound: the input pair at least 44 mV (ss) and 81 mV (ff) above saturation for w from 0.4 to 1.2 V, the well following a 1 kHz, 0.4 V swing within 5.6 to 7.4 mV as before, THD at 0.8 Vpp of -92.5 dB at ff_70c_1v62, noise of 6.62 uVrms at ff_hot, startup of 14.51 and 14.63 us and enable_settle of 5 and 6 us at ff_hot and ff_70c_1v62, and the stack's fall at EN rise (0.25 to 0.3 V, the same without the cascodes). Its pumping run read 48.9 mV at ff_70c_1v62, under the listed pumping row; without the cascodes the bench found no shift within its 60 mV search.
