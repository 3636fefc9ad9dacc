Phase-noise and amplitude model
===============================

The package model/ estimates the phase noise of the VCO from the impulse
sensitivity function (ISF) of its tank and the noise of each source, after
Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators"
(IEEE JSSC, 1998). Slow bias and control lines are added as narrow-band FM,
and the tank-only result is checked against Leeson, "A Simple Model of Feedback
Oscillator Noise Spectrum" (Proc. IEEE, 1966). The steady amplitude is found
from the describing function of the pair. Every phase-noise figure is an
estimate, because ngspice has no periodic noise analysis.

Conventions
-----------

The node voltage is written A cos(phi), so phi = 0 is the positive peak and a
rising zero crossing is at phi = 3 pi / 2. A charge dq injected into the node
at phase phi moves the excess phase by Gamma(phi) dq / q_max, with q_max = C A,
and a positive excess phase moves the later zero crossings earlier. The
lossless LC node has Gamma(phi) = -sin(phi). Gamma is expanded as
c0 / 2 + sum of c_n cos(n phi + theta_n), and Gamma_rms is taken over a whole
cycle.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
   * - offset from the carrier (f_m)
     - Hz
   * - noise current density of a source (i_n^2 / df)
     - A^2/Hz
   * - 1/f corner of a source
     - Hz
   * - q_max and dq
     - C
   * - sensitivity of a slow line (K)
     - Hz/V or Hz/A
   * - noise density of a slow line (S)
     - V/sqrt(Hz) or A/sqrt(Hz)
   * - phase-noise terms
     - 1/Hz, or dBc/Hz after ``dbc``

Functions
---------

.. list-table::
   :header-rows: 1

   * - Function
     - Result
   * - ``isf.excess_phase(t, v, t_inject, window, settle)``
     - excess phase (rad) and phase of one injection, from the rising crossings
       of ``window`` seconds before it and of ``window`` seconds from ``settle``
       seconds after it, fitted with one period
   * - ``isf.isf(t, v, injections, charge, q_max, window, settle)``
     - phases and Gamma = excess phase * q_max / dq of every injection
   * - ``isf.fourier(phases, gamma)``
     - c0, c_n, theta_n and Gamma_rms by least squares, so the phases need not
       be evenly spaced
   * - ``isf.check_antisymmetric(series)``
     - share of Gamma_rms in c0 and the even harmonics, which must vanish where
       Gamma(phi + pi) = -Gamma(phi)
   * - ``noise.white_term``
     - Gamma_rms^2 (i_n^2 / df) / (2 q_max^2 dw^2)
   * - ``noise.flicker_term``
     - c0^2 (i_n^2 / df) (w_1/f / dw) / (8 q_max^2 dw^2)
   * - ``noise.fm_term``
     - (K S)^2 / (2 f_m^2)
   * - ``noise.leeson``
     - (2 F k T / P) (1 + (f0 / (2 Q f_m))^2) (1 + f_c / f_m)
   * - ``noise.estimate(sources, q_max, offset)``
     - sum of the terms of every ``Source`` and ``Line``, with its breakdown by
       source
   * - ``amplitude.steady_amplitude(current, conductance, tap)``
     - tank amplitude (V) where the fundamental of current(A cos theta / tap),
       divided by A, equals the tank conductance
   * - ``amplitude.fundamental_amplitude(t, v)``
     - amplitude (V) of the fundamental over whole cycles of a transient
   * - ``corners.worst(figures, highest)``
     - key and value of the worst figure, the highest for phase noise
   * - ``readers.read_wrdata(path, names)``
     - scale and named vectors of a wrdata file, through kaivo/waveform.py

Every function raises ``ModelError`` on a missing file, a truncated or garbled
table, a non-finite value, a missing column or too few zero crossings, and the
message names the file.

The tap is the ratio of tank to gate amplitude (n of the capacitive tap). It
divides the gate swing only, so the current-limited amplitude stays
(4 / pi) I R.

Ideal tank
----------

tests/test_model.py checks the model on a parallel tank of 500 ohm, 4 pF and
1.583 nH (2.00 GHz, Q = 25) held by a B-source current
I tanh(gm v / I) with I = 1 mA and gm = 40 mS (tests/cases/model/). The
transient runs at a fixed 1 ps step with RELTOL 1e-4. The ISF run injects
25 fC (1% of q_max) in 10 ps pulses at eight phases, 60.125 periods apart,
so the amplitude has relaxed for five time constants (2 R C) before each next
injection. The results below are those of ``python3 -m pytest tests/test_model.py``
at commit 049bdd2.

.. list-table::
   :header-rows: 1

   * - Check
     - Tolerance
     - Result
   * - amplitude from the transient against (4 / pi) I R
     - 1%
     - -0.06%
   * - amplitude from the describing function against (4 / pi) I R
     - 1%
     - -0.06%
   * - Gamma against -sin(phi) at each injection
     - 0.05
     - 0.026
   * - Gamma_rms against 1 / sqrt(2)
     - 3%
     - -1.2%
   * - tank-only estimate at 1 MHz against kT / (R C^2 A^2 dw^2)
     - 1 dB
     - -0.11 dB

The tank's own ISF differs from -sin(phi) by about 1% in its fundamental and
carries a third harmonic of about 1.5%, because the square-wave current puts
harmonics on the tank voltage and the amplitude-dependent frequency turns a
part of each amplitude kick into phase. A run with no injected charge reads
an excess phase of a few tenths of a percent of that of a 1% injection, which
is the noise floor of the measurement at this step.

