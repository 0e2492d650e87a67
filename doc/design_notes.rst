Design notes
============

Each note is a failure met while the first circuit was brought up, with its
cause and the fix that is now in the cells or benches. Figures are from the
schematic at typ unless a corner is named.

Replica diode not on itune
--------------------------

The first bias block had its NMOS replica diode on vbn while the DAC's itune
went to a separate pin, so nothing carried itune and vbn sat at 0.12 V. The
diode now sits on itune and reaches the vbn line through a 10 kOhm rppd. With
the 12 pF of coupling capacitors on vbn, that resistor also filters the DAC's
code glitches before they reach the gates.

Settle inverter wired backwards
-------------------------------

The inverter that makes settle_b had its input and output swapped, so it
drove the settle pin and settle_b sat at 0.65 V. Both settle switches were
half on. The instance was turned to the subcircuit's port order (in, out).
That inverter has since left the bias block, and the inverter in klavo_gm
that now makes settle_b follows the same order.

Narrow pseudo-resistors do not follow a wide replica
----------------------------------------------------

The first pseudo-resistors were 0.15 um wide, with a replica scaled up in
width. At that width the NMOS threshold differs from the wide device's, and
the pseudo-resistor conducted 100 times less than its W/L predicted: its
gate corner fell far below the window and gate leakage moved the gates by
150 mV. The pseudo-resistor is now a 0.3 um by 6 um device and its replica is
200 fingers of exactly that device, so the ratio holds whatever the width
effects. In the sign-off run the fg bench gives 0.31 to 0.52 kHz at typ over
the three codes, and 0.23 to 1.56 kHz over the five corners.

The operating point needs a looser current tolerance
----------------------------------------------------

With the kit's rppd sense resistors in the common-mode loop, Newton, gmin
stepping and source stepping all fail at ngspice's default abstol of 1 pA.
ngspice then falls back silently to a 10 us pseudo-transient, which leaves
the floating gates up to 150 mV off their bias lines (they settle through
hundreds of MOhm over milliseconds), and every AC figure taken from that
point is wrong. Ideal resistors in place of the rppd converge, so the kit's
resistor model is the trigger. The benches run with abstol = 1 nA, where
Newton converges at most codes and gives the same gate voltages as a 20 ms
pseudo-transient to within a few microvolts, and each deck sets the fallback
to a 20 ms pseudo-transient in 2 us steps. With 10 us steps that fallback
itself failed at one mismatch sample at code 127, and in another run at code
64 it stopped 0.5 mV short of the continuation result.

PMOS pseudo-resistors out of headroom at slow_cold
--------------------------------------------------

At slow_cold and code 127 the CMFB drove vbp down to 0.22 V. The PMOS replica
then needed its gate below ground, so vprp stopped at 0 V, every PMOS
pseudo-resistor turned off and gate leakage lifted the PMOS gates 137 mV
above vbp. The nodes fell to 0.29 V. The PMOS pseudo-resistors and their
replica now sit in an n-well tied to vbp, which removes their body effect,
and the nodes stay within 15 mV of vdd/2 there.

CMFB range too small at high codes
----------------------------------

With a tail of half of itune the CMFB could not pull vbp low enough at
slow_cold and code 127, because the cells' PMOS devices, at a lower VSD than
the replica diode, carry less current than it. The tail is now twice itune,
the fixed mirror into the vbp diode is 0.23 of a unit and the pair is 10 um
wide, so it keeps its gain in weak inversion. In the design runs at codes 2,
16, 20 and 129 over the corners (before the core was scaled by 1.25) the pair
sat between 35 and 45 % of its tail, and the nodes stayed within 15 mV of
vdd/2.

Replica in triode at fast_hot
-----------------------------

At fast_hot a 0.3 um by 6 um NMOS already passes about a nanoamp at VGS = 0,
so the diode-connected replica settled at VGS = VDS = 4 mV, deep in triode.
Each pseudo-resistor then conducted eight times what the replica's current
predicts, the NMOS gate corners rose to 2.3 to 4.9 kHz and the pseudo-resistor
noise to 149 uV, for 229 uVrms in all (limit 200). The pseudo-resistors and
their replicas are now 36 um long, and every capacitor of the core, the
inverter widths and the sense conductances were scaled by 1.25 together, so
the cutoff law and Q stay where they were and kT/C falls. fast_hot now gives
corners of 1.1 to 1.6 kHz and 181 uVrms; typ gives 144 uVrms.

Settle switches too weak, then too loud
---------------------------------------

In the first cut settle pulled vprn to vdd and vprp to ground, so that every
pseudo-resistor became a switch. The start-up bench measures every gate
against its line 20 us after settle falls, and it showed two faults. At
slow_cold and code 127 vbp sits near 0.3 V, so a PMOS pseudo-resistor with
its gate at ground has too little VSG to conduct, and after the load of 127
the PMOS gates stayed 110 mV above vbp. Once the pseudo-resistors were made
36 um long, their channel charge and the charge that vprn and vprp dumped
into the replicas on release moved the gates by 30 mV. The lines now stay
on their replicas at all times, and each gate has its own minimum-size settle
switch to its bias line: an NMOS on each NMOS gate, and an NMOS and a PMOS on
each PMOS gate, because vbp runs from 0.3 to 0.85 V over code and corner.
The worst gate is now 2.5 mV from its line at slow_cold and 4.1 mV at
fast_hot 20 us after release.

Rectification in the pseudo-resistors
-------------------------------------

A weak-inversion pseudo-resistor with a fixed gate conducts as
I0 (1 - exp(-v/UT)), so a large gate swing pumps its gate's mean away from
the bias line. With 500 mVpp at 100 kHz on one transconductor, the NMOS gates
rose by 22 mV and the PMOS gates fell by 26 mV within 8 ms, and the cell's
transconductance rose by 23 % (rectify bench, typ; 16 to 31 % over the
corners in the sign-off run on the previous revision). The trim and AC rows
are small-signal and the THD bench is too short to see it.

The first attempt, tried on a copy of the cell and not kept, gave each
pseudo-resistor its own gate node, coupled to the floating gate and to its
bias line through two cap_cmim (98 fF and 65 fF on the NMOS side, 98 fF and
98 fF on the PMOS side) and held at vprn or vprp at DC through a device at
zero VGS. With its gate following about half of the swing, the device's
current is odd to first order. The rectify bench gave -0.6 % at typ, +2.1 %
at slow_hot and fast_hot and -5.6 % at fast_cold, but -18.5 % at slow_cold:
at -20 C the zero-VGS device leaks too little to hold the new gate node, so
it drifts by tens of millivolts. Its leakage spans four decades over
temperature, so no single size serves.

The second attempt, which is the cell now, puts a complementary pair on every
gate. Beside the NMOS device on vprn, each NMOS gate gets a PMOS device of the
same size in an n-well tied to vbn, with its gate on a new line vprnc, and
each PMOS gate gets an NMOS device on a new line vprpc beside its PMOS device
on vprp. Each device carries half of the old current, about 25 pA, so the
pair conducts 2 (I0/2) sinh(v/UT) and its small-signal conductance, and with
it the gate corner and the kT/C noise, stays where it was. The bias block
gains a 200-finger replica for each new device. On each line the two
replicas' currents go in and out, so the replica diodes still carry itune
alone. Headroom is short only at the ends of the code. At slow_cold and code
0, vprnc sits at 9 mV, so its sink leaves saturation and the PMOS halves run
weak there; at the 1 MHz setting it is 74 mV or more at every corner. vprpc
stays at least 0.19 V below vdd (fast_cold, code 0). At slow_cold and code
127 the NMOS replica's drain reaches 1.04 V, 36 mV below vdd, so the NMOS
halves run weak there too. Both only lower the gate corner at those codes
(operating points of the whole filter on the schematic, settle held high).
The fg bench now prints the lowest corner of any gate as well: at code 0 it
is 115 Hz at slow_hot, 119 Hz at slow_cold and 147 Hz at typ, on NMOS gates,
under the 150 Hz lower end of the noise window, while at the 1 MHz setting
and code 127 it stays at 157 Hz or more. A lower corner only takes noise out
of the band, but the pairs at code 0 are less balanced, so rectification is
less well held there. Lifting vprnc by the 60 mV that its sink needs at
code 0 would take a PMOS device about seven times stronger, which would put
its replica in triode at fast_hot, as happened to the NMOS one.

Balancing the two halves took three steps, each run with the rectify bench
(one cell, now on klavo_dac, klavo_bias and klavo_cmfb, 8 ms) at the five
corners on the schematic:

.. list-table::
   :header-rows: 1

   * - step
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - pair, old ipr mirrors (L 4 um)
     - 3.67 %
     - 3.49 %
     - 2.92 %
     - 4.35 %
     - 3.72 %
   * - NMOS mirrors 60 um long, NMOS replica on a follower
     - 2.32 %
     - 1.25 %
     - 1.36 %
     - 3.77 %
     - 3.32 %
   * - cascoded reference and vprp sink, sources trimmed to 0.85 and 1.2
     - 1.40 %
     - 0.15 %
     - 0.57 %
     - 2.94 %
     - 2.86 %

