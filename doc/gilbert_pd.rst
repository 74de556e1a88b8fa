Gilbert-cell phase detector
===========================

``gilbert_pd`` compares the phase of the transmission line's input (input 2)
with that of its output (input 1). Its averaged differential output is zero
when input 1 lags input 2 by the zero-output phase, near 90 degrees, and the
oscillator locks where the line's delay makes that lag. Any systematic shift
or spread of the zero moves the oscillator's frequency, so the block is
sized for the zero's offset, drift and mismatch first. The circuit follows
the Transmission-line-referenced oscillator paper, section IV: a lower pair
M1 and M2 on input 1 steers the tail current into the common-source nodes
``ns_a`` and ``ns_b`` of an upper quad A to D, which input 2 switches. This
guide covers the schematic, its sizing and its benches. The layout comes in
a later release.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - ``in1_p``, ``in1_n``
     - input
     - lower pair, from the line's output, 0.181 V differential amplitude
   * - ``in2_p``, ``in2_n``
     - input
     - upper quad through the gate resistors, from the line's input, 0.3 V
       differential amplitude
   * - ``out_p``, ``out_n``
     - output
     - load resistor nodes
   * - ``ibias``
     - input
     - reference current into the tail mirror's diode device, 20 uA at
       27 C, proportional to absolute temperature (PTAT)
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V nominal

By the kit's model card, the gate resistors' body resistance falls as the
temperature rises, and with it input 2's delay and the zero. The zero rises
with the tail current, so a PTAT reference offsets that fall. Both input
ports sit at ``vcm_in``, because the line is DC-coupled. The sizing script
sets ``vcm_in`` and writes it to
``blocks/gilbert_pd/operating_point.spice``, which every bench includes.

Schematic
---------

The schematic is ``blocks/gilbert_pd/gilbert_pd.spice``. It is not
generated from the sizes, so that LVS will compare the layout with a
netlist written apart from it, and ``sizing-schematic-sizes`` in
``tests/sizing.test`` holds every device in it equal to ``sizes.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Device
     - Kit device
     - Size (um)
     - Nets
   * - XTR
     - nfet_01v8
     - 4 / 1, one finger
     - diode: ``ibias`` to ``vss``
   * - XTO
     - nfet_01v8
     - 8 fingers of 4 / 1
     - tail: ``tail`` to ``vss``, gate on ``ibias`` (1:8)
   * - XM1, XM2
     - nfet_01v8
     - 2 fingers of 2 / 0.15 (4 / 0.15)
     - lower pair: ``in1_p``, ``in1_n`` into ``ns_a``, ``ns_b``
   * - XA to XD
     - nfet_01v8_lvt
     - 4 fingers of 3 / 0.25 (12 / 0.25)
     - quad: A and B on ``ns_a``, C and D on ``ns_b``; A and D gates on
       ``g2_p``, B and C on ``g2_n``; A and C drains on ``out_p``, B and D
       on ``out_n``
   * - XLP1, XLN1
     - res_xhigh_po_5p73
     - 5.73 x 14.095, 5.0 kOhm
     - loads from ``vdd``
   * - XGP1, XGN1
     - res_xhigh_po_2p85
     - 2.85 x 0.65, 514 Ohm
     - gate resistors, ``in2_p`` to ``g2_p`` and ``in2_n`` to ``g2_n``

With ``vcm_in`` at 1.24 V the mirror carries 155 uA, and the block draws
172 uA with the reference at tt.

Each kit device takes its finger width and its finger count in both ``m``
and ``mult``. The kit scales a device's mismatch by ``mult`` only, so a
device written with ``m`` alone draws the mismatch of one finger. ngspice
ignores ``m`` on the kit's resistor subcircuits altogether, so every
parallel resistor unit is its own instance.

