Design review
=============

The plan was reviewed before design work by reading and hand calculation. The
table keeps each finding, how the design answers it, and the run that covers
it. Findings C1 and C2 come from a second reading of the plan and were
checked against the first-cut circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A varactor between the tank (at VDD) and VTUNE sees 2.33 V gate to well
       at ff_cold, and its window moves with VDD.
     - The varactors are AC-coupled through 8 pF MIM capacitors and biased
       from VREF through 3 kOhm. They are connected in inversion mode (source
       and drain on the coupled node, gate on VTUNE, well on VDD), so C falls
       monotonically with VTUNE and has no minimum to cross.
     - coverage prints vstress_max_v at every corner, and its post script
       fails a run whose frequency does not rise with VTUNE in a band.
   * - R2
     - high
     - With a fixed tail current the band-0 HP swing reaches 1.45 to 1.65 V,
       which drives the pair into triode and overstresses it.
     - Both tail legs are built of units, 7 always on, 1 more with BAND1 and
       2 more with BAND2, so the current steps from 70% to 100%.
     - coverage prints swing_max_mv and vstress_max_v at every corner, rows
       swing_high and swing_low. The model's triode term is pending with the
       model.
   * - R3
     - high
     - The 1 mV kick decays in about 1.7 ns while the loop has no gain, so a
       slow bias leaves start-up to solver residue.
     - A one-shot in the VB generator pulls VB and both pair gates toward VDD
       for about 8 ns after EN, bypassing RB. The mirror gate line and the
       cascode line stay biased while EN is low. The kick is stepped at the EN
       edge and held.
     - row startup at every corner in both modes, and ``make startup-check``
       (recorded in doc/startup_check.rst).
   * - R4
     - medium
     - DC-coupled followers leave the divider tail 0.05 to 0.17 V and in
       triode.
     - The buffer outputs are AC-coupled through 1.35 pF MIM capacitors, and
       the divider load biases its clock gates at 1.0 V through res_high_po.
     - osc prints vds_divider_tail_v at every corner.
   * - R5
     - medium
     - The model's .ac of the cross-coupled tank gives a negative
       conductance.
     - The model opens the cross-coupling. Not built yet.
     - pending (model).
   * - R6
     - medium
     - Opening the IREF path or grounding the mirror gate line at EN low costs
       about 100 ns at wake.
     - The IREF path has no switch. EN switches the cascode gate lines, the VB
       generator and the buffer sinks.
     - row startup, and osc prints idd_off_ua.
   * - R7
     - medium
     - Injecting the ISF one run at a time costs 30 to 120 core-minutes a
       corner.
     - One transient a mode with 16 injections. Not built yet.
     - pending (model).
   * - R8
     - medium
     - The MIM corners (+13%, -12%) shrink the varactor range in LSB at ss.
     - The varactor range is 2.6 to 2.75 LSB at tt at the HP swing, and the
       bank LSB is 0.19 pF differential.
     - row band_overlap at ss_hot and ss_cold.
   * - R9
     - medium
     - LP at ss_hot with a loop gain of 1.5 switches the pair only partly, so
       the divider sees 140 to 200 mV.
     - The pair is 300 um at L 0.25 um, gm/ID 17 in LP, and the buffer gain is
       above 0.7 at 1.6 GHz.
     - rows swing_low and swing_low_mismatch.
   * - R10
     - low
     - core_top fed VB from an ideal source.
     - core_top will include vbgen. Not built yet.
     - pending (core_top).
   * - R11
     - low
     - Varactor bias resistors of 20 kOhm add FM noise.
     - 3 kOhm is used, with VREF filtered by 400 kOhm and 4.9 pF. The bias
       noise common to both varactors is 1.5 to 2.0 nV/sqrt(Hz) at 1 MHz, an
       estimate from .noise. The model's noise list is pending.
     - row bias_noise. The model's noise term is pending (model).
   * - R12
     - low
     - Sampling only the VTUNE ends hides non-monotonic tuning.
     - Three VTUNE points a band and a monotonicity check.
     - the coverage post script.
   * - R13
     - low
     - The gate-body rule flags inverted devices such as the followers.
     - The stress figure takes gate-source and gate-drain of every device that
       has a channel, and gate-body of the varactors and off switches.
     - coverage prints vstress_max_v by that rule.
   * - R14
     - note
     - A 3:1 current ratio gives 8 to 9.5 dB between the modes, short of the
       12 dB stretch row.
     - None. LP stays at about a third of HP.
     - row pn_range_stretch (pending with the model).
   * - C1
     - high
     - The varactor reference belongs to no block. If it restarts from 0 V at
       each wake through a large filter, the frequency is far off at 150 ns,
       and its noise reaches both varactors uncounted.
     - The reference belongs to the tail block. It is made in the IREF path
       (20 uA through a res_high_po above the cascode reference), so it stays
       biased while EN is low, and is filtered by 400 kOhm and 4.9 pF. Traced
       through the startup bench, VREF holds its level at the EN edge and dips
       by about 9 mV (HP at tt) while the swing grows, because the varactor
       nodes take charge through their 3 kOhm resistors.
     - rows wake_drift (frequency change after start-up) and bias_noise
       (common-mode bias noise at 1 MHz, an estimate from .noise) of the
       project's configuration, at every corner. The noise term of the
       phase-noise model is pending with the model.
   * - C2
     - medium
     - Extracted coverage is judged only at the top frequency, so layout
       capacitance on the varactor nodes could cut the overlap unseen.
     - The drawn core's configuration will carry coverage bottom, top and
       overlap rows in both modes at every corner, on the whole circuit with
       the extracted vco_core. Not built yet.
     - pending (kaivo_core).
