<!-- ==========================================================================
     README.md        NECTAR converter datasheet and build
     ========================================================================== -->

# NECTAR

NECTAR is a 6-bit, 500 MS/s folding and interpolating ADC hard macro on IHP
SG13G2 for a lidar receiver. It digitizes each return pulse with no
track-and-hold, powers down to microamps between laser shots, and wakes in a
bounded time. The analog blocks are hand-written SPICE on the kit's npn13G2,
rppd, rsil and HV and LV MOS devices. The encoder is synthesisable
SystemVerilog that runs in every transistor simulation through ngspice's
d_cosim.

## 1. Design

The differential input drives four folding blocks. Each block holds four
coupled differential pairs (CDPs) and a dummy CDP 16 LSB beyond each end, and
ends in a cascoded post-amplifier without degeneration, whose gain sets the
taps' slope against the comparators' offsets. A resistive ring interpolates by four
between the blocks and gives sixteen signals, which sixteen master-slave CML
comparators latch. Each slave takes the majority of three neighbouring masters
(analog averaging), and the averaging wraps through the inverted master at
the fold boundary. Four fold-centre comparators and two range comparators
compare the input with the ladder directly. The encoder detects the transition
of the cyclic code, merges the fold number by parity and gives range
priority. A delta-Vbe reference biases every tail and powers the macro down.

Every matched npn13G2 is built from separate parallel instances, because the
kit draws one area mismatch per instance: four per CDP device and master input
device, eight per folder follower and post-amplifier input device. The master
latch and the CML-to-CMOS converter are leaf cells of their own, used by the
coarse comparators and the encoder clock. The fine array has its own master
and converter, sized for the wiring of its drawn columns: the master runs at
300 uA into 500 ohm loads drawn 2 um wide, its latch devices are four
instances each, and the converter's level mirror is two to one. An off
npn13G2 beside each voting device of a slave cancels the charge that the
slave's collapsing outputs would push back into the masters. Each drawn slice
is two columns of devices facing one field of tracks, and the dummy columns
at the ends of the array are drawn but unbiased.

```
 INP, INN ──┬─────────────────────────────────────────────┐
            │                                             │
 VREFP ── ref_ladder, 96 rppd segments ── VREFN           │
            │ taps 16 + k and 80 - k                      │ taps
            ▼                                             ▼
   folder x 4: 4 CDPs, 2 dummy CDPs,            coarse_comparator x 6
   emitter followers, cascoded post-amplifier   (k = 0, 8, 24, 40, 56, 64)
            │                                             │
            ▼                                             │
   interpolator: rppd ring, by four                       │
            │ S0 .. S15                                   │
            ▼                                             │
   fine_array: 16 x (master, averaging slave,             │
   CML-to-CMOS converter), dummies at both ends,          │
   folded row, clock spine fed in the middle              │
            │ FINE[15:0]                                  │ COARSE[5:0]
            ▼                                             ▼
   nectar_encoder (SystemVerilog): cyclic XOR, parity merge, range priority
            │
            ▼ D[5:0], OVR, DCLK

 CLKP, CLKN ── clock_buffer ── comparator clocks, encoder clock
 PD ── bias_reference (delta-Vbe, start-up, power-down, wake boost) ── NBIAS
```

### 1.1 Drawn fine array

The fine columns are drawn in KLayout by a short script, one slice mirrored
and repeated with dummies at both ends, and the picture below shows their
metals and devices. The drawn cell measures 861.4 by 396.3 um, 0.341 mm2
(fine_columns.area_um2 from the LVS item), with 11.8 pF of extracted wiring
(fine_columns.wiring_fF), against 0.378 mm2 and 12.0 pF for the drawing of
one device column per slice that first landed. The columns pass the kit's DRC
with no error and match their schematic by LVS, 1120 devices after netgen
merges parallel ones, with 89 ports, and the planted missing via is caught.

![Drawn fine columns](doc/fine_array_layout.png)

## 2. Ports

The macro has the following ports. Analog levels are referred to VCCA.

