# napdb

napdb is a fully differential variable-gain amplifier macro for the IF path of a SKY130 receiver. It sits between the downconversion mixer and the baseband ADC and sets a dB-linear gain from about -10 dB to +10 dB in 16 codes, with more than 300 MHz of bandwidth at full gain on the schematic and a power-down pin that wakes the amplifier in under 70 ns. The gain is a ratio of transconductances of 27 identical unit cells, so process and temperature move it little. Each cell is an inverter-based pair with adaptive biasing, and switches make it either an input transconductor or a diode-connected load, after "A high-linearity, low-noise, small-size programmable gain amplifier based on an inverter-based differential pair with adaptive biasing and a reconfiguration technique" (Sections II and IV).

```
                      g0..g3                           en
                        |                              |
 source  200 ohm  inp --+--------------------------+   |       outp --- 250 fF
 (floating)       inn --+  gain array              |---|------ outn --- 250 fF
                        |  15 switched cells       |   |
                        |  7 input null cells      |   |
                        |  5 load null cells       |   |
                        +--------------------------+   |
                              | vbn          | en_x    |
                        +------------+  +------------+ |
              ibias ----| tail mirror|  | power-down |-+
                        +------------+  +------------+
```

## Results

Every figure is on the schematic with estimated wire loads, from the `signoff run signoff/napdb.toml` inside `bash .ci/run` on a clean clone of commit d4e58c7, and is the worst over the corners of signoff/napdb.limits.toml (tt 1.8 V 27 C, ss 1.62 V -40 C and 85 C, ff 1.98 V 85 C). Mismatch rows take 20 fixed-seed samples at each corner they name. No figure is on an extracted layout yet, and none comes from the model.

| Row | Specification | Result | Worst corner | Status |
|---|---|---|---|---|
| gain_error | at most 0.5 dB | 0.399 dB (0.351 to 0.399) | ff_hot | met |
| gain_span | at least 18 dB | 19.36 dB (19.36 to 19.97) | ff_hot | met |
| gain_error_mismatch | at most 0.5 dB, every sample at tt | 0.377 dB | tt, sample 1 | met |
| bandwidth | at least 200 MHz, extracted | 311 MHz (311 to 385) | ss_hot | met on the schematic; extracted layout not built |
| im3 | at most -40 dBc | -49.0 dBc (-66.3 to -49.0) | ss_cold | met |
| noise | at most 6 nV/rtHz, ss_hot | 3.18 nV/rtHz | ss_hot | met |
| wake | at most 250 ns | 63.2 ns (38.9 to 63.2) | ss_cold | met |
| off_current | at most 2 uA, ff_hot | 0.0067 uA | ff_hot | met |
| power | at most 6.5 mW, tt | 2.93 mW | tt | met |
| function_typical | at least 18 dB, tt | 19.97 dB | tt | met |
| function_corners | at least 18 dB | 19.36 dB (19.36 to 19.97) | ff_hot | met |
| stability | at most 1 dB | 0.015 dB (0.011 to 0.015) | ss_hot | met |
| startup | at most 1000 ns | 245 ns (185 to 245) | ss_cold | met |
| model_agreement | at most 0.1 dB | not measured | | open: the model is not built |
| im3_stretch | at most -50 dBc (stretch) | -49.0 dBc | ss_cold | missed (stretch) |
| step_sigma | at most 0.05 dB (stretch) | 0.044 dB, sigma of 20 samples | tt | met (stretch); 0.057 dB over 300 samples in `signoff sim signoff/napdb.toml gain --corner tt --samples 300` |
| gain_error_mismatch_corners | at most 0.5 dB, every sample at every corner (own row) | 0.422 dB | ff_hot, sample 6 | met |

The gain runs from -9.79 dB at code 0 to +10.18 dB at code 15 at tt, from the source EMF. The last line of this run is SIGNOFF OPEN, because the model row and the parts in signoff/pending are not built yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input, DC-coupled and self-biased through Rf to the output common mode |
| outp, outn | output | Differential output, in phase with the input, for 250 fF per side |
| g0 to g3 | input | Gain code c = g0 + 2 g1 + 4 g2 + 8 g3, CMOS levels on vdd, static |
| en | input | High: active. Low: footers open, the mirror stays biased, and inp, inn, outp and outn are tied together |
| ibias | input | Reference current sunk into the mirror diode, 20 uA nominal; each unit tail carries three times ibias |
| vdd, vss | supply | 1.62 V to 1.98 V, -40 C to 85 C |

The output common mode V_cm is vdd less the PMOS source-gate voltage, from 0.95 V (ss, 1.62 V, -40 C) to 1.66 V (ff, 1.98 V, 85 C), and the ADC must accept it. While en is low the four signal nodes float together towards vdd (0.3 V to 0.56 V above V_cm), and they are held tied for 35 to 65 ns after en rises.

## Driving the input

Drive inp and inn from a source that sets no common mode, such as a passive mixer or a balun, with at most 2 pF to ground on each leg. The inputs bias themselves through Rf at V_cm. A source that forces a common mode pulls current through Rf, and coupling capacitors of the size that the IF needs make wake-up slow. The input resistance is about 2 kohm per side at code 15, so the gain is quoted from the source EMF of a 200 ohm differential source.

## Using it

You need ngspice 45, the SKY130 kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib and pytest (`pip install -r requirements.txt`), and `signoff`, the sign-off command installed on the machine. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Until every part of the specification is built it ends SIGNOFF OPEN, and signoff/pending lists what is open.

Run every bench on transistors at one corner, with any process of the kit and any supply and temperature in range:

```
make sim CORNER=ss VDD=1.62 TEMP=-40
```

Run the tests and the whole sign-off, as CI does (`.ci/run` installs the Python packages first):

```
make test
```

`make gain`, `make ac`, `make noise`, `make wake`, `make function`, `make startup` and `make cell` run one bench at the corner given by CORNER, VDD and TEMP (tt, 1.8 V, 27 C by default). `make twotone CODE=15` runs the two-tone test at one code. RES and CAP choose the passives' corner (high at ss, low at ff and typical otherwise by default). The layout, model and datasheet targets are not built yet and stop with an error.

The circuits are in cells/ (one block a file), the benches in benches/, the measurement code in napdb/ and its tests in tests/. doc/design_notes.rst explains the sizes and keeps the design failures, and doc/design_review.rst holds the review table.
