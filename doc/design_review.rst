Design review
=============

Before design work, the plan of picoregulator was checked against the specification by
working concrete cases through it. A second reading of the plan added one more case (R10). Each
finding below names the case that fails without the fix, its severity, the fix, and the row
or run that covers it. Figures come from the schematic (xschem leaves and hand-written
SPICE levels above them) at the typical corner unless the entry says otherwise. The first whole sign-off run covered
every corner and the mismatch samples. The crossing runs, the drawn window and the model
are not built yet and stand in ``signoff/pending``.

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
     - regulation and load_step rows at fast_hot. Flow hold slack is not built yet.
   * - R7
     - The model added a whole register cycle to the loop delay, so its undershoot was
       20 to 27 % above the transistors'.
     - blocks model_agreement
     - The model's delay is the circuit's measured sample-to-code latency.
     - model_agreement row. The model is not built yet and stands in the pending list.
   * - R8
     - With TM high and VOUT forced inside the window, the clock gate never opens and TCODE
       is never loaded.
     - breaks the tester procedure
     - The register clock gate is enabled by TM, by the wake load, or by one decision
       alone.
     - Every loop bench loads code 24 in TM with VOUT at 0.9 V, inside the window. The
       logic bench case is not built yet and stands in the pending list.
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