The NMOS mirror outputs of 0.5 um by 4 um rose by half between 0.1 V and
1 V of drain voltage at 5 nA, and narrow fingers gave 40 % less than their
width ratio, so the sunk half of each pair (vprnc, vprp) carried about two
thirds of the sourced half (vprn, vprpc). The mirrors are now 0.3 um fingers
60 um long with a diode of 12 such fingers, and the reference branch and the
vprp sink sit under cascodes driven from the mirror's own gate, which hold
their drains near the 0.1 to 0.2 V that the vprnc sink sees.

At fast_hot the NMOS pseudo-resistor passes its 25 pA at a VGS of a few
millivolts, so its diode-connected replica ran in triode and set vprn about
six times too strong. The replica's drain now sits one source-follower VGS
above its gate, which was meant to keep it saturated. It does not quite: at
fast_hot its VDS is 8 mV at code 0 and 63 mV at code 127 (note "The top of
the range against the headroom at slow_cold"), so the NMOS halves there are
still stronger than the replica's current says. What is left is an NMOS half that
is still somewhat strong at fast_hot (its gates rise 8.6 mV there) and
third-order terms, and the last step trims the two sourced currents against
them. The row rectified_f0_shift is met at every corner, 2.94 % at worst
(fast_cold). With the pair, the noise and the gate corner went down, because
the PMOS devices on the NMOS gates are better behaved at fast_hot than the
NMOS devices they relieve: 168 uVrms and 0.83 kHz at fast_hot on the
schematic, against 181 uVrms and 1.54 kHz before.

Q centred
---------

Q at the 1 MHz setting spanned 0.682 to 0.786 on the extraction, so
slow_cold with the switch open sat 1.8 % under the upper limit. Q follows
sqrt(C_A / C_B), so the array moved from 14 to 10 units of C_A a side (the
middle row of the array is now dummies) and from 60 to 56 units of C_B a
side (two dummies at the start of each outer row pair), which keeps every
net in common centroid. Each step was run with the ac bench at the five
corners on the schematic:

.. list-table::
   :header-rows: 1

   * - C_A, C_B (units a side)
     - Q over the corners, switch open and closed
   * - 10, 60
     - 0.627 to 0.727
   * - 10, 58
     - 0.632 to 0.731
   * - 10, 56
     - 0.637 to 0.743 (0.649 to 0.758 on the extraction)

On the extraction every corner now keeps at least 5 % from both ends, with
slow_cold (switch open) closest at 0.758. The crossings, run once with `make
crossings`, add the widest case: fast_hot_1v08 gives 0.623 to 0.633 on the
schematic, and slow_cold_1v32 0.745 to 0.756. Over corners and crossings Q
spans 1.21:1, while 5 % at both ends of 0.6 to 0.8 leaves 1.206:1, so no
ratio of C_A to C_B holds both, and the fast-hot crossing stays 3.8 % above
0.6 (listed in signoff/pending).

The spread comes from the cells' output conductance against the sense
conductance and the cross-coupled inverters, not from the sense resistors'
own tolerance. Scaling the sense conductance by 0.76 moved Q at
fast_hot_1v08 and slow_cold_1v32 to 0.668 and 0.817 (1.22:1, switch
closed), and by 1.3 to 0.579 and 0.686 (1.18:1 with the switch closed; the
open switch, which runs about 0.011 higher, did not converge). The second
would need C_A about 19 % larger to lift Q back over 0.63, so neither was
kept. With both of those resistors, the operating
point of slow_cold_1v32 with the switch open did not converge without the
transient op, which the decks no longer allow, so a change of the sense
resistors must be run at that crossing first.

Operating points through the transient fallback
-----------------------------------------------

The ac, tran, thd and idd decks reached some operating points only through
ngspice's 20 ms pseudo-transient, which made the ac bench take up to 5.8
minutes a run and could leave a floating gate a few millivolts off its line.
It happened in the runs with the ADC switch open and in one operating point
each of thd and idd. With the switch open, the ADC model's hold nodes have
no DC path, and at slow_cold Newton, gmin stepping and source stepping all
failed there, even from the exact solution. The ADC model now has 1 TOhm
across each hold capacitor, and every deck switches the transient op off
(`optran 1 1 1 0 0 0`), so an operating point that does not converge stops
the run instead of passing on a pseudo-transient's end state. The figures
that had used the fallback moved by up to 1.8 % (the cutoff at code 0 at
slow_cold with the switch open), which is what the fallback had left the
gates off by.

Hold capacitors that stopped the operating point
------------------------------------------------

At two crossings outside the project's set, ss at 1.32 V and -20 C with
best-case passives and sf at 1.08 V and -20 C with worst-case passives, the
ac deck's operating point failed with the ADC switch open: Newton, gmin
stepping and source stepping all failed. On the schematic of the first, every
point with the switch open failed (the first op and codes 0, 64 and 127); on
the extraction of the second, only the point at the 400 kHz setting after
the code search. In runs by hand at the first crossing, the same circuit
converged with the switch closed, without the ADC model, and with 1 GOhm in
place of the 1 TOhm across each hold capacitor, so the hold node was the
cause, not the IP.

The kit's cap_cmim puts 55 mOhm in series with its capacitor, on an inner
node. With the switch open, the hold node sits at about 40 mV at that
crossing, held by the 1 TOhm and the open switch's leakage, a DC conductance
of a few pS: 13 decades below the 18 S beside it. Eliminating the inner node
leaves the hold node's pivot as 18 S + 2 pS - 18 S, of which double
precision keeps about three digits, so the node's solution carries an error
of tens of microvolts, while ngspice asks for 5 uV there (reltol 1e-4 of
40 mV, plus 1 uV). Whether a corner converged was a matter of rounding:
slow_cold passed, these two crossings did not. The failure at
slow_cold_1v32 with the sense resistors tried in "Q centred" had the same
form, but it was not run again. The design deck benches/design/adc_hold_check.spice runs the ADC
model alone at the first crossing with the series resistance as a
parameter: at 55 mOhm Newton alone fails, and gmin stepping ends after 144
iterations at 39.703 mV, 37 uV off; at 55 Ohm and 55 kOhm Newton alone
converges at 39.666 mV.

The ADC model now takes its hold capacitors from the kit's MIM card
(cmim_core) itself, with the same capacitance per area, corners and
temperature law as cap_cmim (0.450 pF at best-case passives and -20 C,
0.550 pF at worst-case passives and 85 C, in both forms), but without the
55 mOhm, which acts only above 5 THz. The 1 TOhm stays. The card takes no
mismatch draw, where cap_cmim would under sampling; the hold capacitors are
the ADC's, not the IP's, and no figure of the filter rests on their
matching. The floating gates of the IP use cap_cmim too, but their
pseudo-resistor pairs give each about 2 nS, which by the same estimate
leaves five digits: a few microvolts of rounding against a tolerance near
60 uV.

With the change, `make crossings` on commit 7e3fc01 (schematic) found every
operating point at the six crossings, switch open and closed, and the op
bench below converged at all twelve of its points at the five corners and
the six crossings, on the schematic and on the extraction. At typ the ac,
tran, thd, idd, noise, fg and cmfb benches on the extraction give the typ
figures of the README's results table to their printed digits, and the dc
bench's worst sample moved from 29.811 to 29.815 mV against the previous
commit (`signoff sim signoff/klavo.toml` at typ).

Figures printed after a failed analysis
---------------------------------------

After the failed operating point above, the ac deck still printed figures
from the analysis before: f0_code64_khz with the code-0 value in the run
that found the failure, and gain_400khz_db as a whole vector of the code
search's last step (again on the extraction at the second crossing).
A failed ac or noise analysis makes no plot, and a failed op, dc or tran
makes one of empty vectors, so every vector and measure of the analysis
before stays in reach, and a measure on it even succeeds. Only ngspice's own
error line kept those figures out of the row. Every deck now starts each
analysis with no plot but const (`destroy all`), tests a vector that the
analysis must have made (a missing one reads as false in an if) before it
prints or writes anything, and otherwise prints an error line and quits.
With the old hold capacitors put back on commit 7e3fc01, the ac deck with
the switch open now stops at its first operating point at the first
crossing (schematic) and at the 400 kHz setting at the second (extraction),
and prints no figure after either. klavo.spice refuses a log in which an
analysis failed and names the figures printed after it, and klavo.benchpost
checks its deck's log before it reads any file (tests/cases/ngspice_failed_analysis.log, written by ngspice 45
from the deck beside it). The op bench (benches/op.spice, in
design/klavo_crossings.toml alone) finds the shared circuit's operating
point at codes 0, 64 and 127, switch open and closed, settle low and high,
prints each point's largest node distance from vdd/2, and stops with an
error unless all twelve converge.

Long transients at the floating gates
-------------------------------------

The figures that rest on the gates over a long transient moved with the
simulator's settings. With the probes alone, `make rectify-filter` showed
the cutoff rising 2.0 % (typ) and 2.7 % (slow_cold) over 6 ms, and the
rectify bench at fast_cold gave 2.94 % at its own settings (100 ns steps,
reltol 1e-4), 2.50 % at reltol 1e-6, and 2.59, 2.88 and 2.67 % at 50, 25 and
12.5 ns. The figure did not converge as the step shrank, and below reltol
1e-6 reltol no longer mattered.

