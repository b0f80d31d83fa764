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
  up, dn ──► lockdet   ▲ nsel      │ fdiv
bias (bandgap) ──► all blocks      └──► pll_ctrl ◄── inwin ──► band, icp, nsel, force, enables, lock
```

## Results

Every figure comes from the schematic with estimated wire loads (no layout is
drawn yet) or from the loop model fitted to it, at the three corners of the
limits file. The table is sign-off's own, from `signoff run
signoff/tekquad.toml` in a clean clone of commit 8500805, whose circuits, benches, logic and model
are those submitted (only documents and plots changed after it); the worst
corner is given.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output range, lowest | at most 1.9 GHz | 1.584 GHz | ff | schematic, oscillator bench |
| Output range, highest | at least 2.9 GHz | 3.441 GHz | ss | schematic, oscillator bench |
| Band overlap, share of spacing | at least 0.2 | 1.626 | tt | schematic, oscillator bench |
| Ring cell DC gain | at least 1.41 | 3.498 | ss, 110 °C | schematic, ringcell deck |
| Ring cell tail margin | at least 0 mV | 419.8 mV | ss, -40 °C | schematic, ringcell deck |
| Bandwidth after trim, least over N | at least 3 MHz | 3.193 MHz | ss | model, worst trim combination |
| Bandwidth after trim, greatest over N | at most 6 MHz | 5.675 MHz | ss | model, worst trim combination |
| Phase margin after trim | at least 55° | 63.1° | ff | model, worst trim combination |
| Lock from enable, with search and trim | at most 15 µs | 10.29 µs | ss | model, with pll_ctrl in cocotb |
| Lock on transistors, typical | at most 50 ps | 2.3 ps | tt | schematic, settling run |
| Lock on transistors, every corner | at most 50 ps | 33.1 ps | ss | schematic, settling run |
| Ten transistor cycles, count error | 0 | 0 | every corner | schematic, ten transistor cycles |
| Ten transistor cycles, step removed | at least 0 % | 119.2 % | ff | schematic, ten transistor cycles |
| Model against transistors | at most 20 % | 10.1 % | ff | model and both loop runs |
| Power | at most 30 mW | 17.9 mW | tt | schematic, ten transistor cycles |
| Logic bench failures | 0 | 0 | | pll_ctrl in Icarus under cocotb |
| Outputs unknown after reset | 0 | 0 | | pll_ctrl in Icarus, reset test |
| Jitter, reference spur, I/Q, duty cycle, route and slack | | not built | | on signoff/pending |

That run ended `SIGNOFF OPEN`: every row that failed (jitter, reference spur,
I/Q, duty cycle, route and slack) is on signoff/pending, and no row that has a
bench missed. The faults check caught all four planted faults (the ring's tail
in triode and its loads a decade short on the ringcell deck, the loop
filter's zero resistor with its legs in parallel on the model bench's phase
margin, and the logic keeping the farther band on the logic bench). The whole
CI run took 51 minutes on 8 cores: pytest 3.3, the spec rows 34 and the
faults 13. The loop bench, the longest, took 25.7, 26.5 and 28.6
CPU-minutes at tt, ss and ff.

The transistor loop is judged by the specification's two-run substitute at
every corner: a settling run with the oscillator and dividers behavioural and
fitted at that corner, and ten reference cycles with every block on
transistors. `make loop` runs the whole transistor loop instead, over an hour
a corner.

The plots are made by doc/plots.py from the same sign-off run.

![Tuning curves at tt](doc/plots/tuning_tt.png)
![Settling run at tt, ss and ff](doc/plots/lock.png)
![Model against both loop runs](doc/plots/step.png)

Only a last line of `SIGNOFF PASS` from `signoff run signoff/tekquad.toml`
is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints. The jitter estimate, the reference spur,
the I/Q and duty-cycle benches, the ring layout, the lock detector's circuit
and the logic's flow are not built yet, and their rows are on that list.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Icarus
Verilog and the `signoff` tool on the `PATH`. Python packages (numpy, scipy,
python-control, cocotb, matplotlib, pytest) come from PyPI through
requirements.txt into a local `.venv`.

Run the closed loop on transistors at the typical corner, 2.8 GHz:

    make loop

Run the tests and the sign-off, as CI does:

    make test

Both commands do their own set-up. `make loop CORNER=ss RATE=2400` picks
another corner or rate, and prints the phase error and vctrl every ten
reference cycles. Other targets:

| Target | What it runs |
|---|---|
| `make loop-two CORNER=ss` | The settling run and the ten transistor cycles, as sign-off runs them |
| `make benches CORNER=ff` | The block benches at one corner |
| `make fit CORNER=ss` | The block runs that give the model's parameters, into build/fit/ |
| `make cocotb CORNER=ss` | pll_ctrl in Icarus against the model of those parameters, recording its codes |
| `make model CORNER=ss` | The loop model with those codes: bandwidth, phase margin, lock time |
| `make opsweep` | The loop's operating point at every band and rate at tt, ss and ff |
| `make plots SOURCE="..."` | The datasheet plots from the last sign-off run, each labelled with SOURCE |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit file a block, and the top level tekquad.sp |
| rtl/ | pll_ctrl, the loop controller |
| model/ | The loop model, its fit from the block benches and the trim study |
| benches/ | ngspice decks and bench scripts, the measurement library |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the cocotb bench (tests/logic/), planted faults (tests/faults/), inputs (tests/cases/) |
| doc/ | Datasheet, design review table, failure notes and plots |

## Design notes

See doc/datasheet.md for the figures with their sources, doc/logic.md for
the controller's registers and sequence, doc/design_review.rst for the review
findings and what covers each, and doc/failures.md for the design failures
met and their fixes.