| Port | Direction | Level | Description |
|------|-----------|-------|-------------|
| VCCA | supply | 2.25 to 2.75 V | Analog supply |
| VDDD | supply | 1.08 to 1.32 V | Logic supply |
| VSS | ground | 0 V | Common ground |
| INP, INN | input | VCCA - 0.4 V common mode, 0.8 V differential full scale | Analog input |
| VREFP, VREFN | input | VCCA - 0.1 V and VCCA - 0.7 V | Ladder ends, from the bench reference |
| VCMO | output | ladder tap 48 | Common-mode level for the input driver |
| CLKP, CLKN | input | VCCA - 0.4 V common mode, 0.4 V differential | Sample clock, rising edge samples |
| PD | input | VDDD CMOS | Power-down, high is off |
| D[5:0] | output | VDDD CMOS | Offset binary code, 0 at -FS |
| OVR | output | VDDD CMOS | Input beyond full scale |
| DCLK | output | VDDD CMOS | Data clock, D is stable at its rising edge |

## 3. Operating conditions

Every result is given at the three corners of the specification, which the
table below lists. The passive and HBT models follow the MOS corner.

| Corner | MOS | Resistors, capacitors, npn13G2 | VCCA | VDDD | Temperature |
|--------|-----|--------------------------------|------|------|-------------|
| typical | tt | typical | 2.5 V | 1.2 V | 27 C |
| slow_cold | ss | worst case (slow) | 2.25 V | 1.08 V | -40 C |
| fast_hot | ff | best case (fast) | 2.75 V | 1.32 V | 125 C |

## 4. Results

### 4.1 Source of the figures

The figures in the tables come from the `signoff run` of the
continuous-integration script on a clean clone of commit a0f6a9b, which took
56.9 minutes on 8 cores and gave SIGNOFF PASS for both configurations, with
every figure equal to that of the run of commit 60cd106 before it. Every
analog block is transistors and the encoder is co-simulated in Icarus. The
fine columns are drawn, and every converter bench that holds them simulates
their extraction, with the drawn clock spine's resistance from the layout
script, so every figure of the fine array and of the whole converter below
is extracted. The front end, reference and clock buffer are schematics. The
model's figures come from the model, with parameters from those simulations
at each corner. A blank cell means that the row is judged at other corners,
and signoff/pending lists what is open. doc/verification.rst gives the time
of each bench.

The plots were drawn by `make plots` (scripts/plots.py) in the CI run of
commit 60cd106, from that run's outputs, and copied into doc/. The run of
commit a0f6a9b drew the same files byte for byte. Each plot names its bench,
its corner and whether it is schematic, extracted or model.

### 4.2 Static linearity

The static bench sweeps the schematic front end in DC and takes each fine
master's offset from a clocked run of the extracted columns. Its rows are
given in the table below.

| Row | Limit | typical | slow_cold | fast_hot | State |
|-----|-------|---------|-----------|----------|-------|
| DNL, static | 0.5 LSB | 0.126 | 0.125 | 0.204 | met |
| INL, static | 0.75 LSB | 0.331 | 0.289 | 0.494 | met |
| DNL over 30 mismatch seeds | 0.7 LSB | 0.672 worst of 30 | | | met |

The worst DNL over the 30 mismatch seeds is 0.672 LSB at seed 13, 0.03 LSB
under the row, and the worst INL is 2.168 LSB, at seed 1, which no row
judges. The 30 seeds' 480 masters have a sigma of 2.33 mV of own offset. The
bench reads each master's offset to its 2 mV step. A copy of it in 0.5 mV
steps, run outside CI, read a DNL of 0.175 LSB and an INL of 0.406 LSB at
typical and a worst DNL of 0.696 LSB over the 30 seeds, as the masters share
a switching level 1 mV above zero (design note 53). The plot below gives the
transfer, DNL and INL at typical without mismatch.

![Static transfer, DNL and INL at typical](doc/static_transfer.png)

### 4.3 Conversion at 500 MS/s

The whole converter runs in transient with the encoder acting. The table
below gives the specification's rows, and the project's rows for the causes
of earlier misses, with the figures that the benches print beside them. The
sine benches print the SINAD and effective bits of their 64-sample record
from a three-parameter fit at the known frequency.