The cause is the current tolerance. Every deck ran with abstol = 1 nA, which
the operating point with the kit's rppd needed (see "The operating point
needs a looser current tolerance"). ngspice takes a Newton iterate once each
device's current has moved by less than ``reltol |I| + abstol``, and each
pseudo-resistor carries about 25 pA, so its current was never checked. What
is left of it at each time step stays on the gate as charge, and how much
depends on the step. In runs by hand of the rectify deck's netlist at
fast_cold (one cell, reltol 1e-6, 100 us from a settle release), the NMOS
gate of inverter 1 against vbn over the last 10 us was:

.. list-table::
   :header-rows: 1

   * - abstol
     - 100 ns
     - 50 ns
     - 25 ns
     - 3.125 ns
   * - 1 nA
     - -1.335 mV
     - -1.262 mV
     - -1.135 mV
     - -1.478 mV
   * - 1 pA
     - -1.540 mV
     -
     -
     -
   * - 0.1 pA
     - -1.528 mV
     - -1.521 mV
     - -1.520 mV
     -
   * - 0.01 pA
     - -1.519 mV
     -
     - -1.520 mV
     - -1.519 mV

vntol at 1 nV instead of 1 uV changed the 25 ns figure by 0.2 uV. So the
long-transient decks converge device currents to 0.1 pA (abstol 1e-13) at
reltol 1e-6.

That tolerance can't be met at an operating point with settle low. The
kit's cap_cmim has 55 mOhm in series with its capacitor, and beside those
18 S a gate's 2 nS keeps only about six digits, so Newton leaves the gates
and the nodes A and B jittering by a few microvolts between iterations, and
the inverters' currents with them. With settle high each gate sees its
switch's microsiemens, and the point converges at reltol 1e-6 and abstol
1e-13, for one cell and for the whole filter (and at reltol 1e-7 with abstol
1e-13). The long-transient decks therefore solve their operating point with
settle high and release the gates at 5 us. The gates then walk to their
quiescent points, a few millivolts from their lines, with a time constant of
about 0.8 ms at typ, so the rectify bench starts its tone at 3 ms. Starting
it at 5 ms instead moved the figure by +0.034 % at typ and +0.013 % at
fast_cold.

The rectify bench at its new settings and with the step halved and the
tolerances tightened (`signoff sim` of copies of the deck, on the schematic;
CPU minutes of the fast_cold run):

.. list-table::
   :header-rows: 1

   * - step, reltol, abstol
     - typ
     - fast_cold
     - CPU minutes
   * - 100 ns, 1e-6, 0.1 pA (the deck)
     - 0.735 %
     - 2.451 %
     - 2.1
   * - 50 ns, 1e-7, 0.1 pA
     - 0.735 %
     - 2.451 %
     - 4.2
   * - 25 ns, 1e-7, 0.1 pA
     - 0.735 %
     - 2.451 %
     - 7.3
   * - 100 ns, 1e-6, 0.01 pA
     - 0.735 %
     - 2.450 %
     - 7.5
   * - old deck: 100 ns, 1e-4, 1 nA, from settle low
     - 1.40 %
     - 2.94 %
     - 1.6

Halving the step and tightening reltol moves the figure by less than
0.001 %, where a tenth of its margin to 4 % is 0.33 % at typ and 0.15 % at
fast_cold. The old deck's typ figure is from the sign-off run on ea9d9d4.
At the slow corners the converged figure is negative (-0.30 % at slow_cold
and -0.38 % at slow_hot), and signoff does not pass a figure that meets a
lone maximum only by being negative, so the row now holds the change within
4 % both ways.

The gate shifts that the rectify bench prints were plain means of the
samples over the first and the last period. In the run with the current
tolerance at 0.01 pA, ngspice crowded its time points on part of some
periods, and a plain mean read a 1.6 mV step where the gate had not moved.
They are now means over time.

The start-up bench's rows look at the gates 20 us after each release and at
the nodes after each load, within 420 us of a supply ramp from 0 V, where
the operating point is trivial. Its deck keeps its 25 ns steps, which the
clock bursts need, with reltol 1e-4 and abstol 1 nA. At fast_hot, the worst
corner of gate_release, mismatch sample 1 gives 4.635 mV as the deck stands,
4.639 mV at reltol 1e-6 and abstol 0.1 pA, and 4.638 mV at 12.5 ns, reltol
1e-7 and abstol 0.1 pA, against a tenth of the margin of 0.036 mV. At typ
the two tighter settings both give 1.321 mV, and the nodes settle 1.5 us
after a load at every setting. So the deck stays as it is, because the
tighter settings cost 1.4 and 2.2 times the CPU time (`signoff sim` of
copies of the deck on the extracted core, with two mismatch samples).

The whole filter under the rated tone (`make rectify-filter`) needs steps of
20 ns for its probes at 0.7 and 1.4 times the cutoff. At the old settings
(reltol 1e-4, abstol 1 nA, from settle low), 1.2 ms with the probes alone at
typ moved the gate of Gm1's inverter 1 (NMOS) from -4.05 to -2.19 mV against
vbn between 0.2 and 1.2 ms, and the fitted cutoff from 1015.2 to 1024.4 kHz.
At 10 ns and reltol 1e-5 the run ended at -3.28 mV and 1018.2 kHz, and at
5 ns and reltol 1e-5 at -3.83 mV and 1014.9 kHz, still drifting (runs by
hand of copies of the deck). The deck now converges currents to 0.1 pA at
reltol 1e-6 from a point with settle high, and runs 4 ms. Its two transients
on the extracted core, at these settings and with the step halved and reltol
at 1e-7, each run as a job of its own:

.. list-table::
   :header-rows: 1

   * - corner, setting
     - probes alone, after 4 ms
     - with the rated tone, after 4 ms
     - tone against probes alone
     - gate, probes alone
     - CPU minutes a transient
   * - typ, 20 ns, reltol 1e-6 (the deck)
     - 1013.0 kHz
     - 1027.3 kHz
     - +1.42 %
     - -4.359 mV
     - 36 to 38
   * - typ, 10 ns, reltol 1e-7
     - 1012.4 kHz
     - 1027.0 kHz
     - +1.44 %
     - -4.360 mV
     - 70 to 74
   * - slow_cold, 20 ns, reltol 1e-6 (the deck)
     - 1023.0 kHz
     - 1041.8 kHz
     - +1.83 %
     - -1.333 mV
     - 39 to 40
   * - slow_cold, 10 ns, reltol 1e-7
     - 1022.4 kHz
     - 1041.3 kHz
     - +1.85 %
     - -1.334 mV
     - 75 to 78

The gate is the same to a microvolt at both settings, and what moves is the
fit to the probes, by the step's own error at 1.4 MHz: at most 0.06 % of
the cutoff, where a tenth of the margin of the cutoff under the tone to 4 %
is 0.23 % at typ and 0.20 % at slow_cold. The small-signal cutoff is
1010.3 kHz at typ and 1021.8 kHz at slow_cold, so the probes alone now end
0.27 and 0.12 % above it, where they ended 2.0 and 2.7 % above it over 6 ms
at the old settings. At typ the probes alone are still falling by 0.4 kHz in
the last 0.8 ms, the tail of the gates' walk from their lines.

The drift of the cutoff over temperature comes from the model bench, whose
only transient is 30 us of one cell for its third-order term, so no gate
moves there.

Measuring the cutoff under the rated tone
-----------------------------------------

The first rectify-filter deck started its transient with settle held high
through the operating point and released at 5 us, as the thd deck does.
Fitted to two probes, the cutoff then came out 3.9 % above the .ac figure in
the very first window and drifted back over the next millisecond, and the
same happened with the tone at 0.1 mV. The release kicks every gate by a few
millivolts, and in near weak inversion a millivolt on a gate is about 3 % of
an inverter's current. Both transients now start from the operating point
with settle low, and a run of the probes alone is the reference that the
tone is measured against.

Planted circuit faults too weak on the new circuit
--------------------------------------------------

With the complementary pairs and the centred Q, neither circuit fault was
caught any more. replica_fingers (the NMOS replica with 10 fingers in place
of 200) raised the gate corner only to 2.7 kHz. It now changes one device of
each pair, and the corner rose about threefold rather than the tenfold that
the pair's current suggests, which we have not looked into. dac_bit6_weight (bit 6 with 32 units) left
the cutoff at code 127 at 2005 kHz at slow_hot, because the smaller C_A and
C_B raised the whole range by about 6 %. The faults now draw all four
replicas with 10 fingers, which gives 5.57 kHz at fast_cold, and bit 6 with
16 units, as if copied from bit 4, which gives 1837 kHz at slow_hot (fg and
ac benches with each patch applied, outside CI). The PMOS replica alone with
10 fingers (2.49 kHz) and the ipr mirror diode with one finger in place of
twelve (3.58 kHz) were not enough either.

The top of the range against the headroom at slow_cold
------------------------------------------------------

With the low band carrying the fine steps, band 0 was to reach higher: at
least 2.2 MHz at code 127 at every corner and crossing, 3 MHz at typ, and
code 0 at most 360 kHz, without leaving the headroom at slow_cold and code
127. Today's unit gives 2041 kHz at ff, 1.08 V and 85 C with worst-case
passives, 2095 kHz with fast NMOS and slow PMOS there, and 2923 kHz at typ
(switch closed), so the aim is missed at those two crossings and at typ.

