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

The table below holds every row of the specification's limits file. Every figure is from the schematic (transistors with estimated wire loads, no layout yet) and was made by `.ci/run` on a clean clone of the commit that holds this table (`make check`, which runs `signoff run signoff/inicasc.toml` at all four corners). The closing note of that run gives its time. Figures are in the unit of their limit, and the worst corner is given where the row covers several. The threshold row holds 20 fixed-seed mismatch samples at each corner. The run ends SIGNOFF OPEN, because the model agreement row and the parts not built yet stand in signoff/pending.

| Row | Figure | Limit | Typical | Worst corner | State |
|---|---|---|---|---|---|
| function_typical | stage.residue_error_lsb | at most 1 LSB | 0.07353 | 0.07353 at typical | met |
| function | stage.residue_error_lsb | at most 1 LSB | 0.07353 | 0.104 at fast_cold | met |
| settling | settle.t_settle_ns | at most 40 ns | 15.73 | 22.56 at slow_hot | met |
| phase_margin | loop_dm.pm_deg | at least 60 deg | 93.58 | 90.05 at fast_cold | met |
| cmfb_phase_margin | loop_cm.pm_deg | at least 45 deg | 52.65 | 50.63 at fast_cold | met |
| gain_error | stage.gain_error_pct | at most 0.15 % | 0.0229 | 0.02876 at fast_cold | met |
| output_cm | stage.cm_error_mv | at most 50 mV | 14.93 | 23.78 at fast_cold | met |
| threshold | threshold.error_mv | at most 100 mV | 34.91 (20 samples) | 35.89 at slow_hot sample 19 | met |
| noise | noise.vn_in_uv | at most 250 uV | 150.9 | 154.7 at fast_cold temp 85 | met |
| power | stage.power_mw | at most 4 mW | 2.429 | 2.429 at typical | met |
| startup | startup.cm_error_mv | at most 50 mV | 13.05 | 18.27 at fast_cold | met |
| model_agreement | model.residue_error_mv | at most 1 mV | not run | not run | not built, pending |
| pipeline_sndr | pipeline.sndr_db | at least 57 dB (stretch) | not run | not run | not built, pending |
| dc_gain | ota_gain.gain_db | at least 80 dB (stretch) | 88.64 | 85.48 at slow_hot | met (stretch) |

The review findings need some figures that no row holds. They are printed by the same benches in the same run and are given below by corner.

| Figure | typical | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| CMFB share of the tail current (stage) | 0.313 | 0.307 | 0.316 | 0.321 |
| differential output at the start of phi2, worse polarity (settle) | 37.9 mV | 63.1 mV | 60.6 mV | 22.3 mV |
| amplify-phase loop unity-gain frequency (loop_dm) | 117 MHz | 109 MHz | 134 MHz | 132 MHz |
| CMFB margin in phi1 / phi2 (loop_cm) | 52.6 / 88.4 deg | 54.7 / 90.1 deg | 59.4 / 93.7 deg | 50.6 / 87.5 deg |
| CMFB unity-gain frequency in phi1 / phi2 (loop_cm) | 60 / 19 MHz | 50 / 16 MHz | 55 / 17 MHz | 73 / 24 MHz |
| sampled / amplify-phase noise at 85 C, input-referred (noise) | 98.8 / 114.1 uV | 94.4 / 117.8 uV | not run | 103.7 / 114.7 uV |
| supply power at the avdd pin (stage) | 2.43 mW | 2.18 mW | 2.20 mW | 2.70 mW |

Noise is an estimate from .noise, since ngspice devices are silent in a transient. At slow_cold the stage bench reaches its operating point only through ngspice's transient fallback (a 30 us run with a 2 us supply ramp), and signoff notes this. Its figures there come from the transient that follows it.

The code pins follow the comparator decisions, so dh dl reads 11, 01 and 00 for D = +1, 0 and -1. The stage bench reads both pins at every level, so a wrong or invalid code fails the function rows. They are held from the decision, within 2 ns after phi1e falls, until the next one, and are not gated by phi2.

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
| bench/ | one ngspice deck a row, and the parts the decks share: the next-stage load (nextstage.spice), the bench supplies and references (supplies.spice) and the static switch states of the AC benches (amplify_state.spice) |
| inicasc/ | measurement package: residue, gain, common mode, power, settling, loop gain, noise and threshold figures, and post.py for the benches |
| tests/ | tests of the measurement package, their known-answer cases in tests/cases/ (written by make_cases.py), listed misses in misses.txt, planted faults in faults/ |
| signoff/ | the locked limits file, the configuration inicasc.toml and the pending list |
| doc/ | the design review table and the design notes |
| .ci/run | CI entry point |
