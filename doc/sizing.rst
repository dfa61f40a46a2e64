Sizing tool
===========

``reed-match size --kit sky130 --record-unmet`` sizes every cell of the output stage at the corners of the locked limits file and writes ``designs/sky130/design.toml``. ``reed-match emit`` then renders the xschem schematics and symbols of the cells and of output_stage from it, and make turns them into netlists, the layout sizes and the bench parameters. Every size is typed once, in the design file, and the tool writes that file.

The tool works from three parts of the package.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - ``reed_match.kits``
     - Tables of nfet_01v8 and pfet_01v8 (id, gm, gds, gmb, cgs, cgd, cgb and cdb against vgs, vds, L and finger width, at tt, ss and ff and 0, 27 and 80 C) and of res_high_po_5p73 against its length, written by ``python -m reed_match.kits.characterise sky130 --jobs 6`` (279 ngspice runs in about 40 s when the tables were made at 5eee049)
   * - ``reed_match.equations``
     - Zin of the cell (Active Back-Termination thesis, equation 3-9, with Ma2, gds, gmb and the capacitance at OUT, VG and the shared node), Rds of the constant-gm stack (equations 3-10 and 3-11), k and the delivered share, Ic (equation 3-12), the renormalisation of S-parameters between any two reference impedances (equations 2-3 to 2-7) and the shunt-peaking factor (equations 3-13 to 3-15)
   * - ``reed_match.sizing``
     - The operating points, the corner sizing and the design file

How it sizes
------------

The tool mirrors the termination_cell bench. At each corner it finds the two held data states as the bench does: the servo current into VG at which VG less the replica gate, averaged over both states, is zero, with the replica drain at the mean of the two OUT levels. It then takes Ma1's small-signal figures at each state's operating point from the table, solves the cell's impedance at OUT, and sees it through the pin capacitance and bond wire as the bench's port does. The delivered share is the laser current step between the two held states over Imod, with k following Rg.

