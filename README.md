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
ends in a cascoded post-amplifier. A resistive ring interpolates by four
between the blocks and gives sixteen signals, which sixteen master-slave CML
comparators latch. Each slave takes the majority of three neighbouring masters
(analog averaging), and the averaging wraps through the inverted master at
the fold boundary. Four fold-centre comparators and two range comparators
compare the input with the ladder directly. The encoder detects the transition
of the cyclic code, merges the fold number by parity and gives range
priority. A delta-Vbe reference biases every tail and powers the macro down.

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
   CML-to-CMOS converter), dummies at both ends           │
            │ FINE[15:0]                                  │ COARSE[5:0]
            ▼                                             ▼
   nectar_encoder (SystemVerilog): cyclic XOR, parity merge, range priority
            │
            ▼ D[5:0], OVR, DCLK

 CLKP, CLKN ── clock_buffer ── comparator clocks, encoder clock
 PD ── bias_reference (delta-Vbe, start-up, power-down, wake boost) ── NBIAS
```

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

## 3. Results

RESULTS_TABLE

## 4. Build and test

`make` builds everything from source (the encoder for co-simulation). `make
test` runs the unit tests of the project's measurements and then
`signoff run` on each configuration in signoff/.

```
make
make test
```

The project needs `signoff`, the sign-off command installed on the design
machine, together with ngspice, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts and the IHP SG13G2 kit under `$PDK_ROOT`. Only a
verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints.

## 5. Files

The table below gives the place of each part of the design.

| Path | Contents |
|------|----------|
| circuits/ | One SPICE subcircuit file per block, and the top level nectar_adc.spice |
| rtl/ | The encoder in SystemVerilog |
| benches/ | ngspice decks, one per figure of the specification |
| scripts/ | Measurements (sine fit, linearity, code error), the static bench, the encoder flow and power |
| flow/encoder/ | OpenROAD-flow-scripts configuration of the encoder |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests of the measurements, the encoder benches and the planted faults |
| doc/ | Block notes, the review table and the design notes |
