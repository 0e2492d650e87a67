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

Every figure below is from the schematic (no block is drawn yet), from the
sign-off run `signoff run signoff/klavo.toml` of this commit, unless the run
column says otherwise. "Worst" is the worst corner of the five, with the
mismatch samples where the row has them.

RESULTS_TABLE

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

BENCH_TIMES
