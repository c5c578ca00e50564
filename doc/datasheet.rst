Rail monitor datasheet
======================

The rail monitor is the power-on reset of a light-harvested SKY130 sensor chip. It watches the photovoltaic storage rail ``vrail``, which is also its only supply, and holds ``rst_n`` low until the rail passes a trimmed 0.80 V. On a continuous ramp it then releases ``rst_n`` rail to rail, and asserts it again 20 to 60 mV lower on a falling rail, so ripple on a slowly charging rail gives a single edge. The monitor draws a few nanoamps and contains no logic. Its core is a cascade of three generalized voltage detectors after "A Novel and Highly Versatile Voltage Monitoring Circuit Enabling Power Consumption and Area Minimization" (Section 3). A PMOS detector raised by a stack of diode-connected units (A) drives an NMOS detector with a mirrored leaker (B), which drives a two-transistor PMOS detector (C). Three static trim pins take units in or out of the stack, a positive-feedback device across stage B gives the hysteresis, and two inverters drive the output.

.. code-block:: text

    vrail ─┬──────────────────┬───────────────────┬───────────────────┬──────────
           │                  │                   │                   │
     ┌─────┴──────┐ va  ┌─────┴──────┐  vb  ┌─────┴──────┐  vc  ┌─────┴──────┐
     │ A  PMOS    ├────►│ B  NMOS    ├─────►│ C  PMOS 2T ├──┬──►│ output     ├──► rst_n
     │ stack and  │     │ det, leak  │      │ + finisher │  │   │ buffer     │
     │ trim units │     │ mirror, MH │◄─────┼────────────┼──┘   │ two inv    │
     └─────┬──────┘     └────────────┘  vc  └────────────┘      └────────────┘
      trim2..trim0                  (detector_core)               (output_buffer)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - vrail
     - supply
     - Storage rail and the only supply, 0 to 1.8 V.
   * - vss
     - ground
     - Ground.
   * - trim2, trim1, trim0
     - input, static
     - Trim code. A pin at vrail puts its units into the stack. The mid code is 100.
   * - rst_n
     - output
     - Low below the trigger, at vrail above it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Condition
     - Range
     - Note
   * - Rail voltage
     - 0 to 1.8 V
     - The rail is the only supply.
   * - Temperature
     - 0 to 70 C
     - The corners reach both ends.
   * - Rail ramp
     - 0.01 to 1 V/ms
     - Rising and falling.
   * - Load on rst_n
     - one sky130_fd_sc_hd input and 20 fF
     - The testbenches use sky130_fd_sc_hd__inv_1.
   * - trim2, trim1, trim0
     - tied to vrail or vss
     - Static. Never left floating.

The trigger is the rail voltage at the rising half-rail crossing of ``rst_n``, and the reassert level is the rail at its falling crossing. The hysteresis is their difference on the same ramp. Each of the five corners has a ramp of its own: tt at 27 C on 0.1 V/ms, ss_cold (ss, passives high) at 0 C on 0.01 V/ms, ff_hot (ff, passives low) at 70 C on 1 V/ms, and sf and fs at 27 C on 0.1 V/ms.

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/rail_monitor.toml``. The limits are the specification's, together with the project's own rows for the switch drop and the ramp lag. The typical figure is the one at tt. Where a row has only mismatch samples at tt (the trimmed trigger), the typical figure is that of the nominal trim run at tt. The worst figure is the one nearest its limit, or furthest outside it, over every corner and mismatch sample of the row.

In every testbench the detector core is the netlist extracted from its layout, less the substrate taps' junction that the extraction lumps onto ``va``, while the output buffer and the load cell are schematics. The sign-off tool therefore marks each row as a schematic figure, and the Source column gives the real mix. The model row compares the Verilog-A model with the extracted core. A row that was not measured, or was missed, says so in the Status column. Stretch rows gate nothing.

.. include:: generated/characteristics.rst

The hysteresis and untrimmed shift rows are met at the five corners on their own ramps, but not at every ramp and temperature. On 1 V/ms at 0 C the hysteresis misses at tt, ss, sf and fs, and the shift to 0 C misses at ss and sf (+224.1 and +286.1 mV). The grid tables under "Ramps, temperatures and processes" give the figures, and doc/crossings.rst gives them with nominal passives.

Trim
----

The trim code adds units of about 48 mV to stage A's stack, so the trigger rises with the code. The first table gives the trigger at 27 C for each code at tt, and counts the mismatch samples of each corner that chose each code. The second gives the trigger after trim over those samples.

.. include:: generated/trim.rst

.. include:: generated/trim_figure.rst

At 0 C and 70 C the trim codes come from the model bench, which ramps the extracted core and the model at every code.

.. include:: generated/trim_temperature.rst

Typical curves
--------------

.. include:: generated/ramp_figure.rst

The trigger is close to proportional to absolute temperature, because both the stack drops and stage B's gate voltages are ratio-set subthreshold drops.

.. include:: generated/tempco_figure.rst

The supply current is the leakage of the detectors and the buffer. It rises slowly with the rail because of the leakers' DIBL, and spikes briefly while stages B and C switch.

.. include:: generated/current_figure.rst

