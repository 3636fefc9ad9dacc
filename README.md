# KAIVO

KAIVO is a dual-mode LC VCO on SKY130 (sky130A) for the local oscillator of a
2G/3G handset transceiver. It covers 1.70 to 2.20 GHz in eight bands with
fine tuning from VTUNE, which serves DCS, PCS and UMTS band I directly and
GSM 850/900 through the transceiver's divide-by-two. The cross-coupled NMOS
pair sees the tank through a capacitive tap (quasi-capacitive tapping,
n = 1 + (CA + Cgg)/CB = 1.4), so its gates sit on their own bias VB below
VDD and the tank can swing about 1.1 V differential without driving the
pair into triode. The HP pin selects a high-performance mode or a low-power
mode at about 40% of the core current.

Every block is transistors. The core (tank, pair and tail) is drawn by
layout/vco_core.py, checked by Magic, KLayout and netgen, and simulated as
extracted in every bench. The VB generator and the buffer are still
simulated on the schematic with estimated wire loads. The phase-noise and
amplitude model (model/, doc/model.rst) takes the impulse sensitivity, the
device noise and the slow lines' sensitivities from its own runs of the
extracted core at each corner. The IP has no clocked logic, so no RTL, logic
bench, reset test, place-and-route flow or logic fault applies.

```
                  VDD (centre tap)
                    |
             [inductor 3.0 nH, Q 10]            bench part
           TANKP               TANKN
  VTUNE -- [AC-coupled varactors] [band bank] -- BAND[2:0]
              |    \ CB      CB /    |
              |     x----------x     |          CA from each gate to VSS
             M1 gate         M2 gate            RB from each gate to VB
              \____________________/
                        | TAIL
  IREF 20 uA --> [tail: filtered gate line, LP and HP legs weighted by BAND[2:1],
                  copy of IREF for VREF, VPLATE and VCAS] <-- EN, HP
                 [VB generator: replica, one-shot fast charge] --> VB <-- EN
  TANKP/TANKN --> [buffer: source followers, coupling caps] --> OUTP/OUTN --> divider
```

## Results

