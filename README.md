# Tekquad

Tekquad is the clock PLL of a DRAM interface on IHP SG13G2. It multiplies a
100 MHz reference by 20, 24 or 28 to 2.0, 2.4 or 2.8 GHz and drives four
quadrature phases to the strobe path. The oscillator is a four-stage
differential CML ring of npn13G2 pairs with rppd loads, each load shunted by
a triode sg13_hv PMOS. Each stage is two identical cells in parallel, so
the pairs' offsets average over four devices a side. The taps of stages 1
and 3 give I and Q directly, so there is no separate phase generator. A V-to-I converts the control voltage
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
bias (bandgap) ──► all blocks      └──► pll_ctrl ◄── inwin ──► band, icp, nsel, force, bypass, enables, lock
```

## Results

The ring core is drawn, and every sign-off bench simulates its extracted
netlist (capacitance only); the other blocks, the lock detector among them,
are schematics with estimated wire loads. Model figures come from the loop
model fitted to those blocks at the three corners of the limits file. The
table is sign-off's own, from CI's command (`bash .ci/run`, which runs
`signoff run signoff/tekquad.toml` and `signoff run signoff/ring_core.toml`)
in a clean clone of commit 33459c5 with an empty HOME on an otherwise idle
machine; the worst corner is given. Jitter is an estimate from simulated
sensitivities and device noise, with the reference taken as a 100 MHz
source with a -150 dBc/Hz floor.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output range, lowest | at most 1.9 GHz | 1.579 GHz | ff | extracted ring, oscillator bench |
| Output range, highest | at least 2.9 GHz | 3.387 GHz | ss | extracted ring, oscillator bench |
| Band overlap, share of spacing | at least 0.2 | 1.704 | ss | extracted ring, oscillator bench |
| Drift margin, calibrated at one temperature end and run at the other | at least 50 mV | 163.2 mV | ss | extracted ring, oscillator bench |
| Ring cell DC gain | at least 1.41 | 4.069 | ss, 110 °C | schematic, ringcell deck |
| Ring cell tail margin | at least 0 mV | 437.7 mV | ss, -40 °C | schematic, ringcell deck |
| Quadrature, ring core alone | at most 1° | 0.019° | ss | extracted ring, ringosc bench |
| vtoi's least loop margin (the project's own row) | at least 45° | 60.1° | ff | schematic of vtoi and bias, extracted ring, vtoi bench |
| Start-up error at the first band count, share of the band spacing (the project's own row) | at most 0.1 | 0.021 | ss | bias, vtoi and force schematics, extracted ring, start-up bench |
| Phase margin at the trim's aimed loop gain, no loop delay (the project's own row) | at least 55° | 67.2° | ff | model, the filter bench's fits of bias, pump, filter and vtoi |
| Bandwidth after trim, least over N | at least 3 MHz | 3.225 MHz | tt | model, worst trim combination |
| Bandwidth after trim, greatest over N | at most 6 MHz | 5.571 MHz | ss | model, worst trim combination |
| Phase margin after trim | at least 55° | 67.3° | ss | model, worst trim combination |
| Phase margin at the far temperature end (the project's own row) | at least 55° | 70.1° | ff | model, near end's band and pump code |
| Lock from enable, with search and trim | at most 15 µs | 10.82 µs | ss | model, with pll_ctrl in cocotb |
| Jitter, 10 kHz to 50 MHz (estimate) | under 7 ps rms | 4.85 ps | ss | model, ring impulse sensitivity and .noise |
| Jitter, stretch (estimate) | under 5 ps rms | 4.85 ps | ss | model, printed only |
| Reference spur | under -32 dBc, at ss | -58.6 dBc | ss | extracted ring's gain, pump bench with lockdet |
| I/Q phase error, 30 samples | under 5° | 3.353° | tt, sample 21 | extracted ring, iq bench |
| Duty cycle | 48 to 52 % | 50.005 % | ss | extracted ring, buffer bench |
| Duty cycle, 30 samples | 48 to 52 % | 50.79 % | tt, sample 21 | extracted ring, buffer bench |
| Lock on transistors, typical | at most 50 ps | 2.61 ps | tt | extracted ring, settling run |
| Lock on transistors, every corner | at most 50 ps | 30.04 ps | ss | extracted ring, settling run |
| Ten transistor cycles, count error | 0 | 0 | every corner | extracted ring, ten transistor cycles |
| Ten transistor cycles, step removed | at least 0 % | 100.2 % | ff | extracted ring, ten transistor cycles |
| Model against transistors | at most 20 % | 7.21 % | ss | model and both loop runs |
| Power | at most 30 mW | 23.15 mW | tt | extracted ring, ten transistor cycles |
| Logic bench failures | 0 | 0 |  | pll_ctrl in Icarus under cocotb |
| Outputs unknown after reset | 0 | 0 |  | pll_ctrl in Icarus, reset test |
| Detailed-route violations | 0 | 0 | | pll_ctrl through the stock OpenROAD flow |
| Setup and hold slack, slow corner, 5 % derate | at least 0 ns | 0.381 and 0.281 ns | slow | routed pll_ctrl, the flow's RC extraction |
| Setup and hold slack, fast corner, 5 % derate | at least 0 ns | 2.048 and 0.106 ns | fast | routed pll_ctrl, the flow's RC extraction |
| lockdet's wrong decisions (the project's own row) | 0 | 0 | every corner | schematic, lock detector bench |
| lockdet's window in the logic's model (the project's own row) | within 2.5 ps | 0.05 ps | ss | schematic, lock detector bench |
| inwin steady at a clk edge (the project's own row) | at least 2 ns | 4.62 ns | ss | schematic, lock detector bench |
| PFD skew with lockdet (the project's own row) | at most 6 ps | 3.78 ps | tt | schematic, lock detector bench |
| Lane interpolator: DNL, INL, duty cycle, DNL under mismatch, power | the specification's | not built |  | signoff/pending |

Every limited row that is built was met at every corner in that run (spec,
36 of 41). The five rows of the lane interpolator fail as not measured and
stand on signoff/pending, so `signoff run signoff/tekquad.toml` ended
`SIGNOFF OPEN`. The faults check caught all five planted faults (359 s),
among them the start-up fault that leaves vtoi's filter bypass open.
`signoff run signoff/ring_core.toml` ended `SIGNOFF PASS`: DRC clean, LVS
matched, the quadrature row met and the layout fault caught.

The jitter estimate meets the stretch goal of 5 ps with sign-off's 20
kicks. `make sweep` read 5.01 ps at ss with 60 kicks on an earlier circuit
and was not run again, so the stretch goal stays on signoff/pending. vtoi's
temperature share (design review DR60) holds the calibrated band from -40
to 110 °C with at least 163 mV to spare. It draws 0.72 mW at tt, of the
rise in power from 21.5 to 23.15 mW since the run of commit 3f8682e (the
ring draws the other 0.81 mW, which was not traced), and it raised the
ring's supply pushing from -0.11 to +0.51 GHz/V (failure notes). The trim constant is 825, so that both bandwidth ends stay
more than 5 % inside their limits.

The whole CI run took 43.1 minutes and 228 CPU-minutes on 8 cores (2587 s
of wall time, 13556 s user and 102 s system time by `/usr/bin/time` around
`.ci/run`). That is over the aim of 30 minutes and the 200 CPU-minutes that
a CI run must stay under, and it stands on signoff/pending. pytest took
124 s for 792 tests against 98 s for 790 in the run of commit 34b6e95 the
same day, so the machine ran about a quarter slower than in that run (39.1 minutes and 202 CPU-minutes), but the
drift, far-end and start-up benches cost some 34 CPU-minutes that the run
of commit 3f8682e (30.1 minutes and 159 CPU-minutes) did not have
(datasheet, CPU time).

The transistor loop is judged by the specification's two-run substitute at
every corner: a settling run with the oscillator and dividers behavioural and
fitted at that corner gives the lock rows, and ten reference cycles with
every block on transistors give the count, correction, power and model rows.
The whole transistor loop, every block on transistors for 70 reference
cycles from a 1 ns phase error, took 31.9 minutes at tt in an idle CI run,
over the specification's 30 minutes a corner, so sign-off does not run it.
`make loop` runs it, and `make loop-two LOCK_RUN=whole` runs it in the loop
bench in place of the settling run.

Every make target that simulates the ring (`make loop`, `make loop-two`,
`make benches`, `make fit`, `make model`, `make opsweep`) includes the
extracted ring that `signoff sim` writes to build/extracted/, as sign-off
does, and its first line names the ring it runs. The bare schematic of the
drawn ring carries no wire load, so it answers a different circuit.

The plots are made by doc/plots.py from the same sign-off run (commit
33459c5), and the
layout plot by layout/png.py from the GDS that `make ring_gds` draws.

![Tuning curves at tt](doc/plots/tuning_tt.png)
![Settling run at tt, ss and ff](doc/plots/lock.png)
![Model against both loop runs](doc/plots/step.png)
![Phase noise by source at tt](doc/plots/phase_noise.png)
![ring_core, drawn layout](doc/plots/ring_core_layout.png)

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints. Besides the lane interpolator's rows,
cells and fault, which are not built yet, it holds rows of the project's
own: the jitter stretch goal with 60 kicks at ss, vtoi's vtune response,
which is not flat within 1 dB to ten times the crossover, the byte lane's
load on I and Q, the temperature share's supply pushing and CI's cost.
doc/sweeps.md
holds every sweep result, failures too, and doc/crossings.md,
doc/mismatch.md and doc/comparison.md hold the tables that `make
crossings`, `make mismatch-tables` and `make comparison` generated from
their whole runs on commit acbec10, each naming the commit that it ran.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Icarus
Verilog, Magic, Netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts
under `$FLOW_HOME`, and the `signoff` tool on the `PATH`. Python
packages (numpy, scipy, python-control, cocotb, matplotlib, pytest, and the
klayout module with psutil, which the kit's PCells import) come from PyPI
through requirements.txt into a local `.venv`.

Run the closed loop on transistors at the typical corner, 2.8 GHz:

    make loop

Run the tests and the sign-off, as CI does:

    make test

Both commands do their own set-up. `make loop CORNER=ss RATE=2400` picks
another corner or rate, and prints the phase error and vctrl every ten
reference cycles. Other targets:

| Target | What it runs |
|---|---|
| `make loop-two CORNER=ss` | The loop bench as sign-off runs it: the settling run and the ten transistor cycles (`LOCK_RUN=whole` for the whole loop in place of the settling run) |
| `make extracted` | Sign-off's extraction of the drawn ring into build/extracted/, which the other targets include |
| `make benches CORNER=ff` | The block benches at one corner, vtoi's loop margins and the lock detector among them |
| `make fit CORNER=ss` | The block runs that give the model's parameters, into build/fit/ |
| `make cocotb CORNER=ss` | pll_ctrl in Icarus against the model of those parameters, recording its codes |
| `make model CORNER=ss` | The loop model with those codes: bandwidth, phase margin, lock time |
| `make opsweep` | The loop's operating point at every band and rate at tt, ss and ff |
| `make mismatch CORNER=ss SAMPLES=30` | The iq and buffer benches over mismatch samples on the extracted ring, with each one's worst, mean and sigma |
| `make crossings JOBS=1` | Each block's shortest bench (ringcell, vtoi, vco, ringosc, iq, buffer, pump, filter, model, lockdet) once on the extracted ring at each crossing of the corner ranges (benches/crossings/), and doc/crossings.md from the runs (`CROSSING_BENCHES=...` for fewer benches) |
| `make mismatch-tables JOBS=1` | iq and buffer over 200 mismatch samples at tt and 30 at ss and ff, each corner's worst, mean and sigma, and doc/mismatch.md from the runs (`MISMATCH_POINTS="tt:3"` for a short run) |
| `make comparison JOBS=1` | The ring-dependent benches (vtoi, vco, iq, buffer, pump, model, loop and ringosc) on the bare schematic of the drawn ring and on its extraction at tt, ss and ff, and doc/comparison.md from the runs (`COMPARISON_BENCHES=...` for fewer benches) |
| `python3 benches/vtoi_response.py --corner ss` | vtune's, vtail's and the slope node's response to vctrl at the five control voltages, by hand |
| `python3 benches/spur_trace.py lock --vctrl 0.93` | The pump bench's lock deck with vctrl moved or a part taken out, and the pump's currents and charges, by hand at ss |
| `make gds` | Draws ring_core into build/gds/ring_core.gds |
| `make ring_gds` | Draws ring_core, renders its plot and runs its own sign-off (DRC, LVS, extraction, quadrature) |
| `make plots SOURCE="..."` | The datasheet plots from the last sign-off run, each labelled with SOURCE |
| `make flow` | pll_ctrl through the stock OpenROAD flow for ihp-sg13g2 into build/flow/, with its route and slack figures |
| `make sweep JOBS=3` | The long runs outside CI, recorded with their failures in doc/sweeps.md: the whole transistor loop at every corner and rate, and jitter with 60 kicks at the corners and crossings (`ONLY=loop` or `jitter` for one kind) |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit file a block, and the top level tekquad.sp |
| rtl/ | pll_ctrl, the loop controller |
| model/ | The loop model, its fit from the block benches and the trim study |
| benches/ | ngspice decks and bench scripts, the measurement library |
| layout/ | The ring core's klayout.db script and its plot |
| signoff/ | The sign-off configurations (tekquad, ring_core), the locked limits and the pending list |
| tests/ | pytest tests, the cocotb bench (tests/logic/), planted faults (tests/faults/), inputs (tests/cases/) |
| doc/ | Datasheet, design review table, failure notes and plots |

## Design notes

See doc/datasheet.md for the figures with their sources, doc/logic.md for
the controller's registers and sequence, doc/design_review.rst for the review
findings and what covers each, and doc/failures.md for the design failures
met and their fixes.
