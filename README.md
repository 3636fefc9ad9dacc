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
simulated on the schematic with estimated wire loads. The phase-noise model
is not built yet.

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

Every row of the specification, as judged by `signoff run signoff/kaivo.toml`, the
last step of `.ci/run`, on the schematic with estimated wire loads. The corners are
tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V,
-40 C), with the kit's res and cap corners, in both modes where the row asks. The
seeds are fixed, so a rerun reproduces these figures, and build/signoff/kaivo/spec/values.csv
holds every value of the run. Phase noise waits for the model, and the drawn core's
row waits for its layout. The figures are those of `.ci/run` on a clean clone of
commit fbb62a4 on 2026-12-24 (729 s on 8 cores), whose verdict is SIGNOFF OPEN.

| Row | Limit | Figure at tt | Worst over corners | Source | Status |
|---|---|---|---|---|---|
| function_tt | at least 1700 and at most 2200 MHz | 1858 (tt hp=1) | 1858 (tt hp=1) | schematic, bench osc | met |
| function | at least 1700 and at most 2200 MHz | 1858 (tt hp=1) | 1726 (ss_hot hp=1) | schematic, bench osc | met |
| coverage_bottom | at most 1700 MHz | 1544 (tt hp=1) | 1675 (ff_cold hp=1) | schematic, bench coverage | met |
| coverage_top | at least 2200 MHz | 2375 (tt hp=0) | 2261 (ss_hot hp=0) | schematic, bench coverage | met |
| band_overlap | at least 20 MHz | 76.01 (tt hp=1) | 44.38 (ff_cold hp=0) | schematic, bench coverage | met |
| startup | at most 150 ns | 32.01 (tt hp=1) | 89.51 (ss_cold hp=0) | schematic, bench startup | met |
| mode_switch | at most 150 ns | 44.67 (tt) | 85.33 (ss_cold) | schematic, bench modeswitch | met |
| swing_high | at least 200 mV | 463.4 (tt hp=1) | 420.7 (ss_cold hp=1) | schematic, bench coverage | met |
| swing_low | at least 150 mV | 204.7 (tt hp=0) | 163.0 (ss_cold hp=0) | schematic, bench coverage | met |
| swing_low_mismatch | at least 150 mV | 216.7 (tt hp=0 sample 9) | 216.7 (tt hp=0 sample 9) | schematic, bench startup | met |
| current_high | at most 10 mA | 6.599 (tt hp=1) | 6.599 (tt hp=1) | schematic, bench coverage | met |
| current_low | at most 3.5 mA | 3.074 (tt hp=0) | 3.074 (tt hp=0) | schematic, bench coverage | met |
| pn_high | at most -110 dBc/Hz | not built | not built | model | pending (model not built) |
| pn_low | at most -100 dBc/Hz | not built | not built | model | pending (model not built) |
| pn_high_stretch | at most -116 dBc/Hz | not built | not built | model | stretch, pending (model not built) |
| pn_range_stretch | at least 12 dB | not built | not built | model | stretch, pending (model not built) |
| model_amplitude | at most 15 % | not built | not built | model | pending (model not built) |
| core_top (drawn core) | at least 2200 MHz | not built | not built | extracted layout, bench core_top | pending (vco_core not drawn) |

The project's configuration adds two rows of its own for the varactor bias.
wake_drift is the change of frequency from 130-150 ns after EN to the end of
the startup bench, held to a tenth of the band overlap. bias_noise is the
bias noise common to both varactors at 1 MHz, an estimate from .noise, held
to 3 nV/sqrt(Hz) (-116 dBc/Hz at 750 MHz/V).

| Row | Limit | Figure at tt | Worst over corners | Source | Status |
|---|---|---|---|---|---|
| wake_drift | at most 2 MHz | 0.509 (tt hp=1) | 1.564 (ss_cold hp=1) | schematic, bench startup | met |
| bias_noise | at most 3 nV/sqrt(Hz) | 1.851 (tt) | 1.959 (ff_cold) | schematic, bench vbias_noise | met |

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
slope` records the tuning slope of every band, and `make plots` redraws the
datasheet plots from the last sign-off run. `.ci/run` installs the tools,
builds the tables and runs `make check` from a clean clone, and prints its
wall and CPU time.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, with wire-load estimates of the undrawn blocks |
| layout/ | the gdstk script of the drawn core, its extraction set-up and the finger merge |
| benches/ | ngspice decks, the bench fixture and the divider load |
| kaivo/ | frequency, swing and settling extraction, and each bench's post script |
| sizing/ | gm/ID and varactor sweeps, with their generated tables |
| signoff/ | the sign-off configurations (the whole VCO, and the drawn core alone), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, and the records of the make targets above |
| tests/ | pytest tests of the extraction module and the finger merge, their cases, and the planted faults |
