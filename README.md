# Klavo

Klavo is a trimmable second-order Gm-C low-pass filter for IHP SG13G2 at
1.2 V (1.08 to 1.32 V, -20 to 85 C). It band-limits the echo channel of an
ultrasonic ranging chip ahead of that chip's ADC. A 7-bit code tunes its
cutoff from below 400 kHz to above 2 MHz, and a trim search sets it to 1 MHz.

The transconductors are Nauta's six-inverter cells built from floating-gate
inverters with split NMOS and PMOS gates. Each gate couples to its signal
through a cap_cmim and to its own bias line through a second one, and finds
its DC on that line through a complementary pair of weak-inversion MOS
pseudo-resistors, whose odd current keeps the gate's mean on its line under
the rated signal. A 7-bit
PMOS current DAC feeds a diode-connected replica inverter, which sets the
bias lines vbn and vbp, so tuning needs no tunable supply. A CMFB with rppd
sense resistors steers the vbp diode.

```
                  .--[Gm3]--.
                  |         |
 in --[Gm1]--->---+--- A ---+--[Gm2]--->---+--- B ---> out --> ADC
                       |     ^             |     |
                      C_A    '----[Gm4]----'    C_B

 iref --> klavo_dac --itune, ipr--> klavo_bias --vbn, vbp, vprn, vprp, vprnc, vprpc--> every Gm cell
          d0 ... d6                                ^ correction into vbp
                                                klavo_cmfb <-- senses A and B
```

## Results

Every figure below comes from one sign-off run, `signoff run
signoff/klavo.toml` in the CI run on commit ab2ae57 (verdict SIGNOFF OPEN;
26.1 minutes and 143 CPU minutes for the whole CI run on 8 cores). The
earlier CI runs on 87348d5 and 80d727b gave the same figures. Later commits
change only documents. Each bench simulates the
capacitance-only extraction of the drawn core (klavo_core) with the DAC,
bias and CMFB as schematics, which is why signoff's own table says "on the
schematic". The model's row compares the behavioural model with the whole
filter on that extraction. "Worst" is the worst corner, with the mismatch
samples where the row has them.

| row | limit | typ | worst (where) | status |
|---|---|---|---|---|
| main function: gain at 100 kHz over 4 MHz, whole filter in a transient | at least 20 dB | 24.1 dB | 23.0 dB (fast_hot) | met |
| start-up: supply ramp until every node stays within 100 mV of vdd/2 | at most 1 ms | 0 ms | 0 ms (every corner, 3 samples) | met |
| cutoff at code 0, switch open and closed | at most 400 kHz | 170 to 174 kHz | 223 kHz (fast_cold, open) | met |
| cutoff at code 127, switch open and closed | at least 2 MHz | 2.82 to 2.89 MHz | 2.15 MHz (slow_hot, closed) | met |
| Q at the 1 MHz setting, switch open and closed | 0.6 to 0.8 | 0.728 to 0.737 | 0.682 to 0.786 (slow_cold, open) | met |
| cutoff error after trim | within 4 % | 0.69 % | +1.33 % (fast_cold) | met |
| cutoff spread before trim (printed) | none | 0.69 % | -23.6 to +29.8 % | printed |
| THD, 500 mVpp at 100 kHz, switch clocked | at most -32 dB | -63.7 dB | -56.5 dB (slow_cold) | met |
| input noise, 10 kHz to 1 MHz, switch closed | at most 200 uVrms | 145 uVrms | 180 uVrms (fast_hot) | met |
| supply current at the 1 MHz setting | at most 200 uA (typ) | 145 uA | | met |
| floating-gate corner, codes 0, 127 and the 1 MHz setting | at most 5 kHz | 0.51 kHz | 1.54 kHz (fast_hot) | met |
| node DC against vdd/2, codes 0, 64, 127, 8 samples | at most 100 mV | 27 mV | 43.7 mV (slow_hot, sample 1) | met |
| CMFB phase margin, codes 0 and 127 | at least 45 deg | 118 deg | 113 deg (fast_hot) | met |
| floating-gate corner of the drawn core alone (signoff/klavo_core.toml) | at most 5 kHz | | | open: see the pending list, the row above stands in |
| model against transistors: cutoff at codes 0, 64 and 127, switch closed | within 3 % | 1.28 % | 1.63 % (slow_hot) | met |
| logic: mismatches against the reference model, klavo_ctrl's testbench | 0 | 0 | | met |
| logic: unknown output bits after reset, Icarus | 0 | 0 | | met |
| flow: violations after detailed routing | 0 | 0 | | met |
| flow: setup slack at 10 MHz, 5 % derate, slow and fast | at least 0 ns | | 78.74 ns (slow) | met |
| flow: hold slack, 5 % derate, slow and fast | at least 0 ns | | 0.107 ns (fast) | met |
| stretch: model's trim over 200 mismatch draws at 400 kHz, 1 MHz and 2 MHz, draws that miss 4 % (printed) | none | 197 | 0 to 200 | printed: all misses are at 400 kHz |
| stretch: THD at typ | at most -40 dB | -63.7 dB | | met |
| stretch: range at typ | 250 kHz to 3 MHz | 170 kHz to 2.82 MHz | | low end met, high end missed |
| own: cutoff shift under 500 mVpp (one cell, after the pseudo-resistors settle) | at most 4 % | 23 % | 30.6 % (slow_cold) | pending |
| own: floating gate against its line 20 us after settle falls | at most 5 mV | 1.3 mV | 4.4 mV (fast_hot, sample 3) | met |
| own: settling after a code load to 0, 127, 18 | at most 1 ms | 1.5 us | 2 us (slow_hot) | met |

