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
     - 20 uA reference current into the tail mirror's diode device
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V nominal

Both input ports sit at ``vcm_in``, because the line is DC-coupled. The
sizing script sets ``vcm_in`` and writes it to
``blocks/gilbert_pd/operating_point.spice``, which every bench includes.

Schematic
---------

@SCHEMATIC@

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

@TABLE@

ngspice drops the temperature coefficients of the res_xhigh_po body,
whose value is an expression in the voltage across it, so only the
resistor's ends change with temperature in simulation. The table carries
what the simulator does, because the benches judge the simulator, and
also the model text's coefficients.

Equations
~~~~~~~~~

@EQUATIONS@

The search
~~~~~~~~~~

@SEARCH@

Benches
-------

@BENCHES@

Results on the schematic
------------------------

@RESULTS@
