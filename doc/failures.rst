Design failures
===============

Each entry gives what failed, its cause and the fix. The figures come from
ngspice runs at tt (1.80 V, 27 C) on the schematic unless an entry names
another corner.

Varactor Q and C(V) side
------------------------

The first tank biased the varactor gates on the coupled node and put source,
drain and n-well on VTUNE (accumulation side). The tank's differential
resistance at band 4 came out near 100 ohm, against about 490 ohm for the
inductor alone, and the swing was half the plan's.

Cause: the kit model gives a one-device varactor with many fingers
(W 800 um, nf 80) a Q near 1 at 2 GHz in accumulation, because its body
resistance network does not scale with the finger count. Repeated nf = 1
instances read Q 155, but the accumulation connection also needs VREF near
1.6 to 1.7 V to keep the HP swing on one side of the C minimum, which the IREF
pin cannot give at 1.62 V.

Fix: inversion-mode varactors with source and drain on the coupled node, the
gate on VTUNE and the well on VDD. C falls monotonically as VTUNE rises and
has no minimum to cross. The branch (8 pF, W 400 um at nf 40, 5 kOhm) reads a
Q of 21 to 31 at VTUNE 0.2 V and 10 to 11 at 1.6 V in sizing/varactor_cv.py.
The same width as 40 separate fingers reads 54 to 82 and 16 to 23, so the
finger count of one instance still limits the modelled Q.

Pair output conductance
-----------------------

With the tank opened for .ac (each CB returned to an AC ground at VDD), the
pair alone took the tank from 304 ohm to 216 ohm.

Cause: gm/gds of nfet_01v8 at L 0.15 um is 23 at the HP density, so the two
devices load the tank with about 750 ohm differential.

Fix: L 0.25 um, where gm/gds is 69 at the same density and gm/ID is 12.6
against 13.1.

Frequency plan after the varactor change
----------------------------------------

The inversion-mode varactor left the top band above 3.2 GHz in the first
.ac run, because the fixed capacitance fell far below the 0.6 pF differential
budget.

Fix: a larger varactor (W 400 um behind 8 pF), a 0.43 pF bank unit and
1.24 pF of padding a side to VSS, which set the top near 2.38 GHz and the
bottom near 1.56 GHz at tt.

Bank switch gate-drain voltage
------------------------------

With the off plates biased at VREF (1.46 V), the plate peak reached 2.1 V at a
0.65 V single-ended tank swing, against 1.98 V for the off switch's
gate-drain voltage.

Fix: the plate-bias inverters run from the tail's cascode line (about 1.0 V),
which keeps the plate between about 0.35 and 1.7 V. The cascode line carries
no DC load from them.

HP swing above the plan
-----------------------

With 0.44 mA HP units the HP tank swing reached 1.37 V differential at band 0,
VTUNE 1.6 V, against the plan's 0.9 to 1.15 V.

Cause: the tank resistance with the L 0.25 um pair is higher than the plan's
estimate.

Fix: 0.36 mA HP units, giving 0.94 to 1.21 V over the bands at tt.

Buffer sink current
-------------------

The first coverage run at tt missed swing_high (194 mV) and swing_low
(149 mV).

Cause: the buffer sinks were scaled from a 20 uA reference of W 2 um,
L 1 um, while the tail's reference is W 4 um, L 0.5 um, so each sink ran at
about 75 uA in place of 0.3 mA.

Fix: sinks at L 0.5 um, 15 times the reference's width.

Bottom of the range at ff_cold
------------------------------

The first run at every corner missed coverage_bottom at ff_cold, with the
lowest frequency at 1707 MHz (LP) and 1718 MHz (HP) against 1700 MHz. The
MIM capacitance is 12% low there, and the top-band margin at ss_hot was
62 MHz.

Fix: a 0.48 pF bank unit in place of 0.43 pF, which lowers band 7 by about
2.5% and leaves the top band unchanged.

Bank switch gate voltage at ff_cold
-----------------------------------

The coverage bench reads a peak gate-source voltage of 2.03 V (HP) and
2.00 V (LP) at ff_cold, against the 1.98 V bound. It is on the bank switches
that are on: the gate sits at VDD (1.98 V) and the plates, held at VSS
through 40 kOhm, carry 20 to 45 mV of ripple from the RF current through the
switch. In the band 7 point at VTUNE 0.2 V, read device by device, the pair
reached 1.50 V, the varactors 1.64 V and the buffer followers 1.00 V.