| Row or figure | Limit | typical | slow_cold | fast_hot | State |
|---------------|-------|---------|-----------|----------|-------|
| Code error, 64-sample ramp at 500 MS/s | 1 LSB | 1 | 1 | 1 | met |
| Code error, 242 MHz sine at 500 MS/s | 1.5 LSB | 1 | 1 | 1 | met |
| Sine SINAD, 242 MHz, 500 MS/s | | 36.24 dB | 36.24 dB | 35.51 dB | printed |
| Sine effective bits | | 5.73 | 5.73 | 5.61 | printed |
| Code error, 363 MHz sine at 750 MS/s (stretch) | 1.5 LSB | 1 | 2 | 1 | missed, stretch |
| Slave transitions with master 0 offset | 1 | 1 | 1 | 1 | met |
| Fine comparator hysteresis (project) | 1 mV | 0.5 | 0.5 | 1 | met |
| Aperture error on the 242 MHz sine (project) | 0.75 LSB | 0.608 | 0.645 | 0.607 | met |
| Coarse to median fine delay (project) | 100 ps | 38.4 | 37.4 | 39.9 | met |
| Capture setup margin (project) | 200 ps | 303 | 251 | 287 | met |
| Capture hold margin (project) | 200 ps | 1472 | 1529 | 1444 | met |
| Spine's fall at the far column | | 163.7 ps | 156.0 ps | 177.4 ps | printed |
| Clock skew between comparator columns (project) | 3 ps | 1.2 | 1.3 | 1.2 | met |

The hysteresis bench steps each master with its neighbours held where the
converter holds them, so that only its own slave changes with it
(doc/design_notes.rst, note 43). The plot below folds the 64 codes of the
sine record at typical onto one period of the sine fitted to them, with each
code's distance from the ideal quantizer of the fit.

![Sine codes against the fitted sine at typical](doc/sine_codes.png)

### 4.4 Power

Power is judged at typical during the sine run, as the table below gives.

| Row | Limit | typical | State |
|-----|-------|---------|-------|
| Total power at 500 MS/s | 160 mW | 159.1 | met |

The total power of 159.1 mW is 156.1 mW from VCCA, 1.09 mW from VDDD and
1.94 mW of encoder power from OpenSTA on its synthesised netlist with the
activity of the same run. The current table is in doc/budgets.rst.

### 4.5 Power-down, wake-up and reference

The macro powers down on PD and wakes in a bounded time. The table below
gives its rows. The wake and sleep benches run the whole converter with the
extracted columns, and the reference benches its schematic alone.

| Row | Limit | typical | slow_cold | fast_hot | State |
|-----|-------|---------|-----------|----------|-------|
| Wake-up after power-down | 100 ns | 15 | 21 | 15 | met |
| VCCA current in power-down | 20 uA | | | 5.54 | met |
| VDDD current in power-down | 20 uA | | | 4.76 | met |
| Logic-supply current in power-down (project) | 20 uA | | | 4.76 | met |
| Converter outputs from their rail in power-down (project) | 50 mV | | | 0.02 | met |
| Reference start-up, -40 and 125 C | 50 ns | 34.2 | 44.3 | 30.7 | met |
| Reference loop gain margin | 6 dB | 9.52 | 9.33 | 9.71 | met |

The reference start-up figure is the worse of its two temperatures at each
corner. The first plot below gives the codes after PD is released at 10 ns,
at slow_cold (-40 C) and fast_hot (125 C), against the ideal codes of the
input, and marks the first sample from which every code is within 1 LSB.

![Codes after power-down release at -40 and 125 C](doc/wake_codes.png)

The second plot gives the reference's load current, delta-Vbe and bias line
at typical at both temperatures, after the supply ramp and after PD release,
with the time at which the bench reads them within 1 % of their final value.

![Reference start-up at typical, -40 and 125 C](doc/ref_start.png)

### 4.6 Device stress

The largest collector-emitter voltage of any npn13G2 is read in the whole
converter at the highest analog supply, as the table below gives.

| Row | Limit | typical | slow_cold | fast_hot | State |
|-----|-------|---------|-----------|----------|-------|
| Largest npn13G2 Vce at 2.75 V | 1.5 V | 1.307 | 1.410 | 1.290 | met |

### 4.7 Encoder

The encoder's rows come from its logic benches in Icarus and its
place-and-route flow, and each is judged once, as the table below gives.

| Row | Limit | Figure | State |
|-----|-------|--------|-------|
| Encoder bench failures | 0 | 0 | met |
| Encoder reset, unknown outputs | 0 | 0 | met |
| Encoder setup slack, slow and fast corners | 0 ns | 0.202 | met |
| Encoder hold slack, slow and fast corners | 0 ns | 0.117 | met |
| Encoder routing violations | 0 | 0 | met |

The encoder bench's figure is the sum of two benches' failures. The digital
bench drives the encoder with ideal comparator codes, bubbles and coarse
errors. The bench around the model drives the model with ramps over 1.25
times full scale, a clipped sine and a 242.7 MHz sine, and checks D and OVR
against the model's own transition levels (doc/encoder.rst, section 1.5).

