KAIVO datasheet
===============

KAIVO is a dual-mode LC VCO for 1.70 to 2.20 GHz on SKY130. An NMOS
cross-coupled pair drives a 3.0 nH tank through a capacitive tap of n = 1.4.
A 3-bit MIM bank sets the band and AC-coupled inversion-mode varactors tune
within it. HP and LP modes differ only in the tail current. Every figure on
this page is from ``signoff run signoff/kaivo.toml`` (the run named in the
README's results table), which simulates the drawn core as extracted and the
VB generator and buffer on their schematics with estimated wire loads, unless a
line says otherwise. Phase-noise figures come from the model and are
estimates. KAIVO has no clocked logic, so no RTL, logic bench, reset test,
place-and-route flow or logic fault applies to it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - every block and the inductor's centre tap
   * - EN
     - input
     - CMOS
     - 1 runs the VCO. 0 stops every supply current but IREF's and its copy's (about 59 uA at tt).
   * - HP
     - input
     - CMOS
     - 1 selects HP, 0 selects LP
   * - BAND[2:0]
     - input
     - CMOS
     - binary band code, code 0 is the highest band
   * - VTUNE
     - input
     - 0.2 to 1.6 V
     - fine tuning, frequency rises with VTUNE. Driven through the loop
       filter's 1 kOhm with 100 pF at the pin, as in the sign-off benches.
   * - IREF
     - input
     - 20 uA into the pin, pin at most VDD - 0.45 V
     - bias reference from a PMOS current source. The pin sits at one Vgs of the reference diode
       (0.79 V at tt, 0.82 V at ss_cold). It flows whether EN is high or low.
   * - TANKP, TANKN
     - inout
     - DC at VDD
     - the inductor's ends
   * - OUTP, OUTN
     - output
     - AC-coupled
     - buffered tank into the divider's clock pair

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Main devices
   * - Tank
     - cells/tank.sp
     - 4 pF coupling MIM and a pfet_01v8 varactor of 80 fingers of 10 um at
       L 0.5 um a side, 0.8 kOhm bias. Bank unit 0.56 pF, 1, 2 and 4 units a
       side, nfet_01v8 switches of 140, 280 and 560 um with their on-state
       plates at VPLATE, gates fed through 74, 37 and 19 kOhm from drivers
       held by 1.27, 1.27 and 2.5 pF MOS capacitors. 0.12 pF of padding a
       side.
   * - Core
     - cells/core.sp
     - nfet_01v8 pair of 30 fingers of 10 um at L 0.25 um. CB 3 pF, CA
       0.67 pF, RB 8 kOhm. Fast-charge pfets of 8 um.
   * - Tail
     - cells/tail.sp
     - cascoded reference diode (4 um by 1 um) fed by IREF, gate line filtered
       by 100 kOhm and 82 pF (8.6 us), mirror fingers 4 um by 1 um, cascodes
       5 um at L 0.15 um switched by transmission gates between VCAS and
       VPLATE, dummy fingers that
       cancel the kick of a leg's turn-on. LP unit 0.22 mA, HP unit 0.36 mA.
       A cascoded copy of IREF and a pfet mirror make VREF (through 400 kOhm
       and 4.9 pF), VPLATE and VCAS.
   * - VB generator
     - cells/vbgen.sp
     - 100 uA replica of a pair finger (W 10.3 um, L 0.25 um) over 3.65 kOhm,
       8 ns one-shot, 1 pF MIM.
   * - Buffer
     - cells/buffer.sp
     - followers W 16 um, L 0.15 um, 0.3 mA sinks, 1.35 pF MIM coupling.
   * - Inductor
     - cells/inductor.sp
     - bench part, two 1.0 nH halves with k = 0.5, Q 10 within 1% from 1.70
       to 2.20 GHz.
   * - Divider load
     - benches/divider_load.sp
     - bench part, the clock pairs of a CML divide-by-two with their gates at
       1.0 V.
   * - Wire loads
     - cells/wires_*.sp
     - estimated capacitance of the undrawn VB generator and buffer. The drawn
       core is simulated as extracted from its layout (capacitance only).

Operation
---------

EN high enables the cascode gate lines of the tail, the VB generator and the
buffer sinks. The tail's reference, its filtered mirror gate line, the copy
of IREF and the VREF, VPLATE and VCAS lines stay biased while EN is low, so
nothing but VB has to settle at wake. A leg that turns on would release part
of its channel charge onto the filtered gate line, which recovers only with
its 8.6 us, so a dummy finger on the inverse enable takes that charge back,
and the kick stays within 1.5% of the tail current. A one-shot in the VB generator pulls VB and both pair gates
toward VDD for about 8 ns after the EN edge. Start-up from the EN edge takes
9 to 48 ns over the corners (startup bench, last CI run), with the startup
bench's 1 mV differential kick on the tank; a start from the tank's own noise
takes longer.

The tail is built of units of 0.22 mA (LP leg) and 0.36 mA (HP leg); HP runs
both legs. Seven units of each leg always run. BAND1 adds one LP unit and half
an HP unit, BAND2 two LP units and one HP unit, so the current falls toward the
top band, where the tank resistance is highest. The HP steps are smaller than
the LP ones because at ff_cold a larger HP current in the lower bands puts more
than 1.98 V across the pair's gate and drain (doc/failures.rst, Gate stress
with VB settled). The table gives the units times their nominal current, not a
simulated figure.

