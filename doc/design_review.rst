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
       swing_high and swing_low. The model's describing function takes the
       pair from a table of one finger, triode included; row model_amplitude.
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
     - The model opens the loop with a differential short across the gates,
       so each CB returns to an AC ground at the gates' bias and their
       common mode moves as in the oscillator. Grounding each gate instead
       left the amplitude 36% high (doc/failures.rst, Model amplitude with the
       gates grounded).
     - row model_amplitude; tests/test_model.py on the ideal tank.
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
     - One transient a mode and setting with 16 injections 7 ns apart (8 into
       the tank, 8 into the gates, completed by the symmetry of Gamma), and
       static steps for the slow lines. The model bench costs about 5 to 7
       CPU minutes a corner.
     - the model bench; .ci/run prints its CPU time.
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
     - core_top runs the extracted vco_core with vbgen, the buffer, the
       inductor and the divider load.
     - row core_top of the drawn core's configuration.
   * - R11
     - low
     - Varactor bias resistors of 20 kOhm add FM noise.
     - 3 kOhm is used, with VREF filtered by 400 kOhm and 4.9 pF. The bias
       noise common to both varactors is 1.5 to 2.0 nV/sqrt(Hz) at 1 MHz, an
       estimate from .noise. The model carries the varactor nodes' common-mode
       noise through their measured sensitivity.
     - row bias_noise; the model's breakdown (varactor bias) at every corner.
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
     - row pn_range_stretch, printed: 1.5 to 4 dB over the corners, because
       the slow lines' terms are close to the white floor in both modes.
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
       project's configuration, at every corner, and the model's varactor bias
       term.
   * - C2
     - medium
     - Extracted coverage is judged only at the top frequency, so layout
       capacitance on the varactor nodes could cut the overlap unseen.
     - Every bench of the sign-off configuration simulates the extracted
       vco_core, so the coverage rows judge the drawn core in both modes at
       every corner.
     - rows coverage_bottom, coverage_top and band_overlap, on the extracted
       core.

Review of the first-cut circuit and of the revised plan
-------------------------------------------------------