### 4.8 Behavioural model

The real-number model (doc/model.rst) runs in Icarus with the project's
encoder, and takes its parameters at each corner from simulations of the
ladder, one folding block, the interpolator ring, the fine array's offsets
and the aperture delays, which the model bench makes at that corner. Its rows
are given in the table below, with figures from the model. The agreement
compares the model's 63 transition levels with the static bench's DC sweep of
the schematic front end and the offsets of the extracted columns.

| Row or figure | Limit | typical | slow_cold | fast_hot | State |
|---------------|-------|---------|-----------|----------|-------|
| Model ENOB, 242.55 MHz, 4096 samples | 5.3 bit | 5.431 | 5.458 | 5.387 | met |
| Model ENOB (stretch) | 5.6 bit | 5.431 | 5.458 | 5.387 | missed, stretch |
| Model against schematic transitions | 0.3 LSB | 0.019 | | | met |
| Model SINAD at the sine bench's 64 instants | | 36.25 dB | 36.04 dB | 35.43 dB | printed |

On the 64 sampling instants of the whole converter's sine bench the model
reads the SINAD that the transistors read there, 36.25 against 36.24 dB at
typical. Its 4096 samples meet more of the aperture skews and read 34.46 dB.
The model holds no noise term. The plot below gives the model's spectrum at
typical.

![Model spectrum at 242.55 MHz, typical](doc/model_spectrum.png)

The Walden figure of merit, P / (2^ENOB f_s), is 7.37 pJ per conversion step
at typical, from the model's ENOB of 5.431 bit and the whole converter's
159.1 mW of transistor power in its sine run at 500 MS/s.

## 5. Area

The drawn fine columns are measured and the rest of the macro is estimated,
as the table below gives.

| Part | Area | Source |
|------|------|--------|
| Fine columns | 0.341 mm2 | measured, fine_columns.area_um2 from the LVS item |
| Rest of the macro | about 0.39 mm2 | estimated, not drawn |

The rest of the macro is estimated by scaling the columns' area per npn13G2,
with their MOS, resistors and wiring, to the 821 npn13G2 outside them. That
estimate is not drawn, so it carries the columns' density and no more. The
matching budget is in doc/budgets.rst.

## 6. Build and test

`make` builds everything from source (the encoder for co-simulation and the
fine array's GDS). `make test` runs the unit tests of the project's
measurements and then `signoff run` on each configuration in signoff/, side by
side. `make crossings` runs each block's shortest bench at the crossed corners
outside CI. `make plots` draws the array's picture again from its GDS and the
datasheet's plots from the folder of one run, with `spec/BENCH/CORNER` below
it, which RUN names (build/signoff/nectar, the folder of a whole
`signoff run` of the converter, unless given).

```
make
make test
make plots RUN=build/signoff/nectar
```

The project needs `signoff`, the sign-off command installed on the design
machine, together with ngspice, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts, KLayout, Magic, Netgen and the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3 with NumPy and Matplotlib. Only a verdict of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints.

## 7. Files

The table below gives the place of each part of the design.

| Path | Contents |
|------|----------|
| circuits/ | One SPICE subcircuit file per block, the master latch and converter leaf cells, the top level nectar_adc.spice, and fine_array.spice, which the layout script writes from the drawn clock spine |
| rtl/ | The encoder in SystemVerilog |
| model/ | The real-number model of the converter and its run harness |
| benches/ | ngspice decks, one per figure of the specification or project row |
| layout/ | The klayout.db script that draws the fine columns and writes the spine's resistance, and the one that pictures them |
| crossings/ | The configuration of the crossed corners that `make crossings` runs |
| scripts/ | Measurements (sine fit, linearity, code error, spectrum), the static and model benches, the encoder flow and power, and the datasheet's plots |
| flow/encoder/ | OpenROAD-flow-scripts configuration of the encoder |
| signoff/ | Sign-off configurations of the converter and the drawn array, the locked limits and the pending list |
| tests/ | Unit tests of the measurements, the model bench and the plots' readers, the encoder benches with the one around the model, the planted faults, the model's typical parameters that the encoder bench reads, and a test record of the model's spectrum |
| doc/ | Block notes, the review table, the design notes, the matching budget and current table, the crossed corners, the verification time, and the array's picture and the datasheet's plots, which `make plots` makes |
