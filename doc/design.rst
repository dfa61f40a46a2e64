Output stage design notes
=========================

The termination cell
--------------------

The termination is the part of the output stage that gives OUT its 25 ohm source match. Ma1 sits on top of Ma2. Ma1's gate (VG) is tied back to OUT through Rg, and Ma2 runs in deep triode from a gate bias (VB) that the constant-gm bias will supply. For a wave coming back from the laser nothing drives VG, so VG follows OUT through Rg and Ma1 acts as a diode. The impedance at OUT is then about 1/gm of Ma1 plus the channel resistance of Ma2, and above the zero at 1/(Cgs Rg) it rises like an inductor (Active Back-Termination thesis, equation 3-9). For the data signal the bias driver holds VG still, so OUT sees only Rg in parallel with the line.

A replica of the Ma1/Ma2 stack at 1/25 of the width (REPG, REPD) lets the DC servo set Ma1's current. The servo compares VG with the replica's gate while the replica carries 1/25 of the wanted Ma1 current with its drain near the mean of OUT.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - OUT
     - Output, towards the bond wire and the laser
   * - VG
     - Gate of Ma1 and the low end of Rg, where the bias driver and the Vg sink connect
   * - VB
     - Gate of Ma2 and of the replica's Ma2, from the constant-gm bias
   * - REPG, REPD
     - Gate and drain of the replica's Ma1
   * - VSS
     - Ground, also the guard ring

The sizes are in ``designs/sky130/design.toml``. They are a first cut from the architecture's numbers, until the sizing tool takes over.

.. list-table:: First-cut sizes
   :header-rows: 1

   * - Device
     - Size
     - Note
   * - Ma1
     - 50 fingers of 5 um, L = 0.3 um (nfet_01v8)
     - 12 mA at tt. The length keeps the current within a few percent between the data states.
   * - Ma2
     - 50 fingers of 5 um, L = 0.15 um (nfet_01v8)
     - Deep triode, 7.5 ohm at 90 mV
   * - Replica
     - one unit of the array, 2 fingers of each
     - r = 25, 0.48 mA
   * - Rg
     - res_high_po_5p73, L = 3.13 um
     - 250 ohm at tt, 27 C, so k = 11

Layout
~~~~~~

The array is drawn by our own procedure in ``layout/sky130/stack_array.tcl``. Ma1 and Ma2 share one diffusion strip in units of Ma2 source, Ma2 gate, shared node, Ma1 gate, drain, mirrored. The source is shared between neighbouring units. The replica unit sits in the middle of the array, a dummy gate on VSS closes each end, and a P+ guard ring on VSS surrounds the array and Rg. The shared node of every unit is contacted and strapped into one net, as in the schematic. Rg is drawn by Magic's kit generator beside the array, and VG leaves at Rg's end so that Rg's DC current does not run along the gate bus. The layout script checks the guard ring from the drawn geometry and stops if it is missing.

The termination_cell bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/termination_cell.sp`` holds the cell with ideal stand-ins for the parts of the stage that are not built yet.

* The Ma2 gate comes from an ideal Rds regulator. A bench copy of the replica's Ma2 carries the replica current, and an ideal amplifier moves VB until that copy shows r x Rds. This is what the constant-gm bias is meant to do, so the corners show the cell rather than a fixed gate voltage.
* The replica's drain follows a low-passed copy of OUT, and an ideal loop sets REPG so the replica carries 1/25 of 12 mA.
* An ideal servo sinks or sources current at VG to hold VG at REPG, with a bandwidth far below 10 MHz. It stands in for the Vg sink, the servo amplifier and, at DC, the bias driver.
* An ideal current sink at OUT stands in for the switch in the on state (``sink_ma`` = 40). With ``sink_ma`` = 0 the switch is off.
* The laser's DC reaches the package plane through an ideal bias tee, and a 50 ohm port at the package plane measures the reflection, which the deck renormalises to 25 ohm. The bond wire and pin capacitance are in ``benches/lib/package.sp``.

Results
~~~~~~~

The table gives the cell on its bench from the sign-off run of the commit that set Ma2 to 6.5 ohm, on the schematic and on the netlist that Magic extracted with wire resistance (``parasitics = "rc"``). The off state has ``sink_ma`` = 0 and the on state ``sink_ma`` = 40.

.. list-table:: termination_cell
   :header-rows: 1

   * - Corner
     - State
     - \|Zout\| at 100 MHz, schematic
     - \|Zout\| at 100 MHz, extracted
     - Least return loss, schematic
     - Least return loss, extracted
   * - tt
     - off
     - 25.1 ohm
     - 26.3 ohm
     - 6.1 dB
     - 5.8 dB
   * - tt
     - on
     - 25.6 ohm
     - 26.8 ohm
     - 6.3 dB
     - 6.0 dB
   * - ss_hot
     - off
     - 27.1 ohm
     - 28.2 ohm
     - 5.2 dB
     - 5.0 dB
   * - ss_hot
     - on
     - 27.6 ohm
     - 28.8 ohm
     - 5.4 dB
     - 5.2 dB
   * - ff_cold
     - off
     - 24.0 ohm
     - 25.3 ohm
     - 7.0 dB
     - 6.6 dB
   * - ff_cold
     - on
     - 24.4 ohm
     - 25.7 ohm
     - 7.1 dB
     - 6.8 dB

Over 30 mismatch samples at tt the extracted cell stays between 26.1 and 27.0 ohm (sigma 0.13 ohm), because the replica and the Rds regulator take Ma1's current and Ma2's channel along with each sample.

The impedance holds the 20 to 30 ohm window at every corner with 1.2 ohm to spare at ss_hot. The return loss misses 10 dB by 3 to 5 dB everywhere, at 2.5 GHz. That is the cost of Ma1's length, as DR12 in ``doc/design_review.rst`` works out, and it stays open in ``signoff/pending`` until the sizing tool chooses a way out.

The extracted wiring adds about 1.2 ohm, nearly all of it in the source and shared-node paths. Resistance on Ma2's source counts about twice, because it also degenerates Ma2. Resistance on the drain side hardly shows, because Rg ties Ma1's gate to OUT. For this reason Ma2's channel is set to 6.5 ohm rather than the architecture's 7.5 ohm, and the stack still sums to about 7.5 ohm. In the same extraction the VG net carries 37 fF of wiring capacitance and OUT 80 fF.
