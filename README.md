# Pawref

Pawref is a low-noise 1.2 V bandgap reference IP on IHP SG13G2 for the data
converters and amplifiers of a mixed-signal ASIC. It is an equal-VGS
three-diode bandgap with npn13G2 diodes and sg13_hv MOS on a 3.0 to 3.6 V
supply, with four static trim pins and a two-stage class-AB buffer that
drives a converter's reference input. Its main figure is output noise of
100 uVrms or less from 10 Hz to 100 kHz at every corner.

An NMOS pair with equal gate-source voltages forces the difference of two
diode-connected groups, Q1 (18 devices) and Q2 (144), across R, so the branch
current is NF VT ln 8 / R. A cascoded PMOS mirror copies it into kR above Q3
(9 devices). The buffer multiplies the selected tap of kR by 23/20.

    VCORE = VBE3 + m k NF ln(8) VT    (flat near 1.0435 V, m k about 6.9)
    VREF  = 23/20 VCORE

## 1. Block diagram

The figure shows the five leaf cells and the nets between them.

```
 VDD ──┬───────────────┬────────────────────────┬─────────────────────┐
       │               │                        │                     │
 ┌─────┴─────┐   ┌─────┴───────────────┐  ┌─────┴──────┐       ┌──────┴─────┐
 │ startup   │pg │ core                │  │ trim       │ vtrim │ buffer     │
 │ 1/4 copy  ├──►│ MN1 MN2 + cascodes  ├─►│ 16:1 tree  ├──────►│ 2-stage    ├──► VREF
 │ vs. sink, │◄──┤ PMOS mirror, Rb     │  │ 5 pF hold  │       │ class AB   │
 │ pulls pg  │   │ Q1 Q2 R, Q3 kR      │  └─────▲──────┘       │ gain 23/20 │
 └───────────┘   └──┬──────────┬───────┘        │ trim_sel     └──▲───▲─────┘
                    │ pg pc    └── tap[15:0] ───┘                 │   │ cext_sel
                    │                     ┌────────────┐          │   │
                    │                     │ pins       ├──────────┼───┘
                    │                     │ hysteresis,│◄── TRIM[3:0], CEXT
                    │                     │ defaults   │          │
                    │                     └─────▲──────┘          │
                    └─────────── pg ────────────┴─────────────────┘
```

The pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | substrate ground |
| VREF | output | 1.200 V after trim, 10 to 100 pF; sources 1 mA and sinks 100 uA |
| TRIM[3:0] | input | static trim code in the VDD domain, binary, 0 gives the lowest output, open pins give code 8 |
| CEXT | input | hold low or leave open. CEXT high switches out the buffer's compensation, and the output is then not stable with an external capacitor |

## 2. Results

Every figure below is from `signoff run signoff/pawref.toml` and `signoff run
signoff/pawref_core.toml` in the CI run recorded in `doc/design_notes.rst`
(section 10), on the extracted core: the core is Magic's extraction of
`layout/pawref_core.tcl` (`make pex`), and the start-up, trim tree and buffer
are their schematic netlists with estimated wire loads. The model rows
come from the `model` bench in the same run, and section 11 of the design
notes sets them beside the model's other figures. `tc_p95` is the model's
own figure over its mismatch samples, and `model_agreement` compares the
model with the extracted core; `model_agreement_typical` is its copy at
typical, which the planted model fault reruns. The table lists every row with its limit and its figure at
each corner; a dash is a corner where the row is not specified. The corner
fast_cold (ff MOS, wcs passives, -40 C, 3.6 V) is the project's own.

