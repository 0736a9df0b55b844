Well diodes in the coupling schematic failed LVS
================================================

The schematic of the coupling cell held the junction of each pseudo-resistor well to the
substrate as a kit diode, XDwp and XDwn (model__parasitic__diode_pd2nw from vss to cp and cn,
2.60 um2 and 7.0 um). Magic's sky130 extraction gives an n-well over the substrate only a
capacitance, so the drawn wells produce no diode and LVS reports the two schematic diodes as
missing. A trial cell of one pfet_01v8 in its own well showed the three ways round it
(``signoff extract`` on a trial configuration, each run in about a second):

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - trial
     - result
   * - parasitic diode in the schematic, well drawn
     - LVS fails: 0 diodes in the layout, 1 in the schematic
   * - schematic without the diode, ``extracted`` set to Magic's netlist with the diode added
     - refused: the given netlist is not an extraction of the cell (1 diode against 0)
   * - schematic with diode_pd2nw_05v5, a p+ diffusion drawn in the well with its anode on vss
     - LVS matches, and the extraction holds the diode

The third way adds a real junction beside the well's own, and a p+ diode leaks far more than
the well. Its model has a perimeter saturation current of 8.0e-16 A/um against 4.9e-18 A/um for
the n-well model, so a diffusion of only 0.45 um x 0.45 um would leak about 30 times as much as
the whole well at 27 C. It would raise f_low at ff on silicon as well as in simulation.

cp and cn are now ports of the coupling cell, and the schematic holds no diode. The macro adds
both junctions as the subcircuit coupling_wells in spice/bioamp.spice, beside the estimated wire
loads, with the anodes on vss. They are sized from the drawn well of the kit's generator, 2.56
um x 2.61 um (6.68 um2, 10.34 um), instead of the minimum well of the old estimate. The benches
that place the coupling cell without the macro (startup, pm_ota and the model's coupling deck)
instantiate coupling_wells too. LVS then matches, and every macro bench simulates the extracted
cell with both junctions on cp and cn. With the old size in coupling_wells, the schematic gives
f_low of 0.8843 Hz at ff, as before the change. With the drawn size it gives 0.9294 Hz, and the
extracted cell 0.8699 Hz (``signoff sim signoff/coupling.toml ac``, with and without
``--schematic``).
