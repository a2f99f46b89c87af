# Pawref

Pawref is a low-noise 1.2 V bandgap reference IP on IHP SG13G2 for the data
converters and amplifiers of a mixed-signal ASIC. It is an equal-VGS
three-diode bandgap with npn13G2 diodes and sg13_hv MOS on a 3.0 to 3.6 V
supply, with four static trim pins and a two-stage buffer that drives a 10 pF
converter reference input. Its main figure is output noise of 100 uVrms or
less from 10 Hz to 100 kHz at every corner.

An NMOS pair with equal gate-source voltages forces the difference of two
diode-connected groups, Q1 (9 devices) and Q2 (72), across R, so the branch
current is NF VT ln 8 / R. A cascoded PMOS mirror copies it into kR above Q3
(9 devices). The buffer multiplies the selected tap of kR by 23/20.

    VCORE = VBE3 + m k NF ln(8) VT    (flat near 1.0435 V, m k about 6.9)
    VREF  = 23/20 VCORE

## 1. Block diagram

The figure shows the four leaf cells and the nets between them.

```
 VDD ──┬───────────────┬────────────────────────┬─────────────────────┐
       │               │                        │                     │
 ┌─────┴─────┐   ┌─────┴───────────────┐  ┌─────┴──────┐       ┌──────┴─────┐
 │ startup   │pg │ core                │  │ trim       │ vtrim │ buffer     │
 │ 1/4 copy  ├──►│ MN1 MN2 + cascodes  ├─►│ 16:1 tree  ├──────►│ 2-stage    ├──► VREF
 │ vs. sink, │◄──┤ PMOS mirror, Rb     │  │ 4 inverters│       │ Miller, Cc │   10 pF
 │ pulls pg  │   │ Q1 Q2 R, Q3 kR      │  └─────▲──────┘       │ gain 23/20 │
 └───────────┘   └──┬──────────┬───────┘        │TRIM[3:0]     └──────▲─────┘
                    │ pg pc    └── tap[15:0] ───┘                     │ pg pc
                    └─────────────────────────────────────────────────┘
```

The pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | substrate ground |
| VREF | output | 1.200 V after trim, load up to 10 pF |
| TRIM[3:0] | input | static trim code in the VDD domain, binary, 0 gives the lowest output |

## 2. Results

Every figure below is from the schematic netlists with estimated wire loads,
made by `signoff run signoff/pawref.toml` (benches in `benches/`, netlists from
`xschem/` through `make netlist`, top level `spice/pawref.spice`), except the
supply current, which is from `signoff sim signoff/pawref.toml supply --corner
typical` after its bench was last changed, and the supply currents at the other
corners, from the same command at those corners. No figure comes from a layout
or from the model yet. The table lists every row of the limits file with its
limit and its figure at each corner; a dash is a corner where the row is not
specified.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| vref_typical | 1.196 to 1.204 V | 1.2004 V (code 7) | - | - | `trim` |
| vref_trimmed | 1.196 to 1.204 V, 30 samples | 1.198 to 1.202 V | - | - | `trim` |
| trim_range | code 0 to 15, mean ± 3 sigma | 0.99 to 13.76 | - | - | `trim` |
| trim_step | 6 mV or less | 4.10 mV | 3.15 mV | 5.54 mV | `trim` |
| vref_corners | 1.184 to 1.216 V | 1.2004 V | 1.1970 V | 1.1998 V | `ramp` |
| tc_box | 60 ppm/C or less | 7.8 ppm/C | 10.1 ppm/C | 8.2 ppm/C | `tc` |
| noise | 100 uVrms or less | 66.2 uVrms | 59.7 uVrms | 74.4 uVrms | `noise` |
| noise_stretch (stretch) | 60 uVrms or less | 66.2 uVrms, missed | - | - | `noise` |
| psrr | 40 dB or more at 10 kHz | 50.4 dB | 51.2 dB | 49.1 dB | `psrr` |
| settle_10us | 50 us or less | 11.1 us | 14.8 us | 8.3 us | `ramp` |
| settle_1ms | 50 us or less | 0 us | 0 us | 0 us | `ramp` |
| startup | 12 uA or more | 24.4 uA | 17.2 uA | 35.8 uA | `startup` |
| startup_current | 0.5 uA or less | 0.22 uA | 0.21 uA | 0.22 uA | `startup` |
| phase_margin | 50 degrees or more | 76.5 deg | 76.4 deg | 73.5 deg | `loop` |
| supply_current | 90 uA or less | 42.9 uA | - | - | `supply` |
| model_agreement | 2 mV or less | not built | not built | not built | `model` |
| tc_p95 (stretch) | 80 ppm/C or less | not built | not built | not built | `model` |
| vref_trimmed_corners (own row) | 1.196 to 1.204 V | 1.2004 V | 1.1988 V | 1.2003 V | `trim` |

Over the 30 fixed-seed mismatch samples at typical, the untrimmed output (code
8) has a mean of 1.2027 V and a sigma of 8.76 mV, and the ideal code a mean of
7.37 and a sigma of 2.13 codes. Other figures of the benches are listed below.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| chosen code at 27 C and 3.3 V | 7 | 5 | 8 |
| noise density at 1 kHz | 352 nV/rtHz | 307 nV/rtHz | 413 nV/rtHz |
| supply rejection at DC | 54.8 dB | 53.9 dB | 53.3 dB |
| loop unity-gain frequency | 513 kHz | 434 kHz | 589 kHz |
| loop gain margin | 50.1 dB | 51.4 dB | 49.2 dB |
| supply current (`supply` bench) | 42.9 uA | 30.2 uA | 62.9 uA |

The figures that are not met, and the parts not built yet, are listed with
their reasons in `signoff/pending`, which CI prints.

## 3. Changes from the published circuit

The circuit follows the three-diode band-gap reference of the CMOS Integrated
Circuit Design course (section 2.1), with the changes below.

| Change | Reason |
|---|---|
| buffer gain of 23/20 from matched rppd units, VCORE near 1.044 V | the npn13G2's SiGe base puts the flat point of VBE plus PTAT at 1.044 V, so the specification's unity-gain buffer with m k near 8 cannot be flat at 1.200 V |
| Q1, Q2 and Q3 as 9, 72 and 9 separate devices | the kit gives each HBT instance a 10% IS sigma |
| NMOS cascodes on the equal-VGS pair | MN2's drain would follow VDD and limit the supply rejection |
| cascoded PMOS mirrors with a self-biased wide-swing cascode | supply rejection without a second bias branch, within 3.0 V |
| kR as a tapped string selected by a switch tree | trim with no switch in the current path |
| buffer ports `inn` and `fb` tied at the top level | the `loop` bench breaks the buffer loop between them |
| start-up copy of a quarter of the core current against an always-on sink | the kit's 10 um limit on hv MOS length rules out a 1/32 copy against a weak sink |

## 4. Use

Two commands set up and run everything:

    make         # netlists, then trim and noise at typical
    make test    # own tests, then signoff run on every configuration in signoff/

`make layout` draws the core with Magic from `layout/pawref_core.tcl` into
`build/layout/pawref_core.gds`, which `signoff/pawref_core.toml` checks. The
project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), xschem,
ngspice, Magic, Python 3 with numpy and pytest, and `signoff`, the project's sign-off
command. The last line of `signoff run` decides: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

The design review is in `doc/design_review.rst` and the design notes,
operating point, noise shares and design failures in `doc/design_notes.rst`.