Fix: the plate-bias stages now pull the on-state plates to a level vplate of
0.1 to 0.25 V in place of VSS, with their nfets written out so that the body
stays on VSS. Until the tail provides vplate it comes from a res_high_po divider
of VDD/12 at 3 uA inside vco_core.

VREF filter and bias noise
--------------------------

The VREF filter was meant to be 200 kOhm and 10 pF, but its two MOS
capacitors of 320 um2 give 2.47 pF each at 1.4 V (Cgg from an operating
point), so it held 4.9 pF and its corner was near 160 kHz. This showed when
VREF was first traced through the startup bench at tt. As the swing grows,
the varactor nodes take charge through their bias resistors, and VREF fell
11.7 mV in HP within 20 ns of EN.

Four capacitors (9.9 pF) cut the dip to 8.7 mV, but the crossings run then
missed row bias_noise at ff_hot_low (3.22 nV/sqrt(Hz)) and ss_passives_low
(3.02 nV/sqrt(Hz)) against 3 nV/sqrt(Hz). Most of the bias noise at 1 MHz
comes from the two 5 kOhm bias resistors, and a larger capacitor on VREF
grounds their far end, so more of it reaches the varactors. With six
capacitors the noise at tt rose from 2.48 to 3.25 nV/sqrt(Hz).

Fix: bias resistors of 3 kOhm and a VREF filter of 400 kOhm with the two
original capacitors (4.9 pF), which keeps the 80 kHz corner. The noise at
1 MHz fell to 1.54 to 2.16 nV/sqrt(Hz) over the sign-off corners and the
crossings. The resistors load the tank by about 3% of the inductor's loss.

Varactor Q and the swing after the finger rewrite
-------------------------------------------------

With every multi-finger device written as one finger with m = N, the varactor's
Q in the kit's model rose from about 28 to 144, and the pair's body network lost
its excess loss too. The HP tank swing at band 0, VTUNE 1.6 V rose from 1182 to
1254 mV at tt, above the 0.9 to 1.15 V the pair's triode and oxide bounds allow.
The frequencies moved by less than 6 MHz.

Fix: varactor bias resistors of 0.8 kOhm (two 1.6 kOhm in parallel a side),
whose loss holds the HP tank swing at 1107 mV at tt and 1119 mV at ss_hot.
This gives back part of the Q that the rewrite gained. Cutting the HP legs of
the upper bands in the tail would hold the swing without the loss.

Bank switch Q
-------------

The 60 um bank switch unit read 12 Ohm at tt and 17 Ohm at ss_hot at 2.2 GHz
(Q 25 and 18), against a Q of 30.

Cause: the sizing estimate of about 6 Ohm was 2 to 3 times low for nfet_01v8 at
L 0.15 um, and the on-state plate level above VSS takes some gate drive away.

Fix: 140 um a unit, which reads 9.2 Ohm at ss_hot with the plates at 0.25 V
(Q 31) and 45 at tt.

Frequency step at a mode change
-------------------------------

A smaller varactor share of the swing (4 pF coupling against an 80-finger
varactor, where it was 8 pF against 40) cut the step from HP to LP at band 0,
VTUNE 0.2 V, from 61 to 45 MHz at tt. The step does not fall further, because
34 MHz of it is there at VTUNE 1.6 V too, where the varactor sits in depletion
and its C(V) is flat. The rest comes from the swing dependence of the pair's
and the junctions' capacitance. This is open and is reported by the
modeswitch bench.

Top of the range after extraction
---------------------------------

The first extraction of the repaired tank put the top of the range at
2035 MHz (LP) and 2055 MHz (HP) at ss_hot, band 0, VTUNE 1.6 V, against
2263 and 2286 MHz on the schematic with estimated wire loads. The bottom at
ff_cold, band 7, VTUNE 0.2 V fell to 1599 and 1624 MHz.

Cause: the drawn core adds about 290 fF to each tank node, 200 fF to each
varactor node and 130 fF to each gate, against the 60, 100 and 50 fF of the
estimate, and Magic gives the varactor fingers about twice the junction area
of the schematic. The fixed capacitance compresses the tuning range.