The headroom was already gone before any change. At slow_cold and code 127
vbp sits at 0.33 V, and the PMOS pseudo-resistor replica needs 0.30 V of VSG,
so vprp is 27 mV from ground and its cascoded sink runs in triode. The PMOS
source that feeds the NMOS replica's drain (vprn_d) has 36 mV across it. In
weak inversion at -20 C either needs about 90 mV, so both replicas carry
less than their share of ipr at that one setting. The same runs showed the
NMOS replica at fast_hot with only 8 mV across it at code 0 and 63 mV at
code 127, against about 120 mV for saturation at 85 C, because its
follower's VGS falls to 38 mV there.

Three attempts, each run with a study deck on the extracted core that
scales iref (and with it ipr) and prints the cutoff at codes 0 and 127
with the bias lines, at the five corners and nine crossings:

.. list-table::
   :header-rows: 1

   * - attempt
     - lowest cutoff at code 127
     - typ at code 127
     - highest at code 0
     - slow_cold, code 127: across the vprn_d source, vprp
   * - today's unit
     - 2041 kHz (ff, 1.08 V, 85 C, worst-case passives)
     - 2923 kHz
     - 225 kHz (ss, 1.32 V, -20 C, best-case passives)
     - 36 mV, 27 mV
   * - unit 10 % larger
     - 2122 kHz (same crossing)
     - 3066 kHz
     - 241 kHz (same crossing)
     - 22 mV, 18 mV
   * - unit 23 % larger
     - 2247 kHz (same crossing)
     - 3241 kHz
     - 261 kHz (same crossing)
     - 11 mV, 10 mV

These runs were made on the DAC before the range bit. With the range bit
in place, the ac bench at the crossings on commit 449f348 gives 2036 kHz
and 2093 kHz at the two hot crossings, because the low band's 48 extra
diode units load the reference with their gate leakage in band 0 (0.45 %
of itune at fast_hot, see the DAC's netlist).

A unit 23 % larger meets every figure of the aim but takes both replicas
further out of their region at slow_cold, so it was not kept. The third
attempt was to win the headroom back in the bias block, and it failed on
paper from the same runs. The follower that sets vprn_d spans 38 mV of VGS
at fast_hot and code 0 to 301 mV at slow_cold and code 127. A wider
follower would give slow_cold its headroom back only by taking VDS from the
NMOS replica at fast_hot, where it is already short, and a narrower one does
the reverse, so no size serves both ends. vprp is pinned by vbp, which is set by the cells'
PMOS devices carrying the code's current at 1.08 V. Only wider PMOS in the
inverters, which lowers their VSG, or a larger g for the same current would
widen it, and both change the drawn core. The aim stays on the pending list
with today's figures, and the unit is unchanged.

Notes from drawing the core
---------------------------

The notes below come from drawing klavo_core with layout/klavo_core.py and
checking it with `signoff run signoff/klavo_core.toml`. Capacitances are from
`signoff extract signoff/klavo_core.toml klavo_core`, read by
`python3 layout/klavo_core.py --report`.

Gate nets without names in the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extraction matched in LVS, but twelve NMOS gate nets came out as
net_230_58_1 and the like, so the fg and start-up probes on them would have
found nothing. The gn nets of inverters 3 to 6 in Gm1, Gm3 and Gm4 touch only
shared nets (the integrating node, vbn, vprn, settle and vss), so any two of
them can be swapped without changing the circuit, and netgen reports the
match "with 24 symmetries". The PMOS gates are told apart through each cell's
own settle_b. Every gate now has a label with its schematic name on its
TopMetal1 tab in the top cell, and all 48 gate nets keep their names.

Unlike neighbours in the capacitor array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first array was a checkerboard of B+ and B- units with three TopMetal2
lines over every row, one of them vss for the dummies. Extracted alone it put
331 fF between B+ and B- and 314 fF from B+ to vss, because every top plate
faced plates of the other net on four sides and every line crossed every
unit. The B part is now one net a row (B+ and B- rows alternate, and the
array stays point-symmetric about its centre), each row has one line over
its own units, and the dummy ring's top plates are joined on TopMetal1
across the gaps and tied to the vss collector. That gave 95 fF and 142 fF.

Signal buses too close together
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the four signal buses of klavo_gm at 1.2 um pitch, A+ and A- were
coupled by about 100 fF along the buses alone (Gm3 carries A on all four).
The signal buses are now 3 um apart and 0.4 um wide, and each one ends at the
last slice that taps it. Node A went from 6.6 % to 4.8 % of its capacitance,
which is still over the architecture's 3 %. The rest is mostly capacitance
to vss from the buses, the input-plate risers and the trunks (about 210 fF)
and the A+ to A- coupling in the three middle rows of the array (about
60 fF). What that costs the rows is in the README, section "The drawn core".

The new bias lines next to node A
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout with the pseudo-resistor pairs put about 2 fF from each A
node onto each of vprnc and vprpc, mostly where the input-plate riser and
the output riser cross the long pseudo-resistor gates. The input-plate riser
moved from Metal4 to Metal5, which took about 4 fF off each A node, and the
trunks of the gate-bias lines, which carry no current, were narrowed to
0.5 um. The n-well of the PMOS devices on vbn moves about 2.4 fF of A's
coupling from vss to vbn, both of them AC ground.

Smaller faults on the way
~~~~~~~~~~~~~~~~~~~~~~~~~

The vdd stub from the trunk stopped 0.13 um short of klavo_gm's ntap row, so
every n-well came out as its own net in LVS and the gap broke M1.b. The stub
now overlaps the row over its full height. The first common-centroid
assignment mirrored the array about the wrong row, so row 8 repeated row 7,
and LVS found 13 units on A+ and A- where the schematic has 14. The via boxes
were rounded to the grid after sizing, which made some Via1 cuts 0.185 um
wide (V1.a). Centres are now snapped first.

THD taken through the release of settle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The thd deck started its tone while settle was still high, so every gate was
released in the middle of the signal and kept the offset that it had at that
moment (about 70 mV differential at slow_cold, decaying over milliseconds).
The tone now starts at 6 us, after the release at 5 us, and the window ends
24 us into the tone.

Start-up run time
~~~~~~~~~~~~~~~~~

A start-up run took about 4 minutes, most of it in short steps around the
2 ns edges of the register clock. The clock is now a triangle with a 25 ns
maximum step, which still gives the register every edge, the bursts are 540
cycles long and the loads come every 100 us. One run takes about 1.2 minutes
at typ, and every gate-to-line value agrees with the old deck within 3 uV.

A planted fault too weak, then too slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first circuit fault drew the NMOS pseudo-resistor replica with 20 fingers
in place of 200. The gate corners rose only to 4.7 kHz at fast_hot, under the
5 kHz limit, so sign-off's faults check found no row that went from pass to
fail. With 2 fingers it was caught, but the fg runs under it took about 17
minutes, because the operating point struggles with a replica that far off.
The patch now draws 10 fingers, which is caught in about half a minute of the
whole sign-off run.

The model and its bench
-----------------------

The notes below come from bringing up the behavioural model (klavo/model.py)
and its bench (klavo/modelbench.py) against the whole filter on the extracted
core.

A cell law too stiff for a 64:1 current range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fit took g / I as a quadratic in ln I and the cell's output
conductance and capacitances as straight lines in g. At typ the model's
cutoff at code 64 came out 3.2 % below the transistors' (limit 3 %). The
quadratic left g 1.3 % low at code 64 and 1.2 % high at code 127, and the
output conductance, whose share of g drifts from -0.149 at code 0 to -0.093
at code 127, was 0.7 uS off at code 64. Three cells sit on node A, so G_A
moved by 2 uS and Q by 0.025. Every cell figure is now a cubic in
ln(I / 1 uA), which holds g within 0.22 % at the nine fitted codes, and the
model meets the transistors within 1.16 to 1.63 % at the five corners.

A 1 F output short that stalled the transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell bench holds the cell's outputs to AC ground through a capacitor, so
that the CMFB keeps their DC. With 1 F every tone transient stopped at the
first step with "timestep too small", because C / h near 1e18 S swamps the
matrix. 1 uF is 1.6 Ohm at 100 kHz, against the cell's output resistance of
about 100 kOhm, and runs cleanly.

The third-order term read at the wrong phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell bench's tone starts 6 us into the transient, after settle has
released the gates, but the first fit of the cubic term projected the
current on sin(w t) from t = 0. At 100 kHz that is 0.6 of a period off, so
the fundamental came out at -0.84 g and the third harmonic was read at the
wrong phase. The model's HD3 at the 1 MHz setting was -69 dB at typ and
-65 dB at slow_cold against the transistors' THD of -64 and -57 dB. The fit
now takes the tone's phase from the fundamental (klavo.measure.harmonics, as
the THD figure does), a test runs it on a tone that starts at 6 us, and the
model gives -62.3 and -56.7 dB.

An AC sweep of one point
~~~~~~~~~~~~~~~~~~~~~~~~

The passives deck first asked for `ac lin 2 1meg 2meg` and got a single
row back, which the reader refused. It now sweeps `ac dec 1 1meg 10meg`
and reads the 1 MHz point.