| Row | Limit | typical | slow_cold | fast_hot | fast_cold | Bench |
|---|---|---|---|---|---|---|
| vref_typical | 1.196 to 1.204 V | 1.1997 V | - | - | - | `trim` |
| vref_trimmed | 1.196 to 1.204 V, 30 samples | 1.1981 to 1.2020 V | - | - | - | `trim` |
| trim_range | code 0 to 15, mean ± 3 sigma | 4.10 to 12.46 | - | - | - | `trim` |
| trim_step | 6 mV or less | 4.09 mV | 3.14 mV | 5.53 mV | 3.15 mV | `trim` |
| vref_corners | 1.184 to 1.216 V | 1.1997 V | 1.1965 V | 1.1993 V | 1.1974 V | `ramp` |
| tc_box | 60 ppm/C or less | 7.3 ppm/C | 10.0 ppm/C | 7.2 ppm/C | 8.8 ppm/C | `tc` |
| noise | 100 uVrms or less | 67.7 uVrms | 60.0 uVrms | 74.9 uVrms | 61.3 uVrms | `noise` |
| noise_stretch (stretch) | 60 uVrms or less | 67.7 uVrms, missed | - | - | - | `noise` |
| psrr | 40 dB or more at 10 kHz | 42.5 dB | 42.8 dB | 42.3 dB | 45.0 dB | `psrr` |
| settle_10us | 50 us or less | 23.1 us | 29.1 us | 18.3 us | 18.2 us | `ramp` |
| settle_1ms | 50 us or less | 0.0 us | 0.0 us | 0.0 us | 0.0 us | `ramp` |
| startup | 12 uA or more | 24.3 uA | 17.2 uA | 35.8 uA | 17.2 uA | `startup` |
| startup_current | 0.5 uA or less | 0.222 uA | 0.208 uA | 0.216 uA | 0.395 uA | `startup` |
| phase_margin | 50 degrees or more | 100.8 deg | 103.0 deg | 96.0 deg | 105.2 deg | `loop` |
| supply_current | 90 uA or less | 43.2 uA | - | - | - | `supply` |
| model_agreement | 2 mV or less | 0.021 mV | 0.021 mV | 0.023 mV | 0.027 mV | `model` |
| model_agreement_typical (own row) | 2 mV or less | 0.021 mV | - | - | - | `model` |
| tc_p95 (stretch) | 80 ppm/C or less | 18.8 ppm/C | 17.7 ppm/C | 19.5 ppm/C | 18.3 ppm/C | `model` |
| vref_trimmed_corners (own row) | 1.196 to 1.204 V | 1.1997 V | 1.1980 V | 1.1998 V | 1.1980 V | `trim` |
| trim_range_corners (own row) | code 0 to 15, mean ± 3 sigma, 30 samples | - | 2.58 to 10.83 | 5.05 to 13.47 | - | `trim_search` |
| vref_trimmed_process (own row) | 1.196 to 1.204 V, 30 samples | - | 1.1980 to 1.2019 V | 1.1979 to 1.2018 V | - | `trim_search` |
| power_up_peak (own row) | 1.26 V or less | 1.2001 V | 1.1968 V | 1.1997 V | 1.1978 V | `ramp` |
| brownout_settle (own row) | 50 us or less | 8.9 us | 15.9 us | 4.6 us | 14.8 us | `brownout` |
| brownout_peak (own row) | 1.26 V or less | 1.2000 V | 1.2028 V | 1.1949 V | 1.2039 V | `brownout` |
| core_phase_margin (own row) | 45 degrees or more | 100.1 deg | 98.0 deg | 100.8 deg | 95.7 deg | `core_loop` |
| load_regulation (own row) | 1 mV or less | 0.29 mV | 0.23 mV | 0.76 mV | 0.23 mV | `load` |
| load_range_pm_47p (own row) | 45 degrees or more | 70.3 deg | 73.3 deg | 65.3 deg | 76.0 deg | `loop` |
| load_range_pm_100p (own row) | 45 degrees or more | 52.6 deg | 55.3 deg | 48.2 deg | 58.0 deg | `loop` |
| converter_error (own row) | 0.3 mV or less | 0.030 mV | 0.095 mV | 0.007 mV | 0.088 mV | `converter` |
| trim_open (own row) | 0.1 mV or less | 0.058 mV | 0.066 mV | 0.000 mV | 0.061 mV | `trim_open` |
| trim_midlevel (own row, missed) | 0 mV or more | -0.085 mV | -0.038 mV | -0.199 mV | -0.036 mV | `trim_midlevel` |
| trim_midlevel_current (own row) | 5 uA or less | 2.63 uA | 2.05 uA | 2.99 uA | 3.26 uA | `trim_midlevel` |
| core_tc_box (`signoff/pawref_core.toml`) | 60 ppm/C or less | 7.5 ppm/C | 9.8 ppm/C | 7.5 ppm/C | - | `core` |

| Figure | typical | slow_cold | fast_hot | fast_cold |
|---|---|---|---|---|
| chosen code at 27 C and 3.3 V | 8 | 6 | 9 | 6 |
| noise density at 1 kHz | 363 nV/rtHz | 312 nV/rtHz | 418 nV/rtHz | 311 nV/rtHz |
| noise from 0.1 to 10 Hz, rms and estimated peak-to-peak (6.6 times the rms) | 30.2 uVrms, 199 uV | 24.9 uVrms, 164 uV | 36.7 uVrms, 242 uV | 24.6 uVrms, 162 uV |
| supply rejection at DC | 56.3 dB | 55.5 dB | 55.8 dB | 58.1 dB |
| buffer loop unity-gain frequency | 640 kHz | 555 kHz | 693 kHz | 597 kHz |
| buffer loop gain margin | 69.0 dB | 72.0 dB | 67.1 dB | 70.6 dB |
| load regulation, 1 mA sourced and 100 uA sunk | 0.13 and 0.29 mV | 0.09 and 0.23 mV | 0.69 and 0.76 mV | 0.11 and 0.23 mV |
| core loop unity-gain frequency | 748 kHz | 605 kHz | 899 kHz | 608 kHz |
| core loop return ratio at DC | 1987 | 1934 | 1552 | 2671 |
| tc output range | 1.1983 to 1.1998 V | 1.1955 to 1.1974 V | 1.1988 to 1.2002 V | 1.1966 to 1.1984 V |
| brown-out: lowest output in the dip | 0.197 V | 0.186 V | 0.308 V | 0.023 V |

