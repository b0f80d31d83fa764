# Tekquad

Tekquad is the clock PLL of a DRAM interface on IHP SG13G2. It multiplies a
100 MHz reference by 20, 24 or 28 to 2.0, 2.4 or 2.8 GHz and drives four
quadrature phases to the strobe path. The oscillator is a four-stage
differential CML ring of npn13G2 pairs with rppd loads, each load shunted by
a triode sg13_hv PMOS. The taps of stages 1 and 3 give I and Q directly, so
there is no separate phase generator. A V-to-I converts the control voltage
into the load conductance and scales the tail current with it, so the swing
holds while the frequency tunes. A 4-bit cap_cmim bank in every stage sets
the band.

```
ref ──► pfd ──► cpump ──► vctrl ──► vtoi ──► ring_core ──► cmlbuf ×4 ──► I (stage 1), Q (stage 3)
         ▲        ▲       lfilter  vtune, vtail   ▲               │ stage 2          │ stage 4
         │        icp     vcforce                band              ▼                  ▼
         │                                                   div2 ──► div2      dummy of div2's input
         └──────── div567 ◄── cml2cmos ◄─────────────────────────────┘
                     ▲ nsel        │ fdiv
bias (bandgap) ──► all blocks      └──► pll_ctrl ──► band, icp, nsel, force, enables, lock
```

## Results

RESULTS_TABLE

Only a last line of `SIGNOFF PASS` from `signoff run signoff/tekquad.toml`
is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints. The logic (pll_ctrl), the loop model, the
ring layout and three of the four planted faults are not built yet, and their
rows are on that list.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 and the
`signoff` tool on the `PATH`. Python packages come from PyPI through
requirements.txt into a local `.venv`.

Run the closed loop on transistors at the typical corner, 2.8 GHz:

    make loop

Run the tests and the sign-off, as CI does:

    make test

Both commands do their own set-up. `make loop CORNER=ss RATE=2400` picks
another corner or rate. `make benches CORNER=ff` runs the block benches at
one corner.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit file a block, and the top level tekquad.sp |
| benches/ | ngspice decks and bench scripts, the measurement library |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults (tests/faults/), inputs (tests/cases/) |
| doc/ | Datasheet, design review table, failure notes and plots |

## Design notes

See doc/datasheet.md for the figures with their sources, doc/design_review.rst
for the review findings and what covers each, and doc/failures.md for the
design failures met and their fixes.
