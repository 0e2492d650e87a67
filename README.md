# Klavo

Klavo is a trimmable second-order Gm-C low-pass filter for IHP SG13G2 at
1.2 V (1.08 to 1.32 V, -20 to 85 C). It band-limits the echo channel of an
ultrasonic ranging chip ahead of that chip's ADC. A 7-bit code tunes its
cutoff from below 400 kHz to above 2 MHz, a range bit gives a low band with
four times finer steps, and a trim search sets the cutoff to 1 MHz.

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
          d0 ... d6, band                          ^ correction into vbp
                                                klavo_cmfb <-- senses A and B
```

## Results

Every figure below comes from one sign-off run, `signoff run
signoff/klavo.toml` in the CI run on commit c565678 (`bash .ci/run` in a
fresh clone with an empty HOME, exit 0; verdict SIGNOFF OPEN: 23 of its 24
spec rows met, the own row tune_decision open at fast_cold and fast_hot and
on the pending list, and the three faults caught). Each bench simulates the
capacitance-only extractions of all four drawn blocks: the core
(klavo_core), the DAC (klavo_dac), the bias block (klavo_bias) and the CMFB
(klavo_cmfb), the last three with their parallel fingers or series segments
merged (sections "The drawn DAC" and "The drawn bias block and CMFB"). The
rectify bench simulates one klavo_gm from its schematic on the extractions
of the DAC, the bias block and the CMFB, so its figures are from the cell's
schematic; the tuning master and its comparator are schematics too. The
model's row compares the behavioural model with the whole filter on the
extractions. "Worst" is the worst corner, with the mismatch samples where
the row has them. The 1 MHz setting is in the low band (band 1) at every
corner, codes 55 (fast_cold) to 113 (slow_hot) in the ac bench, and the rows
at codes 0 and 127 are in band 0.

Against the CI run on d718a80, which ended SIGNOFF PASS with the 22 rows
that came before the tuning loop, three benches changed to fit CI's time
(design notes, "The startup bench's clock" and "Run time of the clocked
transients"). The thd and tran decks clock the ADC from 4 us and stop at 20
us, and thd takes one period: THD moved by at most 0.12 dB (-63.13 to
-63.22 dB at typ, -56.01 to -56.00 dB at slow_cold) and the rejection by at
most 0.025 dB (21.43 to 21.41 dB at fast_hot). The startup bench clocks
klavo_ctrl from a digital node, and the gate figures moved by a few
microvolts. The flow's setup slack fell from 78.60 to 2.31 ns, because
flow/klavo_ctrl.sdc now bounds m_reset and m_step, which time the tuning
master's window, to 3 ns from the clock. Every other figure of the table is
as in that run.

Every cutoff in this README and the datasheet (the range, the trim, the
spread, the drift and the tuned cutoff) is the -3 dB frequency: where the
differential response falls 3 dB below its level at low frequency, as the
ac bench and the trim search measure it, and the f0 figures that the ac
bench and `python3 -m klavo.model` print are this cutoff too. It is not the
natural frequency f0 = g / (2 pi sqrt(C_A C_B)) of the datasheet's Design
section, which lies well above it where Q is low, at code 0 and at the
400 kHz setting.

| row | limit | typ | worst (where) | simulated on | status |
|---|---|---|---|---|---|
| main function: gain at 100 kHz over 4 MHz, whole filter in a transient | at least 20 dB | 23.2 dB | 21.4 dB (fast_hot) | extracted | met |
| start-up: supply ramp until every node stays within 100 mV of vdd/2 | at most 1 ms | 0 ms | 0 ms (every corner, 3 samples) | extracted | met |
| cutoff at code 0, switch open and closed | at most 400 kHz | 176 to 181 kHz | 228 kHz (fast_cold, open) | extracted | met |
| cutoff at code 127, switch open and closed | at least 2 MHz | 2.93 to 3.01 MHz | 2.27 MHz (slow_hot, closed) | extracted | met |
| Q at the 1 MHz setting, switch open and closed | 0.6 to 0.8 | 0.695 to 0.706 | 0.649 (fast_hot, closed) to 0.755 (slow_cold, open) | extracted | met |
| cutoff error after trim to 1 MHz, trimmed at that corner's supply and temperature (for a word trimmed once, datasheet, "Cutoff against temperature") | within 4 % | -0.37 % | -0.37 % (typ), +0.38 % (slow_cold) | extracted | met |
| cutoff spread before trim, band 0 and code 18 (printed) | none | +1.1 % | -22.4 (slow_hot) to +26.2 % (fast_cold) | extracted | printed |
| THD, 500 mVpp at 100 kHz, switch clocked | at most -32 dB | -63.2 dB | -56.0 dB (slow_cold) | extracted | met |
| input noise, 10 kHz to 1 MHz, switch closed | at most 200 uVrms | 145 uVrms | 170 uVrms (fast_hot) | extracted | met |
| supply current at the 1 MHz setting | at most 200 uA (typ) | 131 uA | | extracted | met |
| floating-gate corner, codes 0, 127 and the 1 MHz setting | at most 5 kHz | 0.30 kHz | 0.80 kHz (fast_hot) | extracted | met |
| node DC against vdd/2, codes 0, 64, 127, 8 samples | at most 100 mV | 9.8 to 27.8 mV | 47.9 mV (slow_cold, sample 6) | extracted | met |
| CMFB phase margin, codes 0 and 127 | at least 45 deg | 128 deg | 113 deg (fast_hot) | extracted | met |
| model against transistors: cutoff at codes 0, 64 and 127, switch closed | within 3 % | 1.32 % | 1.65 % (slow_hot) | model and extracted | met |
| logic: mismatches against the reference model, klavo_ctrl's testbench | 0 | 0 | | RTL in Icarus | met |
| logic: unknown output bits after reset, Icarus | 0 | 0 | | RTL in Icarus | met |
| flow: violations after detailed routing | 0 | 0 | | OpenROAD flow | met |
| flow: setup slack at 10 MHz, 5 % derate, slow and fast | at least 0 ns | | 2.31 ns (slow) | OpenROAD flow | met |
| flow: hold slack, 5 % derate, slow and fast | at least 0 ns | | 0.099 ns (fast) | OpenROAD flow | met |
| stretch: model's trim over 200 mismatch draws at 400 kHz, 1 MHz and 2 MHz, draws that miss 4 % (printed) | none | 0 | 0 (every corner) | model | printed |
| stretch: THD at typ | at most -40 dB | -63.2 dB | | extracted | met |
| stretch: range at typ | 250 kHz to 3 MHz | 176 kHz to 2.93 MHz | | extracted | low end met, high end missed |
| own: cutoff change under 500 mVpp (one cell, after the pseudo-resistors settle) | within 4 % either way | +0.69 % | +2.59 % (fast_cold), -0.51 % (slow_cold) | schematic of one cell, extracted DAC, bias and CMFB | met |
| own: floating gate against its line 20 us after settle falls | at most 5 mV | 1.3 mV | 4.6 mV (fast_hot, sample 3) | extracted | met |
| own: node DC within 100 mV of vdd/2 after a code load to 0, 127, 18 | at most 1 ms | 2.0 us | 3.0 us (slow_hot) | extracted | met |
| own: tuning master's comparison, one code either side of the 1 MHz setting (8 MHz, p = 8) | too slow below, too fast above | met (balance at code 77.22 against 77) | balance 56.72 against 55 (fast_cold), 96.31 against 98 (fast_hot) | master's schematic, filter extracted | met at three corners, pending at two |
| own: tuned cutoff at typ, the whole search through d_cosim (8 MHz, p = 8, N_SETTLE 64), against 1 MHz | within 4 % | +0.52 % (band 1, code 77) | | master's schematic, filter extracted | met |
| stretch: the same | within 2 % | +0.52 % | | master's schematic, filter extracted | met |
| stretch: model's tuned cutoff over 200 draws of the filter and the master at 400 kHz, 1 MHz and 2 MHz (printed) | at most 4 % | 23.8 % (400 kHz) | 40.7 % (fast_hot); the least, 12.9 %, at slow_cold | model | missed |

The four drawn blocks are also held to one locked row each in their own
configurations, in the same CI run, with every bench on the extractions of
all four:

| row | configuration | limit | typ | worst (where) | status |
|---|---|---|---|---|---|
| floating-gate corner | signoff/klavo_core.toml | at most 5 kHz | 0.30 kHz | 0.80 kHz (fast_hot) | met |
| trim, at each corner's supply and temperature | signoff/klavo_dac.toml | within 4 % | -0.37 % | -0.37 % (typ) to +0.38 % (slow_cold) | met |
| floating-gate corner | signoff/klavo_bias.toml | at most 5 kHz | 0.30 kHz | 0.80 kHz (fast_hot) | met |
| CMFB phase margin | signoff/klavo_cmfb.toml | at least 45 deg | 128 deg | 113 deg (fast_hot) | met |

In the same run the noise bench splits its total by block: at typ the
transconductors give 136 uVrms, the pseudo-resistor pairs 47 uVrms and the
CMFB 15 uVrms, at fast_hot 157, 63 and 18 uVrms (51 and 90 uVrms from the
single pseudo-resistors before the pairs). The fg bench also prints the
lowest corner of any gate, which bounds the noise window from below: it is
113 Hz at slow_hot, 115 Hz at slow_cold and 146 Hz at typ, under the 150 Hz
aimed at (listed in signoff/pending). The own rows come from the project's
design review.

The ac bench of the same run prints Q and the pass-band gain (at 10 kHz) at
the 400 kHz and 2 MHz settings, which are in band 1 and band 0 at every
corner:

| corner | 400 kHz setting (band, code) | Q | gain | 2 MHz setting (band, code) | Q | gain |
|---|---|---|---|---|---|---|
| typ | 1, 22 | 0.538 to 0.545 | -1.23 dB | 0, 58 | 0.798 to 0.811 | +0.30 dB |
| slow_cold | 1, 18 | 0.576 to 0.585 | -0.77 dB | 0, 48 | 0.840 to 0.858 | +0.40 dB |
| slow_hot | 1, 32 | 0.563 to 0.571 | -0.92 dB | 0, 94 | 0.776 to 0.789 | +0.25 dB |
| fast_cold | 1, 16 | 0.510 to 0.517 | -1.68 dB | 0, 40 | 0.779 to 0.792 | +0.24 dB |
| fast_hot | 1, 27 | 0.504 to 0.511 | -1.80 dB | 0, 82 | 0.749 to 0.761 | +0.15 dB |

Q spans the switch closed and open. The model's noise at the 1 MHz setting
is 144 uVrms at typ and 170 uVrms at fast_hot (model parameters of commit
449f348), as the noise bench gives. Its
trim over 200 mismatch draws holds 4 % in every draw at every corner
(section "The range bit").

The four planted faults are each a patch that sign-off applies to a copy.
replica_fingers draws all four pseudo-resistor replicas with 10 fingers in
place of 200 and must fail fg_corner. dac_bit6_weight draws bit 6 of the
DAC with 16 units, as if copied from bit 4, and must fail trim_error; the
model moves with it, because its DAC law is measured bit by bit.
settle_short loads the settle count with N_SETTLE - 1 and must fail
logic_failures, and gm4_inputs_crossed swaps B+ and B- at Gm4's input in
the layout script and must fail LVS in `signoff run
signoff/klavo_core.toml`. The CI run on c565678 caught all four,
replica_fingers and dac_bit6_weight on the layouts rebuilt from their
patched scripts by `make layout`. dac_bit6_weight is caught through
trim_error; before that run it aimed at f0_code127, whose eleven ac runs
take about four times the CPU of the five trim runs.

### The cutoff at the rated signal

Each floating gate now finds its DC through a complementary pair, an NMOS
and a PMOS pseudo-resistor at half of the old current each, so its DC path
conducts 2 (I0/2) sinh(v/UT) and a large swing no longer pumps its mean
(design notes, "Rectification in the pseudo-resistors", with the figures of
each attempt). One cell's transconductance under 500 mVpp at 100 kHz changes
by -0.51 % (slow_cold) to +2.59 % (fast_cold) over the corners in the run
of the results table, against 16 to 31 % before. Over 20 mismatch samples
at fast_cold, its worst corner, it rises by 2.11 to 2.82 % (sigma 0.24 %),
against 2.45 % without mismatch on that commit (`make rectify-mc` on commit
c4ca3cb, on the schematic, 21 minutes on 3 cores), so the row needs no
samples in CI.

The figures that rest on the gates over a long transient are taken at
settings shown to converge: halving the step and tightening reltol moves
each by less than a tenth of its margin (design notes, "Long transients at
the floating gates", with the study and its minutes). The rectify bench and
`make rectify-filter` converge device currents to 0.1 pA, which only an
operating point with settle high allows, so both release the gates at 5 us
and measure after they have settled.

`make rectify-filter` runs the whole filter on the extracted core at typ and
slow_cold at its 1 MHz setting. After the small-signal response, two
transients of 4 ms start from the operating point: one with two probes of
40 mVpp either side of the cutoff, and one with the rated 500 mVpp tone at
100 kHz added. The cutoff is fitted to the probes over 200 us windows. From
runs of the deck of commit efe91c1 (20 ns steps, reltol 1e-6, abstol
0.1 pA), with its two transients run as separate jobs. These runs came
before the range bit, in band 0; the deck now finds the 1 MHz setting in
band 1, at the same current within a quarter step, and was not run again.

| corner | code (band 0) | small-signal cutoff (.ac) | probes alone, after 4 ms | under the rated tone, after 4 ms | tone against probes alone |
|---|---|---|---|---|---|
| typ | 18 | 1010.3 kHz | 1013.0 kHz | 1027.3 kHz | +1.42 % |
| slow_cold | 15 | 1021.8 kHz | 1023.0 kHz | 1041.8 kHz | +1.83 % |

Under the rated tone the cutoff sits 1.7 % (typ) and 2.0 % (slow_cold)
above the small-signal figure. Against the probes alone, the tone raises the
cutoff by 0.4 % (typ) and 1.4 % (slow_cold) within its first 200 us, while
the gates are still walking from their lines after the release, and by 1.4
and 1.8 % once they have settled. The 2.0 and 2.7 % by which the probes
alone used to move the cutoff came from the simulator: with the current
tolerance at 1 nA each gate drifted. The probes alone now end 0.27 % (typ)
and 0.12 % (slow_cold) above the .ac figure, and at typ they are still
falling by 0.4 kHz in the last 0.8 ms. Runs at 10 ns and reltol 1e-7 moved
every cutoff of the table by at most 0.06 % and the shift by at most
0.03 %, and the rectify bench at 50 and 25 ns and reltol 1e-7 moved by less
than 0.001 %.

## The range bit

The DAC is linear in current, so its step is coarse at low codes: 9 to
17 % of the cutoff near 400 kHz in band 0. The range bit band (band 1, the
low band) switches 48 more diode units into the DAC's reference, so every
unit carries a quarter of its band 0 current and the low band spans 0.5 to
32.25 band 0 units in quarter steps. The pseudo-resistor current ipr takes
three more units in band 1 and stays at 62.5 nA, so the gates' corner does
not move with the band. klavo_ctrl holds the band beside the code and
resets to band 0 and code 18, and a load takes both on one edge.

The trim search, and the code search of every bench, take the low band
wherever its top (band 1, code 127) reaches the target, and band 0 above
it. So the 400 kHz and 1 MHz settings are in band 1 and the 2 MHz setting in
band 0 at every corner and at the nine crossings. The specification's rows
at codes 0 and 127 stay in band 0. The model learns the band from operating
points of the DAC in both bands and two fit codes in band 1, and its trim
over 200 mismatch draws holds 4 % in every draw at 400 kHz, 1 MHz and
2 MHz at every corner (`make model-params` on commit 449f348; worst 2.21 %
at 400 kHz, fast_cold), where before up to all 200 draws missed at
400 kHz. Q and the pass-band gain over the tuning range are in the
datasheet, from `make shape` on commit 449f348 on the extracted core (Q
0.52 to 0.83 and gain -1.49 to +0.38 dB
between the 400 kHz and 2 MHz settings over the five corners).

The top of the range was to gain margin with the fine steps in the low
band: at least 2.2 MHz at code 127 at every corner and crossing and 3 MHz
at typ, with code 0 at most 360 kHz, within the headroom at slow_cold and
code 127. It is not met, and it stands on the pending list. Three attempts,
a DAC unit 10 % and 23 % larger and a resized replica follower, are in the
design notes ("The top of the range against the headroom at slow_cold").
The 23 % unit met every figure of the aim, but the headroom at slow_cold
and code 127 was already used up (vprp 27 mV from ground, 36 mV across
the source on the NMOS replica's drain), so the unit was kept. The ac bench
at the crossings, on the extracted core (`signoff sim
design/klavo_crossings.toml ac` on commit 449f348, switch closed and open):

| corner | process | vdd | temp | passives | code 0 | code 127 | 1 MHz setting (band, code) |
|---|---|---|---|---|---|---|---|
| slow_cold_1v32 | ss | 1.32 V | -20 C | wcs | 198 to 204 kHz | 3.45 to 3.53 MHz | 1, 58 |
| fast_hot_1v08 | ff | 1.08 V | 85 C | bcs | 172 to 176 kHz | 2.31 to 2.38 MHz | 1, 107 |
| fast_wcs | ff | 1.2 V | 27 C | wcs | 162 to 166 kHz | 2.56 to 2.63 MHz | 1, 90 |
| slow_bcs | ss | 1.2 V | 27 C | bcs | 193 to 198 kHz | 3.28 to 3.37 MHz | 1, 70 |
| slow_cold_1v32_bcs | ss | 1.32 V | -20 C | bcs | 225 to 232 kHz | 3.97 to 4.07 MHz | 1, 51 |
| slowfast_cold_1v08 | sf | 1.08 V | -20 C | wcs | 183 to 188 kHz | 3.20 to 3.29 MHz | 1, 64 |
| fast_hot_1v08_wcs | ff | 1.08 V | 85 C | wcs | 143 to 146 kHz | 2.04 to 2.09 MHz | 1, 126 |
| slowfast_hot_1v08_wcs | sf | 1.08 V | 85 C | wcs | 141 to 145 kHz | 2.22 to 2.29 MHz | 1, 114 |
| fastslow_hot_1v08_wcs | fs | 1.08 V | 85 C | wcs | 142 to 146 kHz | 2.09 to 2.15 MHz | 1, 123 |

At the last three, which the crossings gained with this work because the
cutoff at code 127 is lowest there, the low band only just reaches 1 MHz
(code 126 at fast_hot_1v08_wcs).

## The drawn core

`make core` runs layout/klavo_core.py, which draws klavo_core with gdstk from
the kit's PCells (made by KLayout, one variant at a time): klavo_gm once,
placed four times, with the two halves of each cell mirrored about its axis
and dummy transistors at the row ends; klavo_cap as one array of 12 by 17
equal units, the outer ring of which is dummies tied to vss; and a channel of
trunks between them that carries A and B as adjacent pairs. Every floating
gate sits on the top plates of both of its capacitors. Each slice of
klavo_gm carries both devices of each gate's pseudo-resistor pair: the PMOS
devices of the NMOS gates share one n-well on vbn, and the NMOS devices of
the PMOS gates sit on the substrate. The array holds C_A as 10 units a side
in the two rows beside its middle row, which is dummies, and C_B as 56 units
a side. `signoff run signoff/klavo_core.toml` in the fresh-clone CI run
named under "Bench run times" found zero DRC errors and an LVS match (area
0.202 mm2), and our own check (`python3 -m klavo.rules`,
run by `make core`) gave a largest LU.b tie distance of 3.8 um (limit 20 um)
and a smallest wide-metal space 0.26 um above what its width and run need.

![klavo_core layout](doc/klavo_core_layout.png)

The extraction's wiring capacitance, from `python3 layout/klavo_core.py
--report` on the extraction of commit ec8c596, against the architecture's
budget:

| net | extracted | budget | status |
|---|---|---|---|
| floating gates | 15.8 to 18.6 fF | 30 fF | within |
| A+ and A- | 360 and 373 fF, 4.5 and 4.7 % of 7.96 pF | 3 % | over |
| B+ and B- | 399 and 393 fF, 2.5 % of 16.0 pF | 3 % | within |

These are from `make core` in the CI run on d718a80. Node A still takes more than
its share. It had 400 and 406 fF (5.0 and 5.1 %) until A's collectors
beside the array were cut to A's own rows and each gate's input plate moved
2 um further from its bias plate, which widened each slice from 46 to
48 um. Most of what is left is capacitance to vss from the buses, plates,
risers and drain lines inside the four cells, and it grows with the length
of A's buses (design notes, "Node A's wiring against its budget"). What the extraction
took from the rows that carry the budget, comparing the sign-off run in the
CI run on bc43e44, before the range bit, with the same benches on the
schematic (`signoff sim --schematic` at the five corners, on the same
cells):

| row | schematic | extracted | change |
|---|---|---|---|
| cutoff at code 127, typ, switch closed | 3.05 MHz | 2.93 MHz | -4.0 % |
| cutoff at code 127, slow_hot, switch closed | 2.35 MHz | 2.27 MHz | -3.6 % |
| Q at the 1 MHz setting, typ, switch closed | 0.683 | 0.697 | +0.014 |
| Q at the 1 MHz setting, slow_cold, switch open | 0.743 | 0.760 | +0.017 |
| noise, typ | 144 uVrms | 144 uVrms | +0.5 % |
| noise, fast_hot | 168 uVrms | 170 uVrms | +1.0 % |

Every row still holds on the extraction. Q keeps at least 5 % from both
ends of its window at every corner there (0.649 to 0.760 on bc43e44, 0.650
to 0.756 in the run of the results table), with slow_cold and the switch
open the closest. The schematic figures of Q came from runs
that still used ngspice's transient fallback for the operating point, which
moved Q at slow_cold with the switch open by +0.003 (see "Operating
points").

The rows still open, with their reasons, are in `signoff/pending`, which CI
prints after every run.

## The drawn DAC

`make layout` draws klavo_dac with layout/klavo_dac.py, which shares the
PCell set-up and the drawing helpers of klavo_core.py. A current-source unit
is one sg13_lv_pmos PCell with two fingers of 1 um by 10 um (w=2u, ng=2).
Its left strip is on vdd, its middle strip is the group's middle node and
its right strip the group's steer node, which makes one PCell the
schematic's two devices in series. All 197 units sit in one array of 29 rows
of 7 at a pitch of 21.8 um by 5 um, inside a ring of dummy units. With the
ring the array is 31 by 9 positions and holds 82 dummies (76 in the ring and
6 spare). Every row has its own ntap strip on vdd below it.

The groups are placed point-symmetrically about the array's centre. Rows are
counted from the middle row, and each row above the middle holds the groups
of the row below it at the same distance, in the opposite column order.

| rows from the middle | units in each of the two rows |
|---|---|
| 0 | 6 of the reference diode, the pr unit at the centre |
| 1 | 5 of the reference diode, 1 of bit 1, and bit 0 below the centre or the odd prl unit above it |
| 2, 6, 10, 14 | 7 of bit 6 |
| 4, 7, 11 | 7 of the low band |
| 5, 12 | 7 of bit 5 |
| 8 | 7 of bit 4 |
| 3 | 4 of bit 6, 2 of bit 5, 1 of the base |
| 9 | 4 of bit 3, 2 of bit 2, 1 of prl |
| 13 | 3 of the low band, 1 of bit 4, 3 spare dummies |

Every group with an even count has its centroid at the centre. Bit 0 is 5 um
below it and prl 1.7 um above it. The row order spreads the large groups
over the array and gives bits 2 to 6 and the low band a mean squared
distance from the middle row of 75 to 81 rows squared. A bowl-shaped
gradient then changes them all alike.
`python3 layout/klavo_dac.py --centroids` prints both figures for every
group.

Each net of a row has an M2 track over the row that runs to its M3 trunk
beside the array. The reference diode, the low band and both pseudo-resistor
groups have their trunks on the left with iref, and the base and the bits on
the right. The extraction finds no coupling between iref and itune. The unit
gates of a row share one poly strap, tied to iref through the lowest track.
LVS drops a dummy only when its gate is on vdd as well, so the dummies' own
strap is cut from the units' strap and tied to the ntap strip. The spare
dummies sit at the ends of their rows for the same reason. The switches and
inverters are placed in a band below the array, with every bit's on switch
over its dump switch and its inverter below them. Each is one PCell with the
schematic's w, l and ng.

![klavo_dac layout](doc/klavo_dac_layout.png)

In the CI run on d718a80, `signoff run signoff/klavo_dac.toml` found zero
DRC errors and an LVS match of 58 devices and 13 ports, with an area of
0.037 mm2 (217 um by 170 um). In the same run our own check (`make layout`)
gave a largest LU.b tie distance of 1.2 um and a smallest wide-metal space
0.31 um above what its width and run need, and the extraction (`python3
layout/klavo_dac.py --report`, run by `make layout`) put this wiring
capacitance on the DAC's outputs and reference:

| net | wiring inside the DAC | estimate between the blocks in klavo_lpf |
|---|---|---|
| itune | 22 fF | 20 fF |
| ipr | 0.7 fF | 20 fF |
| iref | 1.56 pF, 1.24 pF of it to vdd | |
| middle and steer nodes of bit 6 | 393 and 415 fF | |

The estimates in klavo_lpf stay, because they stand for the wires between
the blocks, and the benches now add the DAC's own wiring to them. iref's
1.56 pF sits beside about 30 pF of unit gates on the same node.

Magic's extraction holds every finger as a device of its own, 836 MOS in
all, and with them the whole filter simulates about three times slower
(design notes, "The unit fingers slowed every bench"). Each weight's
fingers share their nets, so `make layout` merges the exactly parallel
fingers into one device with ng fingers (klavo/extraction.py), which gives
59 devices with every wiring capacitance kept. Every configuration
simulates that netlist through the DAC's `extracted` key, and signoff
matches it against the schematic before it is used. The DAC's own design
deck at typ (`make dac-steps`, in CI) compares it with the schematic at
every code of both bands:

| band | LSB, extracted against schematic | code 0 | largest step difference |
|---|---|---|---|
| band 0 | 62.355 against 62.352 nA | 124.74 against 124.75 nA | +0.0014 LSB (code 119 to 120) |
| low band | 15.659 against 15.659 nA | 31.35 against 31.36 nA | -0.0021 LSB (code 0 to 1) |

These are from `make dac-steps` in the CI run on d718a80. Magic's own
netlist gives the same steps as the merged one within 0.0012 LSB in the
same deck (`make dac-steps DAC_STEPS="extracted merged"` on commit
1359b5d).

## The drawn bias block and CMFB

`make layout` draws the bias block with layout/klavo_bias.py and the CMFB
with layout/klavo_cmfb.py and extracts both. For the benches it merges the
bias block's parallel fingers, 1,046 into 25 devices, as it does the DAC's,
and each chain of the CMFB's resistor segments into one device (design
notes, "Series rppd segments and their ends").

In the bias block, each of the four pseudo-resistor replicas is 200
fingers of 0.3 um by 36 um, drawn as 20 rows of 10 fingers with a one-finger
dummy at each end of every row. The NMOS replicas XRNR and XRPCR alternate
row by row on the substrate, with a dummy row at each edge of their array.
The PMOS replicas XRNCR and XRPR alternate in the same way, each row in a
well of its own, because XRNCR's well is on vbn and XRPR's on vbp. LVS
merges the 20 rows of a replica into the schematic's ng=200 device. The
replica inverter keeps the schematic's 1.5 um finger, because its current
density sets the cells' currents, but it has the cells' lengths (3 um and
1 um), their orientation, dummies of its own size on both sides and its
taps 1.9 um away, as in klavo_gm. The 16 upright ipr mirror fingers of 0.3
um by 60 um are ordered with XMI0's twelve outside and the four single
fingers in the middle (XMI1, XMI3, XMI2, XMI4), and the cascodes XMC and
XMC1 sit above them as halves in ABBA order. The PMOS mirror is drawn as
halves in XMP1 XMP0 XMP2 XMP2 XMP0 XMP1 order, so that the 0.85 and 1.2
ratios that balance each complementary pair share one centroid. A channel of
Metal3 trunks between the mirror column and the replica arrays carries
every port to the top edge.

In the CMFB, each resistor is a chain of 34 um rppd segments of one width
(0.5 um), 2 for each A resistor, 6 for each B resistor and 14 for each half
of the mid-supply divider, in one row of 46 segments at a 0.8 um pitch with
a dummy at each end. The row is mirror-symmetric: the 16 sense segments sit
in the middle in the order B1 B2 A1 B1 B2 A2 B1 B2 and its mirror image,
with the divider's halves alternating on either side. LVS merges series
rppd, so the schematic keeps one device for each resistor, at the drawn
lengths (design notes, "Series rppd segments and their ends"). The input
pair lies under the middle of the row as one diffusion with its fingers in
A B B A order between two dummies, and the tail beside it.

![klavo_bias layout](doc/klavo_bias_layout.png)

![klavo_cmfb layout](doc/klavo_cmfb_layout.png)

The areas are signoff's area figures in the CI run on d718a80, and the
sizes the bounding boxes of the drawn GDS.

| block | size | area |
|---|---|---|
| klavo_bias | 495 um by 218 um | 0.108 mm2 |
| klavo_cmfb | 39 um by 48 um | 0.0019 mm2 |

The extraction's wiring on the bias lines, from `make layout` (`python3
layout/klavo_bias.py --report` and `python3 layout/klavo_cmfb.py
--report`) in the CI run on d718a80:

| net | inside klavo_bias | inside klavo_cmfb | estimate between the blocks in klavo_lpf |
|---|---|---|---|
| itune | 24.8 fF | | 20 fF |
| ipr | 128 fF | | 20 fF |
| vbn | 3.88 pF | 2.6 fF | |
| vbp | 3.97 pF | 2.5 fF | |
| vprn | 1.73 pF | | |
| vprp | 2.31 pF | | |
| vprnc | 2.32 pF | | |
| vprpc | 4.65 pF | | |
| ap, an, bp, bn | | 0.7 to 0.8 fF each | |

The schematics of the two blocks carried no wire loads of their own, so the
estimates in klavo_lpf stay as they are. Most of the bias block's wiring is
coupling between the two Metal2 tracks over each replica row and the poly
gate straps under them, so it sits between a replica's own terminals
(vbp to vprpc 1.63 pF, vbn to vprn_d 1.37 pF). Beside it, each of vbn and
vbp carries 24 of the core's 0.62 pF bias plates, and each gate line the
gates of its 200-finger replica. The CMFB adds under 0.01 % of
C_A and C_B to A and B.

The rows on the two blocks, extraction against schematic. The extracted
figures are from signoff/klavo_bias.toml and signoff/klavo_cmfb.toml in the
CI run on d718a80. The schematic figures are from the same benches with
only that block's layout key removed (`signoff sim` at each corner on
commit 0264a6f, where the other blocks' extractions were the same apart
from the CMFB's unmerged segments):

| figure | corner | extracted | schematic |
|---|---|---|---|
| highest floating-gate corner | typ | 302 Hz | 304 Hz |
| highest floating-gate corner | slow_cold | 271 Hz | 270 Hz |
| highest floating-gate corner | fast_hot | 798 Hz | 796 Hz |
| lowest floating-gate corner | slow_cold | 115 Hz | 118 Hz |
| CMFB phase margin | typ | 128.1 deg | 128.1 deg |
| CMFB phase margin | slow_cold | 134.3 deg | 134.3 deg |
| CMFB phase margin | fast_hot | 113.4 deg | 113.4 deg |
| CMFB unity-gain frequency at code 127 | slow_cold | 408 Hz | 408 Hz |

## The tuning loop

klavo_ctrl can tune the filter against its own clock. A fifth klavo_gm, the
master (cells/klavo_master.spice), sits on the core's bias lines and
integrates a step from an rppd divider onto its capacitors C_M for p clock
periods, and a clocked comparator (cells/klavo_comp.spice) tells whether
its output passed K times the step. A search in klavo_ctrl sets the band,
then the code bit by bit, then centres the result, so that the filter's
cutoff lands on f_clk / p (datasheet, "Tuning search" and "Master and
comparator"). In this version the master needs the core's six bias lines,
which klavo_lpf does not bring out, so the search runs only in the tune
bench, and the master is not drawn.

`make tune` runs the whole search on transistors and the filter's .ac at
the word it picked. These runs used N_SETTLE 512 at 8 MHz on the tree of
commit 51ae1d3, with the master and comparator from their schematics and
the rest of the filter from the extractions:

| corner | target | word found | cutoff | error | within 4 % |
|---|---|---|---|---|---|
| typ | 1 MHz (p = 8) | band 1, code 77 | 1005.2 kHz | +0.52 % | yes |
| slow_cold | 1 MHz | band 1, code 63 | 993.2 kHz | -0.68 % | yes |
| slow_hot | 1 MHz | band 1, code 113 | 1001.8 kHz | +0.18 % | yes |
| fast_cold | 1 MHz | band 1, code 56 | 1015.6 kHz | +1.56 % | yes |
| fast_hot | 1 MHz | band 1, code 95 | 981.4 kHz | -1.86 % | yes |
| typ | 400 kHz (p = 20) | band 1, code 30 | 503.6 kHz | +25.9 % | no (pending) |
| typ | 2 MHz (p = 4) | band 0, code 50 | 1842.8 kHz | -7.9 % | no (pending) |

With N_SETTLE 64, as CI runs it, the search at typ took the same word. CI
runs the tune bench at typ alone and the decision bench at every corner.
A tune run took 2.6 minutes with N_SETTLE 64 and 6.5 to 8.6 minutes with
512 (wall time of each run, eight single-threaded runs side by side on
eight cores). The decision bench took 5.5 CPU minutes for the four corners
other than typ on commit 7489537, about 1.4 a corner. In the CI run on
c565678 the tune run took 2.8 minutes and the decision bench 1.3 to 1.6
minutes a corner (section "Bench run times"). The
400 kHz and 2 MHz targets miss because the filter's cutoff is not in
proportion to g over the range (the sense conductance is fixed), and the
master's own net conductance moves its integration the other way at low
settings (signoff/pending, tune:targets_at_typ).

## Release runs

`signoff run --release` holds a configuration to the release bars, where
nothing may be open. It was run once on each configuration, on commit
d718a80 with the layouts and extractions of the CI run, and all five ended
SIGNOFF PASS:

| configuration | verdict | wall minutes |
|---|---|---|
| signoff/klavo.toml | SIGNOFF PASS (22 spec rows, three faults) | 23.4 |
| signoff/klavo_core.toml | SIGNOFF PASS | 0.9 |
| signoff/klavo_dac.toml | SIGNOFF PASS | 0.5 |
| signoff/klavo_bias.toml | SIGNOFF PASS | 0.6 |
| signoff/klavo_cmfb.toml | SIGNOFF PASS | 0.6 |

The rows on signoff/pending are the project's own aims, outside the
specification, so none of them stands in the way of a release. An earlier
release run of signoff/klavo.toml on commit 0264a6f ended SIGNOFF FAIL,
because it was started without `make rtl`, so the three rows whose benches
run klavo_ctrl in Icarus through d_cosim found no build/rtl/klavo_ctrl.vvp.

The tuning loop's rows came after these runs, and no release run has been
made since. signoff/klavo.toml now ends SIGNOFF OPEN in CI, because the own
row tune_decision is open at fast_cold and fast_hot (signoff/pending, with
its three attempts).

## Crossings and mismatch

Before the corners count as closed, the specification asks for each block's
shortest bench to run once, outside CI, at the crossings that its ranges
allow. `design/klavo_crossings.toml` includes the sign-off configuration and
adds nine corners: slow and cold at high supply, fast and hot at low supply,
fast and slow transistors against worst-case and best-case passives, two
skewed crossings at which the ac deck's operating point once failed with the
ADC switch open (ss at 1.32 V and -20 C with best-case passives, and sf at
1.08 V and -20 C with worst-case passives; design notes, "Hold capacitors
that stopped the operating point"), and three hot crossings at low supply
with worst-case passives (ff, sf and fs), where the cutoff at code 127 is
lowest. Passives against transistors are taken at 27 C and 1.2 V, so that
those two corners show the passives alone, while the others hold the
extremes of supply and temperature. The same file holds the op bench and
its printed row, which the sign-off configuration leaves out to keep CI
short.

The figures below are from the schematic, from one run of `make crossings
JOBS=7` outside CI on commit 449f348 (the benches dc, fg, cmfb, noise, trim,
ac and op at these nine corners; 4.1 minutes on 7 cores, exit status 0),
with no transient op in any deck. The dc bench ran with its row's 8
mismatch samples, and the table gives the worst of them. Every block works
at every crossing and meets its row, and the op bench found all 12 of its
operating points at each. The trim search chose the low band at every
crossing, whose top lies between 1043 kHz (fast_hot_1v08_wcs) and 1927 kHz
(slow_cold_1v32_bcs), and holds 1 MHz within 0.54 %. Q keeps 5 % from both
ends of 0.6 to 0.8 at seven crossings. At fast_hot_1v08 with the switch
closed it sits 3.8 % above 0.6, and at slow_cold_1v32 with the switch open
it is 0.7601, just short of 5 % from 0.8, up from 0.757 because the finer
step now trims that crossing to +0.03 % rather than -1.33 %. Both are on
signoff/pending (design notes, "Q centred").

| corner | process | vdd | temp | passives | node DC | fg corner | CMFB phase margin | Q, switch open and closed | noise | trim (band, code) | error after trim | spread before trim | operating points |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_1v32 | ss | 1.32 V | -20 C | wcs | 37.0 mV | 0.276 kHz | 136 deg | 0.748 to 0.760 | 128 uVrms | 1, 55 | +0.03 % | +25.5 % | 12 of 12 |
| fast_hot_1v08 | ff | 1.08 V | 85 C | bcs | 43.2 mV | 0.815 kHz | 112 deg | 0.623 to 0.633 | 171 uVrms | 1, 100 | -0.27 % | -16.1 % | 12 of 12 |
| fast_wcs | ff | 1.2 V | 27 C | wcs | 39.5 mV | 0.548 kHz | 123 deg | 0.707 to 0.718 | 139 uVrms | 1, 85 | +0.22 % | -5.7 % | 12 of 12 |
| slow_bcs | ss | 1.2 V | 27 C | bcs | 33.3 mV | 0.295 kHz | 130 deg | 0.647 to 0.658 | 152 uVrms | 1, 66 | +0.54 % | +13.1 % | 12 of 12 |
| slow_cold_1v32_bcs | ss | 1.32 V | -20 C | bcs | 35.2 mV | 0.334 kHz | 133 deg | 0.663 to 0.674 | 138 uVrms | 1, 48 | +0.38 % | +40.5 % | 12 of 12 |
| slowfast_cold_1v08 | sf | 1.08 V | -20 C | wcs | 36.3 mV | 0.339 kHz | 124 deg | 0.721 to 0.734 | 126 uVrms | 1, 61 | +0.18 % | +17.5 % | 12 of 12 |
| fast_hot_1v08_wcs | ff | 1.08 V | 85 C | wcs | 44.6 mV | 0.679 kHz | 113 deg | 0.689 to 0.700 | 158 uVrms | 1, 118 | -0.20 % | -23.7 % | 12 of 12 |
| slowfast_hot_1v08_wcs | sf | 1.08 V | 85 C | wcs | 30.6 mV | 0.342 kHz | 124 deg | 0.695 to 0.707 | 157 uVrms | 1, 108 | +0.02 % | -20.2 % | 12 of 12 |
| fastslow_hot_1v08_wcs | fs | 1.08 V | 85 C | wcs | 36.0 mV | 0.451 kHz | 121 deg | 0.694 to 0.705 | 159 uVrms | 1, 116 | -0.00 % | -23.1 % | 12 of 12 |

The cutoff at codes 0 and 127 at the crossings, on the extracted core, is in
the table of "The range bit".

The rectify bench solves its operating point at the tolerances of the long
transients, with settle high (design notes, "Long transients at the
floating gates"), so it ran at the six crossings as well, with `signoff sim
design/klavo_crossings.toml rectify --corner ... --schematic` on commit
bc43e44. Every point converged, and one cell's transconductance changed by
-0.21 % (slow_bcs) to +2.60 % (fast_wcs) under the rated tone, against 4 %
either way.

Mismatch at slow_cold was run once on the schematic, outside CI, with `make
mc CORNER=slow_cold JOBS=6` on commit 53edced: 100 samples (seeds 1 to 100)
of the dc bench and of the trim search. `design/klavo_mc.toml` adds the two
sampled trim rows, because the specification's trim rows have no samples
and `signoff sim --samples` resizes only rows that have them.

| figure | min | max | samples that miss |
|---|---|---|---|
| node DC against vdd/2 | 13.8 mV | 56.3 mV | 0 of 100 (limit 100 mV) |
| trim code | 12 | 15 | |
| error after trim | -2.21 % | +2.23 % | 0 of 100 (limit 4 %) |
| spread before trim | +11.5 % | +24.9 % | |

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
simulated from its schematic or its extraction, and the title line says
which, from signoff sim's own closing line in each log (today all four
drawn blocks from their extractions). The figures come from
spec/values.csv in each folder, except the
cutoff at code 64, the band and code of the 1 MHz setting, and Q and the
pass-band gain at the 400 kHz and 2 MHz settings, which no row judges and
which are read from the logs of the ac run with the switch closed (the
deck's and its post-processing's). A missing file, a
missing figure or a line that can't be read stops `make typ` with an error.

THD is taken over one period, from 4 to 14 us into the tone, before the
gates could move under the tone (the own row rectified_f0_shift and `make
rectify-filter` cover that). The
tone starts at 6 us, after settle has released the gates at 5 us. A tone that
runs through the release leaves each gate holding an offset, about 70 mV
differential at slow_cold, which decays only over milliseconds. With this
deck, the sign-off run of the results table gives -56.0 dB at slow_cold.

| target | runs |
|---|---|
| `make trim TARGET=1e6 CORNER=typ` | the trim search through `signoff sim signoff/klavo.toml trim`, printing the code, the error after trim and the spread before it |
| `make mc CORNER=slow_cold` | node DC and the trim search over 100 mismatch samples (`SAMPLES`) on the schematic, from design/klavo_mc.toml |
| `make crossings` | the benches dc, fg, cmfb, noise, trim, ac and op at the crossings of design/klavo_crossings.toml, on the schematic |
| `make shape` | the response at every eighth code of both bands at the five corners on the extracted core (design/klavo_shape.toml), with Q and the pass-band gain of each setting in build/shape/spec/shape/CORNER/shape.csv |
| `make rectify-filter` | the whole filter on the extracted core at typ and slow_cold under 500 mVpp at 100 kHz, from design/klavo_rectify.toml: its cutoff after 4 ms against a run of the probes alone and against .ac (each transient about 36 CPU minutes) |
| `make rectify-mc` | the rectify bench over 20 mismatch samples at fast_cold on the schematic, from design/klavo_rectify.toml |
| `make tune TARGET=1e6 CORNER=typ [SETTLE=512]` | the tuning loop's whole search through `signoff sim signoff/klavo.toml tune`: klavo_ctrl in Icarus through d_cosim at 8 MHz with target_p = 8 MHz / TARGET, the master and the whole filter on the extractions, then the filter's cutoff by .ac at the band and code that it picked (SETTLE 64 is what CI runs) |
| `make comp CORNER=typ SAMPLES=20` | the tuning loop's comparator on its schematic (design/klavo_comp.toml): offset, resolve time, kick and supply current at CORNER, the offset over SAMPLES mismatch samples, and its mean, sigma and worst sample |
| `make core` | draws build/layout/klavo_core.gds, extracts it, prints its wiring capacitance against the budget, and runs our own LU.b and wide-metal check, which fails the target where a rule is broken |
| `make core-png` | the same, then doc/klavo_core_layout.png |
| `make layout` | `make core`, then the same steps for klavo_dac, klavo_bias and klavo_cmfb: draws each into build/layout/, extracts it through design/klavo_layout.toml, merges its parallel fingers and series resistor segments into build/extracted/CELL_merged.spice, prints the wiring capacitance of its outputs and bias lines, and runs our own check |
| `make dac-steps` | the DAC's own design deck at typ on its schematic and on the merged extraction, and the step of every code of both bands from the one against the other (`DAC_STEPS="extracted merged"` adds Magic's own netlist, which takes 6 to 7 minutes where the merged one takes about 20 s) |
| `make layout-png` | the same, then doc/CELL_layout.png for each of the four drawn blocks |
| `make corners` | every bench at every corner, as `signoff run signoff/klavo.toml` |
| `make tables` | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at typ, slow_cold and fast_hot into build/tables/ |
| `make model CORNER=typ` | the model bench through `signoff sim`: block runs, the fitted model against the whole filter at codes 0, 64 and 127, the model's trim over 200 mismatch draws, and the tuning loop's cutoff at 400 kHz, 1 MHz and 2 MHz over 200 draws of the filter and the master |
| `make model-params` | the model bench at the five corners, and its parameters into klavo/model_params/ |
| `make drift` | the model bench at typical devices and supply at -20 and 85 C (design/klavo_drift.toml), and the cutoff's drift after a trim at 27 C |
| `make logic` | klavo_ctrl's self-checking testbench (register and tuning search) and reset test in Icarus, at N_SETTLE 512, 3 and 1 |
| `make flow` | klavo_ctrl through the kit's stock OpenROAD flow (flow/), with the slack at the slow and fast corners |
| `make datasheet` | `make model-params`, `make layout-png`, `make shape`, the thd bench at typ, then the datasheet's plots in doc/ |
| `make rtl`, `make dac-check` | the trim register, and the DAC's own design deck at three corners and eight mismatch seeds (`DAC_NETLIST` names another netlist of the DAC) |

CORNER can name several corners with commas between them. `make trim` hands
TARGET to the search as `--at target=TARGET`, which signoff passes to the
command as SIGNOFF_TARGET, and that wins over the `--target 1e6` of the
configuration. The spread is still taken at band 0 and code 18, the
register's reset and the 1 MHz current at typ, so it means something only
for 1 MHz. The search runs only as the trim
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
| layout/ | klavo_core.py, klavo_dac.py, klavo_bias.py and klavo_cmfb.py, which draw the four blocks with gdstk and the kit's PCells, and plot_core.py, which plots any of them into doc/ |
| benches/ | the sign-off decks, their shared parts, the ADC model and klavo_ctrl's SystemVerilog testbenches (the gate probes of fg.spice and startup.spice are typed by gen_probes.py) |
| rtl/ | klavo_ctrl, the trim register and its tuning search |
| flow/ | klavo_ctrl's settings for the stock OpenROAD flow, its constraints, and flow.py, which runs the flow and times the result |
| klavo/ | the behavioural model and its bench, measurements, trim search, the logic bench's runner, gm/ID tables, tables of signoff sim runs, post-processing, the datasheet's plots, the merge of parallel fingers and series resistor segments in the extractions, and the comparison of the DAC's steps |
| klavo/model_params/ | the model's parameters at each corner, written by `make model-params` (do not edit) |
| signoff/ | the locked limits, the configuration of the whole filter (models), one configuration (analog) for each drawn block, and the pending list |
| design/ | configurations for runs outside CI (the crossings, the mismatch run, the drift over temperature, the whole filter under the rated tone and the response over both bands), and the one that `make layout` extracts the drawn blocks through |
| doc/ | the datasheet, the design review table and the design notes |
| tests/ | pytest tests; their inputs are in tests/cases/, and the planted faults' patches in tests/faults/ |

## Operating points

Every deck now finds its operating point without ngspice's transient
fallback. Each sets `optran 1 1 1 0 0 0`, which keeps Newton, gmin stepping
and source stepping and switches the pseudo-transient off, so an operating
point that does not converge stops the run, and each log says "operating
points: no transient op". Before, the decks allowed a 20 ms pseudo-transient
in 2 us steps as the last resort, which was slow and could hand on a state
with a floating gate a few millivolts off its line. It was reached in the
runs with the ADC switch open, because the ADC model's hold nodes then had no
DC path at all. The ADC model (benches/adc_load.spice, a bench part) now has
1 TOhm across each hold capacitor, and 0.1 TOhm gave the same figures. The
operating points of the IP itself still come from gmin stepping, which ends
in a full Newton solve at the real settings. Node sets on the bias lines
made Newton converge alone at typ and fast_hot but not at slow_cold, so they
were left out.

At two skewed crossings (ss at 1.32 V and -20 C with best-case passives, sf
at 1.08 V and -20 C with worst-case passives) the operating point still
failed with the switch open, because the kit's cap_cmim puts 55 mOhm in
series with each hold capacitor, 13 decades above the hold node's own DC
conductance, and the solve kept only about three digits of that node. The
ADC model now takes its hold capacitors from the kit's MIM card itself,
without that resistor (design notes, "Hold capacitors that stopped the
operating point"). The op bench (benches/op.spice, run by `make crossings`
and listed in design/klavo_crossings.toml alone) solves the circuit that
every deck of the whole filter shares at codes 0, 64 and 127, switch open
and closed, settle low and high. On commit 7e3fc01 all 12 points converged,
each through gmin stepping and none through source stepping, at the five
corners and the six crossings on the extraction (`signoff sim
design/klavo_crossings.toml op --corner ...`, 1.0 minute on 3 cores for all
eleven), and at the five corners on the schematic; the largest distance of
an integrating node from vdd/2 at any point was 27.9 mV (slow_hot, code 127,
settle high).

A failed analysis leaves the vectors and measures of the one before it in
reach, so after the failure above the ac deck still printed f0_code64_khz
with the code-0 value and gain_400khz_db as a whole vector. Each deck now
starts every analysis with no plot but const, checks that the analysis made
its vectors before it prints or writes anything, and otherwise prints an
error line and quits. klavo.spice refuses a log in which an analysis failed
and names the figures printed after it, and klavo.benchpost checks the
deck's log before it reads any file (design notes, "Figures printed after a
failed analysis").

The long-transient decks (rectify, rectify-filter) converge device currents
to 0.1 pA at reltol 1e-6, which an operating point with settle low can't
meet, so they solve theirs with settle high and release the gates at 5 us
(design notes, "Long transients at the floating gates"). The rectify
bench's point converged at the five corners and the six crossings, and the
rectify-filter deck's at typ and slow_cold, where it runs.

The ac figures that had used the fallback moved a little: at slow_cold with
the switch open the cutoff at code 0 went from 177.0 to 180.2 kHz and Q from
0.787 to 0.789, and at typ Q went from 0.737 to 0.738 (runs of the ac bench
on the previous cells before and after the change). Every other figure of
the ac, tran, thd, idd, dc, fg, noise, cmfb and rectify benches at typ, and
of ac and thd at slow_cold, agreed within 0.1 %. The minutes a run, from
`signoff sim` of one bench at one corner on the previous cells, before and
after:

| bench | corner | before | after |
|---|---|---|---|
| ac | typ | 1.8 | 0.5 |
| ac | slow_cold | 4.4 | 0.7 |
| tran | typ | 2.7 | 2.5 |
| thd | typ | 3.9 | 2.9 |
| thd | slow_cold | 3.2 | 2.8 |
| idd | typ | 1.7 | 1.1 |

## Bench run times

The CI run on commit c565678 (`bash .ci/run` in a fresh clone with an empty
HOME, timed with bash's `time`) took 18.2 minutes on 8 cores and 112 CPU
minutes (110.3 user and 1.9 system), pytest, `make layout`, `make
dac-steps` and the five configurations included, inside the 30 minutes and
150 CPU minutes that CI may take. signoff/klavo.toml ended SIGNOFF OPEN (23
of 24 spec rows, tune_decision open and pending, three faults caught), and
signoff/klavo_core.toml, klavo_dac.toml, klavo_bias.toml and
klavo_cmfb.toml each SIGNOFF PASS with zero DRC errors and an LVS match on
all four drawn blocks, its one locked row met and, for the core, its layout
fault caught. signoff's spec check of signoff/klavo.toml took 12.6 minutes
and its faults 1.9 minutes.

Two CI runs before it passed but went over: on commit 8151bd2, with the
tuning loop in place, 31.4 minutes and 164.7 CPU minutes, and on 6179b39,
with the startup bench's clock mended, 34.9 minutes and 187.5 CPU minutes,
on a machine that ran about 30 % slower that day (the rectify bench, which
neither change touched, took 3.8 to 4.5 minutes a run against 3.3 to 3.9 in
the run on c565678). The design notes, "The startup bench's clock" and "Run
time of the clocked transients", give what was cut and how each figure
moved.

Each configuration's minutes in the run on c565678, from bash's `time`
around `signoff run`, which `make signoff` prints after each verdict. The
four block configurations run side by side after signoff/klavo.toml, so
together they took 1.6 minutes of wall time:

| configuration | wall minutes | CPU minutes | what it ran |
|---|---|---|---|
| signoff/klavo.toml | 14.6 | 99.5 | every bench at every corner, and the three faults |
| signoff/klavo_bias.toml | 1.3 | 2.6 | DRC, LVS and pex of the four drawn blocks, and the fg bench at three corners |
| signoff/klavo_cmfb.toml | 1.3 | 2.1 | the same checks, and the cmfb bench at three corners |
| signoff/klavo_core.toml | 1.6 | 3.0 | the same checks, the fg bench at three corners, and the layout fault |
| signoff/klavo_dac.toml | 1.3 | 2.7 | the same checks, and the trim bench at three corners |

The minutes below are one run of each bench in the sign-off runs of
signoff/klavo.toml on 6179b39 and on c565678, with 8 runs side by side,
from the start of each run's command to the last file written in its run
folder. The flow uses two cores, and every other run one.

| bench | minutes a run, 6179b39 | minutes a run, c565678 | runs in sign-off | minutes in all, 6179b39 | minutes in all, c565678 |
|---|---|---|---|---|---|
| rectify | 3.8 to 4.5 | 3.3 to 3.9 | 5 | 21.0 | 17.7 |
| tran | 5.6 to 6.5 | 2.6 to 3.1 | 5 | 30.6 | 14.5 |
| thd | 6.5 to 7.3 | 2.3 to 2.7 | 5 | 34.2 | 12.9 |
| model | 2.1 to 2.8 | 1.8 to 2.3 | 5 | 12.5 | 10.6 |
| ac | 1.1 to 1.7 | 0.6 to 1.0 | 11 | 15.3 | 8.6 |
| tune_decision | 1.7 to 2.2 | 1.3 to 1.6 | 5 | 10.1 | 7.2 |
| dc | 0.2 to 0.3 | 0.1 to 0.2 | 40 (5 corners, 8 samples) | 9.3 | 6.1 |
| startup | 0.3 to 0.4 | 0.2 to 0.3 | 15 (5 corners, 3 samples) | 5.0 | 3.5 |
| tune | 3.2 | 2.8 | 1 | 3.2 | 2.8 |
| flow | 2.8 | 2.5 | 1 | 2.8 | 2.5 |
| trim | 0.4 to 0.5 | 0.3 to 0.4 | 5 | 2.3 | 1.9 |
| idd | 2.7 | 1.7 | 1 | 2.7 | 1.7 |
| fg | 0.4 to 0.5 | 0.3 | 5 | 2.5 | 1.6 |
| noise | 0.4 to 0.6 | 0.3 | 5 | 2.7 | 1.6 |
| cmfb | 0.2 to 0.3 | 0.1 to 0.2 | 5 | 1.2 | 0.8 |
| logic | 0.2 | 0.1 | 1 | 0.2 | 0.1 |

thd, tran, ac and the benches with a code search (tune_decision, noise,
fg, idd) fell by more than the machine's own change, which the rectify
and model benches show (15 and 16 %). On 8151bd2 the startup bench had
taken 48.7 minutes in all, 3.3 minutes a run.
