Design review
=============

Before design work, the plan of picoregulator was checked against the specification by
working concrete cases through it. A second reading of the plan added one more case (R10). Each
finding below names the case that fails without the fix, its severity, the fix, and the row
or run that covers it. Figures come from the schematic (xschem leaves and hand-written
SPICE levels above them) at the typical corner unless the entry says otherwise. The first whole sign-off run covered
every corner and the mismatch samples. R11 to R15 come from the review of the first whole
loop, and R16 to R20 from drawing the window and from the crossing runs. R21 to R25 come
from the logic bench, the model, the flow and the planted faults that came with the last
parts, and R26 from repeating the crossing runs on the finished window. R27 comes from the
review of the finished specification (its case S7), and R28 to R36 from its cases S1 to S6
and from the review of the plan after the specification (P1, P4 and P5). R37 and R38 come
from sign-off runs 22 to 26, and R39 and R40 from the CI time and the quiescent aim.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A StrongARM input pair sized for a 4 mV 3-sigma offset kicks 35 to 43 fC into each
       tap. On a 2 pF tap behind 9 kOhm that is a 15 to 20 mV dip while the decision forms.
     - blocks window_edge
     - A continuously biased preamp (5 uA, rppd-defined bias, off in PD) sits in front of
       each StrongARM and carries the offset budget with a static input pair of 18 um²
       per device. The tap still moves by about 1 mV peak to peak at the clock rate.
     - window_edge row at every corner with 16 mismatch samples. At tt without mismatch
       both edges are 1.7 mV high (window bench, ``signoff sim`` at tt, samples 0). The
       first whole sign-off run missed the row at fast_hot by 0.21 mV, so it is pending.
   * - R2
     - 37 loop runs of 3 us, 128 window runs and a quiescent run with the whole controller
       on transistors take 40 to 80 min on 8 cores.
     - blocks the CI aim
     - Loop benches other than wake-up start in TM and run 2 us. The quiescent bench is
       split into a loop run with the d_cosim controller and a replay of the synthesized
       controller alone. The decks keep ngspice's truncation-error factor at 7
       (``xtrtol=7``), which ngspice cuts to 1 in a circuit with XSPICE devices; this halved
       one loop run with VOUT within 0.032 mV.
     - CPU time of one loop run and wall time of CI, both in the README. The CI wall time
       was 75 and 74 min in sign-off runs 1 and 2, before ``xtrtol=7``, and 51.6 and
       60.6 min in runs 3 and 4, with it.
   * - R3
     - At slow_hot, 1.1 V and 1 mA, a preset of 16 units held for 32 cycles ends the ramp
       at 0.6 to 0.8 V, and gain 4 then overshoots to about 0.97 V.
     - risks wake_time
     - Preset of 24 units, held while BELOW stays asserted, for at most 96 cycles.
     - wake_time row at every corner.
   * - R4
     - In drift mode the 64-flop register is clocked in 13 to 27 % of cycles, which costs
       26 to 54 uA that the quiescent budget left out.
     - risks quiescent
     - A budget line of 30 uA for the clocked register. Grouped clock gates are added only
       if the register takes more than a quarter of the budget.
     - quiescent row, with the controller's share printed as ``iq_controller_ua``.
   * - R5
     - A drifting VOUT moves the 1 nF decap, so I(VDD) + I(VREF) - I(load) carries about
       20 uA of decap current over 1 us.
     - risks quiescent
     - The whole VOUT pin current is subtracted, and the average is taken over whole
       drift periods.
     - quiescent row, and the known-answer tests of the averaging in
       ``tests/test_quiescent.py``.
   * - R6
     - CMPCLK taken from the PD clock gate makes the comparators evaluate on the register's
       own edge. At fast_hot the register can shift on a decision that is still forming.
     - risks vout_band, undershoot
     - CMPCLK = NOR(CLK, PD) and CORECLK = CLK and not PD, each made once in kit cells at
       the macro input.
     - regulation and load_step rows at fast_hot; flow_hold_slack row, whose timing run
       includes the paths from CORECLK through the clock gates into the register
       (document Controller flow).
   * - R7
     - The model added a whole register cycle to the loop delay, so its undershoot was
       20 to 27 % above the transistors'.
     - blocks model_agreement
     - The model's delay is the circuit's measured sample-to-code latency.
     - model_agreement row at every corner. The model's register step reaches the array
       5.19 ns after the sample at tt, half a period plus the measured gate, controller
       and driver delays (document Loop model).
   * - R8
     - With TM high and VOUT forced inside the window, the clock gate never opens and TCODE
       is never loaded.
     - breaks the tester procedure
     - The register clock gate is enabled by TM, by the wake load, or by one decision
       alone.
     - Every loop bench loads its start code in TM with VOUT at 0.9 V, inside the window.
       logic_bench row, case test_mode_inside (R21).
   * - R9
     - A latch clock gate toggling at 100 MHz in power-down costs about 1.4 uA at
       fast_hot, which brings the total to 5.9 uA.
     - risks power_down
     - CLK is stopped by PD in a kit gate at the macro input, ahead of every clock gate.
     - power_down row with the clock running.
   * - R10
     - Gain 4 reaches only multiples of 4 from the preset of 24, and the register with the
       1 nF forms a double integrator. In a design run on the schematic at tt, 1 mA, 20 mV window and
       gain 4, started from code 24, the loop settled into a lasting oscillation through codes 0
       to 24 with 56 mV error and 89 mV peak to peak.
     - blocks vout_band, regulates
     - The controller damps the loop in two ways. While a decision stands, 8 boost units
       follow it within half a cycle, ahead of the register. When VOUT re-enters the
       window, the register undoes its last step. The same run then gave 16.1 mV error
       and 15.7 mV peak to peak. The damping clocks the register more often, which
       pushes the quiescent current over its limit (pending).
     - Every regulation, load-step and quiescent run starts from code 24, the wake preset,
       so it reaches only the codes that a wake-up reaches. vout_band and regulates rows
       at every corner, and the project's own row step_band: VOUT within 35 mV over the
       last 1 us, 2 us after a 1 to 4 mA step at gain 4. In sign-off run 7 (schematic) the
       worst corner was fast_hot, where VOUT stayed between 886.0 and 913.8 mV in the last
       1 us, 14.0 mV of error, after an undershoot of 32.3 mV.
   * - R11
     - The take-back returned the register to the code that it left, so at tt, 1 mA and
       gain 4 VOUT rested on the code below the window and was kicked every 55 ns. The
       controller took 146.8 uA of 184.8 uA, and VOUT averaged 891.6 mV.
     - blocks quiescent
     - The take-back removes all of the excursion but one unit (2·GAIN+1 units after a
       decision that stood two cycles), and the register is clocked in eight groups, each
       behind its own clock gate, opened only where the thermometer boundary can move.
       The regulation and quiescent benches print the mean VOUT and the register clock
       rate. On the extracted window at tt, 1 mA, gain 4 the regulation bench gave
       11.27 mV, 22.2 mV peak to peak and 10 register cycles per us (failure note Take-back
       that defeats the dead zone).
     - quiescent row at tt, every regulation, load-step and wake-up row at every corner,
       the unit tests of the clock-rate and mean-VOUT measures and of the whole quiescent
       script.
   * - R12
     - The window bench ramped VOUT up only, so the lower edge was taken on the crossing
       that the loop never uses.
     - blocks window_edge
     - The bench ramps up and then down, takes each edge on both crossings, prints the
       hysteresis, and edge_error_mv is the worst of the four.
     - window_edge row and the window block's own row; known-answer tests of the bench's
       measures in both directions, with a missing and a swapped input, in
       ``tests/test_window_measures.py``.
   * - R13
     - The StrongARM pair (0.75 um²) behind a preamp gain of 6 to 7 spread the edges by
       2.5 mV sigma, and a NAND latch on ON and OP left 7.4 mV of hysteresis. Worst edge
       8.21 mV at fast_hot.
     - blocks window_edge
     - Mismatch split by part (document Window comparator, section Mismatch). The StrongARM
       pair and cross-coupled NMOS are larger, the preamp pair is 16 um by 2 um, and two
       equal inverters stand between ON, OP and a NOR latch. On the schematic the worst of
       16 samples was 3.71 to 5.71 mV at the four corners.
     - window_edge row at every corner with 16 samples, on the extracted window.
   * - R14
     - The 1013-cell controller leaked 6.36 uA of 7.67 uA in power-down at fast_hot.
     - blocks power_down
     - A 40 um PMOS header takes the controller off VDD in power-down. Each array driver is
       a NAND of CODE and PDB, so PD holds every unit off, and the clear holds until the
       controller's rail is back. 1.43 uA at fast_hot on the schematic.
     - power_down row at fast_hot; wake_time row at every corner for the clear.
   * - R15
     - Sign-off run 7 took 65.9 min. The slow runs were those whose first operating-point
       iteration was singular in the open ladder, where the sparse solver kept an ordering
       with up to five times the fill-in; the load step and wake-up runs were also longer
       than their rows need.
     - risks the CI time limit
     - KLU in every configuration, the load step started at 0.9 V and stepped at 400 ns,
       the wake-up run cut to 1.5 us (failure note Slow loop runs from the matrix order and
       long starts).
     - CI wall time and the time of each bench in the README.
   * - R16
     - The first drawn window put both edges about 4.5 mV outside their places at tt,
       because X1 carried 2.6 fF more than X2 in both StrongARMs.
     - blocks window_edge
     - Mirrored wiring of every differential pair, and lengthened X1 and ON tracks where
       the rows cannot be mirrored. Extracted edges at tt within 1.73 mV (failure note
       Window edges moved outward by the drawn StrongARM wiring).
     - window_edge row and the window block's own row, on the extracted window.
   * - R17
     - The extracted window ran ten times slower than its schematic with the default
       sparse solver.
     - risks the CI time limit
     - KLU in every configuration that simulates the extracted window (failure note
       Extracted window runs ten times slower than its schematic).
     - CI wall time in the README.
   * - R18
     - On the extracted window, 6 of 16 samples at slow_hot flipped up to 5.25 ns after the
       CMPCLK edge, later than the half cycle before the register's clock edge.
     - blocks window_edge, risks every loop row at slow_hot
     - The StrongARM tail, inverters, latch PMOS and output stage are twice as wide. Every
       decision then came within 4.32 ns, and the worst edge error of the 16 samples was
       6.24 mV.
     - window_edge row at slow_hot; the window bench fails a run whose decision comes more
       than 5 ns after the clock edge.
   * - R19
     - At fast transistors, 85 C and 1.1 V (a crossing of the specification's ranges) the
       first comparator's preamp pair left saturation, its gain fell to 2.4, and the upper
       edge lay beyond the bench's ramp.
     - blocks window_edge at a crossing
     - The reworked comparator gave 6.21 mV nominal there on the schematic. The case stays
       a row of the crossing configuration (document Crossing runs).
     - ``crossings/run_crossings.sh``, run outside CI.
   * - R20
     - On the extracted window at slow_cold, mismatch sample 4, one decision came 5.07 ns
       after the CMPCLK edge, because ON and OP hung near 0.52 V, where both cross-coupled
       pairs sit close to threshold, with 27.5 fF of wiring each.
     - blocks window_edge, risks every loop row at the slow corners
     - Cross-coupled NMOS 6 um and PMOS 2 um, StrongARM spines within their own spans,
       CMPCLK, BELOW and ABOVE buses ending at the comparators (failure note Late
       StrongARM decision at slow_cold).
     - window_edge row at every corner, 16 samples each; the window bench fails a run
       whose decision comes more than 5 ns after the clock edge.
   * - R21
     - Since the register is clocked in eight groups (R11), each group's clock gate needs
       the TM term of R8 as well as the REGCLK gate. Without it, with TM high and VOUT at
       0.900 V, REGCLK still pulses but no group loads TCODE, and the tester reads one code
       for every TCODE.
     - breaks the tester procedure
     - Every group gate is enabled by TM and by the wake load, besides its own boundary
       term.
     - logic_bench row, case test_mode_inside of the logic bench: TCODE stepped every cycle
       from 0 to 127 with both decisions low, on the RTL and on the synthesized netlist.
   * - R22
     - Planted fault ``test_mode_group_gates``: a patch, applied to a copy, that removes TM
       from the group gate enables as in R21.
     - test of the logic bench
     - None in the design. The fault stays as a ``[[fault]]`` of the macro's sign-off,
       which rebuilds the controller on the copy and runs the logic_bench row alone.
     - faults check. With ``signoff run signoff/picoregulator.toml --only faults`` the row
       failed with 1378 failed checks, the first at cycle 168 of test_mode_inside (CODE 10
       where TCODE 0 was due).
   * - R23
     - Planted fault ``lower_mux_tap_slip``: a patch, applied to a copy, that gives the
       lower tap multiplexer the 0.910 V tap for its 20 mV input, in the window netlist and
       in the layout script alike. LVS then matches, and with the 20 mV window the lower
       edge moves 20 mV up. The model reads its edges from the window block run, so the
       slip moves a figure of the model as well. A first version of this fault gave the
       20 mV gates the 40 mV taps. Its edges moved 10 mV out, onto the start of the bench's
       ramp, so the bench gave no figure, and sign-off does not count a row without a
       figure as caught (sign-off run 12).
     - test of the window block's edge row
     - None in the design. The fault stays as a ``[[fault]]`` of the window block's
       sign-off, which rebuilds the netlists and the layout on the copy and runs the edge
       row alone.
     - faults check of ``signoff/window.toml``. In a design run on a patched copy
       (``signoff sim signoff/window.toml window --corner tt``) DRC and LVS passed, and the
       lower edge was found 20.21 mV above nominal on the way up.
   * - R24
     - The first model gave 17.87 mV of undershoot at tt against 37.34 mV on the
       transistors (52 %). It left out the lag of about 7.7 ns with which the comparators
       follow VOUT, and at 0.5 mA no code holds VOUT still, so the undershoot depends on the
       point of the drift at which the load steps. A start from code 0 or from PD set that
       point by one marginal decision.
     - blocks model_agreement
     - The relay senses VOUT through the lag that a window block run measures, the unit
       conductance is fitted at 0.89 and 0.90 V, and the load-step deck and the model start
       with PD low, in TM, near the settled code (failure note Model undershoot far from
       the transistors at tt).
     - model_agreement row at every corner; the load-step bench prints its start code.
   * - R25
     - The clock tree builder padded the clock of REGCLK's gate to balance branches that it
       does not drive, and hold repair then put four delay cells of about 0.7 ns on the
       decision path into the step flags' gate, leaving 0.19 ns of setup slack at the slow
       corner.
     - risks flow_setup_slack, and the boost path
     - The tree is built without insertion-delay balancing (failure note Hold repair on the
       decision paths).
     - flow_setup_slack and flow_hold_slack rows.
   * - R26
     - At fast transistors and passives, 85 C and 1.1 V, a crossing that the ranges allow,
       the preamp pairs have 50 to 100 mV from drain to source and run in triode. Their
       gate-drain capacitance then carries the StrongARM's kick to the tap, which holds
       1 pF, while the 1 nF decap holds VOUT. On the schematic both edges sat 6 to 9 mV
       high with nominal devices, 8.71 mV at worst (crossing run at commit 19f1a4e). R1's
       preamp keeps the kick off the taps only while its pair is saturated.
     - risks window_edge at that crossing
     - None in the circuit. The extracted block gives 1.71 mV there. Taps of 4 pF and 2 pF
       were tried and not kept, because they moved the loop's figures (sign-off run 16
       missed model_agreement), as the failure note Window edges high at fast, hot and low
       supply gives.
     - edge row of ``signoff/window.toml`` at its fifth corner, fast_hot_low (extracted
       window); the schematic's miss is listed in the document Crossing runs.
   * - R27
     - With every part built, the clean-clone CI took 49.0 min and about 375 core-min in
       the review's run, against the 240 core-min that 30 min on 8 cores allows, and
       53.8 min in sign-off run 18. The regulation and window runs were some 70 % of the
       review's core-minutes, and ngspice spent 83 % of a loop run evaluating devices at
       reltol 1e-4.
     - blocks the CI time limit, leaves no room for new rows
     - The macro's runs take reltol 1e-3, chosen from a run of every row at tt at both
       settings (document Sign-off runs, section Solver tolerance). The window block's
       own runs stay at 1e-4, because its fifth corner stopped with "Timestep too small"
       at 1e-3. The new rows that the wake-up, second array and adaptive gain bring are
       not built yet and must fit the same time.
     - CI wall time and each bench's core-minutes in the README, from sign-off run 20.
   * - R28
     - S1. PD release with VOUT at 0 V, 4 mA resistive, 1.1 V, gain 4: the 24 preset units
       and 8 boost units carried less than the load below the lower edge, VOUT stalled
       near 0.82 V while the hold kept the register still for up to 96 cycles, and the
       last exit from the band was at 1027 ns at tt and 1074 ns at slow_hot.
     - breaks the wake-up promise at full load
     - The wake-up climbs below an approach tap at 0.840 V and climbs again after each cut
       (R30). A design run of the first version of the sequence at slow_hot, 1.1 V, 4 mA
       (extracted window) was in the band from 585.5 ns. Failure note Wake-up at the ends
       of the load range.
     - wake_heavy row (4 mA, 1.1 V, every corner, extracted window); logic bench cases
       wake_heavy and wake_limit.
   * - R29
     - S2. fast_hot, PD release: VOUT peaked at 1090 mV at 0.2 mA and at 1065 mV at 10 uA,
       where it stayed out of the band, because the preset charged 1 nF at about 5 mV/ns
       and the array cannot sink. The taps started at VREF after the release.
     - VOUT out of the band for microseconds at light load, for good at no load
     - The PD switch of the ladder sits at its VREF end, so the taps rise from 0 V. Each
       of the first two upward crossings of the approach tap takes back 16 and then 8 units, shown in
       CODE at once, and the code creeps up without the boost above the tap. Runs at
       fast_hot, 1.3 V, at 10 uA, 50 uA and 0.2 mA (extracted window) are the record of
       ``make wake-light-loads``.
     - wake_light row (0.2 mA, every corner); wake_peak_mv printed by the wake bench and
       given in the datasheet with the least load that returns to the band; the model's
       wake-up record (``make wake-model``).
   * - R30
     - P1. Below the window BELOW alone cannot tell a 0.2 mA load, which needs about five
       units at fast_hot for a 935 mV peak, from a 4 mA load, which needs some 48 units at
       slow_hot to hold 890 mV, and taps started from 0 V leave the preamps without common
       mode for their first cycles.
     - a wake-up that serves one end of the load range fails the other
     - APPR puts the approach tap (0.840 V) on the upper comparator during the wake-up.
       Decisions of the first 3 cycles after the preset are ignored, and a tap still low
       after that only makes ABOVE come early, the safe side. The sequence was proven in
       the loop model from 10 uA to 4 mA, at 1.1 and 1.3 V and every corner, before the
       transistors ran it: every load back in the band within 753 ns, peak 946 mV at worst
       (fast_hot, 1.3 V, 3 mA, where the loop at gain 4 rings after the entry; the aim of
       935 mV is missed there in the model).
     - wake_light and wake_heavy rows; the model's wake-up record; logic bench case
       wake_sequence, cycle by cycle.
   * - R31
     - S3. The quiescent replay ran the synthesized netlist without wires, clock tree or
       repair buffers and drove CORECLK from an unmeasured rail. OpenROAD put about 43 uA
       in the free-running clock tree alone.
     - the binding quiescent row was probably missed
     - The replay runs the routed controller (``cells/controller_routed.spice``, generated
       by ``make routed`` with one capacitor per net from the flow's parasitics, and
       refused by the bench when stale) with CORECLK from the macro's own gate on the
       measured rail. OpenROAD's power report under the loop's own activity agreed within
       0.2 % on the routed controller before the wake-up was added (document on the
       controller, section Power report of the routed controller).
     - quiescent row.
   * - R32
     - P4. Most of the controller's current was the free-running clock into eleven clock
       gates through three sg13g2_buf_8.
     - rest alone could not bring the quiescent current down
     - One master gate takes CLK and clocks every other gate, opened by the OR of their
       enables, and clock tree synthesis leaves CLK a single net to it. An idle cycle then
       costs about 2 uA in the controller. The aim of 90 uA is not met: the decision
       cycles, whose boost and step selects fan out to 64 units, set the figure.
     - quiescent row; flow rows (slack with the master gate).
   * - R33
     - S4. The undershoot was taken at one point of the drift between the edges, and
       moving the start changed the tt figure from 37.3 to 17.1 mV.
     - figure and datasheet misleading
     - ``make undershoot-phase`` sweeps the step over one drift period in the model at
       every corner and runs the transistors at the model's worst instant at tt and
       fast_hot: worst 53.44 mV in the model (tt, 567.5 ns), 35.96 and 35.74 mV on
       transistors. The row keeps a phase matched for the model's agreement, and the
       datasheet says so. After the wake-up by the approach tap the 400 ns instant no
       longer matched at fast_hot (24.92 % in sign-off run 22), so the bench now chooses
       it: 100 to 110 ns into the run, at the middle of the longest stretch of the
       model's sweep over one clock period without a jump (R37).
     - undershoot phase record (``doc/records/undershoot_phase.csv``); datasheet.
   * - R34
     - S5. The fault said to move a model figure ran in a configuration where no model
       runs.
     - a claim without a run
     - Planted fault unit_length_slip in the macro's configuration: the power unit drawn
       at L = 0.31 um carries 73 uA against 159 uA at tt and 0.9 V, and every load-step
       run prints the unit conductance that the model reads (243.7 against 525.5 uS at
       tt in a design run). The model follows it, so model_agreement stays met (3.8 % at
       tt); the 1 to 4 mA step of step_band catches it at slow_hot, where the array no
       longer carries 4 mA (settled error 245.8 mV in a design run). A long step whose
       VOUT never turns now prints its settled error. At L = 1.3 um (sign-off run 22,
       aimed at the undershoot row) the runs gave no value, so it was not caught.
     - step_band row, through the fault.
   * - R35
     - S6. The loop rows start near the settled code, so only the 1 mA wake row started
       the loop as a user does, which hid S1 and S2.
     - failures at the specification's own loads unseen
     - Own wake rows at 0.2 mA and at 4 mA with 1.1 V, at every corner, beside the 1 mA
       row; design runs at 10 uA to 4 mA at fast_hot, both supply ends.
     - wake_light and wake_heavy rows.
   * - R36
     - P5. The new rows would about double CI, and two comparisons are decided by the
       drift phase.
     - new rows cannot be added within 30 min
     - The runs of each bench are tabled with their core-minutes in the README. The
       comparisons over loads, corners and phases run in the model as make targets
       (``make wake-model``, ``make undershoot-phase``), and the transistors run at a
       matched start.
     - CI wall time and each bench's core-minutes in the README.
   * - R37
     - Sign-off run 22: model_agreement 24.92 % at fast_hot. The undershoot is a sawtooth
       over the step's clock phase, jumping by some 15 mV where the first decision moves
       to the next edge, and at 400 ns the step met the transistors one sample after they
       crossed the upper edge, and the model, whose drift was 1.3 mV lower by then, not.
     - model_agreement unmet; the unit fault could not be judged on it
     - The bench sweeps the model over 100 to 110 ns, where both drifts still agree within
       0.2 mV, and steps both at the middle of the longest stretch without a jump: 0.69
       to 4.26 % at every corner in sign-off runs 24 and 26.
     - model_agreement row; tests of the choice (``MatchedStep``).
   * - R38
     - Sign-off run 22: the three wake runs at slow_cold stopped with "Timestep too small"
       1.4 ns after the PD release, where both StrongARMs evaluate exactly balanced inputs
       (VOUT and every tap at 0 V).
     - wake rows without a value at slow_cold
     - The wake deck holds its step to 0.1 ns for 6 ns from the release by the corners
       of an idle source (1 ns elsewhere); every wake run met in sign-off run 26. The
       other options tried are in the failure note Wake runs stop at slow_cold.
     - wake_time, wake_light and wake_heavy rows.
   * - R39
     - The quiescent replay of the routed controller (3289 cells, 19.0 pF of wire) gave
       55.3 uA for the controller and 116.8 uA for the macro, against the aim of 90 uA, and
       took 16 min of the CI's wall time. A decision switched select trees to all 64
       units, and the 64 thermometer flops with their 64-bit shifters doubled the cells
       with the wake-up's moves.
     - misses the quiescent aim; CI over 30 min
     - The register holds the count of units that are on (seven flops behind REGCLK's
       gate, in place of 64 flops in eight groups, R11 and R21), and CODE is decoded by
       eights, each eight picking its two lines among the register's own shifted by the
       boost or the cut. 886 routed cells, 3.72 pF; a design run of the quiescent bench
       (extracted window, routed controller on transistors) gave 84.76 uA (controller
       23.33 uA) in 5.2 min, and sign-off run 28 the same. Without an unused signal the
       netlist has 927 cells and 3.66 pF, and a design run gave 84.06 uA. The planted fault
       ``test_mode_register_gate`` takes the place of ``test_mode_group_gates`` (R22),
       whose gates are gone.
     - quiescent row; logic_bench row and its fault; flow rows; a random side-by-side
       design run against the grouped register (document Controller, section The register
       as a count).
   * - R40
     - The window bench's ramp of 0.5 mV per cycle made its 64 runs and the window block's
       ten the largest part of the CI (about 115 core-min in sign-off run 26).
     - CI over 30 min
     - The ramp moves 1 mV per cycle, and each crossing is read half a clock period
       before the flipping edge, midway between the two samples around it, so a crossing
       is still found to within 0.5 mV. The model's relay takes the bench's crossings as
       printed. A design run at slow_hot (extracted window, 16 samples) moved every
       crossing by 0.72 mV or less against sign-off run 27 (document Window, section The
       bench's ramp). The decision time,
       read at the flipping sample, reads shorter with the larger overdrive (2.395 ns worst
       in sign-off run 28 against 2.851 ns in run 26), so the 5 ns check of R20 sees small
       overdrives less often, as the document Window, section The bench's ramp, records.
     - window_edge and the window block's edge row; tests of the measure at both ramps.
   * - R41
     - The operating conditions gave a 0 mA minimum load, which the least-load text excludes.
     - misstates the load range
     - Minimum 0.01 mA; the text says that without load the units' leakage holds VOUT at VDD.
     - least-load row