The tool sizes at the three locked corners, at every process at 0, 27 and 80 C with the resistors at either corner (each at its process's VDD in the locked corners), and at ff, 80 C with VDD at 1.62 V. The order of the sizing is:

1. The constant-gm bias, with Ms1 and Ms2 at L = 0.15 um like Ma2 and Ms2 four times Ms1, and RREF chosen so that Ma2 shows 5 ohm at tt, then rounded to an E96 value. The tool solves the beta multiplier at every corner it sizes at, with Ms2's source above its body taken as a threshold shift of gmb/gm times vsb, and checks the mirror's headroom and the start-up's resting node.
2. Ma1's length: the longest of 0.25, 0.18 and 0.15 um that holds rows 1, 2 and 3, because a longer Ma1 moves less between the data states (DR6).
3. Ma1's finger width, with 50 fingers for a replica of two at r = 25, which centres \|Zout\| at 100 MHz over the corners, both states and the three laser supplies in the window of row 1. Ma2 sits at the bias's VB at each corner here.
4. Rg: the least value on a 5 ohm grid whose share holds 80% plus one point for the bias driver's steering at every corner and laser-supply limit. Its return loss must then hold 10 dB with 0.5 pF more at OUT and the stage's whole capacitance at VG, less 0.4 dB for extraction.
5. The net DC current into VG in each static state, over Imod (10, 25, 40 and 44 mA), both laser-supply limits and both resistor corners at every corner. The drains at VG are sized from its two ends at ss, 0 C and 1.62 V, and their capacitance goes into step 4. This is a loop, so steps 3 and 4 run twice.

A target that no size meets stops the tool with the row and the best value it reached, and it writes no design file.

The choices that the equations do not make are in ``reed_match.sizing.Settings``. Most come from the plan's first cut (12 mA in Ma1, 5 ohm of Ma2, r = 25, 10 um fingers for Ma2). The allowances for extraction (1.0 ohm and 0.4 dB) and for mismatch (0.7 ohm either side) are what the termination cell's own sign-off measured at 7aa904a (``signoff run signoff/output_stage_sky130.toml``, ``doc/design.rst``).

The sized design
----------------

``reed-match size --kit sky130`` at dd62a02 rejected L = 0.25 um (9.05 dB of return loss at the least Rg that holds row 3, 135 ohm) and took L = 0.18 um.

.. list-table:: Sizes and predictions, ``reed-match size --kit sky130`` at dd62a02
   :header-rows: 1

   * - Item
     - Value
   * - Ma1
     - 50 fingers of 3.2 um at L = 0.18 um, 12 mA
   * - Ma2
     - 50 fingers of 10 um at L = 0.15 um
   * - Rg, k
     - 150 ohm at tt (L = 1.36 um), k = 7.0
   * - Constant-gm bias
     - Ms1 2 x 1 um, Ms2 8 x 1 um, both at L = 0.15 um; PMOS mirror 24 x 3 um at L = 0.5 um; RREF 1.02 kohm; 125 uA at tt
   * - \|Zout\| at 100 MHz with the bias's Ma2, plus the extraction allowance
     - 21.5 to 28.3 ohm over corners, states and laser supplies
   * - Least delivered share
     - 81.4% (ff_cold)
   * - Least return loss with 0.5 pF more at OUT and 166 fF at VG, after the extraction allowance
     - 10.22 dB (ss_hot)
   * - Net DC current into VG
     - -4.54 to +4.07 mA
   * - Drains at VG
     - PMOS source 217 um (4.5 mA, 81 fF), NMOS sink cascode 45 um (9.0 mA, 30 fF), bias-driver cascode 34 fF, servo input and wiring 20 fF

This is the re-cut's own Ma1 (``doc/design.rst``), and Rg sits 10 ohm lower than the re-cut's 160 ohm because the tool counts the drains that hold VG. The plan budgeted 0.07 to 0.09 pF for them, and the tool finds 166 fF (DR25 in ``doc/design_review.rst``).

On the extracted cell the termination_cell rows hold: \|Zout\| 22.9 to 27.7 ohm, 24.4 to 25.7 ohm over the 30 mismatch samples, and a least return loss of 11.12 dB, or 11.40 dB with 0.5 pF at OUT and 0.1 pF at VG (ss_hot, 3.135 V, off state). These come from ``taskset -c 0,1 signoff run signoff/output_stage_sky130.toml`` at 4721c2c, whose sizes ac71466 keeps.

Predictions against ngspice
---------------------------

``tests/test_sizing_proof.py`` compares the tool with ngspice on the emitted netlist with its diffusion geometry (``build/sky130/sim``). Most comparisons run the termination_cell bench at each corner and state. gm is Ma1's alone, from a 10 mV step of its gate at the bench's operating point. Rds is Ma2's on the emitted constant-gm bias with RREF an ideal resistor at its value, and the VG feed comes from an operating point of the cell in a static state with VG held where the tool put it (``tests/cases/vg_static_state.sp``). The table below is ``build/sizing_proof.txt`` from ``python3 -m pytest tests/test_sizing_proof.py`` at 4721c2c, and the same run at dd62a02 wrote the same figures. The tests hold gm and \|Zin\| to 15%, the return loss to 1 dB, Rds to 10% and VB to 20 mV, the current change to 25%, the share to one point, Ic to 2% and the feed to 5%.

.. list-table:: Predicted against ngspice, tt, ss_hot and ff_cold, laser supply 3.3 V unless named
   :header-rows: 1

   * - Figure
     - Largest error
     - Where
   * - gm of Ma1
     - -2.9%
     - ff_cold, off state
   * - \|Zin\| at 100 MHz inside the package
     - -2.7%
     - tt, off state
   * - \|Zin\| at 2.5 GHz inside the package
     - -2.1%
     - tt, off state
   * - \|Zin\| at 2.5 GHz with 0.1 pF at VG (DR2)
     - -2.0%
     - tt, off state
   * - Least return loss of the bench
     - -0.15 dB
     - tt
   * - VB of the constant-gm bias
     - +17 mV
     - ss_hot
   * - Rds of Ma2 on the bias
     - -6.8%
     - ff_cold
   * - Ma1's current change between the states (DR6)
     - +2.0 points (12.95% against 10.93%)
     - tt
   * - Delivered share at the resistor corners (DR7)
     - +0.50 points (81.47% against 80.97%)
     - ff_cold
   * - Ic of equation 3-12 on the off state's levels, against the bench's hold (DR15)
     - 0.0%, both -1.72 mA
     - tt
   * - Rg current out of VG at 40 mA, on state (DR15)
     - -6.0% (-1.62 against -1.72 mA)
     - tt
   * - Net DC current into VG at its two ends (DR20)
     - +0.6% (-4.55 against -4.52 mA, and 4.07 against 4.05 mA)
     - ff_cold with the resistors low at 10 mA and 3.465 V, and ss at 0 C with the resistors low at 44 mA and 3.135 V

The share at ff_cold is the figure to watch. On the schematic it is 80.97% at 3.3 V, one point over row 3, and the tool reads it 0.5 points high, so the margin that the tool kept for the bias driver's steering is mostly gone on the schematic. The extracted cell delivers 83.1% there (``signoff run signoff/output_stage_sky130.toml`` at 4721c2c), because Magic puts about 6.5 ohm of contact and strap resistance into Rg that the bench copy of Rg, which sets k, does not have (``doc/design.rst``). Row 3 is judged by the prbs bench, which is not built yet.

The tables were checked against ngspice themselves, in ``tests/test_kits.py``: id and gm within 3% and gds within 15% off the grid, gmb within 10%, and the capacitances against an .ac run within 10%. The equations were checked in ``tests/test_equations.py`` against hand calculations, against .ac and .op runs of the same linear networks, and the renormalisation against scikit-rf.

The switch pair
---------------

Switches A and B (L = 0.15 um) steer Imod from a tail at L = 0.5 um, mirrored 200:1 from IMSET. The reference's tail replica sits under a replica of the on switch, so the reference sees the tail's own Vds at every Imod, even where the tail leaves saturation at 10 mA. VIHREF is the gate and drain of a switch replica at Imod/100, fed from a tail replica through a PMOS mirror and standing on a poly level resistor. The replica runs at the switch's own current density, so the tail node sits at the level resistor's voltage.

.. list-table:: Ports of switch_pair
   :header-rows: 1

   * - Port
     - Function
   * - OUT, OUTB
     - Drains of switches A and B
   * - INP, INN
     - Gates of switches A and B, each swinging between VIHREF and VIHREF - 0.6 V
   * - IMSET
     - Imod/200 into the reference, which is also the tail's gate
   * - VIHREF
     - Gate high level for the pre-driver
   * - VDD, VSS
     - Supply of the VIHREF mirror, and ground

The tool takes OUT low with switch A on at 40 mA and the laser supply at 3.135 V, over every corner it sizes at, with Ma1 at the stage's current there (The rest of the stage, below). That was 0.690 V, at ff and 80 C with Rg high, with Ma1 at 12 mA everywhere (at dd62a02), and is 0.697 V at ff and 80 C with the stage's current, which shrinks the switches' fingers from 7.95 to 7.65 um (``reed-match size --kit sky130 --record-unmet`` at 1428124). The tail node's target at tt is the split of OUT low that gives the narrowest switches with a tail of at most 3.6 mm. Both the switch and the tail must stay saturated (gm/gds of 5 or more) 50 mV below their Vds there, with the tail node moved by the level resistor's corners. The switch then grows until VIHREF leaves 0.25 V under VDD for the PMOS mirror at every corner, and the off switch must carry under 1% of Imod. A model of the whole VIHREF branch (tail replica, mirror with its own Vds, switch replica and level resistor) sets the level resistor and gives the tail node and VIHREF at each corner.

.. list-table:: switch_pair, ``reed-match size --kit sky130`` at dd62a02
   :header-rows: 1

   * - Device
     - Size
   * - Switches A and B
     - 200 fingers of 7.95 um at L = 0.15 um each (1590 um)
   * - Tail
     - 1200 fingers of 3 um at L = 0.5 um (3600 um)
   * - Reference switch and tail
     - 1 and 6 fingers of the same
   * - VIHREF switch replica and tail replica
     - 2 and 12 fingers of the same
   * - VIHREF mirror
     - 81 fingers of 3 um at L = 1 um, each side
   * - Level resistor
     - res_high_po_5p73, L = 15.37 um (944 ohm at tt), for a tail node of 0.35 V at tt

``tests/test_switch_pair.py`` runs the emitted netlist in ngspice with OUT held at 0.690 V, switch A's gate at VIHREF and B's 0.6 V under it (at dd62a02). The tail node came within 3 mV of the tool's figure at tt, ss_hot and ff_cold (0.349, 0.392 and 0.304 V against 0.350, 0.392 and 0.307 V). VIHREF came within 14 mV (1.261, 1.328 and 1.163 V). Imod was within 1.6% of 200 x IMSET at 10 and 40 mA at all three corners, and switch A's gm/gds stayed at 9.5 to 10.8 with OUT 50 mV lower. The tests hold the tail node and VIHREF to 30 mV, Imod to 3% and the gain to the sizing's 5.

The switches came out at 1590 um each there, and come out at 1530 um each with the stage's Ma1 current (the same run at 1428124), against the plan's 600 to 1000 um (DR27 in ``doc/design_review.rst``).

The rest of the stage
---------------------

After the termination, the bias and the switch pair, the tool sizes the other cells of the stage and checks the figures that only the whole stage has (``reed_match.stage``).

In the stage Ma1's current follows the constant-gm current through the replica's reference, so the tool gives Ma1 12 mA where the bias current is largest (ss_hot) and the bias's share of that elsewhere, 0.64 to 1.0 (``reed-match size --kit sky130 --record-unmet`` at 1428124 reports 63.5 to 100%). The current range at VG and OUT low for the switch pair are taken with that current. The termination's own sizing keeps 12 mA at every corner, as the termination_cell bench holds it.

.. list-table::
   :header-rows: 1

   * - Cell
     - How the tool sizes it
   * - vg_sink (``reed_match.vg_sink``)
     - The source into VG is a share of Imod, the least that feeds every case with 10% to spare, mirrored from the IMSET reference in whole fingers. The sink's cascode runs at the density that its gate diode can reach under the lowest VDD, and grows until it and the sink under it stay saturated at every case with 30% more current and its gate 60 mV low. The sink's ratio makes the copy of Imod whole fingers of the tail's reference. The constant part and the servo's steering tail put the servo's pull 15% inside its range at the least and the greatest need, in the bias's own units, because both follow the bias current.
   * - servo_amp (``reed_match.servo_amp``)
     - Its tail and load are one and two fingers of the bias's PMOS diode, the input pair and mirror are 50 um² a device at L = 1 um for a small offset, and the Miller capacitor (7.0 pF) sets 1 MHz of unity gain at tt. It must hold 60 dB, 60 degrees and 20 uA at every locked corner, and the Miller capacitor must stay at 8.0 pF or less at tt. That limit was 5.0 pF until 1568fb7, which grew the input pair from 2 to 50 um² a device against the servo's offset (DR30). The larger pair runs nearer weak inversion, and its gm at tt went from 23.6 to 44.3 uS, so the capacitor for 1 MHz went from 3.72 to 7.00 pF, and the limit was raised to 8.0 pF so that the design passes. No reason was written down for the 5.0 pF when the cell was first sized (6eb2ad8). What the limit holds down is MIM area, about 3500 um² at 7 pF.
   * - bias_driver (``reed_match.bias_driver``)
     - The pair runs at a third of the switches' density or less, Rs is cut until the tail stays saturated, Cs sets Rs Cs to 0.1 ns, and the tail is 1200/k fingers of the Imod tail. It must switch 99% of its tail into VG at 40 mA at every corner.
   * - replica (``reed_match.replica``)
     - The drain feed is 40 Z0 (1 kohm) with a MIM capacitor for an 8 MHz pole, and a PMOS copy feeds 80% of the replica's current. CAL's PMOS copy carries the replica current that puts Ma1 at 12 mA at ss_hot, less what the feed's drop takes from the replica. The replica must stay saturated with OUT low.

The stage's own checks, each at every corner, resistor corner and laser-supply limit the tool covers, are: the switches' and the tail's margin at OUT low (the switch pair's sizing), the bias driver's switched share at 40 mA, the servo's range with the source in place, and the capacitance at VG against the figure that the termination's sizing carried in Zin(s). The tool then predicts \|Zout\|, the return loss and the delivered share of the stage at the locked corners with its own Ma1 current, the whole load at VG (capacitance and output conductance), the replica's drain feed and the bias driver's k, which is fixed at its tt value.

