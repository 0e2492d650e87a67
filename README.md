# Klavo

Klavo is a trimmable second-order Gm-C low-pass filter for IHP SG13G2 at
1.2 V (1.08 to 1.32 V, -20 to 85 C). It band-limits the echo channel of an
ultrasonic ranging chip ahead of that chip's ADC. A 7-bit code tunes its
cutoff from below 400 kHz to above 2 MHz, and a trim search sets it to 1 MHz.

The transconductors are Nauta's six-inverter cells built from floating-gate
inverters with split NMOS and PMOS gates. Each gate couples to its signal
through a cap_cmim and to its own bias line through a second one, and finds
its DC on that line through a weak-inversion MOS pseudo-resistor. A 7-bit
PMOS current DAC feeds a diode-connected replica inverter, which sets the
bias lines vbn and vbp, so tuning needs no tunable supply. A CMFB with rppd
sense resistors steers the vbp diode.

```
                  .--[Gm3]--.
                  |         |
 in --[Gm1]--->---+--- A ---+--[Gm2]--->---+--- B ---> out --> ADC
                       |     ^             |     |
                      C_A    '----[Gm4]----'    C_B

 iref --> klavo_dac --itune, ipr--> klavo_bias --vbn, vbp, vprn, vprp--> every Gm cell
          d0 ... d6                    ^ settle    ^ correction into vbp
                                                klavo_cmfb <-- senses A and B
```

## Results

Every figure below is from the schematic (no block is drawn yet) and comes
from one sign-off run, `signoff run signoff/klavo.toml` (verdict SIGNOFF
OPEN), at the five corners of the specification. "Worst" is the worst corner,
with the mismatch samples where the row has them.

| row | limit | typ | worst (where) | status |
|---|---|---|---|---|
| main function: gain at 100 kHz over 4 MHz, whole filter in a transient | at least 20 dB | 23.8 dB | 22.8 dB (fast_hot) | met |
| start-up: supply ramp until every node stays within 100 mV of vdd/2 | at most 1 ms | 0 ms | 0 ms (every corner, 3 samples) | met |
| cutoff at code 0, switch open and closed | at most 400 kHz | 175 to 179 kHz | 232 kHz (fast_cold, open) | met |
| cutoff at code 127, switch open and closed | at least 2 MHz | 2.93 to 3.00 MHz | 2.23 MHz (slow_hot, closed) | met |
| Q at the 1 MHz setting, switch open and closed | 0.6 to 0.8 | 0.71 to 0.73 | 0.665 to 0.774 (slow_cold, open) | met |
| cutoff error after trim | within 4 % | 0.46 % | -1.16 % (fast_hot) | met |
| cutoff spread before trim (printed) | none | 0.46 % | -23.8 to +29.5 % | printed |
| THD, 500 mVpp at 100 kHz, switch clocked | at most -32 dB | -63.9 dB | -52.8 dB (slow_cold) | met |
| input noise, 10 kHz to 1 MHz, switch closed | at most 200 uVrms | 144 uVrms | 181 uVrms (fast_hot) | met |
| supply current at the 1 MHz setting | at most 200 uA (typ) | 139 uA | | met |
| floating-gate corner, codes 0, 127 and the 1 MHz setting | at most 5 kHz | 0.52 kHz | 1.56 kHz (fast_hot) | met |
| node DC against vdd/2, codes 0, 64, 127, 8 samples | at most 100 mV | 28 mV | 45.6 mV (slow_hot, sample 6) | met |
| CMFB phase margin, codes 0 and 127 | at least 45 deg | 118 deg | 113 deg (fast_hot) | met |
| model against transistors | within 3 % | | | pending: no model yet |
| logic bench, reset test, flow | 0 failures, 0 unknowns, no violation, slack at least 0 | | | pending: not built yet |
| stretch: THD at typ | at most -40 dB | -63.9 dB | | met |
| stretch: range at typ | 250 kHz to 3 MHz | 175 kHz to 2.93 MHz | | low end met, high end missed |
| own: cutoff shift under 500 mVpp (one cell, after the pseudo-resistors settle) | at most 4 % | 23 % | 30.6 % (slow_cold) | pending |
| own: floating gate against its line 20 us after settle falls | at most 5 mV | 1.4 mV | 4.6 mV (fast_hot, sample 1) | met |
| own: settling after a code load to 0, 127, 18 | at most 1 ms | 1.5 us | 2 us (slow_hot) | met |

In the same run the ac bench prints the pass-band gain at the ends of the
tuning range, -1.2 dB at the 400 kHz setting and +0.3 dB at the 2 MHz setting
at typ, and the noise bench splits its total by block: the transconductors
give 134 uVrms and the pseudo-resistors 51 uVrms at typ, 155 and 91 uVrms at
fast_hot. The own rows come from the project's design review.

The rows still open, with their reasons, are in `signoff/pending`, which CI
prints after every run.

## Set-up

Two commands do all the set-up on a fresh machine of this project's kind
(ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and the
`signoff` command come with the machine):

```
make typ      # installs the Python packages, then runs the whole filter at typical
make check    # the tests: pytest, then signoff run on every configuration in signoff/
```

`make typ` simulates the whole filter at typical and prints the cutoff at
codes 0, 64 and 127, Q at the 1 MHz setting, THD, noise and supply current.
Other targets: `make tables` (gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at
typ, slow_cold and fast_hot into build/tables/), `make trim TARGET=1e6
[CORNER=typ]` (the trim search, printing the spread before trim and the
error after it), `make corners` (every bench at every corner), `make mc
CORNER=slow_cold` (node DC over 100 mismatch samples), `make rtl` and
`make dac-check`.

## Tools

- ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (the trim register
  runs in ngspice through d_cosim), Python 3.11 with numpy, scipy, matplotlib,
  pytest and gdstk.
- `signoff`, the project's sign-off command. `make check` runs it on every
  configuration in signoff/. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails
  is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block (klavo_cap is typed out by gen_klavo_cap.py beside it) |
| benches/ | the sign-off decks, their shared parts and the ADC model |
| rtl/ | klavo_ctrl, the trim register |
| klavo/ | measurements, trim search, tables, bench runner and post-processing |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review table and design notes |
| tests/ | pytest tests; their inputs are in tests/cases/ |

## Bench run times

One whole `signoff run signoff/klavo.toml` took 15.5 minutes on 8 cores
(121 CPU minutes). Minutes of one run of each bench at one corner:

| bench | minutes | runs in sign-off |
|---|---|---|
| startup | 4.2 to 5.0 | 15 (5 corners, 3 samples) |
| ac | 0.4 to 4.1 | 11 |
| thd | 2.8 to 3.2 | 5 |
| tran | 2.4 to 3.2 | 5 |
| idd | 1.2 | 1 |
| rectify | 1.0 to 1.1 | 5 |
| noise, fg | 0.1 to 0.3 | 5 each |
| dc | 0.1 | 40 (5 corners, 8 samples) |
| trim, cmfb | 0.1 to 0.2 | 5 each |
