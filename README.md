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

RESULTS_TABLE

## Use

You need the tools of the `chip` machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, Tcl 8.6, Python 3.11 and
`signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | runs the ring and loop benches at the typical corner and writes the results table (build/results.md) and the plots |
| `make test` | runs the tests (pytest) |
| `make signoff` | runs `signoff run signoff/vane_quad.toml`, every bench at every corner |
| `make review` | runs the design-review benches at the typical corner (each also alone, as `make fold`, `make pump` and so on) |

The Python packages (numpy, scipy, pytest, matplotlib) are installed into build/venv by the Makefile and by
.ci/run.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one subcircuit a file; vq_divchain and vq_pll are the levels above the leaf cells; spice/behav/ holds the behavioural stand-ins used while closing the loop |
| benches/ | the benches, as Tcl command benches that write and run ngspice decks |
| model/ | waveform measurements (the phase-domain model will follow) |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | pytest |
| doc/ | datasheet, block notes, design review, failure notes and plots |