The model bench
---------------

The bench model (``python3 -m model.bench``, a command bench of
signoff/kaivo.toml) runs once a corner. It includes the corner's header and
netlist from signoff, so the core is the extracted one and the VB generator and
buffer are their schematics. model/probe.py adds the core's inner nets (tail,
VREF, the gates, the varactor nodes and VB) to the port lists of vco_core and
kaivo_vco, and brings the inductor's centre tap through a 0 V source. No device
changes. Each mode is taken at two settings, the top of the range (band 0,
VTUNE 1.6 V) and the setting where the slow lines' terms are largest (band 0,
VTUNE 0.4 V, where ``make model-map`` found them largest at ff_cold, the worst
corner; at tt they peak at 0.6 V), and the higher estimate of the two is
reported. Each mode and setting runs these decks, one thread each:

.. list-table::
   :header-rows: 1

   * - Deck
     - Runs
     - Gives
   * - benches/model_pair.sp
     - once a corner, dc sweep of one pair finger over VGS and VDS at ten
       source levels
     - the pair's drain current for the describing function and its gm along
       the transient
   * - benches/model_tran.sp
     - 35 ns from the operating point with EN high and a 50 mV kick
     - carrier, tank amplitude, tap ratio and the settled waveforms (the base)
   * - benches/model_noise.sp
     - .op, .ac and .noise
     - tank and gate admittance at the carrier, the tail node's capacitance at
       2 f0, the noise of every device at the carrier and of each slow line
       from 100 kHz to 10 MHz
   * - benches/model_tran.sp, four times
     - the base with 10 uA out of the tail node, 10 uA into VB, 25 nA into
       VREF (about 10 mV) or VTUNE 10 mV higher
     - each slow line's sensitivity, from the frequency over the last 10 ns
   * - benches/model_tran.sp with injections
     - eight charge pulses into the tank, then eight into the gates, 7 ns
       apart and a sixteenth of a cycle apart in phase, 2% of q_max each
     - the ISF of the tank and the gates
   * - benches/model_drive.sp, twice
     - a sine across the opened tank at 0.85 and 1.15 times the base's swing
     - the tank's loss at the carrier against the swing

The loop is opened by a 1 uF differential short across the gates, so each CB
returns to an AC ground at the gates' own bias while the gates' common mode
moves as in the oscillator. For the gate network's noise the short goes
across the tank instead. A noise source's current is its output noise at the
carrier over the open tank's (or gates') impedance there. The ISF is fitted
with a period that may drift (``chirp``), since VREF and the varactor nodes
are still settling 35 ns after start, and the eight points of each node are
completed by Gamma(phi + pi) = -Gamma(phi).

The terms at an offset are:

.. list-table::
   :header-rows: 1

   * - Term
     - Source
     - Form
   * - tank: group
     - the devices of a group, noise with the loop open
     - white, tank ISF
   * - pair m1, pair m2
     - the pair's noise at the bias point, weighted by gm over the cycle over
       gm at the bias point
     - white, the rms of the tank ISF times that weight
   * - gates: group
     - the gate network's devices, with the tank shorted
     - white, gate ISF
   * - tail near 2 f0
     - the tail current's noise at 100 MHz, taken as white up to 2 f0
     - white, the tank ISF times the differential share -(gm1 - gm2) /
       2 (gm1 + gm2) of a tail current step, its mean left out
   * - tail current, vb, varactor bias
     - each line's .noise times its sensitivity, the tail's current at the
       centre tap and the varactor nodes' common mode
     - (K S)^2 / (2 f_m^2)

The VTUNE filter's term, its 1 kOhm times the VTUNE sensitivity, is printed
beside the total and is not in it, since it belongs to the PLL.

The amplitude is the describing function of the pair from the finger table
into the tank's loss. The tail node holds the tail current on average, and
its capacitance at 2 f0 carries the rest (a backward-Euler run over three
cycles), so the pair's current can peak above the tail current. The tank's
loss is the driven conductance at the swing, less the pair's output
conductance at the bias point (which the table holds) and plus the gate
network's conductance over n^2. The tap n is the transient's ratio of tank to
gate amplitude. amplitude_error_pct is the largest difference from the base
transient's amplitude over the modes and settings.

The bench prints pn_high_dbc, pn_low_dbc (the higher setting of each mode),
pn_range_db, amplitude_error_pct, the estimate of every mode and setting with
its breakdown and sensitivities, and writes model.json in its run folder for
tools/plots.py. It exits non-zero when a run fails, a file is missing or
garbled, or a figure cannot be formed. With ``--at band=B --at vtune=V``
signoff sim runs it at that setting alone, and ``--at slow=1`` gives the slow
lines alone, which ``make model-map`` uses. The slow-line runs also step the
mirror's gate line (0.1 uA into VBN) and VCAS (0.5 uA), about 10 mV each, for
the settling bound of ``make settling-short``. Their noise is in the tail
current's, so they carry no term of their own.

Limits
------

Every figure is an estimate. The noise of each device is taken at the bias
point with the oscillation stopped, and only the pair's noise is weighted over
the cycle. The pair's 1/f noise reaches the phase only through c0 of its
effective ISF, which the symmetry keeps near zero, so its up-conversion by
the varactor's nonlinearity is not modelled. The tail's noise near 2 f0 is
taken as white from 100 MHz up. The sensitivities are static, from steps of
about 0.2% of the tail current and 10 mV.
