Design review
=============

The plan was reviewed before any circuit work by reviewers who saw only the
requirements and the plan, and a second set of cases came from a later
reading of the plan. Each finding below keeps its failing case, how serious
it was, what was done about it and the bench or run that now covers it.
Figures named here come from the runs listed in the README's results table,
which name whether they were taken on the schematic or on the extracted core.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - One pseudo-resistor gate bias cannot serve both bias lines
     - vbn and vbp move by about 0.27 V over the code, so a fixed gate bias
       moves the corner by decades (6 to 16 kHz at code 0)
     - blocking
     - vprn and vprp come from replicas of the pseudo-resistor, one with its
       source on vbn and one on vbp. The replica is 200 fingers of the very
       device that sits on each gate, because a narrow device does not scale
       with its width (see the design notes).
     - ``fg`` bench, every corner, codes 0 and 127 and the 1 MHz setting
       (``fg.corner_0_khz``, ``corner_127_khz``, ``corner_setting_khz``)
   * - 2
     - The noise budget missed the pseudo-resistor tails and under-counted
       the inverters
     - 48 gates at kT/C_T, each referred to the input by about 1/k
     - blocking
     - C_T near 1.3 pF a gate, corner window of a few hundred Hz. The noise
       bench splits the total by block from ngspice's per-device totals.
     - ``noise`` bench, every corner; breakdown (``noise_transconductors_uvrms``,
       ``noise_pseudo_resistors_uvrms``, ``noise_cmfb_uvrms``) printed by
       every run, read at typ and fast_hot
   * - 3
     - The DC path that holds the node offsets also damps the integrators
     - sense conductance of 0.16 to 0.28 g drops Q to 0.52 to 0.57
     - blocking
     - rppd sense resistors of 0.12 g a cell; inverters 4 and 5 are 1.4
       times inverters 3 and 6, so each cell's negative output conductance
       cancels its share. Q is taken from the full response.
     - ``dc`` bench (8 samples, codes 0, 64, 127) and ``q_1mhz`` at every
       corner; ``ac.gain_400khz_db`` and ``ac.gain_2mhz_db`` give the
       pass-band gain at the ends of the tuning range
   * - 4
     - The tuning range is about 9.7:1, not 12:1
     - N_base 4 puts code 127 below 2 MHz at slow_hot
     - blocking
     - N_base 2, 1 MHz near 20 units
     - ``f0_code0`` and ``f0_code127`` at every corner; the trim tests use the
       law f0 = a (code + b)^p with b 2 and 3; the model's trim over 200
       mismatch draws at every corner (model bench), which holds 4 % at
       1 MHz and 2 MHz but shows the coarse step at 400 kHz (design notes)
   * - 5
     - Settling after power-up or a code load takes many time constants
     - a weak-inversion pseudo-resistor recovers a 0.2 V step in several ms
     - blocking
     - klavo_ctrl holds settle high through reset and for 512 clock cycles
       after each load; settle turns every pseudo-resistor into a switch
     - ``startup`` bench, 3 samples at every corner, with code loads to 0,
       127 and 18 after power-up
   * - 6
     - A long start-up transient would not fit CI
     - 5 ms with the 10 MHz switch clocked
     - major
     - the start-up bench keeps the ADC switch static, and its register clock
       is a digital node whose edges reach the logic as events, at no cost in
       time points (design notes, "The startup bench's clock")
     - bench minutes recorded in the README

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 7
     - The pseudo-resistors rectify the signal and raise the cutoff at the
       rated input level
     - 500 mVpp at 100 kHz swings each gate by about 60 mV; a weak-inversion
       device with a fixed gate only conducts evenly for small signals, so
       the gates' mean moves and every inverter draws more current
     - blocking
     - Every gate now has a complementary pair, an NMOS and a PMOS device
       each at half of the old current, so its DC path conducts
       2 I0 sinh(v / U_T). The cell's rise fell from 16 to 31 % to at most
       2.9 % over the corners (design notes, "Rectification in the
       pseudo-resistors").
     - ``rectify.g_shift_pct``, own row ``rectified_f0_shift``; the whole
       filter under the rated tone in ``make rectify-filter``
   * - 8
     - The assembled core is never drawn, checked or extracted
     - a swapped B+ and B- at Gm4's input passes every check on the leaves
     - blocking
     - klavo_core itself is the drawn block, with its own analog
       configuration (DRC, LVS, fg_corner_core), and every bench of the
       whole filter simulates its extraction. The planted fault
       ``gm4_inputs_crossed`` swaps B+ and B- at Gm4's input in the layout
       script.
     - ``signoff run signoff/klavo_core.toml`` (LVS, and the fault's LVS
       failure); every row of ``signoff run signoff/klavo.toml``
   * - 9
     - The start-up figure can't see floating gates that have not settled
       after a code load
     - a short settle pulse leaves every gate off its line while the nodes
       still sit near vdd/2
     - major
     - The register is specified for a 2 to 10 MHz clock, which gives 51 to
       256 us of settle. The start-up bench runs the fastest clock, steps
       the code to 0, 127 and 18 and measures every floating gate against
       its own bias line 20 us after each release.
     - ``startup.gate_release_mv`` and ``startup.step_settle_ms``, own rows
       ``gate_release`` and ``code_step``

Later changes to the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 10
     - Settle through the pseudo-resistors fails at the ends of the range
     - at slow_cold and code 127 the PMOS pseudo-resistors cannot conduct
       with their gates at ground (gates 110 mV off after a load); with long
       pseudo-resistors the release itself kicks the gates by 30 mV
     - blocking
     - settle now drives small switches on every floating gate, so klavo_gm
       and klavo_core gain a settle port and klavo_bias loses its own; vprn
       and vprp stay on their replicas
     - ``startup.gate_release_mv`` at every corner with 3 samples
   * - 11
     - The pseudo-resistor replica falls into triode at fast_hot
     - a 6 um long device passes nanoamps at VGS = 0, so the gate corners
       reach 4.9 kHz and the noise 229 uVrms
     - blocking
     - 36 um long pseudo-resistors and the core scaled by 1.25
     - ``fg`` and ``noise`` at fast_hot

Review of the drawn-core stage
------------------------------

The plan for drawing and extracting the core was reviewed once more against
the budgets and the sign-off set-up. Its findings keep the review's own
numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 7
     - The core's schematic can't be read without its children
     - with klavo_core listed in place of klavo_gm and klavo_cap, signoff
       finds no .subckt klavo_gm and LVS can't run
     - blocking
     - klavo_gm and klavo_cap stay listed as schematic cells, and klavo_core
       gets its layout in a [[cell]] entry of its own
     - ``signoff run`` on signoff/klavo.toml and signoff/klavo_core.toml
   * - 8
     - The analog configuration can't run its row
     - the fg bench needs the DAC, bias and CMFB, which a configuration
       listing klavo_core alone does not have
     - blocking
     - signoff/klavo_core.toml lists all five leaf cells, and only klavo_core
       is drawn
     - fg_corner_core in ``signoff run signoff/klavo_core.toml``
   * - 9
     - The floating-gate probes vanish on the extracted core
     - the extraction is flat, and probes built from ngspice variables
       inside klavo_lpf are not mapped, which voids five rows
     - blocking
     - fg.spice and startup.spice place the core, DAC, bias and CMFB at the
       top and spell every gate probe out (typed by benches/gen_probes.py,
       with a test that the decks match it). A symmetry in the core left 12
       gate nets unnamed in the extraction, so every gate is also labelled
       in the layout (see the design notes)
     - fg and startup on the extraction at every corner, in
       ``signoff run signoff/klavo.toml``
   * - 10
     - The CI time left for this stage was overstated
     - whole runs took 12 to 15.5 minutes, with start-up alone at 63 to 75
       CPU minutes
     - major
     - a start-up run now takes about 1.2 minutes instead of 4; the faults
       aim at the fg bench and at LVS. With the tuning loop the whole run
       went over its 30 minutes and 150 CPU minutes (CI runs on 8151bd2 and
       6179b39); the startup bench's clock is now a digital node, the code
       search alters the code sources instead of resetting, the clocked
       transients start their ADC clock at 4 us and stop at 20 us, and the
       DAC fault aims at the trim bench (design notes, "The startup bench's
       clock" and "Run time of the clocked transients")
     - bench minutes in the README, from the run named there
   * - 11
     - A blanket 10 % margin on the schematic can't be met for Q
     - 10 % inside 0.6 to 0.8 is narrower than the schematic's own spread
     - minor
     - each row keeps only the share that the extraction budget needs (Q
       within 0.61 to 0.784, noise at most 196 uVrms, f0 at code 127 at
       least 2.09 MHz on the schematic). The extraction took more than its
       3 % on node A (4.8 %, now 5.1 % with the smaller C_A); what that costs each row is in the README
     - q_1mhz, noise and f0_code127 on the schematic (``signoff sim
       --schematic``) and on the extraction (``signoff run``)

Review of the plan beyond the specification
-------------------------------------------

With every row of the specification met, the plan for the work beyond it
(pseudo-resistors at the rated signal, the rest of the filter drawn, and
master-slave tuning) was reviewed once more by reading and hand
calculation. Its findings keep the review's own numbers. Parts that are not
built yet name the step of the plan that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 12
     - A complementary pair at the full replica current doubles each gate's
       conductance
     - 2 I0 sinh(v / U_T) has twice the small-signal conductance of one
       device, which would put the corner near 3.1 kHz at fast_hot and the
       noise at the 200 uVrms limit
     - blocking
     - each device of the pair carries half of the old current (the ipr
       mirrors divide by 12 instead of 6), so the pair's conductance stays
       I0 / U_T
     - ``rectify``, ``fg`` and ``noise`` at every corner with the pair
   * - 13
     - The tuned cutoff's budget does not close with a 7-bit linear DAC
     - at 400 kHz the code step is 13 to 16 % of the cutoff, and at
       fast_cold and 1 MHz it is 5 %
     - blocking for the tuning loop
     - the range bit band makes every DAC unit a quarter as large, and
       the trim search and the benches' code search take the low band
       wherever its top reaches the target. The 1 MHz setting is in the low
       band at every corner and crossing. klavo_ctrl's search picks the band
       first and ends with a centring trial against a threshold 0.55 %
       higher, so it lands on the nearer code
     - the model's trim over 200 draws at 400 kHz, 1 MHz and 2 MHz
       (``model.mc_misses``, 0 at every corner, worst 2.21 % at 400 kHz at
       fast_cold in ``make model-params`` on commit 449f348); ``trim.error_pct``
       at every corner. For the loop, ``make tune`` at 8 MHz on the tree of
       commit 51ae1d3: +0.52 % at 1 MHz at typ and -1.86 to +1.56 % at the
       other corners, but +25.9 % at 400 kHz and -7.9 % at 2 MHz at typ
       (pending), and the model's loop over 200 draws at typ (``make model``
       on commit 51ae1d3: worst 3.65 % at 1 MHz, 3.60 % at 2 MHz, 23.8 % at
       400 kHz); ``tune.error_pct`` at typ and ``tune_decision.sign_change``
       at every corner in CI
   * - 14
     - The circuit faults stop being caught once the DAC and bias are drawn
     - replica_fingers and dac_bit6_weight patch only schematics, which the
       benches no longer read once those blocks have layouts
     - blocking once those blocks are drawn
     - dac_bit6_weight now patches layout/klavo_dac.py as well (each full
       row of bit 6 keeps one unit, the rest become dummies) and rebuilds
       with `make layout`, so the extraction loses the 48 units too.
       replica_fingers now patches layout/klavo_bias.py as well
       (REPLICA_FINGERS 10, one row for each replica) and rebuilds with
       `make layout`, so the extraction's replicas shrink with the
       schematic's. dac_bit6_weight must now fail trim_error, whose bench
       takes a fifth of the ac bench's time (design notes, "Run time of
       the clocked transients")
     - the faults check of ``signoff run signoff/klavo.toml`` in the CI run
       named in the README's results table, which catches both on the
       rebuilt layouts
   * - 15
     - The trim row is judged on the core's schematic
     - the trim bench includes cells/klavo_core.spice itself, so it
       simulates the schematics of klavo_gm and klavo_cap, not the
       extraction
     - blocking for trim_dac; the docs overstated
     - the AC fixture no longer includes the core, and the trim bench lists
       klavo_core, klavo_dac, klavo_bias and klavo_cmfb, so it takes the
       core and the DAC from their extractions in $SIGNOFF_NETLIST. The mc,
       crossings, drift and rectify-filter targets take the benches from
       signoff/klavo.toml, so they follow. The model bench already listed
       klavo_core
     - ``trim.error_pct`` on the extractions in ``signoff run
       signoff/klavo.toml``, and trim_dac in ``signoff run
       signoff/klavo_dac.toml``, met on the layouts of every block
   * - 16
     - A DAC drawn as unit stacks would not match its schematic
     - each weight is one stack with ng = k and one middle net, and LVS
       never merges series devices
     - major for the DAC's LVS
     - the array joins each weight's middle nodes on a track of their own,
       so the upper and lower devices of a weight are each parallel and
       merge into the schematic's two. The schematic is unchanged
     - LVS in ``signoff run signoff/klavo_dac.toml``: 58 devices and 13
       ports match

A sense conductance that follows the setting
--------------------------------------------

The sense resistors are fixed, so the filter is a Butterworth section at
the 1 MHz setting alone, and Q and the pass-band gain follow the code. A
plan to switch the sense resistors in octave steps decoded from the code
was reviewed by hand and with the behavioural model at each corner's
fitted parameters, with no transistor runs. None of it is built. Q and the
gain over the range are stated in the datasheet instead, and the stepped
sense stays a later option under the constraints below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 17
     - The plan's Q formula was half as sensitive as the circuit
     - node A carries three cells' sense conductance, so G_A = 3 eps g and
       Q = 0.70 sqrt(1 + eps + 3 eps^2) / (1 + 3.49 eps). The -1.3 dB at
       the 400 kHz setting gives eps = 0.119 and Q = 0.53, as measured,
       where the old formula gave 0.58. A residual of 0.05 spans Q 0.61 to
       0.83 at typ
     - would block any Q row over the range
     - not built. The plan carries the corrected formula, and a stepped
       sense would have to hold eps within about -0.017 to +0.026 of each
       corner's 1 MHz value
     - ``ac.q_400khz``, ``q_2mhz``, ``gain_400khz_db`` and
       ``gain_2mhz_db`` at every corner, and ``make shape`` for the
       datasheet's plot
   * - 18
     - Octave steps of itune do not follow g, and the 1 MHz setting falls
       in different steps at different corners
     - g rises 1.42 to 1.49 times per octave of current, and the 1 MHz
       current spans 14 (fast_cold) to 29 (slow_hot) band 0 units, across
       a power of two. At fast_cold no code meets both the trim and Q
     - would block q_1mhz or trim_error
     - not built. A selector, if built, is a register field chosen from
       the target, never decoded from the code
     - nothing is built to test; ``ac.band_1mhz`` and ``ac.code_1mhz`` at
       every corner show where the 1 MHz setting falls (band 1, codes 55 to
       113 in the CI run on b20eafb), which a selector would have to follow
   * - 19
     - A selector decoded from the code makes the code law non-monotonic
     - at each step edge the cutoff falls (typ, code 13 to 14: 985 to
       861 kHz), so the bisection of find_code.ctl, the trim fit and the
       loop's successive approximation land in the wrong step (slow_hot,
       code 39, Q 0.585)
     - would block q_1mhz, trim_error and the loop
     - not built. A selector would be held during every code search
     - nothing is built to test; the code law the searches rely on is
       monotonic in both bands (``make dac-check``, ``monotonic = 1`` and
       ``low_monotonic = 1`` at three corners and eight seeds), and the
       trim tests hold the search to it
   * - 20
     - Doubling the sense at the top shrinks the range
     - at code 127 the cutoff falls 9 to 15 % (slow_hot, 2264 to
       1998 kHz), and the segments' own capacitance takes it to 1965 kHz
     - would block f0_code127
     - not built. The range rows would keep the setting that they are
       measured at
     - ``ac.f0_code127_khz`` at every corner
   * - 21
     - The model keeps one sense conductance for every code
     - modelbench.py averages G_s over its fit codes, so against a stepped
       circuit the model's cutoff would be 10 to 39 % off
     - would block model_f0
     - not built. The model would learn G_s per step
     - ``model.f0_error_pct`` at every corner