Fix: the padding is trimmed from 0.78 to 0.12 pF a side, which raises the top,
and the bank unit is widened from 0.51 to 0.56 pF, which brings the bottom
back. The extracted core then reads 2245 MHz (LP) and 2263 MHz (HP) at ss_hot
and 1640 and 1666 MHz at ff_cold at those settings (osc bench runs at those
corners with the band and VTUNE set).

Layout: pair dummies and driver implants
----------------------------------------

With the pair's dummy gates on VSS and their source and drain on the tail,
Magic extracted a third nfet (tail, VSS, tail) and LVS reported three
devices where the schematic has two. The dummy gates now join the end column's
net, so that gate, source and drain share one net and netgen drops them.

The tap implants of the driver cells stopped short of the cell edges and left
a 0.15 um gap between abutting cells, which KLayout reports as nsdm.1 and
psdm.1 (0.38 um). The tap implants now run to the cell edges. In the tail, the
on and off cascode-gate switches had separate nsdm with a step between them,
which gave the same rule, and one nsdm now covers each pair.

A 40 um wide MOS-capacitor finger failed LU.2, because its centre lay 20 um
from the tap ring, so the capacitors are drawn as 20 um fingers in rows, each
row in its own ring. Widening the MIM strap pitch to 6 um shortened the join
bar of CA so that it no longer covered its via3 column (m4.3_a in KLayout,
met4.3-via3.4 in Magic), so CA keeps a 3 um pitch.

Mirror drains at ss_cold
------------------------

In the first cut the tail mirror's drains sat at 0.06 to 0.09 V at ss_cold in
both modes, and the HP tail current was starved (5.35 mA against 6.97 mA).

Cause: the cascode gate lines were switched to VCAS by nfets alone, which at
1.62 V and ss_cold work near threshold, so in a transient the lines stopped
near 0.9 V. An operating point hides this.

Fix: transmission gates (an nfet and a pfet on the inverse enable) switch the
cascode gates. The mirror drains now sit at 0.18 to 0.32 V over the corners.

Kick on the filtered gate line
------------------------------

With L 1 um mirror fingers and 82 pF on the filtered gate line, vbn rose
9.3 mV at EN (8% of the tail current), and the VB generator's copy lifted VB by
about 25 mV. A mode change moved vbn by about 5 mV. The line recovers only
with the filter's 8.6 us.

Cause: a leg that turns on releases part of its mirrors' channel charge onto
the gate line.

Fix: dummy fingers on vbn, with source and drain on the inverse of each leg's
enable, take the same charge back with their own channel, so they track Vth
and Cox. The kick is now 1.5 mV or less at every corner.

Varactor bias noise from the copy of IREF
-----------------------------------------

The first VREF string read 4.64 nV/sqrt(Hz) at tt and 5.71 nV/sqrt(Hz) at
ff_cold at 1 MHz, against 3 nV/sqrt(Hz).

Cause: the copy's flicker current (about 7 pA/sqrt(Hz)) into the 37 kOhm
string gives about 250 nV/sqrt(Hz) at the string top, which the 400 kOhm
filter takes only about 60 times down.

Fix: 40 pF of MOS capacitance on the string top, behind the filter, so the
varactor bias network does not see it. With the tank's 0.8 kOhm bias
resistors the row reads 2.28 nV/sqrt(Hz) at tt on the schematic.

VCAS and the copy at 1.62 V
---------------------------

A VCAS buffered by a source follower from a two-diode stack did not fit under
1.62 V: the bias settled with no tail current and the pin at 1.30 V, so it was
dropped. An uncascoded copy of IREF, or one cascoded from the pin, ran 8 to 20%
low at ss_cold, because its Vds fell to 0.11 V. The copy is now cascoded from
VCAS like the reference, with a small start-up device that draws current from
the pfet diode while VCAS is still low.

LP current against a third of HP
--------------------------------

LP at 10 fingers a unit against 19 for HP (34.5%) dropped the LP swing at
ss_hot, band 7, VTUNE 0.2 V from 164 to 124 mV and stretched start-up to
105 ns. HP at 22 fingers (33%) gave a 1.32 V tank swing and a triode margin
of -65 mV at ss_hot, band 0. LP therefore stays at 11 fingers against 18
(38%).

