# panflf

panflf is a fifth-order elliptic gm-C low-pass filter for SKY130 (sky130A), placed
between an ultrasound receive amplifier and its ADC. It realizes the specification's
normalized function in a current-mode follow-the-leader-feedback (FLF) structure of
five integrators, with a 10 MHz cutoff trimmed by four static pins. Cross-coupled
negative-resistance loads raise every integrator's gain. A test mode closes
integrators 4 and 5 into an oscillator whose frequency tracks the cutoff.

```
                 +-------- leader feedback -G (v1 + v2 + v3 + v4 + v5) --------+
                 v                                                             |
 vin ---[G]---> (1) ---[G]---> (2) ---[G]---> (3) ---[G]---> (4) ---[G]---> (5)
                 |                             |              ^              |
                 |                             |              +----[-G]------+ test OTA
              [atten]                          |                             +--> slicer --> osc
                 |                             |                             |
                [G]                        [0.107 G]                        [G]
                 +---------------------------> vout <------------------------+
                                                |
                                        [G] load, diode-connected

  (n): integrator cell, capacitor C_n, cmfb, negr units, soft clamp
  bias: vref / R_B, G loop on an 8-slice replica, 4-bit trim of the slice groups
```

## Results

The figures below are from the schematic (first-cut transistors with junction areas
and estimated wire loads), simulated by `signoff sim signoff/panflf.toml BENCH` on
2026-12-22. Nothing is drawn or extracted yet. Rows that miss, or whose part is not
built, are listed in `signoff/pending` with their best figure.

The table is the sign-off run of commit b6eef0e (`make test` in CI on a clean clone,
`signoff run signoff/panflf.toml`, the last line SIGNOFF OPEN). The worst value is
over the four corners (tt, ss_hot, ss_cold, ff_cold) unless the row names fewer, each
filter row at its corner's best trim code (7, 15, 13 and 1).

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| Passband ripple up to cutoff | at most 1.0 dB | 0.69 dB | ff_cold | met on the schematic; the row asks for extracted integrator cells, which are not drawn yet |
| Stopband attenuation, 1.7 to 20 times cutoff | at least 40 dB | 47.9 dB | ff_cold | met |
| Cutoff with the best trim code | 9.6 to 10.4 MHz | 9.91 to 10.07 MHz | tt, ss_hot | met; ss_hot needs code 15, the top of the range |
| Output noise, 10 kHz to 10 MHz | at most 200 uV | 218.3 uV | ss_hot | missed, pending |
| THD, 400 mVpp at 2 MHz | at most -36 dB | -38.7 dB | ss_cold | met |
| Supply rejection at 1 MHz, 20 mismatch samples | at least 40 dB | 54.4 dB | tt | met |
| Power at code 7 | at most 8 mW | 6.72 mW | tt | met |
| 1 MHz gain from power-up | -1 to 1 dB | -0.54 dB | tt | met |
| 30 MHz rejection from power-up | at least 40 dB | 50.6 dB | ss_cold | met |
| Negative to output conductance | at most 0.95 | 0.92 | ff_cold | met |
| Common-mode loop phase margin | at least 45 deg | 85.9 deg | ff_cold | met |
| Bias loop phase margin | at least 45 deg | 73.4 deg | ff_cold | met |
| Start-up after a 1 us ramp | at most 10 us | 2.31 us | ss_hot | met |
| Recovery after a burst at cutoff (own row) | at most 5 mV | 0.05 uV | ss_cold | met |
| Test-mode count against cutoff (stretch) | at most 2% | 1.25% | ss_cold | met |
| Dynamic range (stretch, model) | at least 60 dB | | | model not built |
| Model cutoff against transistors | at most 3% | | | model not built, pending |
| Counter bench, reset, slack, routing | | | | counter not built, pending |

![Response at typical](doc/response.png)

## Ports

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, common mode 1.0 V, 400 mVpp differential full scale |
| voutp, voutn | out | differential output, common mode 1.0 V, 1 pF a pin |
| vdd, vss | supply | 1.8 V, 1.7 to 1.9 V |
| vref | in | 1.0 V bias reference, gates only |
| trim0 to trim3 | in | static cutoff trim, CMOS levels, code 0 to 15 |
| test | in | high for test mode |
| osc | out | slicer output of the test-mode oscillator, low in normal mode |

The reference clock, the count code and its valid flag belong to the test-mode
counter, which is not built yet.

## Setting up and running

The machine needs the sky130A kit under `$PDK_ROOT`, ngspice and the `signoff`
command; `.ci/setup` checks for them and installs the Python packages and the
system tools the project uses.

The main job, the whole filter at typical with its response plot (`doc/response.png`):

    bash .ci/setup && make response

The tests, as CI runs them (the Python tests, then `signoff run signoff/panflf.toml`):

    bash .ci/setup && make test

## Sign-off

`signoff` is the project's sign-off tool; the project does not include it and does not
test it. `signoff run signoff/panflf.toml` runs every bench at the corners of the
locked limits (`signoff/panflf.limits.toml`, a copy of the lock) and holds each figure
to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Content |
|---|---|
| `ip/` | one SPICE subcircuit a block: `ota`, `ota_a3`, `atten`, `negr`, `cmfb`, `loadbias`, `bias`, `testsw`, and the assemblies `integ` and `panflf` |
| `benches/` | ngspice decks, one a bench of the sign-off configuration |
| `panflf/` | Python: prototype synthesis, gm/ID tables, measurements, integrator extraction, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | design review, design notes and plots |
