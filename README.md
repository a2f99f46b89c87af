# Pawref

Pawref is a low-noise 1.2 V bandgap reference IP on IHP SG13G2 for the data
converters and amplifiers of a mixed-signal ASIC. It is an equal-VGS
three-diode bandgap with npn13G2 diodes and sg13_hv MOS on a 3.0 to 3.6 V
supply, with four static trim pins and a two-stage buffer that drives a 10 pF
converter reference input. Its main figure is output noise of 100 uVrms or
less from 10 Hz to 100 kHz at every corner.

An NMOS pair with equal gate-source voltages forces the difference of two
diode-connected groups, Q1 (18 devices) and Q2 (144), across R, so the branch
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

Every figure below is from `signoff run signoff/pawref.toml` and `signoff run
signoff/pawref_core.toml` in the CI run recorded in `doc/design_notes.rst`
(section 10), on the extracted core: the core is Magic's extraction of
`layout/pawref_core.tcl` (`make pex`), and the start-up, trim tree and buffer
are their schematic netlists with estimated wire loads. No figure comes from
the model yet. The table lists every row with its limit and its figure at
each corner; a dash is a corner where the row is not specified. The corner
fast_cold (ff MOS, wcs passives, -40 C, 3.6 V) is the project's own.

@results_table@

@sigma_text@ Other figures of the benches are listed below.

@other_table@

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
| clamp on the gate of the buffer's second stage | the output overshot to 1.56 V at power-up while that stage was cut off |
| start-up copy of a quarter of the core current against an always-on sink | the kit's 10 um limit on hv MOS length rules out a 1/32 copy against a weak sink |

## 4. Use

Two commands set up and run everything:

    make         # netlists, then trim and noise at typical
    make test    # own tests, then signoff run on every configuration in signoff/

`make layout` draws the core with Magic from `layout/pawref_core.tcl` into
`build/layout/pawref_core.gds`, and `make pex` writes the netlist that every
bench simulates for it. `make notes` runs the benches behind the design notes,
`make layout-margins` measures the latch-up and wide-metal spacing margins of
the drawn core, and `make layout-plot` draws its picture. The project needs the
IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Magic,
Python 3 with numpy, pytest and the klayout module, and `signoff`, the
project's sign-off command. The last line of `signoff run` decides: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

The design review is in `doc/design_review.rst`, the design notes (operating
point, noise shares, trim, crossing runs, the drawn core and every design
failure) in `doc/design_notes.rst`, and the attempts at missed rows in
`doc/attempts.rst`.
