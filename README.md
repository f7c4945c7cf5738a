# inicasc

inicasc is the first-stage residue amplifier of a 10-bit, 10 MS/s pipeline ADC on IHP SG13G2. It is a 1.5-bit flip-around MDAC around a fully differential triple-cascode telescopic OTA with tail-shared common-mode feedback, on sg13_hv devices at 3.3 V (3.0 V to 3.6 V, -40 C to 85 C). Each side samples the input on Cs + Cf = 1 pF in phi1, and in phi2 Cf is flipped onto the output while Cs goes to refp, vcm or refn by the sub-ADC decision, so the residue is 2 Vin - D x 1 V with D in {-1, 0, +1}. The amplifier follows "A Simplified Methodology for Complex Analog Module Layout Generation" (section 2), with its NTAIL, CMFB1, CMFB2, INPUT, NCAS1, NCAS2, PCAS2, PCAS1 and PBIAS devices in each half and the CMFB devices sharing the tail node with NTAIL.

```
 inp, inn ---+--------------------------> subadc ----------> dh, dl
             |          thp, thn ------->  2 x strongarm
             |          phi1e ---------->  decoder
             |                               | up, mid, down (+ complements)
             v                               v
           mdac  <--- refp, vcm, refn   Cs, Cf (cap_cmim), CMOS switches
   sump, sumn |  ^ outp, outn                phi1, phi1e, phi2
              v  |
             ota -----------------------------------------> outp, outn
              ^ cmfb           ^ ntail ncas1 ncas2 pcas2 pcas1 pbias
             cmfb <--- vcm    bias <--- ibias (20 uA)   bias --> vcmi --> mdac
```

## 1 Results

The table below holds every row of the specification's limits file. Every figure is from the schematic (transistors with estimated wire loads, no layout yet) and was made by `signoff run signoff/inicasc.toml`, the run that `make check` calls. The worst corner is given where the row covers several. Rows that are not met, and parts not built yet, stand in signoff/pending.

| Row | Figure | Limit | Typical | Worst corner | State |
|---|---|---|---|---|---|
RESULTS_TABLE

The code pins follow the comparator decisions, so dh dl reads 11, 01 and 00 for D = +1, 0 and -1. They are held from the decision, within 2 ns after phi1e falls, until the next one, and are not gated by phi2.

## 2 Commands

Two commands cover the work. `make` runs the whole stage at typical and prints its results. `make check` runs the measurement tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending. CI calls `.ci/run`, which installs what it needs and runs `make check`.

| Command | Does |
|---|---|
| `make` | `signoff sim signoff/inicasc.toml stage --corner typical` |
| `make check` | pytest on tests/, `signoff run` on each configuration, then signoff/pending |
| `make test` | the measurement tests alone |

## 3 Tools

The project needs the tools below on PATH. `signoff` is the project's sign-off command: only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

| Tool | Used for |
|---|---|
| signoff | sign-off runs of the benches at every corner, mismatch samples and planted faults |
| ngspice 45 | every bench, with the IHP SG13G2 models under $PDK_ROOT/ihp-sg13g2 |
| Python 3 with numpy | the measurement package inicasc/, run as post scripts |
| pytest | the measurement tests |
| GNU make, patch | the Makefile and the planted-fault patches |

## 4 Tree

| Path | Holds |
|---|---|
| spice/ | the stage, one block a file: ota, cmfb, bias, strongarm, decoder, mdac, and the parents subadc and stage |
| bench/ | one ngspice deck a row, and the next-stage load (nextstage.spice) that the benches share |
| inicasc/ | measurement package: residue, gain, common mode, power, settling, loop gain, noise and threshold figures, and post.py for the benches |
| tests/ | tests of the measurement package, their known-answer cases in tests/cases/ (written by make_cases.py), listed misses in misses.txt, planted faults in faults/ |
| signoff/ | the locked limits file, the configuration inicasc.toml and the pending list |
| doc/ | the design review table and the design notes |
| .ci/run | CI entry point |
