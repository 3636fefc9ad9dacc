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

This is not fixed in the first cut. A gate drive a little below VDD, or an
on-state plate level a little above VSS, would clear it. It stands in the
pending list.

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