The first cut was read as a netlist, with its sign-off waveforms, hand analysis
and single-corner runs (cases D1 to D8), and the revised plan was read by hand
calculation (cases P1 to P5). The repairs are in the circuit, and each case is
held by a row of the project's configuration or recorded by a make target.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - The tail current's noise at 1 MHz was 1.7 nA/sqrt(Hz) in HP, the
       reference diode's flicker times the mirror ratio, about -100 dBc/Hz
       through pushing.
     - The gate line is filtered by 100 kOhm and 82 pF (8.6 us), and the
       mirror fingers are 4 um by 1 um. The tail_noise bench reads 0.11 to
       0.14 nA/sqrt(Hz) in HP and 0.06 to 0.07 in LP over the corners.
     - row tail_noise (HP, at most 0.2 nA/sqrt(Hz)) at every corner;
       ``make pushing`` records the pushing at band 4; the model's tail
       current term at every corner (-123 to -130 dBc/Hz at 1 MHz).
   * - D2
     - high
     - The IREF pin sat at 1.49 V at ss_cold with VDD at 1.62 V, because
       VREF was made by lifting it.
     - IREF enters the reference diode, so the pin sits at one Vgs (0.79 V
       at tt, 0.82 V at ss_cold). VREF, VCAS and VPLATE come from a cascoded
       copy of IREF through a pfet mirror. The benches feed IREF from a pfet
       mirror on its own supply.
     - row iref_headroom (at least 0.45 V) at every corner in both modes.
   * - D3
     - medium
     - The frequency stepped by up to 59 MHz at a mode change, and the
       tuning slope peaks near 700 MHz/V.
     - The varactor's share of the swing is halved (4 pF coupling against
       an 80-finger varactor), which cuts the step to 45 MHz at tt on the
       schematic. About 34 MHz of the step is there with the varactor in
       depletion too, so it comes from the pair's and the junctions'
       capacitance and stays.
     - the modeswitch bench prints f_step_mhz at band 0, VTUNE 0.2 V;
       ``make slope`` records the slope of every band (doc/slope.rst,
       peak 454 MHz/V in HP and 635 MHz/V in LP at tt, 719 MHz/V in LP at
       ss_cold).
   * - D4
     - medium
     - The pair's triode margin was -1 mV at ss_hot, HP, band 0, VTUNE
       1.6 V, and the mirror drain dipped to 70 to 88 mV at ss_cold.
     - VB is Vgs + 0.37 V in place of + 0.45 V. The cascode gates are
       switched by transmission gates, and VCAS puts the mirror drains near
       20 uA times 16 kOhm.
     - rows triode_margin (at least 0 V) and mirror_drain (at least
       0.15 V) on the coverage bench at every corner in both modes.
   * - D5
     - medium
     - The on-state bank switches saw 2.03 V gate to plate at ff_cold.
     - The on-state plates sit at VPLATE (0.13 to 0.16 V) in place of VSS.
     - row gate_stress (vstress_max_v at most 1.98 V) at every corner.
   * - D6
     - medium
     - One varactor instance with nf = 40 had a Q of 28, against 144 for
       separate fingers, and Magic extracts one device per finger.
     - Every multi-finger device is written as one finger with m = N. The
       coverage figures at tt moved by under 6 MHz, and the HP tank swing
       rose from 1182 to 1254 mV before the tank was re-centred.
     - every bench of the sign-off configuration simulates the extracted
       core, whose fingers are merged back into m = N.
   * - D7
     - low
     - LP ran at 38% of the HP core current.
     - Not changed, because a third costs the LP swing at ss_hot (124 mV
       against 150 mV at 34.5%) or drives HP into triode at 33%. The reason
       is in the design failures.
     - rows current_low and swing_low.
   * - D8
     - note
     - Settling after EN and HP edges is to be recorded over five time
       constants of the slowest bias line.
     - ``make settling`` runs the start-up and both mode changes for 43 us
       (five times the gate line's 8.6 us) at tt and records swing and
       frequency against their settled values. Its first run, at the
       default solver tolerance, read a 6 MHz frequency drift after HP
       rose that was charge lost by the transient on VREF, not the
       circuit's. The bench now runs at 7 ps and RELTOL 1e-4. The
       records run 4 us after each edge and a bound covers the rest (case
       V5): swing within 10% after at most 60 ns, frequency within 1 MHz
       after 60 to 300 ns, at most 0.14 MHz still to come.
     - ``make settling-short`` (doc/settling.rst), ``make charge-check``
       (doc/charge_check.rst).
   * - P1
     - high
     - Staggered varactor references cannot sit above VDD - abs(Vtp), so
       the window stays about 0.2 to 0.9 V.
     - No staggering. The peak slope stays the window's, and the step and
       the slope are reported.
     - the modeswitch step figure and ``make slope``.
   * - P2
     - medium
     - The varactor bias resistors' noise reaches the varactors whole if
       VREF is a large capacitance.
     - VREF keeps 4.9 pF behind 400 kOhm, and the copy's own flicker is
       filtered on the string top behind that filter. The bias resistors are
       0.8 kOhm.
     - row bias_noise at every corner.
   * - P3
     - high
     - A copy of IREF that stops while EN is low restarts VREF at each wake.
     - The copy and its filters run while EN is low. The standby current is
       about 59 uA at tt (IREF, its copy and leakage).
     - row wake_drift; osc prints idd_off_ua.
   * - P4
     - high
     - Switching a leg dumps charge on the gate line, which recovers with the
       filter's time constant.
     - 82 pF on the gate line and dummy fingers on the inverse enables that
       take the charge back (kick at most 1.5 mV, 1.4% of the current).
     - ``make settling``.
   * - P5
     - medium
     - Injecting every node class in one transient costs too much CPU.
     - The model keeps the 16 injections for the tank and the gates and
       takes the slow lines from static steps of 10 uA and 10 mV, each its
       own short run.
     - the model bench; .ci/run prints its CPU time.

Review of the drawn core
------------------------

The drawn core was read as a designer reads it: its cells, the layout plot,
the records and a clean-clone sign-off run, with single-corner runs of static
steps, the tail noise deck at other settings and start-up at other settings.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - medium
     - The last inverter of a band driver reaches 2.12 V at ff, 1.98 V,
       -40 C, and the off legs' cascode gate-line switches about 2.02 V,
       from the on switch's coupling of its plates' 2 f0 common mode.
     - Switch gates fed through res_high_po (74, 37 and 19 kOhm) from
       drivers held by MOS capacitors, and the off cascode gate lines
       returned to VPLATE. The gate-line switches read 1.868 V. The
       drivers read 1.9804 V, at the bound by construction, with 0.4 mV of
       ripple left on their outputs.
     - ``make stress``; rows gate_stress and driver_stress; pending
       driver_stress and datasheet_stress.
   * - V2
     - medium
     - A 10% step of the base leg reads nearly twice the pushing of a 0.2%
       step.
     - The model takes its sensitivities from 10 uA on the tail (about 0.2%
       of the HP current) and about 10 mV on VB and VREF.
     - the model bench's printed sensitivities; doc/pushing.rst names its
       10% step.
   * - V3
     - medium
     - VREF's sensitivity at band 0 near VTUNE 0.5 V is above the 750 MHz/V
       that row bias_noise assumed.
     - The model steps the varactor nodes themselves and evaluates the slow
       lines over VTUNE in 0.1 V steps at bands 0 and 7 (``make model-map``),
       and runs at the worst setting found as well as at the top of the
       range. It reads up to about 1000 MHz/V (LP, ff_cold, VTUNE 0.4 V).
     - the model bench at band 0, VTUNE 0.4 V; doc/model_map.rst.
   * - V4
     - low
     - The tail's noise at 100 kHz is about 8 times its 1 MHz density.
     - The model gives the phase noise from 100 kHz to 10 MHz with its
       breakdown, and the datasheet states where the slow lines meet the
       white floor.
     - the datasheet's phase-noise plot (tools/plots.py).
   * - V5
     - low
     - The D8 frequency record over five time constants costs about 5.3 CPU
       hours a case.
     - 4 us records after EN rises in both modes and after HP rises and
       falls, closed by a bound from each slow line's remaining deviation
       times its static sensitivity (at most 0.14 MHz). The frequency is
       within 1 MHz of its 4 us value 60 to 300 ns after the edge.
     - ``make settling-short`` (doc/settling.rst); the datasheet's settling
       table. The 43 us record (``make settling``) was not run.
   * - V6
     - low
     - A band change in LP at ss_hot stops the oscillation for about 180 ns.
     - Stated as a characteristic: at most 277 ns (HP) and 369 ns (LP) from a
       BAND edge to a swing within 10%, so a band search waits 300 ns in HP
       and 400 ns in LP. No repair was made.
     - ``make bandswitch`` at every corner in both modes (doc/bandswitch.rst);
       the datasheet's band-change section.