.. include:: generated/histogram_figure.rst

.. figure:: detector_core_layout.png
   :align: center

   Layout of the detector core (layout/draw_core.py). The output buffer is not drawn.

Application notes
-----------------

Tying the trim pins
~~~~~~~~~~~~~~~~~~~

The trim pins are static. Each must be tied to vrail or to vss and never left floating (the testbenches tie them through 10 kΩ). A pin at vrail puts its units into the stack and raises the trigger, and a pin at vss shorts them. A floating pin leaves the gate of its bypass switch at no defined level, so the trigger is not that of any code.

Choosing the code at test
~~~~~~~~~~~~~~~~~~~~~~~~~

We set the code once per die at 27 C:

- Tie the pins to code 100 and measure the trigger on a slow rising ramp (0.01 V/ms or slower), where the rising lag is small.
- Each code step moves the trigger by one trim unit of about 48 mV. Step from code 100 by the number of units that brings the trigger nearest 0.80 V.
- Check the chosen code on the same slow ramp.

The steps at tt are in the trim table above. The step size tracks the process, because the units and stage A's leaker are the same device.

The ramp and the trigger
~~~~~~~~~~~~~~~~~~~~~~~~

A fast ramp makes each edge late. On a rising rail the trigger comes a little above its DC value, and on a falling rail the reassert level comes a little below it, so the hysteresis read on a ramp is larger than at DC. Stage A carries compensation for its own well charge. On a rising rail it is limited to a share of its leaker current, so it never makes a release early. On a falling rail it is sized for a fast power-down at slow PMOS and 0 C, so off the corners' own ramps at slow PMOS the reassert can come early, the safe side. The table compares each corner's ramp with a ramp 1000 times slower at code 100. A code chosen on a slow ramp therefore gives a trigger on a fast rail that is higher by the rising lag.

.. include:: generated/ramp_lag.rst

The trigger and the reassert level hold on a rail that keeps moving. A harvested rail often stops inside the hysteresis band when the light changes, and then the output can change with the rail held still. Above all right after a 1 V/ms ramp, a rail that stops inside the band can release ``rst_n`` there, below the trigger of a slow ramp, or reassert it there, above the slow ramp's reassert level. At 0 C or at fs the output can then return to its earlier state with the rail still held, so the chip sees a reset pulse. The cause is stage B's cascode bias, which settles slowly once the rail stops, undershooting after a rise and overshooting after a fall, and the mirror's current onto ``vb`` moves with it until it has settled. The specification's rows are taken on ramps, and no bench of the project holds the rail inside the band.

Ramps, temperatures and processes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A real rail's slope does not follow the process, so the sign-off also ramps code 100 at 0, 27 and 70 C on 0.01, 0.1 and 1 V/ms at every corner (the grid bench, with the passives of each corner). The first table gives the trigger, the reassert level and the hysteresis of each point, and marks a hysteresis outside the row's 20 to 60 mV. Every point releases once and reasserts once. On 1 V/ms at 0 C the hysteresis is 4.6 mV at tt, 273.9 mV at ss_cold's process, 387.3 mV at sf and 162.2 mV at fs, and at 27 C on that ramp 60.7 to 92.4 mV at tt, sf and fs. The stages cannot follow a rail this fast at 0 C within the 20 nA current row, because stage A's leaker carries a few tens of picoamps at slow PMOS against its wells and stage B's mirror gate trails the rail at fs. At slow PMOS and 0 C the release comes late, about 125 mV after the slow ramp's trigger at sf on 0.1 V/ms and 300 to 480 mV at ss and sf on 1 V/ms, and a fast power-down there reasserts at 0.77 V at ss and 0.84 V at sf, ahead of its slow ramp's level. With the kit's low passives it reasserts at 0.65 to 0.80 V, straight after the rise or after 10 ms at 1.8 V (doc/crossings.rst). No point releases more than 10 mV before its own 0.01 V/ms trigger. doc/crossings.rst records the same grid with nominal passives, with the lags and the trim reach, and signoff/pending lists each miss.

.. include:: generated/grid.rst

The second table gives the untrimmed shift of the trigger from 27 C at each corner and slope of the same grid. It stays within ±150 mV except on 1 V/ms at ss and sf, where the rising lag at 0 C adds about 320 and 480 mV.

.. include:: generated/grid_shift.rst

No logic
~~~~~~~~

The monitor contains no logic, clock or state machine. The trim pins are static inputs, and the only gates are the two inverters of the output buffer, built from transistors. ``rst_n`` follows the rail directly, so a chip that needs a delay after release must add it in its own logic.

Regenerating the figures
------------------------

The tables and plots under doc/generated/ are written by ``make datasheet`` (scripts/datasheet_plots.py) from the output folder of a finished ``signoff run signoff/rail_monitor.toml`` (build/signoff/rail_monitor by default, ``SIGNOFF_RUN`` to change it) and from doc/model_sweeps.csv, which ``make sweeps`` writes. The script fails on a missing file, row or sample, or on a line that it cannot read. ``make datasheet DATASHEET_FLAGS=--no-model`` leaves out the model bench and the model sweeps for a run that has neither.