.. list-table:: Tail current (mirror output, nominal units)
   :header-rows: 1

   * - BAND[2:1]
     - LP
     - HP
   * - 00
     - 1.54 mA
     - 4.06 mA
   * - 01
     - 1.76 mA
     - 4.46 mA
   * - 10
     - 1.98 mA
     - 4.86 mA
   * - 11
     - 2.20 mA
     - 5.26 mA

Modes
-----

HP and LP share the tank, the pair and VB, and differ only in the tail
current. At tt the whole IP draws at most 6.58 mA in HP and 3.25 mA in LP
over the bands and VTUNE (coverage bench), with the buffer and bias. The
swing settles within 10% of its final value at most 15.3 ns after an HP edge
over the corners (modeswitch bench, band 7, VTUNE 0.2 V).

.. image:: plots/modeswitch_tt.png

The frequency steps at a mode change, because the varactor's effective
capacitance depends on the swing. At band 0, VTUNE 0.2 V, where the step is
largest, HP runs 27 to 47 MHz above LP over the corners (modeswitch bench,
f_step_mhz). The step is below the smallest band overlap (79 MHz), so the
band stays usable, but a channel within the step of a band's edge may need
the other band after the change. A PLL must be allowed to re-acquire after
every mode change, and should re-run its band selection where the channel
lies near a band's edge. The tail current also pushes the frequency: -14 to
-15 MHz/mA in HP and +5 to +14 MHz/mA in LP at band 4, VTUNE 0.9 V, for a 10%
step of the tail (``make pushing``, doc/pushing.rst).

Tuning
------

.. image:: plots/tuning_tt.png

The tuning curves are generated by tools/plots.py from the coverage bench at
tt of the clean-clone CI run of commit 99506f4 (drawn core as extracted). The varactors' C falls from strong inversion toward depletion as VTUNE
rises, so the slope is highest below 0.9 V and small above it. Adjacent
bands overlapped by 79 MHz or more in the clean-clone CI run of commit
99506f4 (ff_cold, HP).

The slope of every band in 0.1 V steps is recorded by ``make slope``
(doc/slope.rst, run at commit 6425530 on the drawn core as extracted). It
peaks in band 0 between VTUNE 0.5 and 0.9 V. The plot is drawn from that
record by tools/plots.py.

.. image:: plots/slope_tt.png

.. list-table:: Largest tuning slope
   :header-rows: 1

   * - Corner
     - HP (MHz/V)
     - LP (MHz/V)
   * - tt
     - 454
     - 635
   * - ss_cold
     - 493
     - 719

LP has the steeper slope, because its smaller swing leaves the varactor's
capacitance less averaged over the cycle. A PLL's loop gain must be set for
the largest figure.

Start-up
--------

.. image:: plots/startup_tt.png

The start-up plot is generated by tools/plots.py from the startup bench at tt
(band 7, VTUNE 0.2 V, the setting with the least loop gain).

Voltage stress
--------------

The coverage bench prints the peak gate-source and gate-drain voltage of the
pair, varactors, bank switches, buffer followers and cascode gate-line
switches over every band and VTUNE point (vstress_max_v, row gate_stress, at
most 1.98 V), and that of the band drivers' last stage (vstress_drivers_v,
row driver_stress, at most 1.98 V). The on-state bank plates
sit at VPLATE, so the on switches' gate stays within 1.98 V of their plates
at ff_cold. Each switch gate is fed from its driver through a res_high_po,
so it follows the common mode of its plates at twice the carrier while the
driver holds a quiet output. An off cascode gate line sits at VPLATE, which
keeps its ripple off the 1.98 V across the off switch. On the drawn core at
commit 1f32c24 the drivers read 1.9804 V at ff_cold, where their outputs
sit at the rails with 0.1 to 0.4 mV of ripple left, and 1.6202 V at ss_hot.
Row driver_stress is missed at ff_cold by that fraction of a millivolt and
open in the pending list (doc/failures.rst, Band drivers at the rails).

