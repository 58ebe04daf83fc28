# vane-quad

vane-quad is a quadrature clock generator IP for a system on chip. It is an integer-N charge-pump PLL in the ASAP7
predictive FinFET kit at 0.70 V (±5 %, −40 to 125 °C) that multiplies a 250 MHz reference by N = 8 to 15 and
delivers four phases at 90° from 2.0 to 3.75 GHz. A folding circuit sets the pump current from the control voltage,
so the product of oscillator gain and pump current stays flat across the tuning window.

```
 ref ─►┌─────┐ up/dn ┌──────────┐ vctrl ┌──────────────────────┐ o1..o4 p/n ┌────────────┐ ck0 ck90
       │ PFD ├──────►│ pump+LPF ├──────►│ banded 4-stage diff. ├───────────►│ CML→CMOS ×8├─► ck180 ck270
 fb ──►└─────┘       └──▲───▲───┘       │ ring, replica-biased │            │ 4 out, ckd,│
  ▲                 icp │   │vlo vref vhi└──────────▲───────────┘            │ 3 dummies  │
  │             ┌───────┴─┐ │                       │ iref, band, ring_en     └─────┬──────┘
  │             │ folding │◄┼── vref ───┌───────────┴────────┐                 ckd │
  │             │ NMOS and│ └──────────┤ bias: V/R currents,│                      │
  │             │ PMOS pair◄── vctrl    │ vref, vlo, vhi     │                      │
  │             └─────────┘             └────────────────────┘                      │
  └──────────── fb ◄── 2/3 ◄─ 2/3 ◄─ 2/3 (reset, released on a ref edge) ◄──────────┘
```

## Results

Every figure is from simulation of the schematics in ngspice, or from the phase-domain model (model/) fed with the
corner's block simulations, as the source column says. A figure's bench is one of the `signoff/vane_quad.toml`
benches, run with `signoff sim signoff/vane_quad.toml BENCH --corner CORNER` (the ring bench also with `--at
temp=-40` and `--at temp=125`), and a figure from the loop bench names its run within the bench (doc/closing.rst
explains the runs). The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, −40 °C).