The quad's devices are nfet_01v8_lvt and the lower pair's short
nfet_01v8. The lower pair's drain-source voltage is the difference of the
two pairs' gate-source voltages, and the higher threshold of the short
nfet_01v8 is what leaves it room (the paper's bound in section IV.C). The
quad's end dummies and the mirror's dummies come with the layout, which
will add them to the schematic for LVS.

Sizing
------

``blocks/gilbert_pd/sizing.tcl`` sizes the block from hand equations and a
device table. ``make sizing`` runs it; it writes
``blocks/gilbert_pd/sizes.tcl`` (the sizes, which the layout will read, and
the predictions below) and ``operating_point.spice``, both marked as
generated, and prints its predictions as a table. It reads the limits from
the specification's limits file, so no limit is written twice.

Device table
~~~~~~~~~~~~

``make device-table`` runs ``blocks/gilbert_pd/devices.sp`` on single
devices at tt, ss and ff, each at -10, 27 and 85 C, with the resistor and
capacitor corners that the sign-off pairs with each process, and
``tools/devices.tcl`` fits ``blocks/gilbert_pd/devices.tcl``. For each
device, length and finger width it holds an EKV fit of the drain current,

.. math::

   I = 2 n k \frac{W}{L} U_T^2 \ln^2\left(1 + e^{(V_{GS} - V_T)/(2 n U_T)}\right),

with the threshold and slope factor at source-bulk voltages of 0 to 0.8 V,
the threshold's fall with drain-source voltage, BSIM's saturation voltage as
a line in the overdrive, the gate capacitance per area, the overlap per
width, and the intrinsic gate-source and gate-bulk capacitance against
current density. For res_xhigh_po it holds the sheet and end resistance,
their temperature coefficients and the body capacitance at each kit width.
A fixed-seed Monte Carlo of 600 samples gives the Pelgrom coefficients.

The table's headline figures at tt and 27 C, from ``make device-table`` at
commit ``b11fd91``:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - nfet_01v8, L 0.15, 2 um fingers
     - nfet_01v8_lvt, L 0.25, 2 um fingers
   * - Threshold at vsb 0 and 0.3 V (V)
     - 0.676, 0.723
     - 0.561, 0.608
   * - Slope factor n at vsb 0
     - 1.49
     - 1.27
   * - Current factor k (uA/V2)
     - 299
     - 304
   * - Gate capacitance, overlap
     - 6.82 fF/um2, 0.246 fF/um
     - 6.87 fF/um2, 0.254 fF/um
   * - A_VT (mV um), 600 samples
     - 6.20
     - 5.35

res_xhigh_po has 2000, 2300 and 1700 Ohm/sq at tt, ss and ff, and A_R is
4.66 % um.

ngspice drops the temperature coefficients of the res_xhigh_po body,
whose value is an expression in the voltage across it, so only the
resistor's ends change with temperature in simulation. The table carries
what the simulator does, because the benches judge the simulator, and
also the model text's coefficients.

Equations
~~~~~~~~~

The script budgets the block the way a designer would on paper, with one
numerical step where the paper answer is known to be poor.

*Operating point.* The tail current is the tail device's EKV current at the
diode's gate voltage and the tail node's drain voltage. The tail node is
``vcm_in`` minus the lower pair's gate-source voltage at half the tail
current, taken at its real source-bulk voltage and at its drain-source
voltage (``ns`` minus ``tail``). The common-source nodes follow from the
quad at a quarter of the tail current each. The margins are

.. math::

   m_{tail} = V_{tail} - V_{dsat,tail}, \quad
   m_{pair} = V_{ns} - V_{tail} - V_{dsat,1} - \hat v_1, \quad
   m_{quad} = V_{DD} - R_L I_{tail} - V_{ns} - V_{dsat,3},

with the input-1 peak :math:`\hat v_1` = 90.5 mV subtracted from the lower
pair and the whole tail current in one load for the quad. They are checked
at every corner at 1.62 V: at least 50 mV on the tail mirror (the script
asks for 100 mV when it picks the common mode), at least 0 on the lower
pair and at least 50 mV on the quad.

*Gain.* Over one period the lower pair's currents :math:`I_1(t)` and
:math:`I_2(t)` are solved from its EKV pair at input 1's level, and each
quad pair's split :math:`S(I, v_2)` = :math:`I_A - I_B` on a grid of tail
currents and phases of input 2. The averaged output current is

.. math::

   \bar I_{out}(\varphi) = \langle S(I_1(t - \varphi/\omega), v_2(t)) - S(I_2(t - \varphi/\omega), v_2(t)) \rangle,

and the gain is its slope at 90 +/- 5 degrees, as the bench takes it.

*Zero.* The zero falls below 90 degrees because the common-source nodes
must be charged as they follow input 1, and rises again by the delay of the
gate resistor and the quad's gate wiring in input 2's path. The charging is
where a plain :math:`C/g_m` estimate fails. It predicted a delay whose
temperature coefficient was three times what the schematic shows, because
the lower pair nearly switches at 0.181 V and the quad then passes a
current far from its quiescent one. The script therefore integrates the
two common-source nodes over the period,

.. math::

   (C_{ns} + C_{gd,1}) \frac{dV_{ns}}{dt} = I_A(V_{g2p} - V_{ns}) + I_B(V_{g2n} - V_{ns}) - I_1(t) + C_{gd,1}\frac{dv_{1}}{dt},

with trapezoidal steps (144 a period, four periods to settle), and reads
the zero from three lags as the bench does. :math:`C_{ns}` is both quad
gate-source capacitances (intrinsic at the quiescent density plus the
overlap) and, for the extracted estimate, half the quad's fitted source
wiring. Input 2 reaches the gates through
:math:`\theta_g = \arctan(\omega R_g C_g)`, where :math:`C_g` is both quad
gates' gate-source, gate-bulk and two overlaps, half the resistor body and,
for the extracted estimate, the fitted gate wiring and 3 fF of straps; the
fitted gate delay adds to it. At tt the parts are:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Term
     - Schematic
     - Extracted estimate
   * - Common-source nodes (27.6 fF a node, 38.4 fF with wiring)
     - -3.95 deg
     - -5.9 deg
   * - Lower pair's gate-drain overlap (0.99 fF)
     - -0.41 deg
     - -0.4 deg
   * - Gate resistor, 512 Ohm into 39.2 fF (47.9 fF)
     - +3.61 deg
     - +4.41 deg
   * - Quad's gate wiring, 9.81 ps
     -
     - +1.77 deg
   * - Zero
     - 89.22 deg
     - 89.98 deg

The gate resistor is tuned so that the extracted estimate sits at 90
degrees. The schematic then sits 0.8 degree lower, which the script
requires to lie 1 degree inside the 88 to 92 degree row.

*Drift.* The same integration runs at -10, 27 and 85 C at tt, ss and ff
with every device figure at its temperature, and the span of each process
is the drift. The quad's current and capacitance and the resistor's ends
carry the temperature terms. The script's drift figures are taken with a
constant 20 uA reference and with the resistor body's temperature
coefficient dropped, as ngspice simulates the kit. With that coefficient
acting and a constant reference, the schematic fails the drift row at ss.

*Input capacitance.* Input 2 sees half the gate resistor's body and the
gate node through the resistor, :math:`C_g / (1 + (\omega R_g C_g)^2)`. It
is budgeted at every corner on the extracted estimate, which must stay 6 fF
under the 60 fF row. Input 1 sees the lower pair's intrinsic gate-source
and gate-bulk capacitance, one overlap and the gate-drain overlap raised by
:math:`1 + g_{m1}/g_{ns}`, because ``ns`` moves against input 1.

*Mismatch.* The quad's threshold spread moves each pair's switching point.
Its share is the averaged slope of the output against each pair's offset,
times :math:`\sqrt{2}\,A_{VT}/\sqrt{WL}`, over the gain. The loads add
:math:`I_{tail}/2 \cdot \sqrt{2}\,A_R/\sqrt{A_{load}}` of output current,
also over the gain, and the gate resistors move the mean delay of input 2
by :math:`\theta_g A_R / \sqrt{2 A_{gate}}`. The lower pair's offset only
adds a term that the quad averages away, and is left out. The figure the
script sizes for is :math:`|\bar\varphi - 90| + 2.1\sigma`, with the mean
at 1.62 V on the extracted estimate.

*Supply current* is the reference plus the tail current.

The script leaves out what it cannot estimate yet: the source and drain
junctions that the layout adds to the common-source nodes, and the quad's
drains. At L 0.15 the quad's output conductance is four times that at
0.25, and a 20/0.15 quad's schematic zero lay 2.9 degrees below the
integration, so the search leaves that length out.

The search
~~~~~~~~~~

The levers are the tail ratio (6, 8, 10 or 12 units of the 4/1 mirror
device), the quad's length (0.2 or 0.25 um) and device width (8 to 24 um,
each with the finger count of least fitted wiring), the lower pair's length
(0.15 or 0.18 um), finger width and finger count, and the load and
gate-resistor geometry. Each combination is first screened by the cheap
equations: the common mode is the lowest on a 10 mV grid that keeps 100 mV
on the tail mirror at every corner at 1.62 V, the load is the largest on a
100 Ohm step that keeps the quad's margin, the lower pair must keep its
margin, the supply current must stay 50 uA under its row and input 2 under
54 fF. The load takes the fewest units and least area that keep the
predicted sigma within 1.2 degrees. The screened designs are ranked by
their predicted sigma, and the best are finished in turn. Finishing tunes
the gate resistor by the integration, checks the schematic's zero, the
input capacitance again, the mismatch figure at 1.62 V (at most 4
degrees), the drift (at most 0.7 degree, keeping 0.3 degree of the 1.0
degree row for what extraction adds) and the gain at every corner (at
least 50 uA/rad). The first design that meets every one is written. If
none does, the script stops with an error that names the row that the
best one missed, and if nothing passes the screening it names the rows
that turned the combinations away.