Every row of the specification and of the project's own configuration, as
judged by `signoff run signoff/kaivo.toml` and `signoff run
signoff/kaivo_core.toml`, the last steps of `.ci/run`. The corners are tt
(1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold
(1.98 V, -40 C), with the kit's res and cap corners, in both modes where the
row asks. Every whole-circuit bench simulates the drawn core as extracted
(capacitance only, fingers merged), with the VB generator and the buffer on
their schematics and estimated wire loads; tail_noise simulates the tail's
schematic alone. The figures are those of `.ci/run` on a clean clone of
commit 99506f4 on 2026-12-25 with an empty HOME (832 s wall and 82 core-minutes
of CPU on 8 cores). Its verdict was SIGNOFF OPEN for signoff/kaivo.toml, where
the only failing item, row driver_stress, stands in signoff/pending and the
stretch rows are printed and missed, and SIGNOFF PASS for
signoff/kaivo_core.toml. `signoff run --release` on the clean clone of commit
39f6eb2, before the band-driver repair, gave SIGNOFF PASS for both
configurations. Each coverage point starts from the operating
point with EN high and is read over the last 15 ns of 40 ns (doc/failures.rst,
Gate stress with VB settled). The seeds are fixed, so a rerun reproduces the
figures. Every figure below comes from the extracted core, except tail_noise
(the tail's schematic) and the model's rows, which are estimates of the
model from its own runs of the extracted core. signoff's report words every
row of this configuration as met on the schematic, because its kind (models)
judges schematics, although each deck's netlist holds the extracted vco_core;
the sources named here are the ones simulated.

| Row | Limit | Figure at tt | Worst over corners | Status |
|---|---|---|---|---|
| function_tt | at least 1700 and at most 2200 MHz | 1838 (tt hp=1) | 1838 (tt hp=1) | met |
| function | at least 1700 and at most 2200 MHz | 1853 (tt hp=0) | 1714 (ss_hot hp=1) | met |
| coverage_bottom | at most 1700 MHz | 1512 (tt hp=0) | 1654 (ff_cold hp=1) | met |
| coverage_top | at least 2200 MHz | 2340 (tt hp=0) | 2246 (ss_hot hp=0) | met |
| band_overlap | at least 20 MHz | 99.9 (tt hp=1) | 79.4 (ff_cold hp=1) | met |
| startup | at most 150 ns | 25.9 (tt hp=0) | 47.5 (ss_hot hp=0) | met |
| mode_switch | at most 150 ns | 8.16 (tt) | 15.3 (ss_cold) | met |
| swing_high | at least 200 mV | 463 (tt hp=1) | 430 (ss_hot hp=1) | met |
| swing_low | at least 150 mV | 250 (tt hp=0) | 211 (ss_hot hp=0) | met |
| swing_low_mismatch | at least 150 mV | 318 (tt hp=0 sample 1) | 291 (tt hp=0 sample 10) | met |
| current_high | at most 10 mA | 6.58 (tt hp=1) | | met |
| current_low | at most 3.5 mA | 3.25 (tt hp=0) | | met |
| pn_high | at most -110 dBc/Hz | -115.6 (tt) | -113.1 (ff_cold) | met (model estimate) |
| pn_low | at most -100 dBc/Hz | -112.8 (tt) | -111.0 (ff_cold) | met (model estimate) |
| pn_high_stretch | at most -116 dBc/Hz | -115.6 (tt) | -113.1 (ff_cold) | missed (stretch, printed) |
| pn_range_stretch | at least 12 dB | 2.8 (tt) | 2.1 (ff_cold) | missed (stretch, printed) |
| model_amplitude | at most 15 % | 10.5 (tt) | 11.8 (ss_hot) | met at the bench's settings (see model_amplitude_bands in signoff/pending) |
| wake_drift | at most 2 MHz | 0.127 (tt hp=0) | 0.857 (ff_cold hp=1) | met (4 us records and a bound in doc/settling.rst) |
| bias_noise | at most 3 nV/sqrt(Hz) | 2.061 (tt) | 2.411 (ff_cold) | met |
| tail_noise | at most 0.2 nA/sqrt(Hz) | 0.113 (tt hp=1) | 0.127 (ff_cold hp=1) | met (schematic) |
| iref_headroom | at least 0.45 V | 1.013 (tt hp=1) | 0.796 (ss_cold hp=1) | met |
| triode_margin | at least 0 V | 0.359 (tt hp=1) | 0.127 (ss_hot hp=1) | met |
| mirror_drain | at least 0.15 V | 0.255 (tt hp=1) | 0.197 (ff_cold hp=1) | met |
| gate_stress | at most 1.98 V | 1.667 (tt hp=1) | 1.940 (ff_cold hp=1) | met |
| driver_stress | at most 1.98 V | 1.800 (tt hp=1) | 1.9804 (ff_cold hp=1) | missed by 0.4 mV at ff_cold, pending (signoff/pending) |
| core_top (drawn core) | at least 2200 MHz | 2341 (tt hp=0) | 2248 (ss_hot hp=0) | met |

The drawn core measures 263 by 424 um (111,553 um2); its picture is in the
datasheet, with the phase noise against offset and its breakdown. Still open
in signoff/pending: the model's amplitude in the lower bands, the logic gates
that sit at the 1.98 V bound in the stress record, and row driver_stress, the band drivers' last stage, which reads a
fraction of a millivolt over 1.98 V at ff_cold because its nets sit at the
rails.

## Use

The sign-off tool `signoff` (installed on the project's machines) judges
every figure. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is on the pending list
(signoff/pending).

Run the whole VCO at tt with its figures printed:

    make vco

Run the tests (the extraction module's pytest tests, then `signoff run`
whole on every configuration in signoff/):

    make check

`make layout` draws the core, extracts it and merges its fingers for
simulation (`make check` does this first). `make sim BENCH=coverage
CORNER=ss_hot` runs one bench at one corner, and `make tables` regenerates
the gm/ID and varactor tables. These targets record their results in doc/
and are not part of CI: `make startup-check` reruns the start-up bench with
a tighter solver tolerance, `make crossings` runs every bench at corner
crossings outside the sign-off set, `make settling` records swing and
frequency for five time constants of the gate line after EN and HP edges,
`make pushing` records the frequency pushing by the tail current, `make
slope` records the tuning slope of every band, `make bandswitch` records
band changes while the VCO runs, `make stress` records the peak voltages of
every device at 1.98 V, `make charge-check` records how the solver
tolerance keeps the varactor branch's charge in long transients, `make
model-map` runs the phase-noise model over VTUNE at bands 0 and 7 and over
every band at tt and ff_cold, and `make plots` redraws the datasheet plots
from the last sign-off run and `make figures` its table of figures over the
corners. `.ci/run` installs the tools,
builds the tables and runs `make check` from a clean clone, and prints its
wall and CPU time.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, with wire-load estimates of the undrawn blocks |
| layout/ | the gdstk script of the drawn core, its extraction set-up and the finger merge |
| benches/ | ngspice decks, the bench fixture and the divider load |
| kaivo/ | frequency, swing and settling extraction, each bench's post script, and the reading of the figures that the record tools collect |
| model/ | the phase-noise and amplitude model (ISF, noise terms, describing function) |
| sizing/ | gm/ID and varactor sweeps, with their generated tables |
| signoff/ | the sign-off configurations (the whole VCO, and the drawn core alone), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, and the records of the make targets above |
| tests/ | pytest tests of the extraction module and the finger merge, their cases, and the planted faults |