The trim can't hold 4 % at 400 kHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's trim across the band, over 200 mismatch draws, meets 4 % at
1 MHz (worst 2.47 %, fast_cold) and at 2 MHz (worst 0.66 %) at every corner.
At 400 kHz it misses in 196 to 200 draws at four corners, by up to 9.2 %,
and only slow_hot, whose 400 kHz code is 7, holds. The cause is the code
step. With two always-on units, 400 kHz falls at codes 3 to 5, where one LSB
is 14 to 20 % of the current and 13 to 16 % of the cutoff, so the nearest
code can be 8 % away. The specification asks for a trim of 4 % at 1 MHz and
for a tuning range that reaches 400 kHz, both of which hold, so no row
fails, and the stretch row model_mc_misses prints the count. Holding 4 % at
400 kHz would take a finer step at low codes, for example eight always-on
units of a quarter of today's unit with one more bit, which we have not
tried.

The range bit has since made the step four times finer below about 1.4 MHz
(band 1, in which every DAC unit is a quarter as large). In `make
model-params` on commit 449f348 every one of the 200 draws holds 4 % at all
three targets at every corner, with the worst error 2.21 % at 400 kHz
(fast_cold), 0.68 % at 1 MHz and 0.68 % at 2 MHz, where band 0 is used.

The planted circuit fault and the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault dac_bit6_weight draws bit 6 of the DAC with 32 units. Outside CI,
on a copy with the patch applied, `signoff sim signoff/klavo.toml ac model
--corner slow_hot` gave a cutoff at code 127 of 1895 kHz with the switch
closed (2150 kHz without the fault), which fails f0_code127, and the model
bench in the same run put the model's cutoff at code 127 at 1887 kHz against
the transistors' 1896 kHz (0.90 %). The model moves with the fault because
its DAC law is measured bit by bit, so model_f0 can't catch this slip, and
the fault names f0_code127.

The model over the low band's currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The low band reaches 31 nA at code 0, a quarter of band 0's lowest
current, so the model bench gained two fit codes there (band 1, codes 0
and 2) and a tone at band 1, code 0. With the output conductance fitted
against the current as before, the wider range raised the model's error at
slow_hot from 1.70 to 2.16 %. It is now fitted as a fraction of g, which
gave 1.62 %. The cubic term g3/g missed its five points by up to 1.2 with a
quadratic, and is now a cubic. The DAC's currents in both bands at each
mismatch seed come from a deck of the DAC and bias block alone, which gave
the same currents as the four-cell deck to five or six digits at seed 1 in a
tenth of the time. In band 1 the gain law still misses the measured g by up
to 0.7 % at 31 nA and 1.2 % at 62 nA (fast_hot). The model is compared with
the transistors in band 0 alone, at codes 0, 64 and 127.

The DAC's low-band switch leaked into the reference
---------------------------------------------------

The first low-band switch, in series with the 48 extra diode units, was
24 um wide and 0.5 um long, like the unit switches. Off in band 0, its
leakage fed the reference node, so the diode carried less of iref and every
unit shrank: itune at code 127 was 1.3 % low at fast_hot (7932 against
8039 nA, DAC alone at code 127 with its output at 0.5 V), which took 0.6 %
off the cutoff at code 127 at the hot crossings. The switch is now 4 um
wide and 2 um long in four fingers, and the one that adds ipr's three units
0.5 um by 2 um. What is left, 0.45 % of itune at fast_hot and 0.18 % at
typ, did not move with the switch's size, so it is the gate leakage of the
48 extra units on the reference node.

Notes from drawing the DAC
--------------------------

The notes below come from drawing klavo_dac with layout/klavo_dac.py and
checking it with `signoff run signoff/klavo_dac.toml --only drc,lvs`.

Dummies on the units' gate strap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first array had every dummy's gate on iref, on the same poly strap as
the units of its row, with its three strips on vdd. LVS found 51 merged
PMOS where the schematic has 50, because signoff drops a dummy only when
its gate, drain and source are one net. The strap is now cut between the
dummies and the units of a row, the dummies' part is tied to the row's ntap
strip, and the units' part to iref. The contact of that part has to sit in
the gap between two columns 0.18 um from the strip stubs on both sides
(M1.b), so the column pitch went from 21.6 to 21.8 um. The spare dummies
moved to the ends of their rows, so that each row has one run of units and
one contact. The tracks of a row are now assigned by first fit on their x
spans, which lets iref share the lowest track with a net that runs to the
right, and no row needs more than six tracks.

Wide-metal sides left of the origin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Our own wide-metal check reported 34 Metal2 pairs 0.04 um apart in the first
DAC, where no such gap exists. When it joined the pieces of one straight
side, klavo/rules.py started the running maximum of their ends at zero, so
a side wholly left of x = 0 (or below y = 0) was stretched to the origin and
faced metal that it never reaches. The maximum now starts at the lowest
integer, and a test case with a plate left of the origin guards it. The
DAC's origin is at its lower left corner, which is how the first DAC got
past the check before the fix.

The unit fingers slowed every bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts every finger of the array as its own device, 836 MOS in all
against the schematic's 58. To see what that costs, the tran bench at typ
was run with the DAC's schematic typed out finger by finger (672 devices):
511 s against 170 s for the schematic, with the same figures to four
digits. Every bench of the whole filter would have slowed about as much,
which the CI budget can't take. Each weight's units share their middle
and steer nets, so their fingers are exactly parallel. `make layout` merges
them (klavo/extraction.py): fingers with the same model, gate, bulk, length
and width between the same two nets become one device with their widths,
areas and perimeters added and ng set to their number, so that each finger
keeps its 1 um width in the model. That gives 59 devices and keeps every
wiring capacitance, and signoff simulates it through the DAC's `extracted`
key after matching it against the schematic. The DC current is the same,
because the kit's model divides w by ng. The DAC's own design deck at typ
gives the same step at every code from the merged netlist and from Magic's
own within 0.0012 LSB, and the same LSB within 0.03 % (the logs of `make
dac-steps DAC_STEPS="extracted merged"` on commit 1359b5d, compared with
`python3 -m klavo.dac_steps`). The merged netlist ran that deck in about
20 s, Magic's own in 6 to 7 minutes.

The core is not merged. With ng, the model's gate capacitance of a
four-finger 7.5 um NMOS is 1.3 % lower than that of the four fingers
apart, and its drain capacitance 22 % lower. On the core that moved the
cutoff by 0.7 %, so the tran bench at typ picked code 76 in place of 77,
and the rejection went from 23.26 to 23.36 dB. In the DAC that only touches
the unit nodes, which carry DC.

Extracting through the configuration that names the result
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff extract signoff/klavo_dac.toml klavo_dac` refused to run once the
configurations named the merged netlist as the DAC's extraction, because
that file is made from the extraction itself. `make core` and `make
layout` now extract through design/klavo_layout.toml, which lists the drawn
cells with their layouts alone.

Notes from drawing the bias block and the CMFB
----------------------------------------------

A tie's height was ignored
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias block's first mirror column had a 61 um substrate tie standing
upright beside the 60 um ipr fingers. make_pcells in layout/klavo_core.py
passed a tap's length to the kit's PCell but not its height, so ptap1 was
always 0.5 um tall, and the tie came out 0.5 um square. The kit's LU.b rule
then flagged the cascodes above it. The tie is now a 61 um row turned by 90
degrees, and make_pcells now passes the height too, so a tap of another
height comes out as asked (every tap drawn today has the kit's default
height, so the extractions did not change). The tie columns first sat 0.3 um from that row, which left their
pSD 0.24 um apart (pSD.b), so they now abut it.

Well ties of the PMOS replica rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each PMOS replica row sits in a well of its own, because XRNCR's well is on
vbn and XRPR's on vbp, and each well has its own ntap1. The kit's ntap1
draws nBuLay 0.24 um around itself, so at a 2.9 um row pitch two ties were
1.42 um apart, under the 1.5 um of NBL.b. The row pitch is now 3.0 um.

Shorts from risers and tracks in the bias block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two shorts came up in LVS while the bias block was drawn. The two risers of
XRVN sat at one x, so the vbn riser ran through the itune via stack, and
itune was shorted to vbn. The lower riser now sits 1.25 um aside on a
Metal1 tab. Later, when the mirror column moved beside the replica arrays,
its Metal2 tracks overlapped the arrays' Metal2 tracks inside the trunk
channel, which shorted vbn to vprpc. The column's tracks now change to
Metal4 before the channel, with 0.5 by 0.3 um pads, because the first
square pads broke M3.b at a 0.55 um pitch.

Poly notches between the pair's fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CMFB pair had a 0.34 um poly strap over its fingers with 0.36 um
gate contacts on it. Each contact stuck 0.01 um out of the strap, which left
0.04 um notches between neighbouring fingers, and DRC flagged them as poly
space (Gat.b). The strap is now 0.36 um wide with the contact centred on it.

The pair's dummies kept by LVS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dummy fingers at the ends of the pair's diffusion first sat between two
tail strips with their gates on vss. LVS kept them as devices, because
signoff drops a dummy only when its drain, gate and source are one net. The
diffusion now ends in vdd strips, and the dummies' gates go to vdd as well,
so that LVS drops them.

Narrow pair fingers took the tail's headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CMFB pair was first drawn as four 2.5 um fingers a side. At ss and
-20 C those needed 30 mV more VGS than one 10 um finger, the tail fell by as
much, and the loop's unity-gain frequency at code 127 fell by 18 % at
slow_cold. Two 5 um fingers a side cost 17 mV, and the schematic now has the
same two fingers (ng=2), so that it sees this too. The phase margin was never
at risk (113 degrees or more at all three corners in the cmfb bench on the
extraction).

Series rppd segments and their ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CMFB's resistors are drawn as 34 um segments of one width, A as 2, B as
6 and each divider half as 14, interleaved in one row. LVS merges series
rppd and compares the summed length, so the schematic keeps one device for
each resistor, with B at 204 um and the divider at 476 um, the drawn
lengths. Each segment brings its own 2 x 70 Ohm of end resistance, so the
extraction's A, B and divider sit 0.4, 0.7 and 0.75 % above the schematic's
single devices at typ (ngspice operating point of each against its
segments). The divider's halves move alike, so vdd/2 does not.

Magic's netlist of the CMFB holds the 46 segments as 46 resistors, each
with its own thermal node in the kit's model, joined by 38 nets that
nothing else touches. With it the tran bench at typ ran about a fifth
slower than with the CMFB's schematic (three runs side by side, 208 s
against 172 s). `make layout` therefore merges each chain of segments into
one device (klavo/extraction.py), as it merges the DAC's parallel fingers.
The merged device is 0.276 um longer for each joint, which stands for the
two contact heads that the joint adds (140 Ohm at 508 Ohm/um), so it keeps
the chain's resistance. The capacitance of each joint goes to the chain's
two ends in proportion to its place along the chain, and 227 of the 234 fF
of Magic's wiring stays, the rest being capacitance between joints that
now sit on one net. The tran bench with the merged CMFB ran 194 s against
182 s for the schematic (two runs side by side).

An operating point that hangs on the node order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CI run with the CMFB's segments merged failed the model row at
slow_cold. In the model bench's deck of the DAC and bias block alone, the
operating point of mismatch seed 5 in the low band at code 32 found a
singular matrix at steer3 and gave up after gmin and source stepping. The
merge had written the DAC's merged devices ahead of its wiring capacitors,
where the earlier merge kept them after, which changes ngspice's node
order. The same deck with the earlier order converges, as it did in every
run before. The merge now keeps every line of Magic's netlist in its place
and writes only what it merges, so the DAC's and the bias block's merged
netlists are the same as before, line for line. That operating point stays
marginal: a change of node order in those two blocks can tip it again. In
the same way, folding the CMFB's 46 floating nets, which Magic writes for
the bodies of its segments, into the ends of their chains made the rectify
bench's operating point fail at typ, so those nets stay as Magic wrote
them.

make typ could not say what it simulated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make typ` names the blocks that signoff sim took from schematics by
reading the last line of each run's log, "Not a sign-off. Schematic of
...". With all four blocks drawn, signoff sim writes "Not a sign-off.
Configured netlists" instead, which klavo/typ.py did not read, so it would
have stopped with an error. We found the new line in the log of a bench
run with all four blocks drawn, before `make typ` ran. klavo/typ.py now
reads both lines, and a test covers each.

