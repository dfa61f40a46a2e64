Sizing tool
===========

``reed-match size --kit sky130 --record-unmet`` sizes every cell of the output stage at the corners of the locked limits file and writes ``designs/sky130/design.toml``. ``reed-match emit`` then renders the xschem schematics and symbols of the cells and of output_stage from it, and make turns them into netlists, the layout sizes and the bench parameters. Every size is typed once, in the design file, and the tool writes that file.

The package is built in layers, and no module imports one above it.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - ``reed_match.kits``
     - Tables of nfet_01v8 and pfet_01v8 (id, gm, gds, gmb, cgs, cgd, cgb and cdb against vgs, vds, L and finger width, at tt, ss and ff and 0, 27 and 80 C) and of res_high_po_5p73 and res_xhigh_po_0p35 against their length, written by ``python -m reed_match.kits.characterise sky130 --jobs 6`` (279 ngspice runs in about 40 s when the tables were made at 5eee049; the xhigh_po table was added at 9faade6, and the run rewrote the others unchanged)
   * - ``reed_match.equations``
     - Zin of the cell (Active Back-Termination thesis, equation 3-9, with Ma2, gds, gmb, the capacitance at OUT, VG and the shared node and, with the gate AC-coupled, Cc, Rbias and the load at VC), the AC share with the switch and the bias driver in anti-phase, Rds of the constant-gm stack (equations 3-10 and 3-11), k (section 3-3-2), Ic (equation 3-12), the renormalisation of S-parameters between any two reference impedances (equations 2-3 to 2-7) and the shunt-peaking factor (equations 3-13 to 3-15)
   * - ``reed_match.corners``
     - The settings, the limits, the corners and the operating-point helpers that every cell uses, and the kit's MIM capacitor
   * - ``reed_match.termination``, ``reed_match.constant_gm``, ``reed_match.switch_pair``, ``reed_match.bias_driver``, ``reed_match.servo_amp``, ``reed_match.replica``
     - One cell each
   * - ``reed_match.stage``
     - The capacitance at OUT and VC, and the checks that only the whole stage has
   * - ``reed_match.sizing``
     - The top: the cells in order, and the design file
   * - ``reed_match.measure``
     - The figures that the benches do not measure themselves, run after a bench: the extracted capacitance on VC and VG

How it sizes
------------

The tool mirrors the termination_cell bench. At each corner it finds the two static data states as the bench does: VGB at which Ma1's current, averaged over both states, is its design value. Cc is open at DC, so VG sits at VGB in both states, and OUT carries the laser's current less Ma1's, the switch's and, with the switch off, Imod/k through Rg, which puts VC that far under OUT. It then takes Ma1's small-signal figures at each state's operating point from the table, solves the cell's impedance at OUT with the coupled gate, and sees it through the pin capacitance and bond wire as the bench's port does. The AC share is the current that reaches a 25 ohm load at 100 MHz when the switch and the bias driver are driven in anti-phase, with k following Rg.

