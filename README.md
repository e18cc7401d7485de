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

RESULTS_TABLE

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