Gate stress with VB settled
---------------------------

The coverage bench of the first drawn core started each point at the EN edge
and read it 90 to 120 ns later. VB settles with a time constant of about
90 ns after EN (1.34 V at 20 ns, 1.285 V at 100 ns and 1.249 V after 400 ns
at ss_hot), so every point was read with VB 30 to 40 mV above its settled
value. Started from the operating point with EN high, so that VB begins
settled, the pair's gate-drain peak at ff_cold, HP, band 6, VTUNE 1.6 V read
2.056 V against 1.98 V (the old bench read 1.944 V there); the tank swing was
1.50 V.

Cause: the HP legs that band1 and band2 add (1 and 2 units of 18 fingers) more
than made up for the lower tank resistance of the lower bands at ff_cold,
where the tank swing peaks.

Fix: the HP band legs are half a unit (9 fingers) with band1 and one unit
(18 fingers) with band2, their kick dummies 2 and 4 fingers. A first trim to
half and one and a half units still read 1.985 V at band 4, VTUNE 1.6 V. After
the second trim the ff_cold HP coverage run (signoff sim, extracted core)
reads at most 1.939 V (band 4, VTUNE 1.6 V), the HP swing at ss_hot at
least 432 mV and the triode margin at least 125 mV; kaivo_core.toml still
passes DRC, LVS and core_top.

Bank switched while the VCO runs
--------------------------------

A coverage bench that walked the bands in one transient, to save the start of
each point, lost the oscillation at ss_hot in LP: after the switch to band 3
and to band 6 the swing decayed to nothing within about 20 ns and did not come
back in the 35 ns hold. From band 0 to band 1 the tank swing fell from 363 to
172 mV and took about 100 ns to come back to 310 mV.

Cause: an off bank's plates sit at VBANK (about 1.14 V). When the bank turns
on, they reach VPLATE only through the two 220 kOhm plate resistors, with a
time constant of about 100 ns. Until then the switch has about 0.5 V of gate
drive at 1.62 V, so it is a lossy resistor in series with the bank capacitors.

Status: open. The coverage bench starts each point from its own operating
point instead. ``make bandswitch`` (doc/bandswitch.rst) records band changes
while the VCO runs on the drawn core. Six changes to the band bank were tried
on the schematic at ss_hot in LP, band 3 to 4 (bit 2 on, bits 0 and 1 off) at
VTUNE 0.2 V, where the swing stops from about 70 to 250 ns after the edge
as drawn (20 ns windows):

- plate resistors of 22 kOhm in place of 220 kOhm: the stop shortens to about
  90 ns (40 to 130 ns after the edge), but the plate charge now reaches VPLATE in a few tens
  of ns and lifts it from 0.16 to 0.48 V, which holds the new bank's switch
  half on;
- the same with the plate-bias nfets widened from 0.84 to 4 um: VPLATE reaches
  0.59 V and the stop lasts about 50 ns;
- the same with a 4 um pfet from each plate to VSS, gated by the inverted band
  bit, to take the plate charge to ground: the stop lasts about 40 ns, and
  band 4 to 3 no longer stops (least swing 208 mV);
- the same with 5 pF more on VPLATE: the swing dips to 100 mV for about 20 ns
  and no longer stops, but VPLATE still reaches 0.44 V;
- the pfets alone, with the 220 kOhm resistors: no better than as drawn,
  because with its body on VDD the pfet stops near 0.8 V;
- the pfets alone with each body on its own plate: the stop lasts about
  50 ns, since the pfet still stops near 0.7 V and leaves the switch with
  0.9 V of gate drive, and band 4 to 3 no longer stops (least swing 205 mV).

A bank that turns off alone (band 4 to 0) does not disturb the swing, so the
fault is in the turn-on.

The plate charge (about 2.5 pF a side and 1 V for bit 2) has to leave fast,
and VPLATE (20 uA into 8 kOhm) cannot take it without rising. A pull-down to
VSS that stops close to VPLATE (a low-threshold pfet with its body on the
plate), with the rest taken by a plate level stiff enough for the remainder,
would be the next step. It was not taken: the stop is stated in the
datasheet as a characteristic, with the wait that a band search needs
(``make bandswitch`` at every corner at commit 2bade3a, at most 369 ns in
LP).

