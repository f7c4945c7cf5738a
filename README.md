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

 dh and dl leave the decoder through drivers on dvdd (1.2 V), for a back end
 of the kit's 1.2 V standard cells.
```

## 1 Results

The datasheet, doc/datasheet.rst, gives the stage's pins, conditions, timing and characteristics at every corner, with plots, and doc/porting.rst gives each change from the reference design and its reason.

Every leaf block is drawn, each by a short klayout.db script with the kit's PCells: the OTA and CMFB core (layout/ota_core.py, 57.9 x 208.0 um), the capacitor array with its switches (layout/mdac.py, 115.4 x 106.6 um), the bias generator (layout/bias.py, 79.1 x 115.0 um), the StrongARM comparator that the sub-ADC places twice (layout/strongarm.py, 19.1 x 33.6 um) and the decoder with the code-pin drivers (layout/decoder.py, 71.0 x 107.4 um). Each passes the kit's KLayout DRC deck with zero errors, the LVS of `signoff run` (Magic and Netgen) and the kit's KLayout LVS deck (`make lvs`), and the project's own rule script (`make rules`) finds no LU.b or wide-metal spacing violation in any of them. Areas are reported and bind nothing (doc/datasheet.rst, section 11).

Every transistor row of signoff/inicasc.toml simulates the five drawn blocks from their extractions (Magic, capacitance only), with the routes between blocks estimated from a floorplan (spice/wires.spice, doc/datasheet.rst, section 11.1). The column Netlist says so: "extracted leaves" means every leaf block from its layout, "CELL extracted" a block's own configuration, where that block alone is extracted and the others are simulated from their SPICE netlists, and "model" means model/stage.sv in Icarus with its parameters taken from block benches at the same corner. The figures below were made by `.ci/run` on a clean clone of commit 2f5819f (`make check`, with `signoff run` on signoff/inicasc.toml and the five block configurations), which took 51 min 41 s on 8 cores (exit 0). Every configuration ends SIGNOFF PASS. Later clean-clone `.ci/run`s of commits ca89133 and 36a85f4, which change only documents and a netlist comment, took 79 min 49 s and 82 min 35 s on the same 8 cores (exit 0), and doc/tables.py writes the same doc/characteristics.rst from the values of each as from those of 2f5819f, so every row holds the same value at every corner to the digits printed there. Every row without named corners runs at five corners: typical, slow_hot, slow_cold, fast_cold and fast_hot (ff, 3.0 V, 85 C, bcs passives). Figures are in the unit of their limit, and the worst corner is given where the row covers several. The threshold row holds 20 fixed-seed mismatch samples at each of its four corners, and output_cm_mismatch and decision_time_mismatch 20 at typical. Rows marked "own row" are the project's, in signoff/inicasc.toml. Every residue figure is read 0.1 ns before the next stage's phi2e falls, the instant at which the next stage holds the residue (doc/datasheet.rst, section 4).

| Row | Figure | Limit | Typical | Worst corner | Netlist | State |
|---|---|---|---|---|---|---|
| settling (ota_core.toml) | settle.t_settle_ns | at most 40 ns | 18.27 | 24.58 at slow_hot | ota_core extracted | met |
| gain_error (mdac.toml) | stage.gain_error_pct | at most 0.15 % | 0.02517 | 0.03400 at fast_hot | mdac extracted | met |
| settling (bias.toml) | settle.t_settle_ns | at most 40 ns | 18.17 | 24.52 at slow_hot | bias extracted | met |
| threshold (strongarm.toml) | threshold.error_mv | at most 100 mV | 43.75 (20 samples) | 43.75 at typical sample 13 | strongarm extracted | met |
| function (decoder.toml) | stage.residue_error_lsb | at most 1 LSB | 0.07938 | 0.1181 at fast_cold | decoder extracted | met |
| function_typical | stage.residue_error_lsb | at most 1 LSB | 0.07396 | 0.07396 at typical | extracted leaves | met |
| function | stage.residue_error_lsb | at most 1 LSB | 0.07396 | 0.1084 at fast_cold | extracted leaves | met |
| settling | settle.t_settle_ns | at most 40 ns | 18.62 | 24.91 at slow_hot | extracted leaves | met |
| phase_margin | loop_dm.pm_deg | at least 60 deg | 91.98 | 89.39 at fast_cold | extracted leaves | met |
| cmfb_phase_margin | loop_cm.pm_deg | at least 45 deg | 55.78 | 48.45 at fast_hot | extracted leaves | met |
| gain_error | stage.gain_error_pct | at most 0.15 % | 0.02430 | 0.03337 at fast_hot | extracted leaves | met |
| output_cm | stage.cm_error_mv | at most 50 mV | 5.849 | 16.50 at fast_cold | extracted leaves | met |
| threshold | threshold.error_mv | at most 100 mV | 42.75 (20 samples) | 43.25 at slow_hot sample 13 | extracted leaves | met |
| noise | noise.vn_in_uv | at most 250 uV | 130.6 | 135.0 at fast_cold (temp=85) | extracted leaves | met (estimate) |
| power | stage.power_mw | at most 4 mW | 2.849 | 2.849 at typical | extracted leaves | met |
| startup | startup.cm_error_mv | at most 50 mV | 1.928 | 11.20 at slow_cold | extracted leaves | met |
| model_agreement | model.residue_error_mv | at most 1 mV | 0.2172 | 0.2172 at typical | model against extracted leaves | met |
| pipeline_sndr | pipeline.sndr_db | at least 57 dB (stretch) | 61.17 | 61.17 at typical | model | met (stretch) |
| dc_gain | ota_gain.gain_db | at least 80 dB (stretch) | 87.51 | 81.90 at fast_hot | extracted leaves | met (stretch) |
| output_cm_mismatch | stage.cm_error_mv | at most 50 mV | 26.74 (20 samples) | 26.74 at typical sample 20 | extracted leaves | met |
| model_gain_error (own row) | model.gain_error_pct | at most 0.15 % | 0.01559 | 0.01559 at typical | model | met |
| model_settling (own row) | model.settling_error_pct | at most 10 % | 0.4690 | 0.4690 at typical | model against extracted leaves | met |
| decision_time (own row) | decision.t_decide_ns | at most 3 ns | 1.718 | 2.407 at slow_hot | extracted leaves | met |
| decision_time_mismatch (own row) | decision.t_decide_ns | at most 3 ns | 1.736 (20 samples) | 1.736 at typical sample 14 | extracted leaves | met |
| code_delay (own row) | decision.t_code_ns | at most 20 ns | 6.866 | 10.26 at slow_hot | extracted leaves | met |
| dc_gain_swing (own row) | ota_gain.gain_swing_db | at least 73 dB | 84.96 | 76.80 at fast_hot | extracted leaves | met |
| pd_current (own row) | powerdown.i_avdd_ua | at most 1 uA | 0.008228 | 0.02304 at fast_hot | extracted leaves | met |
| wake_up (own row) | wake.t_wake_ns | at most 1000 ns | 296.2 | 396.2 at slow_hot | extracted leaves | met |

The model bench prints the stage model's parameters, each from a block bench at typical: open-loop gain 84.34 dB as the amplify loop loads the OTA (loop_dm, against 87.51 dB for the OTA alone in ota_gain), feedback factor 0.4049 (loop_dm), Cs/Cf 1.000 (dac_gain), slew rate 0.179 V/ns, delay 0.24 ns and a tail time constant of 2.24 ns (settle, where the loop's unity-gain frequency of 85.0 MHz would give 1.87 ns), thresholds +245.8 and -247.8 mV (threshold, nominal devices, the comparator extracted), input-referred noise 118.7 uV at 27 C (noise, estimate) and a residue offset of -0.028 mV (the stage's own nominal run at 0 V). The model settles a 1 V step to 0.05 % in 18.53 ns against 18.62 ns on the transistors at typical, and in 24.84 ns against 24.91 ns at slow_hot. The pipeline of seven 1.5-bit stage models and a 3-bit flash reads an SNDR of 61.17 dB, an SFDR of 82.6 dB and an ENOB of 9.87 bits at 0.9985 MHz and -0.5 dBFS. `make linearity` (outside CI, on commit 3ce3145, a code-density run of 2^20 samples with the parameters of the pipeline bench at typical, before the MDAC and bias were drawn) gives a DNL of -0.044 to +0.034 LSB and an INL of -0.060 to +0.059 LSB with no missing code.

The review findings need some figures that no row holds. They are printed by the same benches in the same run and are given below by corner, with every leaf block extracted, apart from the CMFB share, which is read from device currents on the schematic (`make share`, run once on commit 1474c6d, four corners, before the MDAC and bias were drawn).

| Figure | typical | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| CMFB share of the tail current, schematic (`make share`) | 0.313 | 0.307 | 0.317 | 0.322 | not run |
| differential output at the start of phi2, worse polarity (settle) | 33.5 mV | 56.2 mV | 54.7 mV | 19.5 mV | 39.1 mV |
| amplify-phase loop unity-gain frequency (loop_dm) | 85.0 MHz | 76.1 MHz | 94.9 MHz | 99.6 MHz | 78.0 MHz |
| CMFB margin in phi1 / phi2 (loop_cm) | 55.8 / 79.9 deg | 57.9 / 82.5 deg | 61.8 / 85.2 deg | 53.4 / 78.0 deg | 48.5 / 76.0 deg |
| CMFB unity-gain frequency in phi1 / phi2 (loop_cm) | 61.3 / 29.0 MHz | 50.3 / 24.0 MHz | 55.0 / 25.6 MHz | 75.1 / 35.4 MHz | 67.1 / 32.7 MHz |
| CMFB low-frequency loop gain in phi1 / phi2 (loop_cm) | 92.7 / 22.7 dB | 88.1 / 22.8 dB | 92.9 / 18.7 dB | 94.9 / 22.1 dB | 88.4 / 25.5 dB |
| open-loop gain at +1 V / -1 V differential output (ota_gain) | 84.96 / 84.96 dB | 77.40 / 77.40 dB | 88.15 / 88.15 dB | 87.39 / 87.39 dB | 76.80 / 76.81 dB |
| sampled / amplify-phase noise at 85 C, input-referred (noise) | 96.9 / 87.6 uV | 92.8 / 88.7 uV | not run | 101.6 / 89.0 uV | not run |
| signed output common-mode offset, mean over the levels (stage) | -3.7 mV | +7.4 mV | +11.7 mV | -14.4 mV | -4.1 mV |
| supply power at the avdd pin / at the dvdd pin (stage) | 2.85 mW / 0.14 uW | 2.54 mW / 0.12 uW | 2.57 mW / 0.12 uW | 3.19 mW / 0.17 uW | 2.55 mW / 0.18 uW |
| code pins within 10 % of dvdd after phi1e falls (decision) | 6.87 ns | 10.26 ns | 8.69 ns | 4.42 ns | 7.08 ns |
| select delay from phi2 rising (decision) | 1.42 ns | 1.87 ns | 1.79 ns | 1.11 ns | 1.39 ns |
| ibias pin voltage in power-down (powerdown) | 18.0 mV | 24.9 mV | 15.5 mV | 12.5 mV | 21.4 mV |
| dvdd current in power-down (powerdown) | 0.043 nA | 0.009 nA | 0.004 nA | 0.191 nA | 0.440 nA |

Over the 20 mismatch samples at typical the signed output common-mode offset has a mean of -1.6 mV and a sigma of 11.4 mV, and the residue offset, referred to the input, a mean of 0.27 mV and a sigma of 2.01 mV (every leaf block extracted, from the samples of the same run). The design budget of 9 mV for that sigma is not met, and doc/design_notes.rst (section 2) gives the ranking of contributors and the attempts. In phi2 the output common mode also returns to the OTA inputs through Cf, so the CMFB's own share of the loop gain reads about 20 dB there, while the phi1 figure gives the gain that divides a bias imbalance (doc/design_notes.rst, section 7).

Noise is an estimate from .noise, since ngspice devices are silent in a transient. The transient benches keep ngspice's transient fallback for the operating point (a 30 us run with a 2 us supply ramp) for a corner where Newton fails. The static AC states start Newton from nodesets on the summing nodes and outputs, because a transient fallback leaves the 1 GH bias inductors off their DC state.

The next stage samples on its own early phase phi2e, 1 ns before phi2 falls, so the residue that it holds is frozen while this stage's loop is still closed (review U1). `make held` (commit 65e83dd) shows the held residue within 0.21 mV of the output at the read instant for +/-1 V at slow_hot and fast_cold (doc/design_notes.rst, section 6). The following stage must open its summing switch at least 1 ns before phi2 falls.

The code pins follow the comparator decisions, so dh dl reads 11, 01 and 00 for D = +1, 0 and -1. They swing on dvdd (1.2 V, 1.08 V at the slow corners and 1.32 V at the fast ones) for a back end of the kit's 1.2 V standard cells, which has no level shifter: each pin leaves the decoder through two inverters of sg13_hv devices on dvdd, the first taking avdd levels on its gates and the second dvdd alone, and every bench loads it with an sg13g2_inv_1 input on a 1.2 V logic supply. The stage bench reads both pins against dvdd at every level, so a wrong or invalid code fails the function rows. They are held from the decision until the next one and are not gated by phi2. The decision bench (bench/decision.sp) finds each comparator's own threshold in the run and drives it with 1 mV of overdrive on both sides after a period of the opposite decision. decision_time times the comparator outputs qh and ql, which set the selects before phi2 rises 3.8 ns after phi1e falls, and code_delay the code pins, which the back end samples 28.5 ns after phi1e falls. The power row adds the dvdd power to the avdd power.

pcas2 now follows pcas1 through a follower, a diode and an rppd drop (review U2). The open-loop gain at +/-1 V differential output holds 76.8 dB or more (dc_gain_swing). The aim of 50 mV above Vdsat for every stack device at +/-1 V output is not met: `make headroom` (commit 95c587c) gives a least stack margin of 39, -35, 51, 37 and 18 mV at the five corners after three recorded attempts on pcas2, and the item stays in signoff/pending (headroom_swing) with what would close it (doc/design_notes.rst, section 8).

A high level on pd powers the stage down with the clocks stopped in the sampling state. The avdd current then reads 0.023 uA at most over the five corners (fast_hot), and the dvdd current 0.44 nA at most. At ff, 3.6 V, 85 C the avdd current read 0.026 uA in a crossing run on commit 18d93e2, before the MDAC and bias were drawn. The ibias current keeps flowing into its pin and is shunted to avss. From pd falling with the clocks running, the stage converts within 1 LSB at its operating current within 396 ns (doc/datasheet.rst, section 12). A power-down with the clocks running is not supported.

The crossings of the ranges were run once outside CI on commit 1474c6d (`make crossings`), before the MDAC and bias were drawn, and doc/design_notes.rst (section 3) holds their figures. Their crossing ff, 3.0 V, 85 C is now the corner fast_hot of every row, and the other three were not run again. The device stress was run with every leaf block extracted, on the netlists of commit 743b7a9, at fast_cold and at ff, 3.6 V, 85 C (`signoff sim bench/crossings.toml stress`, the command of `make stress`). At the specification's 3.6 V every gate that swings rail to rail exceeds the VGS maximum of 3.3 V that the SG13G2 process specification (HV-NMOS and HV-PMOS tables) gives: 164 devices are above 3.3 V at both corners, with a highest peak of 3.703 V at fast_cold and 3.710 V at ff, 3.6 V, 85 C. None of them is below its rated length, and the OTA core stays below 2.65 V. The exceedance is out of reach within the specification's supply range and is listed in signoff/pending (stress_rating). 8 comparator devices (14 at ff, 3.6 V, 85 C), all on the hold latch, peak above the 3.70 V aimed at for the switching overshoot (stress_overshoot), and no decoder, MDAC or bias device does. The code pins stay between -0.031 V and 1.366 V on the 1.32 V dvdd.

Nine planted faults are caught. In signoff/inicasc.toml, each failing on its own figure: a PBIAS replica of the bias drawn and netlisted 46 um instead of 64 um (output_cm, 141.7 to 220.0 mV over the five corners), the decoder's code pins swapped in the schematic and the layout (function_typical, 512 LSB), one Cf unit left off the P side of the MDAC in the schematic and the layout (model_gain_error, a figure of the model: Cs/Cf reads 1.153 and the model's gain error 7.63 %), and the start-up pull-up of the bias held off in the schematic and the layout (wake_up: the stage is still off at the end of the run at every corner, so the figure is its lower bound of 1199.8 ns). Each of them redraws its cell (`make layout-bias`, `make layout-mdac`, `make layout-decoder`), so LVS still matches and the simulated extraction carries the fault. Each block configuration holds one layout slip that LVS catches: the input labels of the two half-cells swapped (ota_core.toml), the PMOS feedback switches drawn on phi1b instead of phi2b (mdac.toml), the pcas1 decoupling capacitor drawn on pcas2 (bias.toml), the hold link of each comparator half cut short of the output drivers (strongarm.toml) and the gate of one upb driver drawn on upb_int instead of up_int (decoder.toml). Each fault's log in build/signoff/inicasc/faults was read once and fails on the row named, after its cell was redrawn.

The stage drawn as one macro and the digital back end are not built yet, and signoff/pending lists them.

## 2 Commands

`make check` is the test command. It runs the measurement and rule tests, draws every drawn cell, runs the kit's KLayout LVS deck and the project's own rule script on each, runs `signoff run` on the six configurations in signoff/ at once (inicasc.toml with 8 jobs, and the five block configurations one after another on each of two lanes, longest first, at a lower priority, so they take the cores that inicasc.toml leaves idle; `make check JOBS=N BLOCK_LANES=M` sets other counts), prints their logs in turn and then signoff/pending. CI calls `.ci/run`, which installs what it needs and runs `make check`.

| Command | Does |
|---|---|
| `make` | draws the cells and runs the stage at typical, without mismatch |
| `make check` | everything below marked CI, then `signoff run` on signoff/inicasc.toml and the five block configurations (ota_core, mdac, bias, strongarm and decoder) at once |
| `make test` | the measurement, model and rule tests (CI) |
| `make model-check` | the self-checking Icarus testbench of the stage model, model/stage_tb.sv (CI) |
| `make layout` | draws ota_core, mdac, bias, strongarm and decoder into build/gds/ (CI); `make layout-CELL` draws one |
| `make lvs` | the kit's KLayout LVS deck on every drawn cell against its schematic, failing on a mismatch (CI); `make lvs-CELL` checks one |
| `make rules` | layout/rules.py, the specification's LU.b and wide-metal spacing rules measured on every drawn cell, failing on any violation (CI); `make rules-CELL` checks one |
| `make plot` | the layout pictures doc/CELL_layout.png; `make plot-CELL` draws one |
| `$PYTHON_EXE layout/wire_cap.py` | the route capacitance per um of Metal2 to Metal4 between avss lines, by Magic, for spice/wires.spice |
| `make share` | the CMFB share of the tail current at every corner, on the schematic (review R3) |
| `make held` | the residue that the next stage holds against the output at the read instant, at slow_hot and fast_cold (review U1) |
| `make headroom` | the saturation margin of every core and bias device at 0 V and +/-1 V differential output at the five corners, on the schematic (review U2) |
| `make cm-rank` | the output common-mode spread of each device group (doc/design_notes.rst, section 2) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, on the extracted core |
| `make stress` | peak device voltages over start-up and full-scale cycles at fast_cold and at ff, 3.6 V, 85 C, on the five extracted leaf blocks (reviews R11 and U5) |
| `make linearity` | DNL and INL of the model pipeline by code density, typical parameters |
| `make plots` | the datasheet plots in doc/plots/, from one `signoff sim` of their benches at typical |

## 3 Tools

The project needs the tools below on PATH. `signoff` is the project's sign-off command: only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

| Tool | Used for |
|---|---|
| signoff | sign-off runs of the benches at every corner, mismatch samples and planted faults |
| ngspice 45 | every bench, with the IHP SG13G2 models under $PDK_ROOT/ihp-sg13g2 |
| Python 3 with numpy | the measurement package inicasc/, run as post scripts |
| pytest | the measurement tests |
| KLayout with its Python module | the layout script, the kit's DRC and LVS decks, layout/rules.py and the layout picture |
| Magic, Netgen | extraction and LVS inside `signoff run`, and Magic in layout/wire_cap.py |
| Icarus Verilog (iverilog -g2012, vvp) | the stage model, its self-checking testbench and the pipeline of stage models |
| matplotlib | the datasheet plots (`make plots`, outside CI) |
| GNU make, patch | the Makefile and the planted-fault patches |

## 4 Tree

| Path | Holds |
|---|---|
| spice/ | the stage, one block a file: ota, cmfb, bias, strongarm, decoder, mdac, the parents ota_core (the drawn core), subadc and stage, and wires.spice (the route estimates between blocks) |
| layout/ | ota_core.py, mdac.py, bias.py, strongarm.py and decoder.py (the drawn cells, each but ota_core.py with a function that draws it into a given layout), sheet.py (the drawing primitives that mdac.py, bias.py, strongarm.py and decoder.py share, and the device rows of bias.py and decoder.py), rules.py (own rule checks), plot_layout.py (the layout pictures) and wire_cap.py (route capacitance per um, by Magic) |
| bench/ | one ngspice deck a row (the sub-ADC's decision time in decision.sp, the power-down current in powerdown.sp and the wake-up in wake.sp among them), and the parts the decks share: the next-stage load (nextstage.spice), the bench supplies and references (supplies.spice), the standard-cell loads of the code pins (codeload.spice), the route estimates on the nets of the decks that instantiate blocks (routes_core.spice, routes_array.spice, routes_subadc.spice), the clocks, load and input levels of the stage (stage_clocks.spice, stage_levels.spice) and the static switch states of the AC benches (amplify_state.spice); the reference-gain deck of the model (dac_gain.sp); the schematic-only CMFB share and headroom decks (share.sp, headroom.sp), the held-residue deck (held.sp), the mismatch ranking script (cm_rank.py), the crossing corners with the stress run (crossings.toml, stress.sp), and the cells and benches that both stage configurations include (benches.toml) |
| model/ | stage.sv (the real-number model of the stage), stage_tb.sv (its self-checking testbench), stage_run.sv (the model over a file of levels), pipeline.sv and pipeline_tb.sv (the 10-bit pipeline of stage models) |
| inicasc/ | measurement package: residue, gain, common mode, power, settling, loop gain, noise, threshold, decision time, headroom, power-down and wake-up, and device stress figures, post.py for the benches, model.py (the model bench), pipeline.py and spectrum.py (the pipeline bench and its FFT figures) and linearity.py (code density) |
| tests/ | tests of the measurement package and of layout/rules.py, their known-answer cases written by tests/cases/make_cases.py and tests/cases/make_layouts.py, listed misses in misses.txt, planted faults in faults/ |
| signoff/ | the locked limits files, the configurations inicasc.toml (every row, kind models), ota_core.toml, mdac.toml, bias.toml, strongarm.toml and decoder.toml (each drawn block, kind analog), and the pending list |
| doc/ | the datasheet (datasheet.rst, with characteristics.rst written by tables.py from a run's values), the porting report (porting.rst), the design review table, the design notes, the plots (plots.py writes doc/plots/) and the layout picture |
| .ci/run | CI entry point |