| figure | tt | ss | ff | wire loads doubled, worst corner | limit | bench, run and source |
|---|---|---|---|---|---|---|
| lowest band at the bias's vlo, −40 / 125 °C | 1.751 / 1.763 GHz | 1.828 / 1.784 GHz | 1.504 / 1.506 GHz | 1.821 GHz (ss, −40 °C) | 2.0 GHz at most | ring, schematic |
| highest band at the bias's vhi, −40 / 125 °C | 4.187 / 4.004 GHz | 4.016 / 3.947 GHz | 4.285 / 4.223 GHz | 3.942 GHz (ss, 125 °C) | 3.75 GHz at least | ring, schematic |
| least overlap of adjacent bands, −40 / 125 °C | 59.8 / 66.4 % | 69.2 / 71.0 % | 46.5 / 58.1 % | 48.5 % (ff, −40 °C) | 20 % at least | ring, schematic |
| closed-loop bandwidth, least and greatest over the bands and window | 12.8 to 16.6 MHz | 13.2 to 16.8 MHz | 13.3 to 17.3 MHz | 12.74 (tt, ff) to 16.65 (ss) MHz | 10 to 20 MHz | model |
| phase margin, least | 58.5° | 57.7° | 57.8° | 57.8° (ss) | 50° at least | model |
| Kvco·Icp/N, greatest over least (stretch) | 1.255 | 1.236 | 1.273 | 1.266 (ff) | 1.25 | model |
| drift margin, search at one temperature end and lock at the other | +78.8 mV | +74.2 mV | +98.3 mV | +70.4 mV (ss) | 0 at least | model |
| relock after 100 µs of standby | 0.276 µs | 0.300 µs | 0.236 µs | 0.304 µs (ss) | 0.5 µs at most | model |
| integrated jitter, 10 kHz to 100 MHz at 3 GHz (estimate) | 4.86 ps |  |  | 4.86 ps | 5 ps at most | model |
| reference spur at 3 GHz, worst of five harmonics | −101.8 dBc | −100.5 dBc | −105.8 dBc | −107.1 dBc (ss) | −35 dBc at most, at ss | spur (pump, detector, fold, bias and filter held at lock; Kvco from a ring walk); tt and ff from `signoff sim` at commit 3c81257 |
| phase spacing at 3.75 GHz, worst of 20 mismatch seeds | 2.82° off | 4.02° off | 3.40° off | 4.09° off (ss) | 90 ± 3° (not met at ss and ff) | quad, schematic |
| duty cycle at 3.75 GHz, worst of 20 mismatch seeds | 0.82 % off | 0.98 % off | 0.89 % off | 1.28 % off (ss) | 50 ± 2 % | quad, schematic |
| largest phase error, last 20 reference cycles at 3 GHz | 4.47 ps | 1.14 ps | 2.03 ps | 2.63 ps (ss) | 20 ps at most | loop, run settle from the sequencer's preset at vref (transistor detector, pump, fold, bias and filter; oscillator and divider fitted at the corner) |
| model against transistors, phase-step response | 11.81 % | 2.24 % | 2.97 % | 9.63 % (tt) | 20 % at most | loop, model.step against run transistor_hold (ten cycles from a 150 ps step) |
| power at 3 GHz in lock | 2.05 mW |  |  | 2.06 mW (tt) | 14 mW at most | loop: analog from run transistor_hold with seven buffers as input copies, plus their whole power from run buffer_power, and the logic (Yosys and OpenSTA, 0.1 toggles a net a cycle) |
| logic bench failures, unknown outputs in reset | 0, 0 |  |  | 0, 0 | 0, 0 | logic, RTL against model.cycle |
| setup slack of the routed logic, worst of the slow and fast Liberty, 5 % derate | 0.423 ns |  |  | 0.417 ns (wire C doubled) | 0 at least | flow, routed layout (`make wire2x-flow` for the doubled column) |
| hold slack of the routed logic, same | 0.015 ns |  |  | 0.018 ns (wire C doubled) | 0 at least | flow, routed layout |
| violations left by the detailed router | 0 |  |  | 0 | 0 | flow, routed layout |
| phase margin at the lock point, N = 12 at 3 GHz (project row) | 58.7° | 58.4° | 57.9° | 58.0° (ff) | 50° at least | loopgain, model on the corner's filter, pump current, detector-pump gain and Kvco |
| Kvco/f, band means over the search's bands, −40 / 125 °C | 0.686–0.755 / 0.779–0.910 /V | 0.719–0.770 / 0.780–0.882 /V | 0.668–0.741 / 0.762–0.942 /V | not rerun (no row) |  | ringsweep, schematic (`signoff sim --at temp=T` at commit 2f34885) |
| pump trim (5 + k)/8, largest error at k = 0 and 7 | 0.90 % | 1.34 % | 0.75 % | not rerun (no row) |  | pump, schematic (`signoff sim` at commit 3c81257) |
| hold leakage of vctrl at 125 °C | 0.17 nA | 0.11 nA | 0.26 nA | not rerun (no row) |  | pump, schematic (`signoff sim` at commit 3c81257) |
| bias currents over 20 mismatch seeds, largest error | 7.81 % | 7.89 % | 7.58 % | 7.89 % (ss) | 10 % | biasmc, schematic |
| buffer outputs not parked at a rail, ring gated, 20 seeds | 0 | 0 | 0 | 0 | 0 | standby, schematic |
| quadrature spacing and duty error at 3.75 GHz, no mismatch | 0.014°, 0.42 % |  |  | not rerun (no row) | 3°, 2 % with mismatch | quadnom, schematic (`signoff sim` at commit 2f34885, outside CI) |
| wrong divider counts, N = 8 to 15 and 30 % overspeed | 0 | 0 | 0 | 0 | 0 | divspeed, schematic |

The ring, model, loop, logic, flow, biasmc, standby, divspeed, spur (ss) and quad figures come from the CI run of
commit 3c81257 (`signoff run signoff/vane_quad.toml`, doc/timing.rst), on the unit-instance ring, the self-biased
CML-to-CMOS buffer and the fold that holds Icp over temperature, whose benches are the same as `signoff sim` runs.
At the supply and temperature crossings of each process and the passive crossings, `make model-crossings` gives
11.63 to 18.92 MHz and 57.1° at least (model, commit 0d3e1b6). The column
of doubled wire loads comes from `make wire2x` on the same circuits (commit 3c81257), which reruns every bench
behind a row with `--at cwire=0.3e-15` and gives the worst corner here; doc/wire2x.rst sets every corner's figure and margin beside the CI run's. The
flow's doubled column comes from `make wire2x-flow`, which times the routed logic with every wire capacitance of its
extraction doubled (doc/flow.rst). doc/datasheet.rst gives every row at every corner with its margin, the power by
block and the crossings of the corners (doc/crossings.rst). The
jitter is an estimate from the ring's impulse sensitivity and the device noise of .noise runs, since ngspice has no
periodic noise analysis. What is not met or not built yet is listed in signoff/pending with its reason.