Ripple on the bank switch gate lines
------------------------------------

The stress record (``make stress``, doc/stress.rst, drawn core as extracted,
ff models at 1.98 V) reads 2.12 V at -40 C and 2.09 V at 85 C across the last
inverter of each band driver, against the 1.98 V bound. At HP, band 2, VTUNE
0.2 V, the gate line of the on switch of bit 1 swings from 1.83 to 2.12 V.

Cause: the on switch's channel sits on its plates, whose common mode swings
0.35 V peak to peak at twice the carrier. Its gate capacitance (280 um of
width) couples that onto the gate line, and an inverter with a 0.84 um nfet
and 1.68 um pfet cannot hold the line at 4 GHz. The switch itself sees less,
since its gate and plates move together (row gate_stress, 1.939 V at most),
so the coverage bench's stress figure, which reads the switch, does not
show it. The cascode gate lines of the off tail legs ripple by about 35 mV in
the same way, which puts the switches on those lines at 2.01 V.

The first trial put nfet MOS capacitors on the switch gate lines (W 20 um,
L 8 um, one finger on bit 0, two on bit 1, four on bit 2). On the schematic at
ff_cold, HP, band 2, VTUNE 0.2 V they took the on line's peak from 2.13 to
2.00 V and the off lines' ripple from 0.10 to 0.03 V. At ss_hot, HP, band 3,
VTUNE 0.2 V they cut the tank swing from 963 to 943 mV, because the
capacitors of the off bit 2 sit at 0 V, where they are depleted and lossy.