The trade of the planning trials shows up in the ranking. The designs
with the least sigma carry the largest quads, and the first three that
were finished (16/0.2 quads) were turned away: one because the schematic's
zero fell to 88.78 degrees, two because input 2 reached 54.8 fF on the
extracted estimate. The chosen 12/0.25 quad gives up 0.02 degree of sigma
against them. Its tail current (155 uA) is where the common-source delay,
and with it the drift, stays small while the quad's overdrive keeps its
offset slope low.

The script printed, at commit ``b11fd91`` (``make sizing``, 89 s on one
core):

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 8 8 8 10 10 10 10

   * - Corner
     - Zero (deg)
     - Gain (uA/rad)
     - Idd (uA)
     - Cin 1 (fF)
     - Cin 2 (fF)
     - Cin 2, extracted (fF)
     - Tail (mV)
     - Pair (mV)
     - Quad (mV)
   * - tt
     - 89.22
     - 75.0
     - 175
     - 5.4
     - 39.4
     - 48.1
     - 155
     - 16
     - 208
   * - tt_cold
     - 89.32
     - 78.4
     - 174
     - 5.5
     - 39.8
     - 48.5
     - 162
     - 23
     - 235
   * - tt_hot
     - 88.92
     - 69.4
     - 175
     - 5.4
     - 39.0
     - 47.7
     - 143
     - 5
     - 166
   * - ss_cold
     - 89.86
     - 76.3
     - 173
     - 5.4
     - 39.6
     - 48.2
     - 125
     - 22
     - 158
   * - ss_hot
     - 89.42
     - 67.0
     - 175
     - 5.3
     - 38.8
     - 47.4
     - 108
     - 1
     - 85
   * - ff_cold
     - 88.77
     - 80.6
     - 175
     - 5.5
     - 40.0
     - 48.7
     - 200
     - 22
     - 315
   * - ff_hot
     - 88.40
     - 71.5
     - 176
     - 5.5
     - 39.3
     - 47.9
     - 178
     - 9
     - 244