Findings from later runs
------------------------

Failures met when the benches ran at crossings outside the project's set,
and when their long transients were run again at tighter simulator
settings.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 22 18

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 22
     - With the ADC switch open, the operating point can fail at a skewed
       crossing, and the ac deck then printed figures of the analysis
       before
     - ss at 1.32 V and -20 C with best-case passives (schematic: the first
       op and codes 0, 64 and 127) and sf at 1.08 V and -20 C with
       worst-case passives (extraction: the 400 kHz setting): Newton, gmin
       and source stepping all failed at the hold node, whose few pS sat
       beside the 18 S of cap_cmim's series resistor; f0_code64_khz came
       out as the code-0 value and gain_400khz_db as a whole vector
     - blocking for every row with the switch open at those crossings
     - the ADC model's hold capacitors come from the kit's MIM card without
       the series resistor; every deck checks that each analysis ran before
       it prints and stops otherwise, and klavo.spice and klavo.benchpost
       refuse a log with a failed analysis (design notes, "Hold capacitors
       that stopped the operating point" and "Figures printed after a failed
       analysis")
     - ``make crossings`` (both crossings added, with the op bench);
       ``signoff sim design/klavo_crossings.toml op`` at the five corners
       and six crossings; tests/cases/ngspice_failed_analysis.log in the
       tests of klavo.spice and klavo.benchpost
   * - 23
     - The gates' drift in a long transient was set by the simulator, not
       the circuit
     - with the probes alone the whole filter's cutoff rose 2.0 % (typ) and
       2.7 % (slow_cold) over 6 ms; the rectify figure at fast_cold read
       2.94, 2.50, 2.59, 2.88 and 2.67 % as reltol and the step changed.
       With abstol at 1 nA a pseudo-resistor's 25 pA was never checked by
       Newton, and what was left of it at each step stayed on the gate
     - major: the rectify row and the README's figures under the rated tone
       were not converged
     - the long-transient decks converge device currents to 0.1 pA at
       reltol 1e-6, from an operating point solved with settle high, which
       is the only one that converges that tightly (design notes, "Long
       transients at the floating gates"); the start-up deck was shown
       converged as it stands
     - rectify at typ and fast_cold with the step halved and the tolerances
       tightened; ``make rectify-filter`` likewise at typ and slow_cold;
       startup at typ and fast_hot; ``make rectify-mc`` (20 samples at
       fast_cold)
   * - 24
     - The pseudo-resistor replicas have no headroom left at the ends of
       the range, so the top of the range can't be raised by a larger DAC
       unit
     - at slow_cold and code 127 the vprp sink has 27 mV and the source on
       the NMOS replica's drain 36 mV, against about 90 mV for saturation;
       at fast_hot the NMOS replica's VDS is 8 mV (code 0) to 63 mV (code
       127), against about 120 mV. A unit 23 % larger meets the aim of
       2.2 MHz at code 127 at every crossing but takes the slow_cold figures
       to 10 and 11 mV
     - minor: every row holds, but the aim for the top of the range is
       missed (2036 kHz at ff, 1.08 V, 85 C with worst-case passives)
     - none yet. No size of the replica's follower serves both slow_cold
       and fast_hot, and vprp is pinned by vbp, which only wider inverter
       PMOS would raise (design notes, "The top of the range against the
       headroom at slow_cold"); both aims stay on the pending list for the
       redrawn bias block and core
     - study deck with iref scaled at the five corners and nine crossings;
       ``signoff sim design/klavo_crossings.toml ac`` on commit 449f348
   * - 25
     - The low band's switch leaked into the DAC's reference in band 0
     - off in band 0, the 24 um by 0.5 um switch of the 48 extra diode
       units fed the reference node, and itune at code 127 fell 1.3 % at
       fast_hot
     - minor: 0.6 % off the cutoff at code 127 at the hot crossings
     - the switch is now 4 um by 2 um and the ipr switch 0.5 um by 2 um;
       what is left, 0.45 % at fast_hot, is the extra units' gate leakage
       (design notes, "The DAC's low-band switch leaked into the
       reference")
     - the DAC alone at code 127 at fast_hot, typ and slow_cold; ``make
       dac-check`` in both bands
   * - 26
     - The drawn DAC's extraction would make every bench of the whole
       filter about three times slower
     - Magic writes each of the 558 unit fingers and every switch finger as
       its own device, 836 MOS against the schematic's 58; the tran bench
       at typ took 511 s with the DAC typed out finger by finger against
       170 s with its schematic
     - blocking for the CI time budget
     - each weight's fingers share their middle and steer nets, so `make
       layout` merges the exactly parallel fingers of Magic's netlist into
       one device with ng fingers, keeping every wiring capacitance, and
       the configurations simulate that netlist through the DAC's
       `extracted` key. The core is not merged, because the model's
       capacitance with ng differs from that of separate fingers (design
       notes, "The unit fingers slowed every bench"). The bias block's
       1,046 fingers, 800 of them in the pseudo-resistor replicas, are
       merged the same way into 26 devices, which took the fg bench at typ
       from 73 s to 33 s with the same figures
     - lvs and pex of klavo_dac and klavo_bias in every configuration;
       ``make dac-steps``, and ``make dac-steps DAC_STEPS="extracted
       merged"`` for Magic's own netlist against the merged one
   * - 27
     - The comparator's preamplifier lags the master's ramp
     - the preamplifier follows its input about 20 ns late, so a decision on
       the moving output sees it 2 % early at p = 8 and 4 % early at p = 4,
       and the comparator's inputs add 0.55 pF to C_M
     - blocking for tune_decision: the decision bench at typ put the balance
       at code 82.4 against the filter's 77
     - m_step ends the window and the comparator decides a period later on
       the held output, and C_M went from 39 units to 36 and a trim
       capacitor (design notes, "The comparator's lag and the held output")
     - ``tune_decision`` at every corner; the decision bench at typ on
       commit 7489537 puts the balance at 77.22
   * - 28
     - The master measures right after settle, the filter runs with its
       gates at rest
     - at fast_hot the gates walk a few millivolts off their lines after
       settle falls, which moves a cell's g by several per cent, so the
       master, measured 375 ns after settle, reads fast against the filter
       that it tunes; at fast_cold its net output conductance leaks the
       integration instead
     - the decision row at fast_cold and fast_hot
     - not built: the master would need to measure with its gates at rest,
       1.5 ms after settle at fast_hot, or a smaller walk. The tuned cutoff
       still holds 2 % at 1 MHz at both corners
     - ``tune_decision`` at fast_cold and fast_hot (pending); ``make tune``
       at both corners on the tree of commit 51ae1d3
   * - 29
     - Five document statements read wrongly
     - cutoff against f0; cutoff after settle; input at the release;
       per-corner trim; master not attachable
     - documents
     - stated where read (design notes, "Statements that read wrongly")
     - the wait: ``make rectify-filter`` on commit efe91c1
