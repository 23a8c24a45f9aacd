# napdb

napdb is a fully differential variable-gain amplifier macro for the IF path of a SKY130 receiver. It sits between the downconversion mixer and the baseband ADC and sets a dB-linear gain from about -10 dB to +10 dB in 16 codes, with more than 250 MHz of bandwidth at full gain on the extracted macro and a power-down pin that wakes the amplifier in under 70 ns. The gain is a ratio of transconductances of 27 identical unit cells, so process and temperature move it little. Each cell is an inverter-based pair with adaptive biasing, and switches make it either an input transconductor or a diode-connected load, after "A high-linearity, low-noise, small-size programmable gain amplifier based on an inverter-based differential pair with adaptive biasing and a reconfiguration technique" (Sections II and IV). The 27 cells are drawn as one common-centroid array on a supply mesh, the macro is drawn whole with its pins and LEF, and every bench simulates the whole macro from its extracted layout.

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

Every figure below comes from `signoff run signoff/napdb.toml` inside `bash .ci/run` with an empty HOME on a clean clone of commit 033732d (the whole CI took 19.6 minutes; earlier clean-clone runs on commits de2e8ee, 6a6a558, a6910de, 6cfb86a and 90ffd09 gave the same figures for these rows). That run ends SIGNOFF OPEN, because the level detector's ripple row stands in signoff/pending (Level detector and gain loop, below). Every row of this table is met at the corners where it is judged, and step_sigma, judged at tt, is not met at ss_cold. Each is the worst over the corners of signoff/napdb.limits.toml (tt 1.8 V 27 C, ss 1.62 V -40 C and 85 C, ff 1.98 V 85 C). Every bench simulates the whole macro, the gain array, the tail mirror and the power-down block, from its flat extraction with capacitance only, so every row below is met on the extracted macro except model_agreement, whose unit-cell fits are taken from the cell's schematic on purpose and compared with the extracted macro. Mismatch rows take 20 fixed-seed samples at each corner they name. Only model_agreement involves the model, which it compares with the transistors.

