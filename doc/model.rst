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

Limits
------

The model bench, which feeds the model with the ISF and noise of the drawn
core at each corner and mode, is not built yet. The ISF of a source is its
effective ISF, so the caller folds in the cyclostationary modulation of its
noise.