The margins are at 1.62 V. The predicted drift is 0.41 degree on the
schematic at tt and 0.53 degree on the extracted estimate (ss, the worst
process), both with a constant 20 uA reference and the resistor body's
temperature coefficient dropped, as ngspice simulates the kit. With that
coefficient acting and a constant reference, the schematic fails the drift
row at ss. The predicted sigma of the zero at 1.62 V is 0.93 degree (quad
0.81, loads 0.43, gate resistors 0.11), and with the extracted mean at
89.99 degrees the mismatch figure is 1.97 degrees.

Benches
-------

The benches follow the Benches section of the plan. They instantiate
``gilbert_pd``, include ``operating_point.spice`` and feed the reference
current from the supply source, so the supply current includes it. They
feed a constant 20 uA at every temperature, and so did every run reported
in this guide.

``benches/gilbert_pd/phase.sp`` drives input 2 at 0.3 V and input 1 at
0.181 V differential amplitude, both at 500 MHz around ``vcm_in``, with
50 fF on each output. The lag of input 1 is the DC value of a source that
two behavioural sources read, so a search changes it with one ``alter``.
The zero search lives in ``benches/gilbert_pd/zero_search.sp``, which the
later ``mismatch``, ``drift`` and ``supply`` benches will include (it can
be included several times in one run, in a loop as well). It takes the
averaged differential output at 60, 90 and 120 degrees, fits a sinusoid
through them and takes two secant steps. With no rising crossing between
the points, or an estimate outside 30 to 150 degrees, it fails loudly,
unless the including deck asks it to record the failure. Two estimates
closer than 0.001 degree have converged and end the search, because their
outputs may agree to the last digit. Two more transients at the zero
+/- 5 degrees, with both outputs held at their quiescent level behind
resistors altered from 1 TOhm to 1 Ohm, give the gain. Each transient
settles over 10 periods and averages over 5 with a 10 ps step. At twice
each (20 and 10 periods, 5 ps) the zero moved by 0.0067 degree, the gain by
0.03 % and the supply current by 0.02 % at tt on the schematic (a run of
the deck through ``tests/lib/spice.tcl`` at commit ``b11fd91``). Run side
by side, the two decks took 13.4 and 26.2 s. One ``phase`` run at tt
(``signoff sim signoff/gilbert_pd.toml phase --schematic --corner tt``)
took 6.3 s pinned to one core.