| Row | Specification | Result | Worst corner | Status |
|---|---|---|---|---|
| gain_error | at most 0.5 dB | 0.388 dB (0.342 to 0.388) | ff_hot | met on the extracted macro |
| gain_span | at least 18 dB | 19.44 dB (19.44 to 19.94) | ff_hot | met on the extracted macro |
| gain_error_mismatch | at most 0.5 dB, every sample at tt | 0.370 dB | tt, sample 20 | met on the extracted macro |
| bandwidth | at least 200 MHz, extracted | 256.4 MHz (256.4 to 303.7) | ss_hot | met on the extracted macro |
| im3 | at most -40 dBc | -62.7 dBc (-71.6 to -62.7) | ss_cold | met on the extracted macro |
| noise | at most 6 nV/rtHz, ss_hot | 2.80 nV/rtHz | ss_hot | met on the extracted macro |
| wake | at most 250 ns | 57.7 ns (44.2 to 57.7) | ss_hot | met on the extracted macro |
| off_current | at most 2 uA, ff_hot | 0.0083 uA | ff_hot | met on the extracted macro |
| power | at most 6.5 mW, tt | 4.84 mW | tt | met on the extracted macro |
| function_typical | at least 18 dB, tt | 19.94 dB | tt | met on the extracted macro |
| function_corners | at least 18 dB | 19.44 dB (19.44 to 19.94) | ff_hot | met on the extracted macro |
| stability | at most 1 dB | 0.025 dB (0.020 to 0.025) | ss_hot | met on the extracted macro |
| startup | at most 1000 ns | 231 ns (189 to 231), supply and reference ramped from 0 in 1 us | ss_cold | met on the extracted macro; a faster supply ramp takes longer |
| model_agreement | at most 0.1 dB | 0.011 dB (0.007 to 0.011) | ff_hot | met; model fits from the cell's schematic against the extracted macro |
| im3_stretch | at most -50 dBc (stretch) | -62.7 dBc | ss_cold | met (stretch) on the extracted macro |
| step_sigma | at most 0.05 dB (stretch) | 0.039 dB, sigma of 20 samples | tt | met (stretch) at tt on the extracted macro, not met at ss_cold (0.0570 dB in the model's mismatch study, `make model`); 0.041 dB over 300 samples in `signoff sim signoff/napdb.toml gain --corner tt --samples 300`, run by `make model` on the extracted macro |
| gain_error_mismatch_corners | at most 0.5 dB, every sample at every corner (own row) | 0.406 dB | ff_hot, sample 15 | met on the extracted macro |
| rewake | at most 250 ns after en low for 20, 45, 70 and 150 ns (own row) | 57.7 ns (45.1 to 57.7) | ss_hot | met on the extracted macro |
| off_isolation | at most -30 dB at 50 MHz while en is low (own row) | -38.3 dB (-42.8 to -38.3) | ss_cold | met on the extracted macro |

The gain runs from -9.80 dB at code 0 to +10.14 dB at code 15 at tt, from the source EMF. signoff/pending holds the detector's ripple row and the parts of the detector and the loop that are not built yet. The four planted faults of signoff/napdb.toml are caught, the two below and the two of the detector and the logic (Level detector and gain loop): the unit cell's PMOS pair entered at the wrong length in the schematic that the model fits, by model_agreement (1.08 dB), and the delay resistor returned to vss in the layout and the schematic by off_current (13.4 uA). doc/design_notes.rst gives the shorter benches at the four crossings of supply, temperature and passives on the extracted macro, and a 300-sample gain run at tt on the extracted macro.

## Drawn blocks and the macro

Every block is drawn by a Magic script in layout/ from the kit's device generators (the scripts share their grid, via and read-back helpers in layout/common.tcl), and layout/napdb.tcl places the three blocks, joins them, puts the twelve pins on metal at the macro's edge and writes the macro's GDS and LEF with Magic's own writer. Each block has a configuration of its own, and `make signoff` runs all five inside `bash .ci/run`. On a clean clone of commit 033732d (and of de2e8ee and 6a6a558 before it, with the same figures) the four drawn-block configurations ended SIGNOFF PASS, and signoff/napdb.toml SIGNOFF OPEN with the detector's ripple row as its only open item:

| Configuration | Extracts | Row | Result | Area |
|---|---|---|---|---|
| signoff/napdb_array.toml | the gain array | bandwidth, at least 200 MHz | 263.2 MHz at ss_hot | 85,951 um2 (433.3 by 198.4 um) |
| signoff/napdb_mirror.toml | the tail mirror | mirror_ratio, a unit tail on vbn within 3 % of five times ibias (own row) | 0.49 % at ss_cold | 183.2 um2 |
| signoff/napdb_pd.toml | the power-down block | tie_hold, 30 to 90 ns after en rises (own row) | 38.9 ns (ff_hot) to 77.7 ns (ss_cold) | 3,186 um2 |
| signoff/napdb_top.toml | the whole macro, with its LEF | bandwidth, at least 200 MHz | 256.4 MHz at ss_hot (256.4 to 303.7) | 112,061 um2 (443.26 by 252.81 um) |
| signoff/napdb.toml | the whole macro | every row of the table above | as above | |

Each area is the `area_um2` figure of that configuration's LVS, reported and not bound. The array takes 76.7 % of the macro. The array and the macro configurations each plant a layout fault that their LVS refuses (a g3 cell on the g2 lane, and outp and outn crossed at their pins). doc/design_notes.rst gives the floorplans, the pins and the joins ("Drawn array", "Drawn mirror and power-down block", "Drawn macro"). The pictures are drawn from the GDS by layout/picture.py (`make png`).

![napdb macro layout](doc/napdb.png)

build/layout/napdb.lef is the macro's abstract for placement, and cells/napdb.v is a Verilog view of its ports for chip-level netlists.

Sign-off extracts capacitance only. The array's supplies are a mesh on metal4 and metal5, sized by hand for a worst drop of 2 mV at ff_hot with every wire inside the kit's DC current-density limit, and `make ir` checks it outside CI: extracted with wire resistance, the array's supply current at tt moves by -0.91 % and its bandwidth at code 15 by -2.49 % at tt and -2.39 % at ss_hot (`make ir` on commit 69e7c43, and -0.91 %, -2.48 % and -2.38 % again on commit 122be20 with the whole macro merged), inside the 1 % and 3 % that the mesh is held to. Before the mesh the same study gave -22.6 %, -12.7 % and -12.4 % (doc/design_notes.rst, "Supply mesh").

![Gain array layout](doc/napdb_array.png)

## Model and datasheet

napdb/model.py predicts the gain of every code from the unit cell alone. Each Gm-mode cell is a two-port (gm, its Rf and Cgd feedback, its drain and gate admittances) and each load-mode cell an admittance, fitted at each corner by benches/model_cell.sp, and the array's wiring capacitance is read from the extracted netlist. The model bench (`signoff sim signoff/napdb.toml model`) simulates the fits and the whole circuit's gain at the 16 codes in the same run and prints the largest difference, 0.007 dB at tt and 0.011 dB at worst (ff_hot). Its noise at ss_hot is 2.78 nV/rtHz against the noise bench's 2.80 nV/rtHz.

`make model` runs the long studies from the model at the four corners: IM3 against tone level and code with transistor two-tone points beside it, 10,000 mismatch samples against the 300-sample transistor run at tt, and the gain law against source resistance. doc/model/studies.md holds its tables and plots. The model's IM3 at code 15 and 15 mV per tone is 8 to 12 dB worse than the two-tone bench's, and its bandwidth 17 to 27 % above the ac bench's, so both stand among the model's misses, and every linearity figure in the datasheet comes from transistor sweeps, never from the model. The model's gain is referred to the source EMF, as every gain here is: a DC sweep and AC analysis of the extracted macro agree at 3.221 from the EMF and 3.376 at the pins at code 15, tt (benches/dcgain.sp, `signoff sim build/swing/napdb_swing.toml dcgain --corner tt`), two planes that an earlier note had compared with each other.

`make swing` gives the output swing on transistors with the whole macro extracted (build/swing/results.json on commit 122be20, 79 minutes with three simulations at once). At code 15, IM3 stays at or below -50 dBc up to 63 mV per tone at the output at ss_cold (63 to 90 mV over the corners) and at or below -40 dBc up to 80 mV (80 to 118 mV). At code 0 the same levels are 16 to 18 mV and 22 to 27 mV. The single tone first expands, by up to 2.6 dB at code 15, and compresses 1 dB below its small-signal gain only at 742 to 1132 mV at code 15 and 63 to 77 mV at code 0, so plan the ADC's full scale from the IM3 that the receiver accepts. With 15 mV per tone at the pins, IM3 at code 15 grows as the tones go down in frequency, from -66.1 dBc at 20 MHz to -59.0 dBc at 1 MHz at tt (-62.7 to -56.7 dBc at ss_cold), because the cells' even-order products return through the common-mode loop that Rf closes between the inputs and outputs (doc/design_notes.rst, "IM3 at low IF"), and it rises again towards 100 MHz (-58.3 dBc at tt, -54.6 dBc at ss_cold). -50 dBc holds from 1 MHz, the lowest IF swept, at codes 0 and 15, tt and ss_cold.

doc/datasheet.md is the datasheet for integrators, with the electrical characteristics over the corners, the curves and the application notes. `make datasheet` regenerates it from a sign-off run, the model's results and the swing results. Its unit-cell table gives the load cell's susceptance over omega in fF (negative where the switch Ron makes the load inductive) and the third derivative of the Gm cell's current in mA/V3, under those names.

## Pins

| Pin | Direction | Edge and metal | Description |
|---|---|---|---|
| inp, inn | input | left and right, metal3 | Differential input, DC-coupled and self-biased through Rf to the output common mode, for at most 2 pF to ground per leg |
| outp, outn | output | right and left, metal3 | Differential output, in phase with the input, for 250 fF per side |
| g0 to g3 | input | upper left, metal3 | Gain code c = g0 + 2 g1 + 4 g2 + 8 g3, CMOS levels on vdd, static |
| en | input | bottom, metal4 | High: active. Low: the footers are open, the mirror stays biased, inp is shorted to inn and outp to outn, and the output carries at most -30 dB of the source EMF |
| ibias | input | bottom, metal4 | Reference current sunk into the mirror diode, 20 uA nominal; each unit tail carries five times ibias |
| vdd, vss | supply | both sides at mid-height, vdd metal5, vss metal4 | 1.62 V to 1.98 V, -40 C to 85 C |

The output common mode V_cm is vdd less the PMOS source-gate voltage, from 0.94 V (ss, 1.62 V, -40 C) to 1.66 V (ff, 1.98 V, 85 C), and the ADC must accept it. While en is low the four signal nodes float towards vdd, 0.32 V to 0.54 V above V_cm (`vcm_off_mv` of the wake bench). When en rises, the inputs are tied to the outputs for 38.9 ns (ff_hot) to 77.7 ns (ss_cold) in the drawn power-down block to bring them back to V_cm, and the ties open after that. The hold restarts in full after any off time, however short, so the wake-up figure holds for duty-cycled use (the rewake row).

The bandwidth row holds with the full 2 pF per input leg. With 2 pF per leg the bandwidth at code 15 is 211.7 MHz at ss_hot, the worst corner (`bw_2pf_mhz` of the ac bench in the same run). The supply current settles within 1 % of its final value 26 ns after en rises at tt and within 423 ns at ss_cold (`bias_ns` of the wake bench), well after the gain has settled.

## Driving the input

Drive inp and inn from a source that sets no common mode, such as a passive mixer or a balun, with at most 2 pF to ground on each leg. The inputs bias themselves through Rf at V_cm. A source that forces a common mode pulls current through Rf, and coupling capacitors of the size that the IF needs make wake-up slow. The input resistance is about 2 kohm per side at code 15, so the gain is quoted from the source EMF of a 200 ohm differential source.

## Level detector and gain loop

A level detector beside the amplifier's outputs tells a small logic block whether the output is above or below a window, and the logic steps the gain code until it is inside. The settled code is the coarse signal strength, about 1.3 dB a step, and the detector's voltage on the rssi pin is the fine part. The detector is a macro of its own (cells/napdb_rssi.spice) that abuts the amplifier's output edge, and the logic (rtl/napdb_agc.sv) is synthesisable SystemVerilog on a 20 MHz clock, so the amplifier macro and its sign-off do not change. This is a first cut: every figure below is at tt, the detector is simulated from its schematic, and the logic has not been through the OpenROAD flow yet (signoff/pending lists what is open).

```
 inp/inn --> napdb --> outp/outn --------------> ADC
              ^ g0..g3        |
              |               v
              |          napdb_rssi <-- clk, en, 10 uA
              |            |     |
              |           hi    lo    rssi (analog)
              |            v     v
        code[3:0] <---- napdb_agc <-- clk, rst_n, en, agc_en, code_in
                           |
                   settled, over, under
```

### napdb_rssi

A preamplifier of gain 7.6 (an nfet_01v8 pair with res_high_po loads) drives two source followers into a 2 pF hold capacitor with a 1 uA bleed, which is a full-wave peak detector. Two half-size replica followers sit on taps at the preamplifier's common mode, each raised by a threshold current into res_high_po (five units of 0.5 uA for the upper threshold and three for the lower), so each replica carries the detector's rest level plus its threshold and the ratio of currents sets the window. Two clocked comparators with PMOS inputs compare the hold node with the replicas on every rising clock edge, and set-reset latches hold hi and lo for the whole period. doc/design_notes.rst (RSSI detector) gives the sizes and the hand calculation of the offset.

| Pin | Direction | Description |
|---|---|---|
| outp, outn | input | The amplifier's outputs, 145.8 fF per side at tt |
| clk | input | 20 MHz clock, CMOS levels on vdd. The comparators decide on its rising edge |
| en | input | High: active. Low: the clock stops inside, the block is off, the hold capacitor and replicas are tied to vss, and hi and lo are low |
| ibias | input | Reference current of 10 uA sunk into the pin |
| hi | output | High while the detector is above the upper threshold (98.4 mV peak differential for a sine at tt) |
| lo | output | High while the detector is below the lower threshold (63.1 mV for a sine at tt) |
| rssi | output | The hold node, for a high-impedance ADC input (50 fF in the benches) |
| vdd, vss | supply | 1.62 V to 1.98 V |

### napdb_agc

| Port | Direction | Description |
|---|---|---|
| clk | input | 20 MHz clock |
| rst_n | input | Asynchronous reset, active low, to code 0 (the least gain) with every count and flag cleared |
| en | input | The macro's enable, synchronised inside by two flops |
| agc_en | input | High: the loop runs. Low: the code follows code_in on every clock |
| hi, lo | input | The detector's decisions, synchronous to clk |
| code_in[3:0] | input | Code taken while agc_en is low |
| code[3:0] | output | Gain code for g0 to g3, registered, so all four bits change on one clock edge |
| settled | output | The code is inside the window |
| over | output | Input too large: hi holds at code 0 |
| under | output | Input too small: lo holds at code 15 |

While the loop runs, hi and lo are read on every clock, and an update is 8 clocks. At the end of an update the code steps down by one if hi was seen on any clock, or else up by one if lo was seen on all 8, saturating at 0 and 15. An update with hi on one clock and lo on all 8 counts as a hi update only. settled rises after 4 consecutive updates with neither and falls at the next hi or lo update. over is set at the end of a hi update at code 0 and cleared at the end of any other update, and under likewise for lo updates at code 15, so settled stays low at the ends of the range.

While en is low the code is frozen, and the update count, settled, over and under are cleared. The first two updates of the loop after en rises make no step and set no flag, so that the detector's wake-up is ignored. en high at reset release counts as en rising, and if agc_en is low when en rises, the two updates are the first two after agc_en rises. agc_en low clears the update count and the flags, and the code follows code_in even while en is low. When agc_en rises, the loop starts from the code it holds.

The comparators decide on a clock edge and the logic reads each decision at the next one, so the first clock of an update still reads the code before the last step. Coming from above, the loop therefore steps once more than the window needs, which the window of 3.5 dB or more absorbs. In the logic's testbench a sine that gives 87 mV at code 10 settles from code 15 at code 9, at 75 mV.

### Figures

Each row below is the project's own and is judged at tt alone in signoff/napdb.toml. The figures come from `signoff run signoff/napdb.toml` inside `bash .ci/run` with an empty HOME on a clean clone of commit 033732d, which gave the same figures as the earlier clean clones of de2e8ee and 6a6a558. The loop benches simulate the extracted macro, the detector from its schematic and the logic in Icarus through d_cosim.

| Row | Limit | Result | Bench and stimulus |
|---|---|---|---|
| loop_settle | at most 17 updates | 16.15 updates, at code 10 after ten steps, output 72.1 mV peak | loop: 19 and 21 MHz two-tone from reset, ten codes up |
| loop_steps | no step after settled | 0 | loop |
| loop_sine_settle | at most 17 updates | 10.15 updates, at code 4 | loop_sine: 20 MHz tone from reset |
| loop_sine_step_settle | at most 17 updates | 12.40 updates, at code 12 | loop_sine: the tone 10 dB down part-way |
| loop_sine_steps | no step after settled | 0 | loop_sine |
| loop_wake_code | no code change | 0, code 8 kept | loop_wake: settled, en low for 2 us |
| loop_wake_time | at most 250 ns | 54.3 ns | loop_wake: en rising to the gain within 0.2 dB |
| rssi_window | 3.5 to 5 dB | 3.86 dB (98.4 and 63.1 mV) | rssi: thresholds for a 20 MHz sine |
| rssi_centre | 63.6 to 100.7 mV | 78.8 mV | rssi |
| rssi_ripple | at most 0.5 dB | 0.90 dB, not met (signoff/pending) | rssi: 10 MHz tone near the centre |
| rssi_step | at most 300 ns | 270 ns | rssi: a 1.28 dB step down |
| rssi_load | at most 150 fF | 145.8 fF | rssi: AC at 20 MHz |
| rssi_power | at most 0.5 mW | 0.125 mW | rssi: en high, clock running |
| rssi_off | at most 0.2 uA | 0.0033 uA | rssi: en low, clock running |
| rssi_bandwidth | at least 200 MHz | 268.6 MHz | rssi_bw: the macro at code 15 with the detector on its outputs |
| agc_failures | no failed check | 0 of 141 checks | agc: the logic around a behavioural detector in Icarus |
| agc_reset_unknown | no unknown output bit | 0 of 2817 samples | agc_reset: reset from unknown and random inputs |

The two-tone reaches the detector's thresholds at a peak 0.6 dB above a sine's (105.6 and 67.7 mV). The detector costs the amplifier 3.3 % of its bandwidth at code 15, from 277.8 to 268.6 MHz at tt (rssi_bw). The ripple row is not met, and its nine recorded attempts are in doc/design_notes.rst (RSSI detector). Two planted faults guard these blocks: the logic stepping down on hi at the last clock of an update only (tests/faults/agc_hi_last_clock.patch, caught by agc_failures) and a threshold unit of the detector on the wrong tap (tests/faults/rssi_threshold_unit.patch, caught by rssi_window).

`make rtl` compiles the logic with its d_cosim wrapper, benches/napdb_agc_cosim.sv, into build/rtl/napdb_agc_cosim.vvp for the loop benches. The wrapper packs the ports into `in[9:0]` (clk, rst_n, en, agc_en, hi, lo, then code_in[3:0] from bit 6) and `out[6:0]` (code[3:0], settled, over, under). d_cosim lists a vector's bits from the highest, so an instance's inputs run from code_in[3] to clk and its outputs from under to code[0]. benches/agc_logic.spice holds that instance with its bridges for the three loop decks.

## Using it

You need ngspice 45, Magic 8.3, Icarus Verilog (iverilog and vvp), the SKY130 kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib and pytest (`pip install -r requirements.txt`), and `signoff`, the sign-off command installed on the machine. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. A row that is not met stands in signoff/pending, which CI prints, with its best figure and the reason.

Draw the layout first. Every bench needs the macro's GDS, and the bench targets build the layout when it is missing:

```
make layout
```

Run every bench on transistors at one corner, with any process of the kit and any supply and temperature in range:

```
make sim CORNER=ss VDD=1.62 TEMP=-40
```

The benches run side by side, one simulation a core. On commit bf3c28e, `make sim CORNER=ss VDD=1.62 TEMP=-40 SIM_JOBS=6` ran all nine in 2.9 minutes on the whole macro extracted, while two other simulations held the remaining cores, and every row that those benches judge was met.

Run the tests and the whole sign-off of every configuration, as CI does (`.ci/run` installs the Python packages first):

```
make test
```

`make gain`, `make ac`, `make noise`, `make wake`, `make rewake`, `make function`, `make startup` and `make cell` run one bench at the corner given by CORNER, VDD and TEMP (tt, 1.8 V, 27 C by default). `make twotone CODE=15` runs the two-tone test at one code. Its tones are 15 mV per tone at the pins, and `signoff sim signoff/napdb.toml twotone --at tone_mv=5` sets another level. RES and CAP choose the passives' corner (high at ss, low at ff and typical otherwise by default). IBIAS sets the reference current in uA (20 by default, as in sign-off), for example `make wake IBIAS=7.5`.

`make loop`, `make loop_sine` and `make loop_wake` run the closed gain loop at that corner: the extracted macro, the level detector on transistors and the AGC logic in Icarus through d_cosim, built first by `make rtl`. Each run takes 3 to 5 CPU minutes on a quiet machine and more under load, and doc/design_notes.rst (AGC loop) gives the levels and the figures.

| Target | What it does |
|---|---|
| `make sim` | Runs every bench at the corner given by CORNER, VDD and TEMP, side by side, one simulation a core (`SIM_JOBS=N` for fewer) |
| `make layout` | Runs the Magic scripts in layout/ and writes the GDS of the array, the mirror and the power-down block, then the macro's GDS and LEF (build/layout/napdb.gds and napdb.lef) |
| `make drc` | signoff's DRC of one block, the macro unless `BLOCK=napdb_array`, `napdb_mirror` or `napdb_pd` is given |
| `make lvs` | signoff's LVS of that block against its schematic |
| `make pex` | signoff's extraction of that block |
| `make ir` | Extracts the array with and without wire resistance into build/ir, and prints its supply current at tt, its bandwidth at code 15 at tt and ss_hot, and the supply drop at its device terminals. It exits non-zero when a figure cannot be read or misses its limit (doc/design_notes.rst, Supply mesh) |
| `make png` | Draws doc/napdb_array.png and doc/napdb.png from the GDS with the klayout module under PYTHON_EXE |
| `make model` | Runs the model's long studies at the four corners (napdb/studies.py) into build/model/results.json, and writes doc/model/studies.md with its plots. It simulates afresh with three simulations at once (`JOBS=N` for more), unless you give `REUSE=1`, which keeps a finished simulation of the same command in build/model/runs. It exits non-zero when a step failed, and lists where the model misses the transistors (its IM3, by more than 3 dB) without failing |
| `make swing` | Sweeps the two-tone and a single tone on transistors, with the whole macro extracted, at codes 0 and 15 at the four corners, and IM3 against tone frequency from 1 to 100 MHz at tt and ss_cold (napdb/swing.py), into build/swing/results.json. It gives the output level per tone at -40 and -50 dBc IM3, the output 1 dB compression point and the lowest IF at which -50 dBc holds. Three simulations run at once unless `JOBS=N` is given, and `REUSE=1` keeps finished simulations |
| `make lowpower` | Walks the reference current down (`STEPS="7.5 5"`, at most 2.5 uA apart) and runs the benches of every binding row at every corner at each step, into build/lowpower/results.json. It stops at the first step at which a binding row other than the bandwidth misses, and prints the lowest setting held. The recorded run gives 7.5 uA: 1.85 mW at tt and 175.5 MHz at ss_hot (doc/design_notes.rst, Low-power setting) |
| `make rtl` | Compiles the AGC logic with its d_cosim wrapper into build/rtl/napdb_agc_cosim.vvp |
| `make datasheet` | Writes doc/datasheet.md and its plots in doc/datasheet/ from the sign-off run in build/signoff/napdb (or `RUN=folder`), build/model/results.json, build/swing/results.json and the macro's LEF (for the size and pin table), and fails if any of them is missing |

The circuits are in cells/ (one block a file), the layout scripts in layout/, the benches in benches/, the measurement code in napdb/ and its tests in tests/. doc/design_notes.rst explains the sizes, the array's floorplan and the macro's wiring and keeps the design failures, and doc/design_review.rst holds the review table. No GDS or extraction output is committed, so the layout is always drawn from its scripts.