Node A's wiring against its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core's extraction put 400 and 406 fF of wiring on A+ and A-, 5.0 and
5.1 % of C_A, against the 3 % budget. We took the coupling apart pair by
pair from the extraction, and extracted klavo_gm alone to see how much of
it the cells carry. In one cell the bus of a signal that feeds two inverters
and takes three outputs (outp) carries 70 fF, and one that feeds a single
inverter (inp) 28 fF. A+ runs through five such buses, so the four cells
carry about 270 fF of A's wiring. A rough estimate from the drawn areas and
perimeters and Magic's coefficients for the kit gives each of four parts 15
to 35 % of that: the fringe of the input plates' Metal5 rims, the 50 um
Metal5 risers that join each gate's two input plates, the M3 buses and the
M2 drain risers. The channel and the array carried the rest.

We made two changes. The first shortened the TopMetal1 collectors of A
beside the array to A's own rows and one junction with the trunks. They had
run the full 255 um height beside the collectors of B- and of the other
side of A, 2 um away. A+ and A- fell to 368 and 380 fF. The second moved
each gate's input plate 2 um further from its bias plate, because the
0.8 um Metal5 gap between them coupled A to vbn and vbp by about 1.2 fF a
plate. The slice widened from 46 to 48 um, and A+ and A- fell to 360 and
373 fF, 4.5 and 4.7 % of C_A (`make core` on commit 1359b5d). The floating
gates' wiring rose from 17.6 to 18.6 fF at worst, against 30 fF.

The budget would need another 120 fF off each side. Most of what is left
grows with the length of A's buses and the number of input plates on A,
which the cell's floor plan sets. Meeting it needs a cell with shorter
buses, which is a redrawn klavo_gm. That is not part of this step, so the
row stays on the pending list with these figures.

Two layout builds at once lost the kit's PCell modules
------------------------------------------------------

The CI run of the stop that was to close issues 18 and 19 (commit d6e3f19)
failed one planted fault: replica_fingers' `make layout` stopped with
`FileNotFoundError: /tmp/bondpad_code_pre.py`. The kit's PCell library
preprocesses each of its modules into TMPDIR under a fixed name,
<module>_pre.py, loads it and deletes it. replica_fingers and
dac_bit6_weight both build with `make layout`, and sign-off builds them at
the same time, so one klayout run deleted the file that the other was about
to load. The earlier CI runs passed by luck of timing.