Fix: each switch gate is fed from its driver through a res_high_po of 80,
40 and 20 um for bits 0, 1 and 2 (74, 37 and 19 kOhm, about 14 ns with the
switch's gate capacitance). The on gate now follows its plates' common mode,
and the driver carries only the current through the resistor. One, one and
two nfet fingers of 20 um at L 8 um on the driver outputs (1.27 pF a finger
at VDD and 0.35 pF at 0 V) leave about 0.1 mV on a high output and 0.4 mV on
a low one. The off switch of each cascode gate line returns the line to
VPLATE (0.13 V at ff_cold) instead of VSS, so the line's ripple no longer
adds to the 1.98 V across that switch. The resistors leave the tank swing at
964 mV in the case above.

The stress record at commit 1f32c24 (``make stress``, drawn core as
extracted) reads 1.9804 V at -40 C and 1.9802 V at 85 C across the last
inverter of the band drivers, 1.868 V and 1.851 V on the cascode gate-line
switches, and 1.865 V on the bank switches. On the same core the coverage
bench (signoff sim) reads swing_high 429.8 mV and swing_low 210.8 mV at
ss_hot, against 431 and 211 mV in the CI run of commit 39f6eb2, and
band_overlap 79.4 MHz at ff_cold. The drivers stay a fraction of a millivolt
over the bound, which is open (Band drivers at the rails).

Band drivers at the rails
-------------------------

With the band drivers' last stage read by the coverage bench, the drawn core
at commit 1f32c24 reads 1.9804 V (HP) and 1.9801 V (LP) at ff_cold, against
1.98 V. It reads 1.6202 V at ss_hot. The cascode gate-line switches, read in
row gate_stress, stay at 1.868 V. The drivers have a row of their own,
driver_stress, so that gate_stress, met before, is still held.

Cause: the driver's input and output sit at VDD or VSS, and at ff_cold the
supply is the bound itself, so any ripple left on them reads over it. Behind
the gate resistors the outputs keep 0.1 to 0.4 mV at twice the carrier. The
inputs keep about 0.1 mV, which comes through the first inverter from the
BAND pins, where the bench's 1 kOhm drive leaves 1 to 3 mV of ripple.

Status: open (signoff/pending, driver_stress), after three attempts: MOS
capacitors on the switch gate lines alone (2.00 V on the schematic at
ff_cold, HP, band 2, VTUNE 0.2 V), 37 kOhm on every bit without the driver
capacitors (3 mV left on the outputs, 1.987 V across the last inverter), and
the resistors with the capacitors (1.9804 V, the figures above). Reading 1.98 V would need every one
of these nodes within 5 uV of its rail, while the BAND pins themselves carry
millivolts.

VREF climbing in long records
-----------------------------

The first settling record (43 us a case at tt, band 7, VTUNE 0.2 V, extracted
core, 14 ps time step, default tolerances) read the frequency 6.35 MHz above
its settled value 150 ns after EN rose in HP, and within 1 MHz only after
9.5 us. VREF was 53 mV under its final value at 150 ns and settled 45 mV
higher in HP than in LP, which the circuit cannot do, since VREF has no DC
path other than its 400 kOhm filter resistor.

Cause: the transient, not the circuit. At the default RELTOL of 1e-3 the
Newton iterations leave a small error in the varactor's large charging
current every cycle, and on VREF it adds up. benches/varactor_charge.sp
drives one varactor branch with a 0.55 V sine at 1.5 GHz and holds VREFS: at
RELTOL 1e-3 VREF climbs by 5.5 mV/us at 14 ps, while at 7 ps and RELTOL 1e-4,
3e-5 or 1e-5 it dips 5.8 mV under VREFS at 1 us and recovers toward it by
1.8 mV/us (``make charge-check``, doc/charge_check.rst). A single W 800 um
varactor at the default tolerance and 2 ps drove VREF past 2.3 V in 3 us.

Fix: the settling bench runs at 7 ps and RELTOL 1e-4. The first record was
removed, because its frequency figures are the error. The 43 us record
was not rerun; 4 us records after each edge with a bound for the rest stand
in for it (``make settling-short``, doc/settling.rst). A 4 us run of the wake case at the new
settings shows VREF 10 mV low at 150 ns and back at VREFS by 3.9 us, and the
frequency within 1 MHz of its end value after about 270 ns. In the branch deck
at 7 ps the default tolerance adds about 0.8 mV/us to the drift, so the
sign-off benches, which run at 7 ps and end by 300 ns, see well under 1 mV
of it.

Kick held in series with the inductor
-------------------------------------

The first shortened coverage bench held a 50 mV kick in series with the
inductor for the whole run. That put 50 mV of offset on one tank node, which
added to the stress figure. The fixture's kick now returns to zero after
kickw (the whole run unless a bench asks for a pulse); coverage and
modeswitch use 200 ps.

Model pair table between source levels
--------------------------------------

The first table of the pair finger swept its gate and drain against ground
at source levels 0.1 V apart. At the bias point (tt, HP, band 0) it gave
5.02 mA for the pair against the 4.31 mA that flows at the inductor's centre
tap.

Cause: the current is strongly convex in the source voltage, so a straight
line between levels 0.1 V apart lies well above it.

Fix: the finger is swept against VGS and VDS at each source level, so only
the body effect is interpolated between levels. The table then gives
4.37 mA.

Model amplitude with a stiff tail
---------------------------------

With the tail held at its DC current through the cycle, the describing
function gave 989 mV against the transient's 1222 mV (tt, HP, band 0, VTUNE
1.6 V), 19% low, and 343 mV against 424 mV in LP.

Cause: a current-limited pair gives at most (2 / pi) I_tail at the
fundamental, but the tail node's capacitance (about 2 pF from .ac at 2 f0)
carries the pair's current peaks at twice the carrier, so the pair's current
exceeds the tail current within the cycle. The transient's pair current
averaged 4.72 mA where the tail carries 4.31 mA at the bias point.

Fix: the describing function runs the tail node over the cycle, with the
tail current on average and the node's capacitance from .ac.

Model amplitude with the gates grounded
---------------------------------------

Opening the loop by an AC ground on each gate left the model 36% above the
transient at band 0, VTUNE 0.5 V in HP (1263 mV against 930 mV, tt). The
pair's current from the finger table along the transient's own waveforms
gave 3.51 mS at the fundamental, while the tank driven with a sine took only
2.88 mS.

Cause: with each gate grounded, CB sits from each tank node to ground, and
the tank's common mode at 2 f0 sees a far larger capacitance than in the
oscillator, where CB is in series with CA and the gate. The common mode at
2 f0 then stays small, and the varactors, whose capacitance it moves, take
less power from the fundamental. The effect is largest where the tuning
slope is steep.

Fix: the loop is opened by a differential short across the gates, so the
gates' common mode moves as in the oscillator. The driven tank then takes
3.53 mS at the same swing, and the model is within 9% of the transient at tt
in every mode and setting.
