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

Every figure is from schematic simulation in ngspice at the typical corner (tt, 0.70 V, 25 °C) unless a corner is
named. A figure's bench is one of the `signoff/vane_quad.toml` benches, run with `signoff sim`, and a figure from the
loop bench names its run within the bench (doc/closing.rst explains the runs). No figure comes from the model yet.

| figure | value | limit | bench and run |
|---|---|---|---|
| largest phase error, last 20 reference cycles at 3 GHz | 8.3 ps | 20 ps | loop, run settle (detector, pump, fold, bias and filter on transistors; oscillator and divider fitted at the corner) |
| divider count over ten cycles, every block on transistors | 0 wrong | none wrong | loop, run transistor_hold |
| correction on transistors (fb late, the filter capacitor charges and fb comes earlier cycle by cycle) | right sign: +38 ps to −6 ps over ten cycles | right sign | loop, run transistor_hold |
| power of the analog blocks at 3 GHz in lock | 2.13 mW | 14 mW with the logic | loop, run transistor_hold (the logic's share is not counted yet) |
| Kvco·Icp across the window, greatest over least, with the fold | 1.28 | 1.25 (stretch, model) | loop, band 10 |
| the same with a fixed pump current | 1.55 | | loop, band 10, bench variant |
| lowest band at the window's low end, 125 °C | 1.617 GHz | 2.0 GHz at most | ring |
| highest band at the window's high end, 125 °C | 3.99 GHz | 3.75 GHz at least | ring |
| highest band at the window's high end, ss, 125 °C | 3.546 GHz | 3.75 GHz at least | ring (not met) |
| least overlap of adjacent bands, 125 °C | 48.4 % | 20 % | ring |
| the same three at ff, 125 °C | 1.447 GHz, 4.083 GHz, 39.3 % | | ring |
| the same three at ss, 125 °C | 1.772 GHz, 3.546 GHz, 59.9 % | | ring (3.75 GHz not reached) |
| ring bench at −40 °C, every corner | does not start (operating point) | | ring (not met) |
| largest phase error, last 20 cycles, ss | 24.7 ps | 20 ps | loop, run settle (not met) |
| quadrature spacing error at 3.75 GHz, no mismatch | 0.029° | 3° with mismatch | quadnom |
| duty-cycle error at 3.75 GHz, no mismatch | 0.081 % | 2 % with mismatch | quadnom |
| wrong divider counts, N = 8 to 15 and 30 % overspeed, tt, ss and ff | 0 | 0 | divspeed |
| detector reset pulse, tt and ss | 31.7 and 42.9 ps | 80 ps at ss | pfd |
| pump up and down mismatch over the window | 0.57 % | 5 % | pump |
| fold dip, I(vref) over I(ends) | 0.644 | | fold |

What is not met or not built yet is listed in signoff/pending with its reason.

## Use

You need the tools of the `chip` machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, Tcl 8.6, Python 3.11 and
`signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | runs the ring and loop benches at the typical corner and writes the results table (build/results.md) |
| `make test` | runs the tests (pytest) |
| `make signoff` | runs `signoff run signoff/vane_quad.toml`, every bench at every corner |
| `make review` | runs the design-review benches at the typical corner (each also alone, as `make fold`, `make pump` and so on) |
| `make plots` | redraws doc/plots/tuning.png and doc/plots/lock.png (measure/plots.py) from the last `make ringsweep` and `make` runs |

The Python packages (numpy, scipy, pytest, matplotlib) are installed into build/venv by the Makefile and by
.ci/run.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one subcircuit a file; vq_divchain and vq_pll are the levels above the leaf cells; spice/behav/ holds the behavioural stand-ins used while closing the loop |
| benches/ | the benches, as Tcl command benches that write and run ngspice decks |
| model/ | the phase-domain loop model (numpy, scipy) |
| measure/ | waveform measurements, the results table and the plots, used by the benches |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | pytest |
| doc/ | datasheet, block notes, design review, failure notes and plots |