## Use

You need the tools of the `chip` machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, Tcl 8.6, Python 3.11,
Icarus Verilog, Verilator, Yosys, OpenSTA, OpenROAD with the OpenROAD flow scripts at $FLOW_HOME (asap7 platform),
KLayout's Python module for the layout plot, and `signoff`, the project's sign-off command. Only a run whose last
line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending.

| command | what it does |
|---|---|
| `make` | runs the ring and loop benches at the typical corner and writes the results table (build/results.md) |
| `make test` | runs Verilator lint, the Yosys synthesis check and the tests (pytest) |
| `make signoff` | runs `signoff run signoff/vane_quad.toml`, every bench at every corner |
| `make review` | runs the design-review benches at the typical corner (each also alone, as `make fold`, `make pump` and so on) |
| `make plots` | redraws doc/plots/tuning.png, a panel a corner, and doc/plots/lock.png (measure/plots.py) from the last `make ringsweep-corners` and `make` runs (`make tuning-plot` redraws the tuning plot alone) |
| `make ringsweep-corners` | runs the ringsweep bench at tt, ss and ff, each into its own folder build/ringsweep_CORNER |
| `make model` | runs the model bench at tt (`make model-corners` at every corner, with the trim target's derivation) |
| `make logic` | runs the logic bench; `make lint` and `make synth` run Verilator and Yosys |
| `make beh` | runs the behavioural view of the whole IP (rtl/beh/vq_pll_beh.sv) in Icarus: cold starts at N = 8, 12 and 15, standby and wake, and loss of lock (benches/beh.tcl); `make beh-table` rewrites its loop table |
| `make regs` | writes the register block, package, C header and document from the SystemRDL map rtl/vq_regs.rdl with PeakRDL (rtl/gen/, sw/vq_regs.h, doc/registers.md) |
| `make flow` | runs the flow bench, the logic through the OpenROAD flow scripts at $FLOW_HOME (doc/flow.rst), and redraws doc/plots/layout.png with KLayout |
| `make wire2x` | reruns every bench behind a row with the wire loads doubled and writes build/wire2x.md and doc/wire2x.rst (set WIRE2X_BASE to a sign-off run's values.csv) |
| `make wire2x-flow` | runs the flow bench and times its routed block again with every net's wire capacitance doubled (doc/flow.rst) |
| `make quad200` | runs the quad bench over seeds 1 to 200 at tt and ff, outside CI, and writes build/quad200.md and doc/plots/quad200.png |
| `make spur-corners` | runs the spur bench at tt, ss and ff |
| `make -j3 crossings` | runs each block's shortest bench at the four crossings of the corners, outside CI, into build/crossings/ (doc/crossings.rst) |
| `make -j6 model-crossings` | runs the model bench at every supply and temperature crossing of each process and at the passive crossings, outside CI, and fails where a bandwidth or phase margin row is missed (doc/crossings.rst) |

The Python packages (numpy, scipy, pytest, matplotlib, cocotb, and PeakRDL with its SystemRDL compiler) are
installed into build/venv by the Makefile and by .ci/run.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one subcircuit a file; vq_divchain and vq_pll are the levels above the leaf cells; spice/behav/ holds the behavioural stand-ins used while closing the loop |
| benches/ | the benches: Tcl command benches with their ngspice decks beside them as plain files |
| model/ | the phase-domain loop model (numpy, scipy) and the reference-cycle plant that the logic bench runs against |
| rtl/, tb/ | the logic (SystemVerilog), its register map in SystemRDL with the files generated from it in rtl/gen/, and its cocotb and Icarus benches; rtl/beh/ holds the behavioural view of the whole IP and its loop table |
| sw/ | the C header of the register map, generated from rtl/vq_regs.rdl |
| flow/ | the logic's OpenROAD flow bench: the ORFS configuration, constraints, report readers and layout plot |
| measure/ | waveform measurements, the results table and the plots, used by the benches |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | pytest |
| doc/ | datasheet, block notes, design review, failure notes and plots |