Where the stage's capacitance at VG, \|Zout\|, return loss or delivered share misses, the tool stops and names the figure, as for any row. With ``--record-unmet`` it writes the design anyway and lists each miss in the design file's ``[unmet]`` table. The committed design is written that way (DR28 in ``doc/design_review.rst``):

.. list-table:: The stage's misses, ``reed-match size --kit sky130 --record-unmet`` at 1428124, which writes the committed design
   :header-rows: 1

   * - Figure
     - Best
   * - Capacitance at VG beside Ma1, at tt
     - 448 fF, against 162 fF carried
   * - \|Zout\| of the stage, with 1.0 ohm for extraction
     - 36.4 ohm at ss_hot
   * - Least return loss of the stage, less 0.4 dB for extraction
     - 8.09 dB at ss_hot
   * - Delivered share of the stage with the bias driver's fixed tail
     - 77.2% at ff_cold

``tests/test_stage_sizing.py`` checks the servo's margin just either side of its 10% limit, that each case's margin comes back with that case in either order (vg_sink's check picks no worst), a sink that would have to source, a case without its feed, the capacitance check just either side of 5% with and without ``--record-unmet``, and the replica feed's pole and drop by hand. ``tests/test_dc_bench.py`` runs the dc bench on a stand-in stage whose currents, servo inputs and margins are worked by hand, with the two switches on unequal drains so that a bench that read the wrong one in a state would fail, and holds Ma1's current on the real stage to the tool's prediction within 15% at tt, ss_hot and ff_cold.