The figures that are not met, and the parts not built yet, are listed with
their reasons in `signoff/pending`, which CI prints. The drawn core is shown
below (`doc/pawref_core_layout.png`, made by `make layout-plot`).

![Drawn Pawref core](doc/pawref_core_layout.png)

## 3. Changes from the published circuit

The circuit follows the three-diode band-gap reference of the CMOS Integrated
Circuit Design course (section 2.1), with the changes below.

| Change | Reason |
|---|---|
| buffer gain of 23/20 from matched rppd units, VCORE near 1.044 V | the npn13G2's SiGe base puts the flat point of VBE plus PTAT at 1.044 V, so the specification's unity-gain buffer with m k near 8 cannot be flat at 1.200 V |
| Q1, Q2 and Q3 as 18, 144 and 9 separate devices | the kit gives each HBT instance a 10% IS sigma |
| NMOS cascodes on the equal-VGS pair | MN2's drain would follow VDD and limit the supply rejection |
| cascoded PMOS mirrors with a self-biased wide-swing cascode | supply rejection without a second bias branch, within 3.0 V |
| kR as a tapped string selected by a switch tree | trim with no switch in the current path |
| buffer ports `inn` and `fb` tied at the top level | the `loop` bench breaks the buffer loop between them |
| core ports `ng` and `ngate` tied at the top level | the `core_loop` bench breaks the self-biased core loop between them |
| clamp on the gate of the buffer's NMOS output | the output overshot to 1.56 V at power-up while that stage was cut off |
| class-AB second stage | a converter's reference input draws a charge packet at every conversion, so VREF sources 1 mA and sinks 100 uA |
| input stages with hysteresis and weak defaults on the pins | a trim pin between the rails drove the output to 3.1 V |
| start-up copy of a quarter of the core current against an always-on sink | the kit's 10 um limit on hv MOS length rules out a 1/32 copy against a weak sink |

## 4. Use

Two commands set up and run everything:

    make         # netlists, core layout and extraction, then trim and noise at typical
    make test    # own tests, then signoff run on every configuration in signoff/

`make` on a fresh clone prints the trimmed output, the chosen code and the
noise at typical (`vref_v`, `code`, `vn_uvrms`) after about 2 minutes (108 s
of wall time with an empty HOME, alone on the machine).

`make test` runs the configurations at once and prints each one's whole
output, ending in its verdict, when that run ends (logs in `build/logs/`).

`make layout` draws the core with Magic from `layout/pawref_core.tcl` into
`build/layout/pawref_core.gds`, and `make pex` writes the netlist that every
bench simulates for it. `make notes` runs the benches behind the design notes,
`make layout-margins` measures the latch-up and wide-metal spacing margins of
the drawn core, and `make layout-plot` draws its picture. The leaf cells are
drawn in xschem (`xschem/*.sch`), and `make schematic-plots` regenerates their
pictures in `doc/schematics/` from xschem's SVG export. `make model` runs the
model bench at typical, and `make model-codes`, `make model-trim` and `make
model-noise` write the model's longer records at every corner under
`build/model`; `make filter-sizing` takes the noise records to predict the
output noise with an RC low-pass between the trim tree and the buffer. The record runs of the design notes are make targets too:
`make tc-mismatch` (the box coefficient over 30 mismatch samples at
typical), `make trim-records` (the trim search and the operating point
after it over 30 samples at each skewed process and 300 at typical) and
`make crossings` (every bench at the crossings of the specification's
ranges). They use two cores unless told otherwise (`make RECORD_JOBS=8
trim-records`). The project needs the IHP SG13G2 kit under `PDK_ROOT` (default
`/opt/pdk`), xschem, ngspice, Magic, Python 3 with numpy, scipy, pytest,
matplotlib and the klayout module, and `signoff`, the project's sign-off
command. The schematic pictures also need ImageMagick. The last line of
`signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

The datasheet is `doc/datasheet.rst`. It gives the figures above as minimum,
typical and maximum, with curves that `make plots` generates into `doc/plots/`
from one run of each bench at typical, slow_cold and fast_hot (1058 s of wall
time, two simulations at a time). The design review is in
`doc/design_review.rst`, the design notes (operating point, noise shares,
trim, crossing runs, the drawn core, the model and every design failure) in
`doc/design_notes.rst`, and the attempts at missed rows in `doc/attempts.rst`.
