Design review
=============

The plan was reviewed before any circuit work by reviewers who saw only the
requirements and the plan, and a second set of cases came from a later
reading of the plan. Each finding below keeps its failing case, how serious
it was, what was done about it and the bench or run that now covers it.
Figures named here come from the schematic (no layout exists yet) and from
the runs listed in the README's results table.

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
       law f0 = a (code + b)^p with b 2 and 3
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
       runs in bursts around reset and the loads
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
     - Not fixed yet. The ``rectify`` bench shows it on one cell: over 8 ms
       the NMOS gates rise by 22 mV, the PMOS gates fall by 26 mV and the
       cell's transconductance rises by 23 % at typ (16 to 31 % over the corners). A complementary pair on
       each gate needs a PMOS gate below ground at low codes, so the next
       attempt is a gate that follows the floating gate through a capacitive
       divider. The row stays pending.
     - ``rectify.g_shift_pct``, own row ``rectified_f0_shift``
   * - 8
     - The assembled core is never drawn, checked or extracted
     - a swapped B+ and B- at Gm4's input passes every check on the leaves
     - blocking
     - Not built yet. When the core is drawn, klavo_core itself is the drawn
       block with its own analog configuration, and the f0, Q and noise
       rows run on its extracted netlist.
     - pending row ``layout``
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