The tool sizes at the three locked corners, at every process at 0, 27 and 80 C with the resistors at either corner (each at its process's VDD in the locked corners), and at ff, 80 C with VDD at 1.62 V. The order of the sizing is:

1. The constant-gm bias, with Ms1 and Ms2 at L = 0.15 um like Ma2 and Ms2 four times Ms1, and RREF chosen so that Ma2 shows 5 ohm at tt, then rounded to an E96 value. The tool solves the beta multiplier at every corner it sizes at, with Ms2's source above its body taken as a threshold shift of gmb/gm times vsb, and checks the mirror's headroom and the start-up's resting node.
2. Cc and Rbias: the fewest MIM units of at most 30 um a side for 5 pF, and the xhigh_po length for 20 kohm, both at tt, which put the coupling corner near 1.5 MHz.
3. Ma1's length: the longest of 0.25, 0.18 and 0.15 um that holds rows 1, 2 and 3, because a longer Ma1 moves less between the data states (DR6).
4. Ma1's finger width, with 48 fingers for a replica of six at r = 8, which centres \|Zout\| at 100 MHz over the corners, both states and the three laser supplies in the window of row 1. Ma2 sits at the bias's VB at each corner here.
5. Rg and k: the least Rg on a 5 ohm grid whose AC share holds 80% plus one point for the bias driver's steering at every corner and laser-supply limit, with k trimmed for that Rg at tt so that Ma1's current swing under data, mean over the two states, is least. k is then kfac (1 + Rg/Z0) with kfac fixed, and must lie within 20% of 1 + Rg/Z0. The return loss must then hold 10 dB, less 0.4 dB for extraction, with 0.6 pF at OUT for switch A's drain and VC's whole budget of 150 fF at VC. Steps 4 and 5 run twice.
6. The switch pair, at OUT's low level with the gate AC-coupled, the laser supply 5% low and the largest Imod that the 40 mA setting delivers: 41.5 mA, which is row 4's error at 40 mA on the dc bench (up to 0.7%) plus three sigma of its mismatch (1.0% over 30 samples at tt).
7. The rest of the stage (below), then the MIM capacitor at OUT: the least, on a 0.1 pF grid, that lifts the return loss to 10 dB after the allowance with switch A's drain from the kit table and the stage's load at VC, up to 1.5 pF in all at OUT.

A target that no size meets stops the tool with the row and the best value it reached, and it writes no design file.

The choices that the equations do not make are in ``reed_match.corners.Settings``. Most come from the plan's first cut (12 mA in Ma1, 5 ohm of Ma2, r = 25, 10 um fingers for Ma2, 5 pF and 20 kohm for the coupling). The allowances for extraction (1.0 ohm and 0.4 dB) and for mismatch (0.7 ohm either side) are what the first cell's own sign-off measured at 7aa904a (``signoff run signoff/output_stage_sky130.toml``, ``doc/design.rst``). Cc's plates, 39 fF at VC and 7 fF at VG for 5 pF, are what Magic extracted from a kit MIM capacitor in the plan's study, and the wiring at VC (20 fF) and VG (28 fF, the first extracted cell's gate bus) are added to them. On the extracted cell at 9faade6 the tool's 59 fF at VC and 35 fF at VG stand against 50.9 and 34.3 fF.

The sized design
----------------

``reed-match size --kit sky130 --record-unmet`` at 9faade6 rejected L = 0.25 um (9.27 dB of return loss at the least Rg that holds row 3, 135 ohm) and took L = 0.18 um.

.. list-table:: Sizes and predictions, ``reed-match size --kit sky130 --record-unmet`` at 9faade6
   :header-rows: 1

   * - Item
     - Value
   * - Ma1
     - 50 fingers of 3.4 um at L = 0.18 um, 12 mA
   * - Ma2
     - 50 fingers of 10 um at L = 0.15 um
   * - Rg, k
     - 140 ohm at tt (L = 1.19 um); k = 6.29, 0.953 of 1 + Rg/Z0 = 6.60
   * - Cc, Rbias
     - 3 MIM units of 28.7 um a side (5.00 pF at tt); 2.75 um of res_xhigh_po_0p35 (20.0 kohm at tt)
   * - Constant-gm bias
     - Ms1 2 x 1 um, Ms2 8 x 1 um, both at L = 0.15 um; PMOS mirror 24 x 3 um at L = 0.5 um; RREF 1.02 kohm; 125 uA at tt
   * - \|Zout\| at 100 MHz with the bias's Ma2, plus the extraction allowance
     - 21.5 to 28.6 ohm over corners, states and laser supplies
   * - Least AC share, k following Rg
     - 81.5%
   * - Least return loss with 0.6 pF at OUT and 150 fF at VC, after the extraction allowance
     - 11.05 dB
   * - OUT's low level at 41.5 mA and 3.135 V
     - 0.618 V (ss_hot, resistors low)

k under 1 + Rg/Z0 makes the bias driver a few percent stronger than it needs to be to hold VC still, so VC swings just enough to hold Ma1's current against its output conductance, and the AC share gains about 1.6 points for each 5% (the plan's sweep of the cell with the AC-coupled gate).

Predictions against ngspice
---------------------------

``tests/test_sizing_proof.py`` compares the tool with ngspice on the emitted netlist with its diffusion geometry (``build/sky130/sim``). Most comparisons run the termination_cell bench at each corner and state. gm is Ma1's alone, from a 10 mV step of its gate at the bench's operating point, and Rds is Ma2's on the emitted constant-gm bias with RREF an ideal resistor at its value. The table below is ``build/sizing_proof.txt`` from ``python3 -m pytest tests/test_sizing_proof.py`` at 9faade6. The tests hold gm and \|Zin\| to 15%, the return loss to 1 dB, the AC share to one point, Rds to 10% and VB to 20 mV, the current change to 25%, OUT and VC to 20 mV, and the frequency below which \|Zout\| passes 30 ohm to 15%, about three steps of the bench's sweep.

.. list-table:: Predicted against ngspice, tt, ss_hot and ff_cold, laser supply 3.3 V
   :header-rows: 1

   * - Figure
     - Largest error
     - Where
   * - gm of Ma1
     - -2.5%
     - ss_hot, on state
   * - \|Zin\| at 100 MHz inside the package
     - -4.5%
     - ff_cold, off state
   * - \|Zin\| at 2.5 GHz inside the package
     - -3.7%
     - ff_cold, off state
   * - \|Zin\| at 2.5 GHz with the stage's load at OUT and VC
     - -2.3%
     - tt, off state
   * - Least return loss of the bench
     - -0.53 dB
     - ff_cold
   * - AC share at 100 MHz
     - +0.29 points (81.75% against 81.46%)
     - ff_cold
   * - VB of the constant-gm bias
     - +17 mV
     - ss_hot
   * - Rds of Ma2 on the bias
     - -6.8%
     - ff_cold
   * - Ma1's current change between the states (DR6)
     - +2.2 points (12.53% against 10.29%)
     - tt
   * - OUT and VC in both states
     - 4 mV
     - tt
   * - Frequency below which \|Zout\| passes 30 ohm
     - +4.7%
     - ss_hot

Two more tests hold the coupling and k. The tool's coupling corner at tt, 1.527 MHz, is 0.8% under a hand calculation of 1/(2 pi Rbias (Cc + Cgs)) with Rbias and Cc at 20 kohm and 5 pF and Cgs as 2/3 Cox W L. With k 10% either side of the tool's in the bench, Ma1's current swing under the AC drive grows in both states at tt, so the tool's k sits near the least swing.

The tables were checked against ngspice themselves, in ``tests/test_kits.py``: id and gm within 3% and gds within 15% off the grid, gmb within 10%, and the capacitances against an .ac run within 10%. The equations were checked in ``tests/test_equations.py`` against hand calculations and against .ac and .op runs of the same linear networks, the coupled gate and the AC share included, and the renormalisation against scikit-rf. The kit's MIM capacitor as the tool computes it came within 0.12% of an .ac run of 3 units of 29 um at the three cap corners, in a scratch deck run while that function was written, which was not kept.

The switch pair
---------------

Switches A and B (L = 0.15 um) steer Imod from a tail at L = 0.5 um, mirrored 200:1 from IMSET. The reference's tail replica sits under a replica of the on switch, so its drain, TREF, sits near the tail node at every Imod. VIHREF is the gate and drain of a switch replica at Imod/100, fed from a tail replica through a PMOS mirror and standing on a poly level node. The replica runs at the switch's own current density, so the tail node sits at the level node's voltage. The level node is a resistor to VSS with a second one, the pull-up, from VDD. The pull-up adds a share of VDD to the drop that Imod/100 makes, so the tail node falls by less than Imod does: 0.30 V at 41.5 mA and about 0.2 V at 10 mA at tt, where a plain resistor would leave 0.07 V and both tails in triode.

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

The tool takes OUT low with switch A on at 41.5 mA and the laser supply at 3.135 V, over every corner it sizes at, with Ma1 at the stage's current there. With the gate AC-coupled, Rg carries no DC current in the on state, so OUT low sits 25 ohm times Ma1's on-state current lower than with the gate held at DC (DR31): 0.618 V at ss_hot with the resistors low, against 0.697 V for the first stage. The tail node's target at tt is the split of OUT low that gives the narrowest switches with a tail of at most 4.8 mm, which the lower OUT low needs; with the earlier 3.6 mm no switch up to twice the narrowest held its margin at ff, 80 C (a scratch run of the sizing while the gate was being coupled, not kept). Both the switch and the tail must stay saturated (gm/gds of 5 or more) 50 mV below their Vds there, with the tail node moved by the level resistor's corners. The switch then grows until VIHREF leaves 0.25 V under VDD for the PMOS mirror at every corner, and the off switch must carry under 1% of Imod. A model of the whole VIHREF branch (tail replica, mirror with its own Vds, switch replica, level resistor and pull-up) sets the level resistor and gives the tail node, TREF and VIHREF at each corner.

The pull-up is the longest, to 5%, with which both the tail and the reference tail stay saturated 50 mV below their Vds at 10 mA at every corner, with the level resistor set again for the tail node's target each time. The tail's drain there is the tail node under OUT's least level at 10 mA with the laser supply 5% low, and the reference tail's is TREF, where the reference switch carries IMSET from the tail's gate. Switch A's drain sits about a volt higher than the reference switch's at 10 mA, so its lower threshold puts the tail node tens of millivolts over TREF, which a tail near its edge would turn into current. A longer pull-up draws less from VDD. The resistor table runs to 100 um, and the search starts there.

.. list-table:: switch_pair, ``reed-match size --kit sky130 --record-unmet`` at 68b2c83
   :header-rows: 1

   * - Device
     - Size
   * - Switches A and B
     - 200 fingers of 8.65 um at L = 0.15 um each (1730 um)
   * - Tail
     - 1600 fingers of 3 um at L = 0.5 um (4800 um)
   * - Reference switch and tail
     - 1 and 8 fingers of the same
   * - VIHREF switch replica and tail replica
     - 2 and 16 fingers of the same
   * - Level resistor and pull-up
     - res_high_po_5p73, 6.08 and 68.75 um, for a tail node of 0.30 V at tt and 41.5 mA, and 0.218 V or more at 10 mA (TREF 0.179 V or more)

By the kit table at tt, each switch has 2.24 pF of gate capacitance when on, against 2.1 pF for the first stage's 1590 um and the plan's 0.4 to 0.6 pF (DR27), and its drain puts 0.85 pF on OUT when off and 0.99 pF when on (the tool's own report at 68b2c83).

``tests/test_switch_pair.py`` runs the emitted netlist in ngspice with OUT held at the tool's OUT low, switch A's gate at VIHREF and B's 0.6 V under it. It holds the tail node and VIHREF to 30 mV of the tool's figures, Imod to 3% of 200 x IMSET at 10 and 40 mA, and switch A's gm/gds to the sizing's 5 with OUT 50 mV lower, at tt, ss_hot and ff_cold. At 10 mA it also holds Imod to 3% with OUT at 1.4 and 1.8 V, the range of OUT's low level over the laser supply, at those corners and at ff, 80 C with VDD at 1.62 V and the resistors low. With OUT at its least level at 10 mA it holds the tail node and TREF to 30 mV of the tool's figures, which they met within 2 mV at tt, ss_hot and ff_cold (the test's own deck at 68b2c83). The pull-up's search is checked on made-up tables just either side of its longest length, for either tail, for the worse of two corners in either order, and where no length holds.

The rest of the stage
---------------------

After the termination, the bias and the switch pair, the tool sizes the other cells of the stage and checks the figures that only the whole stage has (``reed_match.stage``).

In the stage Ma1's current follows the constant-gm current through the replica's reference, so the tool gives Ma1 12 mA where the bias current is largest (ss_hot) and the bias's share of that elsewhere, 0.63 to 1.0 (``reed-match size --kit sky130 --record-unmet`` at 0d2ad7d reports 62.8 to 100%). OUT low for the switch pair is taken with that current. The termination's own sizing keeps 12 mA at every corner, as the termination_cell bench holds it.

.. list-table::
   :header-rows: 1

   * - Cell
     - How the tool sizes it
   * - servo_amp (``reed_match.servo_amp``)
     - Its tail and load are one and two fingers of the bias's PMOS diode, the input pair and mirror are 50 um² a device at L = 1 um, and its inputs sit over the dividers' range, 0.10 to 0.19 V. The stage first works out the gain that the replica and the divider add to the loop (``replica.path_gain``, 2.7 at tt, high because it leaves out the thick mirror's output conductance) and asks the amplifier to cross unity at the loop's target of 0.9 MHz over it, so the Miller capacitor is 7.45 pF for 0.33 MHz. The amplifier must hold 60 dB, 60 degrees and 20 uA at every locked corner, and the Miller capacitor must stay at 8.0 pF or less at tt. That limit was 5.0 pF until 1568fb7, which grew the input pair from 2 to 50 um² a device against the offset of the servo's old sense at REPS (DR30), and raised the limit with the 7.0 pF that the larger pair then needed. No reason was written down for the 5.0 pF when the cell was first sized (6eb2ad8). What the limit holds down is MIM area, about 3700 um² at 7.45 pF.
   * - bias_driver (``reed_match.bias_driver``)
     - The pair runs at switch A's current density with its drain on VC and no cascode. Its tail is a copy of the Imod tail's reference for k at Rg's highest, so that VC does not fall under OUT's low level there (DR36). Rs is as large as the tail's margin leaves room for, and the pair goes without Rs and Cs where that is under 30 mV. It must switch 99% of its tail into VC at 10 and 40 mA at every corner, with VC at its lowest for that Imod and the laser supply 5% low. Its own margin at VC's lowest is the stage's check.
   * - IMSET ramp (``reed_match.switch_pair.ramp``)
     - RRAMP, res_xhigh_po from the IMSET diode to the gates of the Imod tail, the VIHREF tail and the bias driver's tail, whose gate capacitance at tt (from the kit table, with the tail at 25 mA) is the filter's capacitor. Its length gives 5 us from 10 to 90% (ln 9 R C), and the tool stops if that length is outside the resistor table.
   * - replica (``reed_match.replica``)
     - The feed copies MP2 one to one into an NMOS mirror at L = 1 um, which pulls the current out of a thick-oxide PMOS diode on VDDH through a thick-oxide cascode on VDD. The thick mirror's fingers give 1/r of Ma1's 12 mA at ss_hot from the bias current there, the fewest diode fingers within 0.5%. The two dividers are 9 over 1 units of res_xhigh_po, in as many units of that ratio as the resistor table's longest length needs, so that REPD's highest mean draws at most 0.5% of the replica's least current at any corner and resistor corner. The filter on OUTF is the fewest MIM units for a pole at 0.5 MHz with the divider's Thevenin resistance at tt. The replica must stay saturated (gm/gds of 5 or more) with its drain at OUT's lowest mean at every corner. The thick-oxide devices have no kit table, so the tool neither predicts their headroom nor their mirror's error.

The stage's own checks are: the switches' and the tail's margin at OUT low (the switch pair's sizing), the bias driver's margin at VC's lowest, and VC's load (Cc's bottom plate, the wiring and the bias driver's output) against its budget of 150 fF. The tool then predicts \|Zout\|, the return loss and the AC share of the stage at the locked corners with its own Ma1 current, the load at OUT and VC, the bias driver's output conductance at VC's lowest, OUT's divider and filter, and the bias driver's fixed k.

Where one of these misses, the tool stops and names the figure, as for any row. With ``--record-unmet`` it writes the design anyway and lists each miss in the design file's ``[unmet]`` table. The committed design is written that way (DR36 in ``doc/design_review.rst``):

.. list-table:: The stage's misses, ``reed-match size --kit sky130 --record-unmet`` at 68b2c83, which writes the committed design
   :header-rows: 1

   * - Figure
     - Best
   * - The bias driver's margin with VC at its lowest
     - -5 mV, VC at 0.527 V
   * - Load at VC beside Rg and Cc, at tt
     - 207 fF, against a budget of 150 fF
   * - AC share of the stage with the bias driver's fixed tail
     - 74.5% at ff_cold

Up to 0d2ad7d the tool took the bias driver's output conductance as the conducting side's whole gds and also missed \|Zout\| (59.8 ohm) and the return loss (7.39 dB) at ss_hot. The side's source sits on the tail node, so the tool now divides its gds by 1 + (gm + gmb) over the tail node's conductance (DR36), and predicts the stage at 27.1 to 28.6 ohm and 11.65 dB at ss_hot. The termination bench reads 24.8 to 25.0 ohm and 13.57 dB there (``doc/design.rst``).

``tests/test_stage_sizing.py`` checks VC's load and the bias driver's margin just either side of their limits with and without ``--record-unmet``, the stage's \|Zout\| at both ends of its window, its return loss and its share just either side, the pick of the worst \|Zout\| in both orders, the feed's ratio, divider and filter pole by hand, the replica's saturation just either side of its bar, the thick mirror's finger choice, and OUT low's pick of the least level in both orders. ``tests/test_imset_ramp.py`` checks the ramp's RC by hand and against an ngspice transient. ``tests/test_sizing.py`` checks the MIM at OUT just either side of a step and past its 1.5 pF, and k's bounds just either side. ``tests/test_dc_bench.py`` runs the dc bench on a stand-in stage whose currents, levels and margins are worked by hand, with the two switches on unequal drains so that a bench that read the wrong one in a state would fail, the device voltage picked from either state, and a stand-in whose OUTF cannot settle, which must fail; it holds Ma1's current on the real stage to the tool's prediction within 15% at tt, ss_hot and ff_cold.