``make stress`` (doc/stress.rst) gives the peak gate-oxide and drain-source
voltage of every MOS device of the IP, from every node of the drawn core as
extracted and of the VB generator and buffer on their schematics, with the ff models at 1.98 V at -40 C and at 85 C, in HP at every
band and in LP at bands 0 and 7, each at VTUNE 0.2 and 1.6 V. The gate-oxide
figure is the larger of the gate-source and gate-drain peaks, and the
gate-body peak too for devices whose source and drain are one net.

.. list-table:: Largest peaks at 1.98 V, stress record at commit 1f32c24
   :header-rows: 1

   * - Devices
     - Gate oxide, -40 C
     - Gate oxide, 85 C
     - Drain-source, -40 C
   * - Pair
     - 1.940 V
     - 1.886 V
     - 2.030 V
   * - Bank switches
     - 1.865 V
     - 1.846 V
     - 1.051 V
   * - Last inverter of each band driver
     - 1.9804 V
     - 1.9802 V
     - 1.980 V
   * - Switches on the cascode gate lines
     - 1.868 V
     - 1.851 V
     - 0.946 V
   * - Other logic gates
     - 1.992 V
     - 1.990 V
     - 1.982 V

The pair's drain-source voltage exceeds VDD by design, because its drains sit
on the tank, which swings above VDD about the inductor's centre tap, while its
source sits on the tail. A logic gate sits at the bound by construction (its
input or output at VDD against the other rail), and any ripple on its nets
puts it over. Behind the gate resistors the band drivers carry less than half
a millivolt. The EN and HP input inverters reach 1.992 and 1.986 V, because
the buffer's sink gates couple the RF onto EN, which the bench drives through
1 kOhm. With the sink gates moved off EN in a test run (ff_cold, HP, band 7,
VTUNE 1.6 V), EN and HP carried 0.1 mV peak to peak in place of 25 and 7 mV.
The BAND inputs reach 1.982 V from their own coupling through the same 1 kOhm.
This is open in the pending list.

Band changes
------------

BAND may change while the VCO runs. A bank that turns on must bring its
plates from about 1.1 V down to VPLATE through 220 kOhm, and until they get
there its switch has little gate drive and loads the tank. ``make
bandswitch`` (doc/bandswitch.rst, runs at commit 2bade3a, drawn core as
extracted, VTUNE 0.2 V) changes the band from 0 to 7, 3 to 4, 4 to 3 and 7 to 0
at every corner in both modes. In HP the swing dips but never stops, and it
is back within 10% of its final value at most 277 ns after the edge (ss_hot,
0 to 7). In LP the oscillation stops for up to 209 ns (ss_hot, 0 to 7), and
the swing is back within 10% at most 369 ns after the edge (same case); at
tt the longest is 169 ns. A band search must therefore wait 300 ns in HP and
400 ns in LP after each band change before it reads the frequency, and
should run in HP. No limit of the specification bounds this time.

Frequency after wake
--------------------

VREF, VCAS and the mirror's gate line stay biased while EN is low, so they
do not restart at wake. As the swing grows, the varactor nodes take charge
through their bias resistors and VREF gives it up, so VREF dips and recovers
through 400 kOhm. The startup bench prints the change of frequency from
130-150 ns after EN to its last 30 ns (f_drift_mhz, row wake_drift, at most
2 MHz).

After each edge the settling bench runs 4 us (``make settling-short``,
doc/settling.rst, tt, band 7, VTUNE 0.2 V, drawn core as extracted, 7 ps,
RELTOL 1e-4, runs at commit 2bade3a). The table
gives the time from the edge until the swing stays within 10% and the
frequency within 1 MHz of their values over the last 400 ns of the record.

.. list-table:: Settling after an edge
   :header-rows: 1

   * - Edge
     - Swing within 10%
     - Frequency within 1 MHz
     - Frequency still to come, at most
   * - EN rises, HP
     - 60 ns
     - 300 ns
     - 0.10 MHz
   * - EN rises, LP
     - 60 ns
     - 60 ns
     - 0.09 MHz
   * - HP falls
     - 0 ns
     - 60 ns
     - 0.10 MHz
   * - HP rises
     - 60 ns
     - 180 ns
     - 0.14 MHz

