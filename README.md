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

This is the first cut: every block is transistors, simulated on the
schematic with estimated wire loads. Nothing is drawn yet, and the
phase-noise model is not built.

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
  IREF 20 uA --> [tail: LP and HP legs weighted by BAND[2:1], VREF] <-- EN, HP
                 [VB generator: replica, one-shot fast charge] --> VB <-- EN
  TANKP/TANKN --> [buffer: source followers, coupling caps] --> OUTP/OUTN --> divider
```

## Results

RESULTS_TABLE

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

`make sim BENCH=coverage CORNER=ss_hot` runs one bench at one corner,
`make tables` regenerates the gm/ID and varactor tables, `make
startup-check` reruns the start-up bench with a tighter solver tolerance,
and `make plots` redraws the datasheet plots from the last sign-off run.
`.ci/run` does all of this from a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, with wire-load estimates |
| benches/ | ngspice decks, the bench fixture and the divider load |
| kaivo/ | frequency, swing and settling extraction, and each bench's post script |
| sizing/ | gm/ID and varactor sweeps, with their generated tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, start-up check |
| tests/ | pytest tests of the extraction module and their cases |