In the same run the ac bench prints the pass-band gain at the ends of the
tuning range, -1.3 dB at the 400 kHz setting and +0.3 dB at the 2 MHz setting
at typ, and the noise bench splits its total by block: the transconductors
give 134 uVrms and the pseudo-resistors 51 uVrms at typ, 155 and 90 uVrms at
fast_hot. The own rows come from the project's design review.

The four planted faults are caught in the same CI run. replica_fingers (the
NMOS pseudo-resistor replica with 10 fingers in place of 200) fails
fg_corner (8.56 kHz at fast_cold). dac_bit6_weight (bit 6 of the DAC drawn
with 32 units, which moves the model's cutoff at code 127 as it moves the
transistors') fails f0_code127 (1895 kHz at slow_hot). settle_short (the
settle count loaded with N_SETTLE - 1) fails logic_failures (14321
mismatches). gm4_inputs_crossed (B+ and B- swapped at Gm4's input in the
layout script) fails LVS in `signoff run signoff/klavo_core.toml`.

The model (klavo/model.py) is the biquad's equations with parameters fitted
to block runs at the same corner, which its bench makes itself: one klavo_gm
with its DAC, bias and CMFB at nine codes, klavo_cap and the ADC's input,
the wiring read from the extracted core, and eight seeds of mismatch (the
corner's own models with the kit's mismatch sections, seeds 1 to 8). In the
same bench run the whole filter's cutoff at codes 0, 64 and 127 is simulated
on the extracted core and compared. In the model bench of the sign-off run
above, the model gives 144 uVrms of noise at the 1 MHz setting at typ and
181 uVrms at fast_hot, within 1 % of the noise bench, and its trim over 200
mismatch draws holds 4 % at 1 MHz (worst 2.47 %) and at 2 MHz (worst
0.66 %), but misses 400 kHz in nearly every draw at four corners, because
the code step there is 13 to 16 % of the cutoff (design notes, "The trim
can't hold 4 % at 400 kHz"). The datasheet, doc/datasheet.rst, gives the
figures for an integrator.

## The drawn core

`make core` runs layout/klavo_core.py, which draws klavo_core with gdstk from
the kit's PCells (made by KLayout, one variant at a time): klavo_gm once,
placed four times, with the two halves of each cell mirrored about its axis
and dummy transistors at the row ends; klavo_cap as one array of 12 by 17
equal units, the outer ring of which is dummies tied to vss; and a channel of
trunks between them that carries A and B as adjacent pairs. Every floating
gate sits on the top plates of both of its capacitors. In the CI run,
`signoff run signoff/klavo_core.toml` found zero DRC errors and an LVS match
(area 0.197 mm2), and our own check (`python3 -m klavo.rules`, run by `make
core`) gave a largest LU.b tie distance of 3.8 um (limit 20 um) and a
smallest wide-metal space 0.2 um above what its width and run need.

![klavo_core layout](doc/klavo_core_layout.png)

The extraction's wiring capacitance, from `python3 layout/klavo_core.py
--report` on the extraction of this revision, against the architecture's
budget:

| net | extracted | budget | status |
|---|---|---|---|
| floating gates | 14.2 to 17.5 fF | 30 fF | within |
| A+ and A- | 430 fF, 4.8 % of 8.96 pF | 3 % | over |
| B+ and B- | 421 fF, 2.5 % of 17.0 pF | 3 % | within |

Node A takes more than its share, mostly as capacitance to vss from the gm
buses, risers and trunks and as A+ to A- coupling in the middle rows of the
array (design notes, "Signal buses too close together"). What the extraction
took from the three rows that carry the budget, comparing the extracted run
above with the schematic (`make typ` on the schematic at typ, and the
previous sign-off run on the schematic for the worst corners):

| row | schematic | extracted | change |
|---|---|---|---|
| f0 at code 127, typ, switch closed | 2.93 MHz | 2.82 MHz | -3.9 % |
| f0 at code 127, slow_hot, switch closed | 2.23 MHz | 2.15 MHz | -3.7 % |
| Q at the 1 MHz setting, typ, switch closed | 0.715 | 0.728 | +0.013 |
| Q at the 1 MHz setting, slow_cold, switch open | 0.774 | 0.786 | +0.012 |
| noise, typ | 144 uVrms | 145 uVrms | +0.4 % |
| noise, fast_hot | 181 uVrms | 180 uVrms | -0.5 % |

Every row still holds on the extraction, with Q at slow_cold the closest to
its limit (0.786 against 0.8).

The rows still open, with their reasons, are in `signoff/pending`, which CI
prints after every run.

## Crossings and mismatch

Before the corners count as closed, the specification asks for each block's
shortest bench to run once, outside CI, at the crossings that its ranges
allow. `design/klavo_crossings.toml` includes the sign-off configuration and
adds four corners: slow and cold at high supply, fast and hot at low supply,
and fast and slow transistors against worst-case and best-case passives.
Passives against transistors are taken at 27 C and 1.2 V, so that those two
corners show the passives alone, while the first two already hold the
extremes of supply and temperature.

The figures below are from the schematic, from one run of `make crossings`
outside CI (the benches dc, fg, cmfb, noise and trim at these four corners).
The dc bench ran with its row's 8 mismatch samples, and the table gives the
worst of them. Every block works at every crossing and meets its row.

| corner | process | vdd | temp | passives | node DC | fg corner | CMFB phase margin | noise | trim code | error after trim | spread before trim |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_1v32 | ss | 1.32 V | -20 C | wcs | 31.4 mV | 0.25 kHz | 126 deg | 124 uVrms | 14 | +1.29 % | +17.2 % |
| fast_hot_1v08 | ff | 1.08 V | 85 C | bcs | 24.1 mV | 1.54 kHz | 113 deg | 181 uVrms | 23 | -0.95 % | -15.5 % |
| fast_wcs | ff | 1.2 V | 27 C | wcs | 24.1 mV | 0.96 kHz | 114 deg | 142 uVrms | 20 | +0.23 % | -5.9 % |
| slow_bcs | ss | 1.2 V | 27 C | bcs | 31.7 mV | 0.31 kHz | 122 deg | 150 uVrms | 16 | -0.98 % | +6.8 % |

Mismatch at slow_cold was run once on the schematic, outside CI, with `make
mc CORNER=slow_cold`: 100 samples (seeds 1 to 100) of the dc bench and of the
trim search. `design/klavo_mc.toml` adds the two sampled trim rows, because the
specification's trim rows have no samples and `signoff sim --samples` resizes
only rows that have them.

| figure | min | max | samples that miss |
|---|---|---|---|
| node DC against vdd/2 | 17.6 mV | 67.2 mV | 0 of 100 (limit 100 mV) |
| trim code | 14 | 16 | |
| error after trim | -1.98 % | +1.90 % | 0 of 100 (limit 4 %) |
| spread before trim | +5.9 % | +16.3 % | |

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and the
`signoff` command come with the machine):

```
make typ      # installs the Python packages, then runs the whole filter at typical
make check    # the tests: pytest, then signoff run on every configuration in signoff/
```

After that, the behavioural model answers at once from its committed
parameters (klavo/model_params/, written by `make model-params`):

```
python3 -m klavo.model --code 64 --fin 100e3 --vpp 0.5 --corner typ
```

It prints the cutoff, Q, HD3 at the given tone and the input noise from
10 kHz to 1 MHz, each marked as the model's.

`make typ` runs the benches ac, thd, noise and idd through `signoff sim
signoff/klavo.toml BENCH --corner typ`, four at a time (`TYP_JOBS=1` runs
them one after another). Each run has its own folder build/typ/BENCH, and
its printout goes to build/typ/BENCH.log. The table that follows is the
filter as simulated by signoff sim at typ. Signoff decides whether a cell is
simulated from its schematic or its extraction, and the title line names the
netlist. The figures come from spec/values.csv in each folder, except the
cutoff at code 64 and the 1 MHz setting, which no row judges and which are
read from the log of the ac run with the switch closed. A missing file, a
missing figure or a line that can't be read stops `make typ` with an error.

THD is taken over two periods, from 4 to 24 us into the tone, before the
pseudo-resistors rectify (the own row rectified_f0_shift covers that). The
tone starts at 6 us, after settle has released the gates at 5 us. A tone that
runs through the release leaves each gate holding an offset, about 70 mV
differential at slow_cold, which decays only over milliseconds. With this
deck, `signoff sim signoff/klavo.toml thd --corner slow_cold` gives -56.2 dB
on the schematic.

| target | runs |
|---|---|
| `make trim TARGET=1e6 CORNER=typ` | the trim search through `signoff sim signoff/klavo.toml trim`, printing the code, the error after trim and the spread before it |
| `make mc CORNER=slow_cold` | node DC and the trim search over 100 mismatch samples (`SAMPLES`) on the schematic, from design/klavo_mc.toml |
| `make crossings` | the benches dc, fg, cmfb, noise and trim at the crossings of design/klavo_crossings.toml, on the schematic |
| `make core` | draws build/layout/klavo_core.gds, extracts it, prints its wiring capacitance against the budget, and runs our own LU.b and wide-metal check, which fails the target where a rule is broken |
| `make core-png` | the same, then doc/klavo_core_layout.png |
| `make corners` | every bench at every corner, as `signoff run signoff/klavo.toml` |
| `make tables` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at typ, slow_cold and fast_hot into build/tables/ |
| `make model CORNER=typ` | the model bench through `signoff sim`: block runs, the fitted model against the whole filter at codes 0, 64 and 127, and the model's trim over 200 mismatch draws |
| `make model-params` | the model bench at the five corners, and its parameters into klavo/model_params/ |
| `make drift` | the model bench at typical devices and supply at -20 and 85 C (design/klavo_drift.toml), and the cutoff's drift after a trim at 27 C |
| `make logic` | klavo_ctrl's self-checking testbench and reset test in Icarus, at N_SETTLE 512, 3 and 1 |
| `make flow` | klavo_ctrl through the kit's stock OpenROAD flow (flow/), with the slack at the slow and fast corners |
| `make datasheet` | `make model-params`, `make core-png`, the thd bench at typ, then the datasheet's plots in doc/ |
| `make rtl`, `make dac-check` | the trim register, and the DAC's own design deck |

CORNER can name several corners with commas between them. `make trim` hands
TARGET to the search as `--at target=TARGET`, which signoff passes to the
command as SIGNOFF_TARGET, and that wins over the `--target 1e6` of the
configuration. The spread is still taken at code 18, the 1 MHz setting at
typ, so it means something only for 1 MHz. The search runs only as the trim
bench of signoff, and it stops with an error when SIGNOFF_HEADER,
SIGNOFF_NETLIST or SIGNOFF_DIR is missing. The targets trim, mc and crossings
use 3 cores (`JOBS`), and every signoff sim run needs an `--out` folder of its
own, so two of them must not run in the same folder at once.

## Tools

- ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (the trim register
  runs in ngspice through d_cosim), Python 3.11 with numpy, scipy, matplotlib,
  pytest and gdstk.
- KLayout (the kit's PCells and DRC deck), Magic and netgen, which signoff
  runs for the extraction and LVS.
- OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform,
  OpenROAD and Yosys, for klavo_ctrl's flow.
- `signoff`, the project's sign-off command. `make check` runs it on every
  configuration in signoff/. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails
  is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block (klavo_cap is typed out by gen_klavo_cap.py beside it) |
| layout/ | klavo_core.py, which draws the core with gdstk and the kit's PCells, and plot_core.py, which plots it into doc/ |
| benches/ | the sign-off decks, their shared parts, the ADC model and klavo_ctrl's SystemVerilog testbenches (the gate probes of fg.spice and startup.spice are typed by gen_probes.py) |
| rtl/ | klavo_ctrl, the trim register |
| flow/ | klavo_ctrl's settings for the stock OpenROAD flow, its constraints, and flow.py, which runs the flow and times the result |
| klavo/ | the behavioural model and its bench, measurements, trim search, the logic bench's runner, gm/ID tables, tables of signoff sim runs, post-processing and the datasheet's plots |
| klavo/model_params/ | the model's parameters at each corner, written by `make model-params` (do not edit) |
| signoff/ | the locked limits, the configurations of the whole filter (models) and of the drawn core (analog), and the pending list |
| design/ | configurations for runs outside CI: the crossings and the mismatch run |
| doc/ | the datasheet, the design review table and the design notes |
| tests/ | pytest tests; their inputs are in tests/cases/, and the planted faults' patches in tests/faults/ |

## Bench run times

The CI run on commit ab2ae57 took 26.1 minutes on 8 cores and 143 CPU
minutes (`/usr/bin/time` around `bash .ci/run` in a fresh clone), pytest and
both configurations included, and the runs on 87348d5 and 80d727b took 23.5
and 24.9 minutes with 128 and 131 CPU minutes. The CPU minutes vary from
run to run with the same benches, and they now sit close to the 150 allowed.
In the run on 87348d5, signoff's spec check of signoff/klavo.toml took 14.2
minutes and its faults 8.5 minutes, most of it the ac bench rerun at every
corner under dac_bit6_weight. The minutes below
are one run of each bench in that sign-off run, with 8 runs side by side,
taken from the times of the files in each run folder. The flow uses two
cores, and every other run one.

| bench | minutes a run | runs in sign-off | minutes in all |
|---|---|---|---|
| startup | 1.7 to 2.0 | 15 (5 corners, 3 samples) | 27.4 |
| thd | 3.4 to 4.6 | 5 | 20.2 |
| ac | 0.6 to 5.8 | 11 | 17.4 |
| tran | 2.8 to 4.0 | 5 | 16.9 |
| model | 1.4 to 2.6 | 5 | 8.4 |
| rectify | 1.0 to 1.1 | 5 | 5.2 |
| dc | 0.1 to 0.2 | 40 (5 corners, 8 samples) | 4.9 |
| idd | 2.2 | 1 | 2.2 |
| fg, noise | 0.2 to 0.3 | 5 each | 1.3 each |
| flow | 1.1 | 1 | 1.1 |
| trim | 0.2 to 0.3 | 5 | 1.1 |
| cmfb | 0.1 | 5 | 0.5 |
| logic | 0.05 | 1 | 0.05 |