The last column bounds what happens after the record: each slow line's
deviation from the level that it settles to (VREF from VREFS, the mirror's
gate line from the reference's gate, the change of VCAS over the last 400 ns)
times its static sensitivity from the model bench's slow-line runs at the
same setting, summed. It is a bound, not a simulated figure. At 150 ns VREF
is 9 mV under its settled level after EN rises in HP, and the frequency
1.4 MHz above its settled value. A PLL that starts to lock 150 ns after EN
therefore sees the frequency move by up to about 1.5 MHz while VREF
recovers, most of it within the first 300 ns. The full record over five time
constants of the gate line (``make settling``, 43 us a case, about 5.3 CPU
hours a case at this tolerance) has not been run, because it does not fit a
session, and the bound stands in for it. An earlier record at the default
tolerance showed a 6 MHz drift, which was charge lost by the simulator, not
the circuit (doc/charge_check.rst).

Layout
------

.. image:: plots/vco_core_layout.png

The drawn core (tank, pair and tail with their drivers) measures 263 by
424 um (111,553 um2). TANKP and TANKN leave at the top edge, the tank and the
pair are mirror-symmetric about the vertical axis, and the tail with its gate
capacitors sits below the pair. The VB generator and the buffer are not drawn
yet. Every bench simulates the core as extracted by Magic (capacitance only),
with its parallel fingers merged, so the figures on this page that come from
those benches include the core's wiring. The plot is drawn from the GDS by
tools/layout_plot.py.

Phase noise
-----------

The phase noise comes from the model (doc/model.rst), run by the model bench
at every corner in both modes from the drawn core as extracted. Each mode is
taken at the top of the range (band 0, VTUNE 1.6 V) and where the slow lines'
terms are largest (band 0, VTUNE 0.4 V), and the higher estimate is given.
Every figure is an estimate, since ngspice has no periodic noise analysis.
The figures below are those of the clean-clone CI run of commit 99506f4.

.. list-table:: Phase noise at 1 MHz (estimates)
   :header-rows: 1

   * - Corner
     - HP (dBc/Hz)
     - LP (dBc/Hz)
     - LP less HP (dB)
     - Model amplitude against the transient
   * - tt
     - -115.6
     - -112.8
     - 2.8
     - 10.5%
   * - ss_hot
     - -117.3
     - -112.7
     - 4.6
     - 11.8%
   * - ss_cold
     - -116.3
     - -112.9
     - 3.3
     - 11.5%
   * - ff_cold
     - -113.1
     - -111.0
     - 2.1
     - 4.4%

The specification's limits are -110 dBc/Hz in HP and -100 dBc/Hz in LP at the
worst corner, which is ff_cold in both modes. The stretch figure of
-116 dBc/Hz in HP is reached at ss_hot and ss_cold only, and the modes differ
by 2.1 to 4.6 dB against the 12 dB stretch figure. At the setting where the
slow lines are largest they set a large part of both modes' noise, so HP's
larger swing gains little. At ff_cold in HP the varactor bias (VREF and the
bias resistors through 830 MHz/V) gives -117.4 dBc/Hz, the tail's noise near
2 f0 -119.1 dBc/Hz, each side of the pair -121.8 dBc/Hz and VB -124.5 dBc/Hz.
The inductor's loss alone gives -128.1 dBc/Hz.

.. image:: plots/phase_noise.png

The plot gives the estimate from 100 kHz to 10 MHz, with the five largest
terms at 1 MHz, at the setting that sets each mode's figure. Below 1 MHz the
slow lines rise far faster than the white terms, because the varactor
reference's noise is filtered only above about 80 kHz and its flicker adds to
it, so they meet the rest at 630 kHz (HP) and 200 kHz (LP, at the top of the
range) at tt, and at 920 kHz (HP) and 780 kHz (LP) at ff_cold. Below that a
PLL's loop must take over, and its bandwidth should reach those offsets.

The VTUNE filter's 1 kOhm belongs to the PLL and is given beside the figures,
not in them: -120.2 dBc/Hz (HP) and -118.0 dBc/Hz (LP) at 1 MHz at tt, and
-118.1 and -115.2 dBc/Hz at ff_cold, at VTUNE 0.4 V. At the top of the range
it is below -150 dBc/Hz.

The figures of merit of the reference design's paper ("Multi-Standard/
Multi-Band Adaptive Voltage-Controlled Oscillator", section III) are
FOM1 = -L + 20 log(f0 / 1 MHz) - 10 log(VCC I_TAIL / 1 mW) and
FOM2 = FOM1 - 20 log(f0 / tuning range). The paper gives 178 and 167 for its
bipolar VCO, measured at 3 V. With the pair's current at the bias point and
a 500 MHz range, KAIVO's estimates are FOM1 173.0 (HP) and 175.5 (LP) with
FOM2 160.2 and 162.6 at tt, and 170.9 and 173.1 with 158.0 and 160.2 at
ff_cold (printed by tools/plots.py).

The describing function's amplitude agrees with the transient within 12% at
the bench's settings. ``make model-map`` (doc/model_map.rst) reads it 15 to
24% under the transient in HP in the lower bands, which is open in the
pending list. The same record gives the whole model at every band: band 0 is
the worst band at tt and ff_cold.

.. include:: figures.rst