``benches/gilbert_pd/cin.sp`` holds two copies of the block, one driving
input 1 in antiphase and one input 2, with the other port held at
``vcm_in``. Each input's capacitance is the imaginary part of its own
current over its own voltage at 500 MHz (``benches/lib/cin.sp``), and a
value that is not positive stops the bench. It prints ``cin_ff`` for
in1_p, in1_n, in2_p and in2_n in that order.

Their method tests are ``tests/phase_bench.test`` (a multiplier stand-in
whose zero is 99 degrees, the bracket's edges, the secant's window, a
reversed and an offset stand-in, the gain and supply current against hand
values, the search in a loop) and ``tests/gilbert_cin.test`` (known
capacitors, 30 and 70 fF in both orders, a series resistor, an inductive
and an open input).

Results on the schematic
------------------------

``signoff run signoff/gilbert_pd.toml`` at commit ``b11fd91`` (26 s on 8
cores, 27 s pinned to 2) ran the ``phase`` and ``cin`` benches on the schematic at every
corner. The zero, gain, supply-current and input-capacitance rows were met
on the schematic, and the run ended ``SIGNOFF OPEN`` because the block has
no layout, drift bench or mismatch bench yet.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 14 20 20

   * - Corner
     - Zero (deg)
     - Gain (uA/rad)
     - Idd (uA)
     - Cin in1_p, in1_n (fF)
     - Cin in2_p, in2_n (fF)
   * - tt
     - 89.04
     - 70.1
     - 172.4
     - 5.51
     - 39.19
   * - tt_cold
     - 89.12
     - 73.9
     - 172.0
     - 5.55
     - 39.59
   * - tt_hot
     - 88.82
     - 64.6
     - 172.9
     - 5.47
     - 38.78
   * - ss_cold
     - 89.59
     - 72.1
     - 170.6
     - 5.49
     - 39.42
   * - ss_hot
     - 89.27
     - 62.1
     - 171.5
     - 5.40
     - 38.59
   * - ff_cold
     - 88.52
     - 75.7
     - 173.2
     - 5.61
     - 39.76
   * - ff_hot
     - 88.25
     - 66.8
     - 174.2
     - 5.55
     - 38.98

Both inputs of a port read alike to the printed digits. Against the
script's predictions at tt the zero is 0.18 degree lower, the gain 6.5 %
lower, the supply current 1.3 % lower and input 2's capacitance 0.6 %
lower. The span over -10, 27 and 85 C at tt is 0.30 degree against the
predicted 0.41, both with a constant 20 uA reference and the resistor
body's temperature coefficient dropped, as ngspice simulates the kit. With
that coefficient acting and a constant reference, the schematic fails the
drift row at ss. ``tests/sizing.test`` holds each of these against its
prediction, closely enough to catch a factor of 2 or a sign, and the
lower pair's and tail mirror's margins at ss, -10 C and 1.62 V against an
operating-point run within 20 mV. The stretch row ``zero_phase_corners``
is met at every corner, at 88.25 degrees at worst (ff_hot).

A 40-sample mismatch run of the ``phase`` bench at 1.62 V
(``signoff sim signoff/gilbert_pd.toml phase --schematic --corner tt
--samples 40 --at vdd=1.62`` at commit ``b11fd91``) gave a mean of 89.29
and a sigma of 1.06 degrees against the predicted 0.93, with every sample
within 90 +/- 4 degrees. The ``mismatch`` bench of the next release runs
the zero search alone, and the ``drift`` bench adds the wiring's
temperature term; neither is written yet, and both rows stay pending.