Eight klayout runs of make_pcells at once, six times over, failed 3 of 48
runs on the old code, each on a missing `_pre.py` file (the library's
error handler prints two of them under the module's own path). Each
klayout run of make_pcells now gets a temporary directory of its own as
TMPDIR, and the same 48 runs all passed. tests/test_layout_pcells.py checks
that two runs get two private directories and that both are removed.

Bringing up the tuning search in klavo_ctrl
-------------------------------------------

Icarus 13 refused the first search RTL with "This assignment requires an
explicit cast". The centring step assigned its next stage from a
conditional expression (`code == 1 ? ZERO_TRIAL : FINAL`), and Icarus takes
the result of a conditional as a plain vector, not as the enum. The stage is
now set with an if, and the testbench picks its abort kind the same way.

The settle_short fault stopped applying once the search was added, because
its patch carried the line after FULL as context, and the stage's enum now
follows FULL. We applied the same one-line change to a copy of the new RTL
and took the patch from git diff, keeping its description. `git apply
--check` passes, and with the patch applied the logic bench counts failures
at N_SETTLE 512, 3 and 1 (123,836 in all).

The tuning master
-----------------

The master (cells/klavo_master.spice) is a fifth klavo_gm on the core's
lines, integrating a step of V_R from the rppd divider onto C_M for p clock
periods. The comparator then sets comp_out when the output exceeds
K V_R from the same divider. The decision bench (benches/tune_decision.spice)
finds the 1 MHz setting with find_code.ctl and runs one measurement at
8 MHz and p = 8 at the codes on either side. Until the transistor comparator
arrives, cells/klavo_comp.spice is an ideal behavioural stand-in with the
same ports and latch. The notes below are the failures met while bringing
it up, all from `signoff sim signoff/klavo.toml tune_decision` on the
master's schematic and the drawn filter.

C_M sized from an estimate of g
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first master had K = 6 and C_M sized for g = 71 uS, the value that
2 pi sqrt(C_A C_B) 1 MHz gives with the array and gate couplings alone. At
typ the ac analysis measured C_M at 11.68 pF a side, yet the output passed
the threshold by 27.6 mV (11.4 % of K V_R) one code below the 1 MHz setting
(code 76) and by 32.9 mV one code above. The balance lay at code 65.6. The
ramp's slope gives the master's g as about 79 uS at code 76, so the filter
needs more g for its 1 MHz cutoff than the array alone suggests. C_M is now
sized from the measured g, so that K C_M is 78 pF, and the balance at typ
lies between the two codes.

Reset shunt too resistive
~~~~~~~~~~~~~~~~~~~~~~~~~

While the step is on and the reset still closed, the shunt across the
outputs carries g V_R. With a 4 um / 8 um transmission gate the outputs were
held 1.55 mV apart (0.64 % of K V_R) when the integration began, and that
voltage counts as if it had been integrated. The gate is now 16 um / 32 um.
An operating point of that gate alone, 1 uA through it at mid-supply, gives
316 Ohm at typ and 1.87 kOhm at slow_cold, where both devices see only
0.54 V of gate drive. The bench prints what is left as master_held_pct.

Droop read from the gates during the ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first droop figure compared the step on the gates of inverters 1 and 2
at the start and over the integration, and read 1.9 % at typ. The gates
fell from 18.01 to 17.32 mV while the outputs ramped, but by only 5.5 uV in
the 170 ns before, while the outputs were held. What moved them is the
drains' coupling back from the outputs, not the pseudo-resistors. The bench
now reads the droop from what the step leaves on the gates after the inputs
return to vcm (the outputs are reset at the same edge), which is the charge
that the pseudo-resistors took during the step.

Input step slow at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 1 um / 2 um switches between the inputs and the taps, the gates at
slow_cold had reached 13.2 of their 18.0 mV 75 ns after the step, a time
constant near 57 ns, where the step must be over well within the two
clocks at 10 MHz. The hold and step switches are now 4 um / 8 um.

Transient operating points taken from the dc values
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice solved the transients' operating points with the reset and step
sources at their dc values ("vreset: dc value used for op instead of
transient time=0 value"), so every transient started with the outputs
free and closed the reset at t = 0. The dc values are now the parameters
reset_dc and step_dc, which the bench sets to hold the outputs and the
inputs before each transient and to free the outputs for the ac analyses.

Operating point at 0.1 pA failed at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With currents converged to 0.1 pA (abstol 1e-13, as in the long decks) the
operating point at slow_cold and code 63 failed after gmin and source
stepping, with the outputs held or free. The same netlist converged with
1 pA, and also at 0.1 pA after unrelated changes of a switch or a divider
segment, so the point sits at the edge of what Newton can resolve there. The
bench converges currents to 1 pA. At typ the margins moved by 0.1 uV
between 0.1 pA and 1 pA, and by 0.4 uV with the step halved to 2.5 ns and
reltol at 1e-7, where a tenth of the smaller margin is 0.19 mV (copies of
the deck run with `signoff sim` on commit 3dcdbe4).

Measures on expressions
~~~~~~~~~~~~~~~~~~~~~~~

`meas tran ... find v(vk_p)-v(vk_n)` stopped with "no such vector", and
indexing the one-point ac result as a vector stopped with "indexing a
scalar". Both figures are now taken from vectors made with let.

K against the filter's shape
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The master's net output conductance G is that of a filter node per cell,
so it follows the filter's own. Over the integration it loses G T / (2 C_M)
of the step's charge, which is eps K / 2 with eps = G / g, so a larger K makes
the master follow more of the cutoff's shift with Q. At K = 5.5 (51 units,
before the switch and operating-point changes above) the balance lay at
codes 76.4 (typ, setting 77), 65.5 (slow_cold, 64), 114.1 (slow_hot, 113),
54.1 (fast_cold, 55) and 90.9 (fast_hot, 98). K is now 7, with 39 units
of C_M and V_R near 35 mV (K V_R is 245 mV at typ). The bench at every
corner on commit e829b68 gives:

.. list-table::
   :header-rows: 1

   * - corner
     - 1 MHz setting
     - margins at k-1, k+1
     - balance
     - C_M
     - droop
     - held offset
   * - typ
     - band 1, code 77
     - -0.79, +1.18 %
     - 76.8
     - 11.20 pF
     - 0.084 %
     - 0.18 %
   * - slow_cold
     - band 1, code 64
     - -1.82, +0.51 %
     - 64.6
     - 12.30 pF
     - 0.080 %
     - 0.97 %
   * - slow_hot
     - band 1, code 113
     - -1.12, +0.15 %
     - 113.8
     - 12.31 pF
     - 0.060 %
     - 0.44 %
   * - fast_cold
     - band 1, code 55
     - -1.72, +1.09 %
     - 55.2
     - 10.10 pF
     - 0.123 %
     - 0.08 %
   * - fast_hot
     - band 1, code 98
     - +2.73, +4.33 %
     - 93.6
     - 10.11 pF
     - 0.126 %
     - 0.07 %

Margins are in % of K V_R at the decision, and the held offset is the
outputs' difference when the reset opens, in the same unit. Note that at
slow_cold the held offset (the reset shunt's 1.9 kOhm) makes up more than
the margin at code 65, so an ideal shunt would turn that trial over.

The gates' walk after settle, at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast_hot the balance still lies at code 93.6 where the 1 MHz setting is
code 98, so the master runs 3.4 % fast, and the row fails there. The filter's
shape accounts for part of it. Its phase passes -90 degrees at 1104 kHz where
its -3 dB cutoff is 1001 kHz, against 1027 and 1004 kHz at typ. The larger
part is the gates. The master measures 375 ns after settle falls, with every
gate still on its line, while the filter's ac analysis finds its gates at
rest, a few millivolts off their lines at fast_hot (the gate_release row reads
up to 4.6 mV there 20 us after a release). A copy of the deck that released
settle 1.5 ms before the step, so that the master's gates also came to rest,
read -12.9 mV (-4.8 % of K V_R) at code 99, where the deck reads +11.7 mV
(+4.3 %). The master's g at rest from the ac analysis (74.5 uS at code 98)
agrees with that run's ramp. So at fast_hot the gates' walk moves the
master's g by about 9 %, and K = 7 was chosen with the gates on their lines.
A loop that is to hold 4 % at fast_hot has to measure with the master's gates
where the filter's are. That means a wait after settle of about 1.5 ms at
fast_hot, or a smaller walk. Either one changes the timing that klavo_ctrl
and the master share, so it is left open here.

The tuning loop's comparator
----------------------------

klavo_comp compares (inp - refp) with (inn - refn), which has the sign of
(inp - inn) - (refp - refn) and leaves each input pair near balance at the
decision. The upper pair (inp, refp) is NMOS and the lower pair (inn, refn)
PMOS, because at 1.08 V neither type keeps its tail in saturation at both
vcm + 175 mV and vcm - 175 mV. The lower pair is folded onto the upper
pair's rppd loads through common-gate devices, a second resistively loaded
stage follows, and a StrongARM latch and an SR latch make the decision and
hold it. The notes below are the failures met on the way, all on the
schematic through `signoff sim design/klavo_comp.toml comp`.

A comparison that wrote a file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bisection read every trial as high and ended at the top of its
range. In a .control block, `let x = a > b` is an output redirection, so
ngspice wrote a file named after the right-hand side and set nothing. The
deck now uses `gt`. Braces are not evaluated there either, so the deck takes
vdd/2 and the threshold from the vectors of each run.

Upper pair in triode at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 56 kOhm first loads the drop reached 0.71 V at fast_hot, which left
the upper pair 70 mV between drain and source, and the trip point moved to
-11 mV. The bias current is (vdd - vgs) over an rppd, so every load drop
follows that difference across corners. The loads are now 44 kOhm, with
0.55 V at typ and 0.62 V at fast_hot, where the upper pair keeps about
0.15 V, the least margin in the cell.

A mirror pole on the lower pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lower pair first reached the loads through degenerated NMOS mirrors.
Grown to 96 um2 for their mismatch, their gates gave a pole that made the
decision lag a ramp by 35 ns at typ, and the preamplifier did not settle from
a 20 mV step within 60 ns. Common-gate devices with rppd sinks replaced the
mirrors. The lag is now 18 to 25 ns over the corners, set by the two
resistive stages (see the open item below).

Metastable SR latch at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In one mismatch sample of a run with mismatch on part of the devices, the
operating point left q and qb at 0.59 V with 94 uA through the latch, and
the transient stopped on "timestep too small".
The bench sets `.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}`. A deck that places
the comparator inside the master needs the same.

Timestep too small at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the common-gate fold, a bisection trial at fast_hot stopped at the
clock edge with "timestep too small" on nbias. A 0.25 pF cap_cmim on each
bias line let every later run finish. We did not look further into the
cause.

Offset that favoured the held decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without mismatch the trip point sat at +0.5 mV at typ and +1.3 mV at
fast_hot, in the same direction with reltol 1e-6, and a dummy load on qb did
not change it. The NAND SR latch sat directly on the StrongARM's outputs,
and each trial started with outp low, so a flip of the SR latch kicked back
onto the nodes that were still regenerating and favoured the state already
held. An inverter on each latch node now drives a NOR SR latch, and the trip
point without mismatch is within 2 uV of zero at every corner.

A trial that stopped at a clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sign-off's options (method=gear, reltol 1e-4, abstol 1 nA), sample
18 at slow_hot stopped on "timestep too small" at node xa, 0.8 ns after the
first clock edge of a bisection trial, while the other 79 samples at four
corners ran. Run by hand, the same deck went through with reltol 1e-5, with
abstol 1 pA, with trtol 1 or with method=trap, and gave the same trip point
(0.021 mV) every time. The preamplifier's signal currents near the trip
point are tens of nanoamperes, which a 1 nA current tolerance hardly checks,
so design/klavo_comp.toml now sets abstol to 1 pA.

That did not cure it. With abstol 1 pA, `make comp
CORNER=typ,slow_cold,slow_hot,fast_cold,fast_hot SAMPLES=20` ran slow_hot
sample 18 through (every other sample gave the same trip point as before),
but sample 20 at fast_cold stopped the same way, on nbias, 0.4 ns after
the first edge of a bisection trial. One trial in about a hundred runs of
48 trials still fails, and the cause is open.

The comparator's lag and the held output
----------------------------------------

With the transistor comparator in place of the stand-in, the decision bench
at typ read the master 5 to 6 % slow (balance at code 82.4 against the
filter's 77, on the first merge of the two). Two things added up. The
comparator's input pairs put 0.55 pF on each master output, which C_M's 39
units had not counted, and its preamplifier lags a ramp by about 20 ns
(make comp), so a decision on the moving output saw it 2 % early at p = 8
and 4 % early at p = 4.

We moved the end of the window from comp_clk to m_step. klavo_ctrl now
drops m_step at the edge p periods after m_reset falls, so the inputs return
to vcm and the output stops, and raises comp_clk one period later on the
held output. The preamplifier settles to the held value within that period,
and the lag no longer depends on p. The held period costs one clock a trial
and lets the output leak by its net conductance for 125 ns (0.5 % at typ).
flow/klavo_ctrl.sdc now bounds m_reset and m_step, which set the window, to
3 ns from the clock. Then C_M went from 39 units to 36 and a 9.8 um trim
capacitor a side, which takes back the comparator's input. The decision
bench at typ then gave the balance at code 77.22 against 77 (commit 7489537).

The startup bench's clock
-------------------------

The CI run on commit 8151bd2 (`bash .ci/run` in a fresh clone) passed but
took 31.4 minutes and 164.7 CPU minutes, over the 30 minutes and 150 CPU
minutes that CI may take. The startup bench's 15 runs (five corners, three
mismatch samples) took 49 of those CPU minutes, about 3.3 minutes a run. Its
rusage at typ without mismatch showed 17,623 time points and 2.9 iterations
each: the 25 ns maximum step set every one of them, because klavo_ctrl's
clock was a triangle that the input bridge could only see with a time point
inside every half period.

The host clock is now a digital node, an XSPICE d_osc at 10 MHz with its
rising edges on every multiple of 100 ns, which runs throughout and goes
straight into the logic (klavo_ctrl_tb in benches/ctrl.inc; the search's
bench keeps its analog clock pin through klavo_ctrl_tune_tb). Its edges reach
Icarus as events and cost the solver no time points, and the truncation
error sets the steps under a 0.5 us maximum. The same run at typ now takes
1,807 time points and 52 s in place of 211 s. The figures, from `signoff sim
signoff/klavo.toml startup` on copies of the deck on the extracted blocks:

.. list-table::
   :header-rows: 1

   * - deck
     - gate_release, slow_cold, no mismatch
     - gate_release, fast_hot, samples 1 and 2
     - step_settle_us, both corners
     - CPU for the fast_hot pair
   * - triangle clock, 25 ns max step (commit 8151bd2)
     - 0.5779 mV
     - 4.4870 and 4.4345 mV
     - 2
     - 7.0 min
   * - digital clock, 0.5 us max step
     - 0.5765 mV
     - 4.4898 and 4.4373 mV
     - 2
     - 1.1 min
   * - digital clock, 0.25 us max step, reltol 1e-5
     - 0.5773 mV
     - 4.4906 and 4.4381 mV
     - 2
     - 1.7 min

fast_hot is the corner with the least margin on gate_release (5 mV), and
halving the step with reltol tightened tenfold moved it by 0.8 uV, against a
tenth of the margin of 51 uV. The settle pulses fall at the same 0.5 us
sample as before after reset and after each load.

Run time of the clocked transients
----------------------------------

With the startup bench's clock mended, the CI run on commit 6179b39 still
took 34.9 minutes and 187.5 CPU minutes (exit 0), against 30 and 150,
because the machine ran about 30 % slower than for the run on 8151bd2: the
rectify bench at typ took 267 s alone against 196 s a run in that CI run.
signoff/klavo.toml's benches spent 9,325 s, of which thd 2,052 s, tran
1,836 s, rectify 1,260 s and ac 916 s, and its faults 398 s of wall time,
655 s of it the DAC fault's eleven ac runs.

The thd and tran decks clock the ADC's switch at 10 MHz. In rusage of the
thd run at typ, the transient took 26,647 time points in 30 us, 80 % of
them in the first 5 ns after each clock edge (about 35 each), where the
switch's inverters and its charge sharing with the hold capacitors set the
step. A clock without breakpoints (a smooth tanh of a sine) took more
iterations, not fewer. So the cost is the edges themselves, and the decks
now simulate fewer of them:

- The clock starts at 4 us, 1 us before settle releases the gates; until
  then the switch stays closed, as at the operating point.
- thd ends at 20 us and takes THD over its last period (10 to 20 us), where
  it took two periods to 30 us. From the data of the CI run on 6179b39, one
  period to 20 us gives THD within 0.05 dB of two periods to 30 us at every
  corner (-56.009 against -56.012 dB at slow_cold), against a tenth of the
  margin of 2.4 dB. Its maximum step between edges is 10 ns in place of 5.
- tran ends at 20 us in place of 25, and reads both tones over its last
  10 us as before. From the same data, the rejection to 20 us moves by at
  most 0.026 dB (21.409 against 21.435 dB at fast_hot), against a tenth of
  the margin of 0.14 dB. Its step stays at 5 ns: at 10 ns the rejection at
  fast_hot moved by 0.15 dB against 5 ns and reltol 1e-5, more than that
  tenth.

The convergence of the decks as they now stand, from `signoff sim` of
copies of them at the worst corner of each row:

.. list-table::
   :header-rows: 1

   * - deck
     - as it stands
     - step halved, reltol 1e-5
   * - thd, slow_cold, 10 ns, reltol 1e-4
     - -56.004 dB
     - -56.021 dB
   * - tran, fast_hot, 5 ns, reltol 1e-4
     - 21.410 dB
     - 21.357 dB

Both moves lie within a tenth of the margin (2.4 dB for THD at slow_cold,
0.14 dB for the rejection at fast_hot). At slow_cold, thd with its clock from
4 us and 10 ns steps took 20,780 time points to 30 us, against 25,603 in the
CI run, and it now stops at 20 us. The tran run at fast_hot to 20 us took
3.0 CPU minutes, against 5.6 to 6.5 minutes a run to 25 us in the CI run
(under load).

The code search of benches/find_code.ctl reset the circuit before every
step, and a reset re-reads the whole netlist: about 1.2 s of the 2.5 s that
a step took on the extracted filter at typ. The search now sets band and
code after its first step with alter on the sources of lpf_tb.inc, and
resets only at the setting found. At thd's typ deck the search took 13.3 s
in place of 24.2 s, and found the same code; the cutoffs of its steps
differ by at most 30 ppm, the spread of the operating point's own
convergence. The ac bench at fast_cold with the switch closed gave the same
figures to the last printed digit as in the CI run.

The DAC's planted fault, dac_bit6_weight, reran all eleven ac runs because
its row was f0_code127. It now must fail trim_error: with the fault the
trim search ends at band 1 code 121 at slow_cold, 9.5 % above 1 MHz (trim
bench on the rebuilt extractions, all five corners in 2 minutes on 2 cores).

Two more changes shorten the wall time without saving CPU: the tune bench's
rows come first among the project's own, so that its three-minute run no
longer starts last, and `make signoff` runs the four block configurations
side by side after signoff/klavo.toml, each with a TMPDIR of its own (107 s
for all four, against 228 s one after the other in the CI run on 6179b39).

Statements that read wrongly
----------------------------

Five statements in the datasheet and the README read wrongly against
measurements of the whole filter with the extracted blocks. Those
measurements were made when this change was asked for, outside the
project's benches; they are not kept as benches and were not run again for
it, so their figures stand here and in no table. The documents now say what
each statement means, and nothing in the circuit, the logic or the benches
changed.

- The cutoff. Every table gives the -3 dB frequency, while the Design
  section defines f0 as the natural frequency g / (2 pi sqrt(C_A C_B)), and
  the ac bench and the model print theirs as f0. Where Q is away from 0.707
  the two differ: at code 0 and fast_cold with the switch open the
  measurements gave a -3 dB cutoff of 219 kHz (the ac bench gives 228 kHz
  there in the results table's run) and a natural frequency of 430 kHz,
  above the 400 kHz limit. A natural frequency trimmed to 1 MHz
  left the -3 dB cutoff between 841 kHz (ff, 1.08 V, 85 C) and 1088 kHz
  (ss, 1.32 V, -20 C) with the switch closed, because Q spans 0.61 to 0.80
  there. The results tables now say which cutoff they give.
- Settle. The trim section called the filter ready when settle falls. Each
  gate rests a few millivolts off its line, and settle puts it on the line,
  so after the release g and the cutoff start high and fall as the gates
  walk back. With the word for 1 MHz loaded from the reset word, a 512-cycle
  pulse at 10 MHz, the switch closed and a 20 mVpp probe at 1.05 MHz read by
  its phase, the cutoff at fast_hot was 5.0 % above its small-signal figure
  10 us after settle fell, 4.5 % at 60 us and 3.4 % at 200 us. It was 3.6 %
  high at fast_cold and 2.4 % at typ 10 us after the release, and within
  0.9 % at every corner tried by 2 ms. The settling row of the results
  watches the integrating nodes' DC, not the cutoff, and the project's
  benches read the cutoff by .ac or 4 ms after a release, so none of them
  saw this. The trim section now says to wait, and the row is named for
  what it measures.
- The input at the release. With the rated 500 mVpp tone at 100 kHz at its
  peak when settle fell, at the 1 MHz setting, the output carried 242 to
  253 mV of differential DC (typ and fast_hot), one integrating node sat
  129 mV from vdd/2, and the cutoff was 7 % high at fast_hot 10 us later.
  The thd deck met the same effect in the project's own runs ("THD taken
  through the release of settle"). The settle pin and "Register timing" now
  ask for a quiet input.
- The trim row. Its figure is a trim made at each corner's own supply and
  temperature. A word trimmed once at 27 C moves the cutoff by about 20 %
  over temperature (datasheet, "Cutoff against temperature"), which the row
  now points to.
- The master. klavo_lpf brings out none of the six bias lines that the
  master needs, so the search runs only in the tune bench, which places the
  filter's blocks one by one. With the core's drawn klavo_gm in the master,
  the measurements ended the search at typ (8 MHz, p = 8) on band 1 code 79
  instead of 77, 2.4 % above 1 MHz, because the drawn cell's wiring lowers
  the master's g over C_M by about 2 %. The datasheet now says that the
  master is simulated from its schematic and is not drawn.

The trim section's figures after the search, within +0.39 % at typ and
-0.03 to +0.39 % over the corners, were named as those of the results
table's run, but came from the CI run on commit 5a29ea6, before the bias
block and the CMFB were drawn. The section now names that run.
