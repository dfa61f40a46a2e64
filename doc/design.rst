Output stage design notes
=========================

The termination cell
--------------------

The termination is the part of the output stage that gives OUT its 25 ohm source match. Ma1 sits on top of Ma2, which runs in deep triode from a gate bias (VB) that the constant-gm bias supplies. Rg runs from OUT to VC, where the bias driver pulls, and a MIM capacitor Cc couples VC to Ma1's gate, VG. VG takes its DC level from VGB through Rbias, a poly resistor of about 20 kohm, and no DC current flows in Rbias, so Ma1's gate sits exactly at VGB. For a wave coming back from the laser nothing drives the bias driver, so VC and VG follow OUT through Rg and Ma1 acts as a diode. The impedance at OUT is then about 1/gm of Ma1 plus the channel resistance of Ma2, and above the zero at 1/(Cgs Rg) it rises like an inductor (Active Back-Termination thesis, equation 3-9). For the data signal the bias driver holds VC still, so OUT sees only Rg in parallel with the line.

The gate is AC-coupled because OUT's DC level moves with the laser supply, the laser's forward voltage and Imod, while Ma1's gate must sit near 1.1 V, and the drains that held the gate at DC in the first stage loaded it far more than the match allows (DR28). Below the coupling corner, 1/(2 pi Rbias (Cc + Cgs)), Ma1 is a current source and the cell no longer matches, so the return-loss band starts at 10 MHz. VC settles at OUT's low level in both data states, because Rg carries only the bias driver's current, which is zero with switch A on and makes the same drop as OUT's swing with switch A off.

A replica of the Ma1/Ma2 stack at 1/8 of the width has its gate on VGB, and its drain (REPD) and middle node (REPS) are ports. In the stage the servo holds REPD at OUT's mean while a fixed current feeds it, which sets Ma1's current (The whole stage, below). REPS is no longer used there, and stays a port so that benches can probe it.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - OUT
     - Output, towards the bond wire and the laser
   * - VC
     - The low end of Rg and the bottom plate of Cc, where the bias driver pulls
   * - VGB
     - The gate of the replica, and of Ma1 through Rbias, from the servo
   * - VB
     - Gate of Ma2 and of the replica's Ma2, from the constant-gm bias
   * - REPD
     - Drain of the replica's Ma1
   * - REPS
     - The node between the replica's Ma1 and Ma2, whose voltage is the replica's current times the Rds of its Ma2
   * - VSS
     - Ground, also the guard ring

The sizes are in ``designs/sky130/design.toml``, which ``reed-match size --kit sky130 --record-unmet`` writes (``doc/sizing.rst``). Rg, Cc and Rbias at the corners are the tool's figures in the same file. VB and VGB are what the termination_cell bench sets on the extracted cell (``signoff run signoff/output_stage_sky130.toml`` at 0d2ad7d).

.. list-table:: Sizes
   :header-rows: 1

   * - Device
     - Size
     - Note
   * - Ma1
     - 48 fingers of 3.5 um, L = 0.18 um (nfet_01v8), 168 um in all
     - 12 mA at every corner on the cell bench, VGB from 1.04 V (ff_cold) to 1.13 V (ss_hot)
   * - Ma2
     - 48 fingers of 10 um, L = 0.15 um (nfet_01v8), 480 um in all
     - Deep triode, 5 ohm at 60 mV, VB from 0.91 V (ff_cold) to 1.06 V (ss_hot)
   * - Replica
     - three units of the array, 6 fingers of each
     - r = 8, chosen against the replica's mismatch on the dc bench (DR30)
   * - Rg
     - res_high_po_5p73, L = 1.19 um
     - 140 ohm at tt, 27 C. 120 ohm at ff_cold, 161 ohm at ss_hot
   * - Cc
     - cap_mim_m3_1, 3 units of 28.7 x 28.7 um, bottom plate on VC
     - 5.00 pF at tt
   * - Rbias
     - res_xhigh_po_0p35, L = 2.75 um
     - 20 kohm at tt, so the coupling corner sits at 1.5 MHz (1.2 MHz at ss_hot, 2.0 MHz at ff_cold)

k, the ratio of Imod to the bias driver's current, is 6.29 at tt against 1 + Rg/Z0 = 6.60. The tool trims it so that Ma1's current holds still under data against its own output conductance (``doc/sizing.rst``), and on the cell bench k follows Rg from corner to corner at that ratio.

Layout
~~~~~~

The array of Ma1, Ma2 and the replica is our own procedure in ``layout/sky130/stack_array.tcl``, as for the first cell (below). Rg is drawn by Magic's kit generator beside the array, with its far end on VC, so the gate bus carries no DC current. Rbias is drawn by the generator too, turned on its side under the VSS bus inside the guard ring, between the replica's gate, which joins VGB there, and the middle of the gate bus. Cc's three MIM units lie in a row 2 um below the guard ring, with a 0.4 um metal3 drop from Rg's end onto the nearest bottom plate for VC and a metal3 and metal4 drop from the gate bus onto the middle top plate for VG. The internal net VG keeps a plain label, so the benches can probe it after extraction. The layout script checks the guard ring from the drawn geometry and stops if it is missing or open. The cell is 5099 um² (``signoff run signoff/output_stage_sky130.toml`` at 0d2ad7d).

Magic extracts 50.9 fF from VC to everything but VG, 34.8 fF from VG to everything but VC, and 218 fF between the two, which lies beside Cc and adds about 4% to it (the termination_cell bench's vc_cap_ff, vg_cap_ff and vc_vg_cap_ff at 0d2ad7d). Most of VC's share is Cc's bottom plate. The tool carries 59 fF at VC for the plate and wiring and 35 fF at VG, so it errs a little high at VC.

The termination_cell bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/termination_cell.sp`` holds the cell with ideal stand-ins for the rest of the stage.

* The Ma2 gate comes from an ideal Rds regulator: a bench copy of the replica's Ma2 carries the replica current, and an ideal amplifier moves VB until that copy shows r x Rds.
* VGB is an ideal source. Each run first searches for the VGB at which Ma1's current, averaged over the two static data states, is its design value of 12 mA, with the replica's drain at the mean of the two OUT levels. Cc is open at DC, so VG sits at VGB in both states, as it does under data. The search takes secant steps on operating points and stops within 1 uA.
* An ideal current sink at OUT stands in for switch A (``sink_ma`` = 40 in the on state, 0 in the off state), and an ideal current source draws Imod/k out of VC in the off state, standing in for the bias driver. A bench copy of Rg gives Rg at the corner, and k = kfac (1 + Rg/Z0) there, with kfac from the design.
* The laser's DC reaches the package plane through an ideal bias tee, and a 50 ohm port there measures the reflection, which the deck renormalises to 25 ohm. The package and the laser are those of ``benches/lib``.

The bench prints \|Zout\| at 100 MHz and the least return loss from 10 MHz to 2.5 GHz with the frequency where it is least, \|Zin\| inside the package at 100 MHz and 2.5 GHz, and the least return loss of the loaded variant (``rl_loaded_min_db``), which adds the stage's load as the tool sizes it: switch A's drain and any MIM capacitor at OUT, and the bias driver's output at VC. A static state does not carry VC's step to VG, so a static share no longer measures row 3. The bench prints an AC share at 100 MHz instead (``share_ac_pct``): the switch and bias-driver stand-ins driven in anti-phase into a 25 ohm port, and beside it Ma1's own current swing against the switched one (``ma1_ac_pct``). At the bottom of the band it prints \|Zout\| at 1 MHz and the highest frequency under 100 MHz at which \|Zout\| is still over 30 ohm (``zout_30_hz``). It also prints VGB, OUT, VC and VG in the run's own state, and Ma1's current in both states with VGB held. After each run, ``reed_match.measure.capacitance`` reads the run's netlist and prints the extracted capacitance on VC and VG. The tests in ``tests/test_termination_bench.py`` run the deck on stand-in cells whose figures are worked by hand.

Results
~~~~~~~

The figures below come from ``signoff run signoff/output_stage_sky130.toml`` at 0d2ad7d, on the netlist that Magic extracted with wire resistance, over both data states and laser supplies of 3.135, 3.3 and 3.465 V. Every row of the cell is met: ``cell_impedance``, ``cell_impedance_mismatch``, ``cell_return_loss`` and ``cell_return_loss_loaded``.

.. list-table:: Extracted cell, 0d2ad7d
   :header-rows: 1

   * - Corner
     - \|Zout\| at 100 MHz
     - Least return loss
     - Same, loaded
     - AC share
     - \|Zout\| over 30 ohm below
   * - tt
     - 24.8 to 26.0 ohm
     - 11.78 dB
     - 13.89 dB
     - 85.4 to 86.7%
     - 2.4 MHz
   * - ss_hot
     - 26.5 to 28.1 ohm
     - 10.62 dB
     - 11.23 dB
     - 86.6 to 88.2%
     - 2.9 MHz
   * - ff_cold
     - 24.1 to 24.9 ohm
     - 13.08 dB
     - 17.76 dB
     - 83.1 to 84.3%
     - 2.8 MHz

Over the 30 mismatch samples at tt the cell stays between 24.7 and 26.1 ohm. The return loss is least at 2.5 GHz everywhere. Ma1's current moves by 9.4 to 13.9% between the static states with VGB held, most at ff_cold, and its swing under the AC drive is 1.1 to 2.7% of the switched current. Against the cell with 50 fingers and a replica of 2 (at 9faade6), \|Zout\| is up to 0.2 ohm higher, the bare return loss 0.07 to 0.12 dB lower and the loaded one up to 0.33 dB lower. VC sits at 0.51 V at its lowest (ff_cold, 3.135 V, off state), under OUT's low level of 0.66 V there, because the trimmed k draws a little more current through Rg than 1 + Rg/Z0 would.

The cell with its gate held at DC
---------------------------------

Up to dd21d62 the termination tied Ma1's gate to OUT through Rg, and the stage held VG at DC. The subsections below record that cell and the runs that DR6, DR12 to DR17 and the choice of Ma1's length cite.

The re-cut
~~~~~~~~~~

The first cut had Ma1 at L = 0.3 um and reached only 5.0 dB of return loss at ss_hot after extraction, because Ma1's gate capacitance put the zero 1/(Cgs Rg) far below 2.5 GHz (DR12 in ``doc/design_review.rst``). Ma1 now sits at L = 0.18 um and 160 um, the first cut of the architecture, where its fT with all its gate capacitance is roughly twice as high (33 to 40 GHz against 15 to 18 GHz, from the sweep in the design review of the architecture, section Return loss after the termination cell, which was not run here).

Ma1 and Ma2 still share one diffusion, but no longer one finger width. With Ma1's 160 um, Ma2 would need its gate at 1.80 V at tt for 5 ohm, and more than VDD at ss_hot (``signoff sim signoff/output_stage_sky130.toml termination_cell --schematic --samples 0`` at 7aa904a, with Ma2's fingers set to 3.2 um in the schematic and in ``design.toml``), which leaves nothing for the constant-gm mirror (DR14). So Ma2 has its own 10 um fingers, and the diffusion steps up from Ma1's 3.2 um to Ma2's 10 um inside each shared node. VB now sits at 0.98 V at tt and 1.04 V at ss_hot (``signoff run signoff/output_stage_sky130.toml`` at 1428124, on the extracted cell), against 1.15 and 1.27 V with the shared 250 um fingers of the first cut (DR14, at 3e24542).

Rg was chosen from the schematic runs below, each the termination_cell bench at commit 7aa904a (``signoff sim signoff/output_stage_sky130.toml termination_cell --schematic --samples 0``) with Rg's length set in the schematic and in ``design.toml`` and k = 1 + Rg/Z0. Every figure is the worst over both data states and the three laser supplies. The share is the delivered share that the bench measures with its ideal switch and bias-driver stand-ins, so it already holds Ma1's output conductance and the resistor corners, with k following Rg.

.. list-table:: Rg on the schematic, Ma1 160/0.18 um, Ma2 500/0.15 um at 5 ohm
   :header-rows: 1

   * - Rg, k
     - Least return loss, ss_hot / tt / ff_cold
     - Same at ss_hot, 0.5 pF more at OUT and 0.1 pF more at VG
     - Share, ff_cold / tt
     - \|Zout\| at 100 MHz
   * - 130 ohm, 6.2
     - 12.3 / 13.0 / 13.5 dB
     - 13.4 dB
     - 78.8 / 82.0%
     - 21.8 to 26.7 ohm
   * - 150 ohm, 7.0
     - 11.5 / 12.4 / 13.0 dB
     - 12.1 dB
     - 80.8 / 83.8%
     - 21.8 to 26.8 ohm
   * - 160 ohm, 7.4
     - 11.2 / 12.1 / 12.8 dB
     - 11.6 dB
     - 81.6 / 84.5%
     - 21.7 to 26.8 ohm
   * - 170 ohm, 7.8
     - 10.9 / 11.8 / 12.6 dB
     - 11.1 dB
     - 82.3 / 85.2%
     - 21.7 to 26.8 ohm
   * - 200 ohm, 9.0
     - 10.0 / 11.0 / 12.0 dB
     - 9.8 dB
     - 84.2 / 86.9%
     - 21.7 to 26.8 ohm

Each 10 ohm of Rg costs about 0.3 dB at ss_hot and gains about 0.8 points of share at ff_cold. At 150 ohm the share at ff_cold is 0.8 points over the 80% of row 3, and the bias driver's incomplete steering (up to 1 point in the budget) would take that. At 170 ohm the cell keeps 0.9 dB over 10 dB on the schematic, and extraction takes about 0.4 dB of that (Results, below). We took 160 ohm, which keeps 1.6 points of share at ff_cold and 0.8 dB of return loss at ss_hot after extraction. The extra capacitance at VG favours the lower values. With 0.1 pF at VG and 0.5 pF at OUT the return loss still rises from the bare cell at 160 ohm, while at 200 ohm it falls.

Ma2's channel was then set to 5 ohm so that \|Zout\| sits near 25 ohm at tt after extraction, which adds 0.9 to 1.3 ohm (see Results).

The sizing tool's cut
~~~~~~~~~~~~~~~~~~~~~

The sizing tool keeps the re-cut's Ma1 and Ma2 and moves Rg from 160 to 150 ohm (k = 7.0), because it counts the drains that must hold VG at DC, 166 fF, in the return loss (``doc/sizing.rst``, DR25). The cell as sized holds its rows after extraction (``taskset -c 0,1 signoff run signoff/output_stage_sky130.toml`` at 4721c2c). The figures below are the extracted cell's over both states and the three laser supplies. The sections that follow describe the re-cut at Rg = 160 ohm, as it was signed off at 7aa904a.

.. list-table:: Extracted cell at Rg = 150 ohm, 4721c2c
   :header-rows: 1

   * - Corner
     - \|Zout\| at 100 MHz
     - Least return loss
     - Same with 0.5 pF at OUT and 0.1 pF at VG
     - Delivered share
   * - tt
     - 24.5 to 25.6 ohm
     - 12.22 dB
     - 13.39 dB
     - 85.6 to 85.9%
   * - ss_hot
     - 26.5 to 27.7 ohm
     - 11.12 dB
     - 11.40 dB
     - 87.1 to 87.4%
   * - ff_cold
     - 22.9 to 24.3 ohm
     - 13.40 dB
     - 15.78 dB
     - 82.9 to 83.2%

In the same run, the cell stays between 24.4 and 25.7 ohm over the 30 mismatch samples at tt, and Ma1's current changes by up to 17.2% between the states with VG held (ff_cold, 3.135 V). The sign-off at 1428124 gives the same figures, but for the loaded return loss at ff_cold, 15.77 dB.

Layout
~~~~~~

The array is drawn by our own procedure in ``layout/sky130/stack_array.tcl``. Ma1 and Ma2 share one diffusion strip in units of Ma2 source, Ma2 gate, shared node, Ma1 gate, drain, mirrored. The source is shared between neighbouring units. The strip is 10 um tall under Ma2 and its sources and 3.2 um tall under Ma1 and its drains. Each shared node steps between the two heights 75 nm clear of Ma1's gate end cap, and its one contact column runs the full 10 um on the Ma2 side of the step. The OUT straps rise between the shared-node strips, so their width follows from Ma1's length, 0.9 um at L = 0.18 um. The replica unit sits in the middle of the array, a dummy gate on VSS closes each end, and a P+ guard ring on VSS surrounds the array and Rg. The shared node of every unit is contacted and strapped into one net, as in the schematic. Rg is drawn by Magic's kit generator beside the array, and VG leaves at Rg's end so that Rg's DC current does not run along the gate bus. The layout script checks the guard ring from the drawn geometry and stops if it is missing, and it refuses Ma2 fingers narrower than Ma1's. The cell is 1859 um² (``signoff run signoff/output_stage_sky130.toml`` at 1428124).

The termination_cell bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/termination_cell.sp`` holds the cell with ideal stand-ins for the parts of the stage that are not built yet.

* The Ma2 gate comes from an ideal Rds regulator. A bench copy of the replica's Ma2 carries the replica current, and an ideal amplifier moves VB until that copy shows r x Rds. This is what the constant-gm bias is meant to do, so the corners show the cell rather than a fixed gate voltage.
* An ideal loop sets REPG so the replica carries 1/25 of 12 mA, with REPD held at a source.
* An ideal current sink at OUT stands in for switch A (``sink_ma`` = 40 in the on state, 0 in the off state).
* An ideal current source draws Imod/k out of VG in the off state, standing in for the bias driver. k follows Rg: a bench copy of Rg gives Rg at the corner and k = 1 + Rg/Z0, as the first cut's bias driver will do with a resistor matched to Rg.
* An ideal current into VG stands in for the servo and the Vg source and sink.
* The laser's DC (``laser_supply`` less 1.2 V) reaches the package plane through an ideal bias tee, and a 50 ohm port at the package plane measures the reflection, which the deck renormalises to 25 ohm. The bond wire and pin capacitance are in ``benches/lib/package.sp``, and the laser with its damping resistor, whose values the bias tee takes, in ``benches/lib/laser.sp``. The stage's benches will share these with the dummy load, the IMSET and RREF sources and the PRBS7 data source of ``benches/lib``.

The servo only holds the mean of VG while data runs, so the bench does not let it re-centre VG in each state. Each run first searches for the current into VG at which VG less REPG, averaged over the two states, is zero, with REPD at the mean of the two OUT levels. It then holds both there and analyses its own state. The search is a few secant steps on operating points and stops within 0.1 mV.

Besides \|Zout\| at 100 MHz and the least return loss, the bench prints the frequency of the least return loss (``rl_min_hz``), the least return loss with 0.5 pF added at OUT and 0.1 pF at VG (``rl_loaded_min_db``, bench capacitors standing in for the switch drains and the Vg drains of the stage), the servo hold (``hold_ma``, into VG), the delivered share (``share_pct``, the laser current step between the two held states over Imod), Ma1's current in both states with VG and VB held (``ma1_high_ma``, ``ma1_step_pct``) and the capacitance at VG with OUT shorted for AC (``vg_cap_ff``, at 100 MHz). The tests in ``tests/test_termination_bench.py`` run the deck on stand-in cells whose figures are worked by hand.

Results
~~~~~~~

The figures come from the sign-off run of commit 7aa904a (``.ci/run`` on a clean clone, which runs ``signoff run signoff/output_stage_sky130.toml``), on the netlist that Magic extracted with wire resistance (``parasitics = "rc"``), and from ``signoff sim signoff/output_stage_sky130.toml termination_cell --schematic --samples 0`` at the same commit. The laser supply is 3.3 V. The off state has ``sink_ma`` = 0 and the on state ``sink_ma`` = 40.

.. list-table:: termination_cell, laser supply 3.3 V
   :header-rows: 1

   * - Corner
     - State
     - \|Zout\| at 100 MHz, schematic
     - \|Zout\| at 100 MHz, extracted
     - Least return loss, schematic
     - Least return loss, extracted
     - Same with 0.5 pF at OUT and 0.1 pF at VG, extracted
   * - tt
     - off
     - 23.5 ohm
     - 24.6 ohm
     - 12.1 dB
     - 11.9 dB
     - 12.8 dB
   * - tt
     - on
     - 24.4 ohm
     - 25.4 ohm
     - 12.1 dB
     - 12.0 dB
     - 12.9 dB
   * - ss_hot
     - off
     - 25.6 ohm
     - 26.7 ohm
     - 11.2 dB
     - 10.8 dB
     - 10.9 dB
   * - ss_hot
     - on
     - 26.6 ohm
     - 27.5 ohm
     - 11.2 dB
     - 10.8 dB
     - 10.9 dB
   * - ff_cold
     - off
     - 21.9 ohm
     - 23.1 ohm
     - 12.8 dB
     - 13.2 dB
     - 15.3 dB
   * - ff_cold
     - on
     - 22.9 ohm
     - 24.2 ohm
     - 13.0 dB
     - 13.4 dB
     - 15.5 dB

At laser supplies of 3.135 and 3.465 V the extracted cell stays between 22.9 and 27.7 ohm, and its least return loss is 10.77 dB (ss_hot, 3.135 V, off). With the added capacitors the least is 10.86 dB at the same point. Over 30 mismatch samples at tt the extracted cell stays between 24.4 and 25.7 ohm. The return loss is least at 2.5 GHz, the top of the band, at every corner, state and laser supply, so it is still falling there. Every row of the cell is met: ``cell_impedance``, ``cell_impedance_mismatch``, ``cell_return_loss`` and ``cell_return_loss_loaded``.

The extracted wiring adds 0.9 to 1.3 ohm to \|Zout\|, and takes 0.1 to 0.4 dB from the return loss except at ff_cold, where it adds 0.4 dB. At ss_hot, where Rg is highest, the added capacitors gain only 0.1 dB over the bare cell, while at tt and ff_cold they gain 0.9 to 2.1 dB.

Magic's extraction puts 2.9 ohm and 3.5 ohm of contact and strap resistance at the two ends of Rg, on top of the kit's model of the resistor, which has its own head term. We have not settled whether that head term already holds the contacts. Either way, the extracted cell behaves as if Rg were about 6.5 ohm higher than its bench copy, which sets k. In the runs this shows as a higher delivered share after extraction (83.8% at ff_cold against 81.8% on the schematic), so the schematic's share is the one to design against.

The cost
~~~~~~~~

These are the costs of the re-cut that the rest of the stage must carry, from the same sign-off run at 7aa904a.

.. list-table:: Costs on the extracted cell, laser supply 3.3 V, 40 mA
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - Ma1 current with OUT high, VG and VB held
     - 12.6 mA
     - 13.0 mA
   * - Change of Ma1's current from OUT high to OUT low, VG and VB held
     - 11.1%
     - 16.6%
   * - Bias-driver current Imod/k, k following Rg
     - 5.41 mA (k = 7.40)
     - 6.18 mA (k = 6.47)
   * - Servo hold into VG, both states
     - 1.64 mA
     - 1.55 mA
   * - Capacitance at VG, OUT shorted for AC, off / on state
     - 219 / 224 fF
     - 212 / 222 fF

The capacitance at VG is the cell's own share of the Vg budget. It is mostly Ma1's gate. On the schematic the same figure is 196 fF at tt in the off state, and the capacitors on VG in the extracted netlist (``build/signoff/output_stage_sky130/netlists/termination.spice``, every capacitor with one end on a VG node) sum to 28.4 fF. Their sum, 224 fF, is within 5 fF of the 219 fF that the bench measured on the extracted cell.

Over both laser-supply limits the hold into VG runs from 0.52 mA (ff_cold, 3.465 V) to 2.58 mA (ff_cold, 3.135 V). It is positive everywhere, so at 40 mA VG must be fed, never only sunk (DR13, DR15).

The whole stage
---------------

``output_stage`` joins the termination, the switch pair, the constant-gm bias, the bias driver, the servo amplifier, and at its top level the servo's two dividers and the filter on OUT's copy. Every cell is sized by ``reed-match size --kit sky130 --record-unmet`` and emitted as an xschem schematic. The sizes are in ``designs/sky130/design.toml``, and ``doc/sizing.rst`` describes how the tool reaches them.

.. list-table:: Ports of output_stage
   :header-rows: 1

   * - Port
     - Function
   * - OUT, OUTB
     - The active-terminated output to the laser, and the dummy output to its 12.5 ohm load
   * - INP, INN
     - Data from the pre-driver, each between VIHREF and 0.6 V under it. Rows 5 and 6 need each input driven from about 10 ohm with 30 ps 20-80% edges; through 25 or 50 ohm the stage as built misses both.
   * - IMSET
     - The Imod reference current, Imod = 200 x IMSET
   * - RREF
     - The constant-gm bias's reference resistor, off chip, to VSS
   * - VIHREF
     - The inputs' high level, for the pre-driver
   * - VDD, VDDH, VSS
     - 1.8 V, the 3.3 V supply of the replica's feed (tied to the laser supply on the benches), and ground

.. list-table:: Cells of output_stage
   :header-rows: 1

   * - Cell
     - Contents
   * - termination
     - Ma1 (48 fingers) on Ma2 with the replica at 1/8 (6 fingers of the same array), Rg to VC, Cc and Rbias. The replica's gate sits on VGB.
   * - switch_pair
     - Switches A and B (200 fingers of 8.65 um each, 1730 um), the tail of 200 x IMSET (1600 fingers of 3 um), the on-switch replica in the reference branch, the VIHREF branch with its level resistor and a pull-up from VDD beside it, and RRAMP, 128 kohm from the IMSET diode to IMF, which carries the gates of the tail, the VIHREF tail and the bias driver's tail
   * - constant_gm
     - The beta multiplier on RREF with its start-up, which puts out VB for Ma2 and PB for every PMOS copy of the bias current. MP2's copy feeds an NMOS mirror at L = 1 um, which pulls its current out of a pfet_g5v0d10v5 diode on VDDH through an nfet_g5v0d10v5 cascode with its gate on VDD. The thick mirror (6 to 50 fingers at L = 4 um) feeds the replica's drain, REPD.
   * - bias_driver
     - The anti-phase pair at switch A's current density (28 fingers of 8.65 um), its drain on VC, and its tail of Imod/7.11 on IMF. It has no Rs and no Cs, because its tail keeps no room for them.
   * - servo_amp
     - The class-A two-stage Miller OTA with a PMOS input pair and a 7.45 pF Miller capacitor. Its inputs are REPD's divided copy (INP) and OUTF (INN), and its output is VGB.
   * - RDR, RDO, CF
     - At the top level, two dividers of 9 over 1 equal units of res_xhigh_po (51 kohm each at tt), one from REPD and one from OUT, and 6.9 pF of MIM from OUTF to VSS, a pole at 0.5 MHz

The replica carries a fixed current, 1/8 of Ma1's design current, that the thick mirror feeds into its drain, and the servo moves VGB until the replica's drain sits at OUT's mean. If the replica sinks less than its feed, REPD rises above OUT's mean, the servo's output rises and takes VGB, and the replica's gate with it, up. The replica then carries its feed at Ma1's own mean drain voltage, and Ma1, whose gate sits at the same VGB through Rbias, copies it eight times. The loop closes through the replica alone, so Cc, Rbias and Ma1 stay out of it. REPD is a high-impedance node, so 1 mV of servo offset moves the replica's drain by 10 mV and its current by about 0.15%. What is left is the mismatch of the replica against Ma1 and of the feed's mirrors.

The feed is a copy of the constant-gm current, so Ma1's current follows the bias current from corner to corner, 0.63 to 1.0 of its value at ss_hot over the corners the tool sizes at. The tool puts Ma1 at 12 mA where the bias current is largest, because OUT's low level is lowest there, so Ma1's design value is 9.07 mA at tt and 8.48 mA at ff_cold on the tool's tables (``stage_ma1_ma`` in the design file). On the dc bench Ma1's design value is r times the replica's feed as drawn, 66.67 times MP2's current as the bench reads it (``ma1_per_bias`` in the design file), so the row judges the feed and the replica, and the constant-gm current's own error stays out of it (DR29, DR37).

Each divider is 9 units over 1, a ratio of 0.1, so the servo's inputs sit at 0.10 to 0.19 V over OUT's mean of 1.05 to 1.93 V by the tool's figures, where the amplifier's PMOS pair works. The ratio was 0.2 at 0d2ad7d and halved for the loop's sake (below). The plan put them near 0.9 V, but a first cut with an NMOS pair there found a second operating point with VGB at 0 V, and a PMOS pair only turns off when REPD rises towards VDDH (DR33). The dividers draw at most 0.47% of the replica's least current. The thick mirror's diode sits 1.9 to 2.3 V under VDDH (a scratch run of the dc bench at 0d2ad7d with that node printed, not kept), so the NMOS sink under it is cascoded by a thick-oxide device with its gate on VDD. The tool has no table for the thick-oxide devices, so it draws them by rule, and the dc bench's feed margin row judges them (``signoff/pending``, mission:release1:feed_tables).

A step of IMSET reaches the tail, the VIHREF tail and the bias driver's tail through RRAMP, and their 17.7 pF of gate make it a ramp of 5.0 us from 10 to 90% at tt by the tool's figures. An ngspice transient of the switch pair alone gives 4.6 us (``tests/test_imset_ramp.py``). The ramp keeps VG's lag behind VGB small while VC follows OUT's low level down (DR32). The diode's own gate stays on IMSET, so the DC mirror is unchanged.

The loop runs from VGB through the replica, REPD and its divider to the amplifier and back, and the replica and the divider add their own gain to the amplifier's. The tool sizes the amplifier to cross unity at the loop's target (0.9 MHz at tt) over that gain, 2.7 by the tool (the design file's ``loop_gain_replica``, which leaves out the thick mirror's output conductance and so reads high), so the Miller capacitor is 7.45 pF for 0.33 MHz. At ce638e4 the amplifier crossed unity at 1.0 MHz over a divider of 0.2, and the loop bench found the loop crossing at 2.6 to 3.6 MHz with 13 to 29 degrees of phase margin at the locked corners and both laser-supply limits (a run of the loop bench on that design, not kept).

The bias driver at VC
~~~~~~~~~~~~~~~~~~~~~

The driver's pair conducts with switch A off, when VC sits at OUT's high level less Rg Imod/k. With k following Rg that is OUT's low level, as the plan has it, but the driver's tail is a fixed copy of Imod, so k stays put while Rg moves by 15% over the corners. Where Rg is high, VC then falls under OUT's low level by Imod/k times Rg's rise, and the pair, with its gate at VIHREF, leaves saturation. The tool therefore sizes the tail for Rg at its highest (k = 7.11), which keeps VC from falling under OUT's low level there but leaves the driver weak where Rg is low. By the tool's model the pair still falls 5 mV short of its edge where VC is lowest, 0.527 V at ss_hot with 3.135 V. On the dc bench, which runs the three locked corners, the pair keeps 0.137 V or more over its edge (ss_hot, 40 mA, 3.135 V, ``signoff run signoff/output_stage_sky130.toml`` at 68b2c83).

The pair's own drain loads VC far more than the plan allowed for. At the switch's density it puts 148 fF on VC, so VC carries 207 fF against its budget of 150 fF. Its output conductance does not matter, against what the tool first took. The conducting side's source sits on the tail node, which only the tail's output conductance and the other side, nearly off, hold to ground, so that side shows its gds divided by 1 + (gm + gmb) over that conductance: 166 uS at tt and 334 uS at ss_hot, against Rg's 7 mS (``driver_output_conductance_us`` in the design file). Until 67fec36 the tool took the side's whole gds, 6.2 and 14.5 mS, as if its source were grounded, and predicted the stage at 59.8 ohm and 7.39 dB at ss_hot (DR36). An AC run of the bias driver at tt with VC at 0.75 V gives 164 uS where the tool gives 138 uS (``tests/test_bias_driver.py``). With the fixed k the tool still predicts an AC share of 74.5% at ff_cold (``reed-match size --kit sky130 --record-unmet`` at 67fec36), the design file's ``[unmet]`` entry, and DR36 in ``doc/design_review.rst`` records the case. The driver needs a k that follows Rg.

The dc bench
~~~~~~~~~~~~

``benches/dc.sp`` takes an operating point of the whole stage in each static data state, with the laser and its package on OUT, the dummy load on OUTB from a supply of its own, IMSET from another, RREF on the board, VDDH on the laser supply, and each input at VIHREF or 0.6 V under it. Under data the filter holds OUTF at the divided mean of OUT's two levels, while in a static state OUTF would follow that state's OUT. The bench therefore holds OUTF by its flattened name, ``xstage.outf``, runs both states, sets OUTF to the divided mean of the two OUT levels and runs them again until OUTF moves by less than 0.1 mV, two to four passes. It then prints OUTF's residual against the divided mean and stops with an error if that is over 1 mV. REPD sits inside the servo loop with a high impedance, and without guesses on it, the feed and the servo's nodes (``.nodeset``) and a teraohm from every node to ground, some operating points ended on a solution with VGB under ground or overflowed the dividers' voltage coefficient.

.. list-table:: dc bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - imod_error_pct
     - Switch A's drain current with switch A on, the current that reaches OUT, against 200 x IMSET
   * - imod_dummy_error_pct
     - The current into OUTB with switch B on, less that with switch A on, against 200 x IMSET
   * - power_mw
     - With Imod steered to OUTB, the power from VDD and VDDH plus what the termination and Rg draw from OUT
   * - switch_margin_v, tail_margin_v
     - The on switch and the tail, each against its own saturation edge, in each state
   * - driver_margin_v
     - The bias driver's side on VC against its saturation edge, with switch A off, where it conducts
   * - feed_margin_v
     - The thick mirror's output into REPD against its saturation edge, in each state
   * - ma1_mean_ma, ma1_design_ma, ma1_error_pct
     - Ma1's current, the mean over the two states, against ma1_per_bias times MP2's current (bias_ua)
   * - replica_scaled_ma
     - r times the replica's current, the mean over the two states
   * - device_vmax_v
     - The largest voltage across Ma1 (drain to source and to gate), the replica, the feed's sink, the on switch and the bias driver's pair, over both states
   * - vc_level_v, vgb_v, repd_v, outf_v, outf_residual_mv
     - VC, VGB and REPD in each state, OUTF as held, and its residual

The rows are dc_ma1_current (within 5%), imod_accuracy_supply (row 4's 10%), dc_driver_margin, dc_feed_margin and dc_device_voltage at the three corners, Imod of 10, 25 and 40 mA and laser supplies of 3.135, 3.3 and 3.465 V, beside the switch and tail margins. Row 4 is read where the laser sees it, as switch A's current, because switch A's drain sits at OUT's low level, up to 1.8 V at 10 mA, while switch B's drain sits 12.5 ohm times Imod under VDD whatever the laser supply. The device voltage takes the drain to source and to gate of Ma1, the replica, the feed's sink, the on switch and the bias driver's pair, and OUT, VC and REPD over the body, which is VSS. Over 30 mismatch samples at tt, 40 mA and 3.3 V, dc_ma1_current_mismatch holds every sample within 5%, dc_ma1_current_sigma holds the sigma of ma1_error_pct to 2%, and dc_ma1_current_spread holds the sigma of Ma1's current in mA, over its mean, to 2%. The figures below come from ``signoff run signoff/output_stage_sky130.toml`` at 68b2c83, on the schematic.

.. list-table:: output_stage on the dc bench, 68b2c83
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ma1_error_pct, every Imod and laser supply
     - -1.07 to -0.47
     - -3.61 to -2.92
     - +1.19 to +1.79
   * - imod_error_pct, every Imod and laser supply (row 4)
     - -0.14 to +1.69
     - +0.13 to +2.10
     - -0.68 to +0.70
   * - imod_dummy_error_pct, every Imod and laser supply
     - +0.72 to +1.56
     - +0.78 to +1.84
     - +0.43 to +0.76
   * - power_mw at 40 mA, 3.3 V (stretch row)
     - 32.4
     - 37.0
     - 31.9
   * - Least switch margin
     - 0.32 V
     - 0.21 V
     - 0.38 V
   * - Least tail margin
     - 0.139 V
     - 0.106 V
     - 0.154 V
   * - Least bias-driver margin
     - 0.35 V
     - 0.137 V
     - 0.51 V
   * - Least feed margin
     - 0.69 V
     - 0.50 V
     - 0.77 V
   * - Largest device voltage
     - 2.01 V
     - 1.94 V
     - 2.03 V

Over the 30 mismatch samples at tt, with 40 mA and 3.3 V, ma1_error_pct runs from -3.91 to +3.17% with a sigma of 1.90%, so dc_ma1_current_mismatch and dc_ma1_current_sigma hold. Ma1's current itself runs from 7.0 to 11.3 mA, a sigma of 12.0% of its mean, because MP2's current, which the feed copies, runs from 106 to 173 uA (a sigma of 12.4%), so dc_ma1_current_spread misses (DR37).

Ma1's mean current stays within 5% of its design value at every corner, Imod and laser supply, lowest at ss_hot, where the feed's NMOS sink and MP2's copy sit at lower drain voltages than the devices they copy. Row 4 holds at every Imod and laser supply. Its error is largest at 10 mA and the highest laser supply, where OUT sits highest and switch A's lower threshold lifts the tail node most over TREF. The pull-up on the level resistor keeps the tail node at 0.2 V or more at 10 mA, so both tails stay saturated there and a drain voltage tens of millivolts apart moves their currents little. At 10 mA with the laser supply at 3.465 V and switch A off, OUT settles at 2.01 V at tt and 2.03 V at ff_cold, over the 1.98 V that Ma1's and switch A's drains may see over their body, because Ma1 follows the bias current down to 8.2 mA at ff_cold and OUT's high level rises with it (DR37).

The termination bench
~~~~~~~~~~~~~~~~~~~~~

``benches/termination.sp`` measures rows 1 and 2 on the whole stage. It is a two-port S-parameter analysis with 50 ohm ports: port 1 drives INP through the bench port's 50 ohm, AC-coupled beside the input's static level, and port 2 sits at the package plane behind an ideal bias tee, which feeds the laser's DC (the laser supply less 1.2 V behind 25 ohm through 1 mH) as a network analyser would. The dc bench's load, stimulus and OUTF hold are the same, so the operating point is the dc bench's in both states (``tests/test_stage_termination.py`` holds OUT and VGB to 1 mV of it at tt and ss_hot, DR5). Each state's S22 is renormalised to 25 ohm with port 1 left at 50 ohm, which for S22 is the one-port formula. An sp sweep by decades stops on the last point of its grid under the stop frequency, so the grid starts where its 120th step lands on 2.5 GHz. The bench prints \|Zout\| at 100 MHz in each state and the least return loss from 10 MHz to 2.5 GHz over both, with its frequency. It also writes each state's S-parameters, and ``python -m reed_match.measure.touchstone`` turns the off state at tt, 40 mA and 3.3 V into ``views/sky130/output_stage.s2p``, which the sign-off checks as rebuilt and a test reads back against the bench's own return loss at 2.5 GHz.

.. list-table:: output_stage on the termination bench, schematic
   :header-rows: 1

   * - Row
     - Figures
   * - termination_impedance (0 and 80 C, 10, 25 and 40 mA)
     - 21.75 to 25.70 ohm, least at ff_cold, 25 mA and 0 C
   * - termination_impedance_supply (3.135 and 3.465 V, 10 and 40 mA)
     - 21.55 to 25.37 ohm
   * - return_loss (10 and 40 mA)
     - 13.57 dB or more, least at ss_hot, 40 mA
   * - return_loss_supply
     - 13.20 dB or more, least at ss_hot, 40 mA, 3.135 V
   * - termination_impedance_mismatch (30 samples at tt, 10 and 40 mA)
     - 21.66 to 27.13 ohm

The figures come from ``signoff run signoff/output_stage_sky130.toml`` at 68b2c83, on the stage with the termination's schematic in place of its layout. With the laid-out termination in the stage the return loss reads markedly lower near 2.5 GHz, which the project has not measured. On the schematic rows 1 and 2 hold at every corner, temperature, Imod and laser supply, more than the tool's cut of the cell alone promised, because switch A's drain puts 0.85 to 0.99 pF at OUT that cancels the rise of Zin and the bond wire. Over the mismatch samples \|Zout\| follows the constant-gm current, which Ma1's current follows, and that current runs from 106 to 173 uA over the same 30 samples (a sigma of 12.4%, DR37). A draw with a weaker bias current can therefore pass 30 ohm, and the spread itself misses its own row (dc_ma1_current_spread).

The tool reads the stage 0.5 to 3.8 ohm higher than the bench and its return loss 1.5 to 1.9 dB lower at tt and ss_hot, against the 1.5 ohm and 1 dB that ``tests/test_stage_termination.py`` allows, so that test stands as a listed miss. With Ma1 at the stage's own current of 8.5 mA the cell's bench reads 24.94 and 26.33 ohm at tt, close to the tool, so the difference lies in what the stage adds at OUT. Switch A's output admittance when on, about 0.8 mS at 100 MHz by the kit tables with its source on the tail node, and Ma2 at 4.72 ohm in the stage against the 4.93 ohm that the tool takes from the bias tables, account for about 0.8 ohm of the 2.6 ohm at tt in the on state. These come from a scratch run of the cell bench with Ma1 at 8.53 mA, a scratch operating point of the stage bench and a scratch calculation from the kit tables, on the design of ce638e4, none of them kept. The rest is not yet accounted for.

The servo and loop benches
~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/servo.sp`` runs the amplifier alone, open loop, with PB from the stage's own constant-gm bias. INN is held at DC where OUT sits at half of VDD, through 1 GH, while 1 F holds it to the common mode for AC, and INP carries the common mode and the AC drive. The common mode steps by 10 mV from 0 V, and the sweep stops at the first level past the top of the range where the gain holds 60 dB, or 0.3 V under VDD: further up the bench's DC loop can no longer hold OUT and the operating point fails. ``tests/test_servo_bench.py`` checks the range and the gain on a stand-in, and holds the gain at 0.3 V to 1.5 dB of a hand calculation from the operating point's own gm and gds (two stages, each gm over the conductance at its output).

``benches/loop.sp`` runs the whole stage with switch A off. The loop gain comes from Blackman's impedance formula at VGB: an AC current into VGB gives the impedance there with the loop closed (Zc), and again with 1 F holding the amplifier's replica input still (Z0), and the loop gain is Z0/Zc - 1. OUTF is held for that, so the loop closes through the replica alone. For the step it is let go through a teraohm, and IMSET steps from 10 to 40 mA at 2 us and back at 22 us. The bench prints VG's move over the last 2 us of each step and OUT's peak with 0.08 V added for the ring that the prbs bench will measure at a data edge, the figure of the review that raised DR32, until that bench exists.

.. list-table:: Servo and loop, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Amplifier gain at 0.3 V, quiescent current
     - 78.1 dB, 5.0 uA
     - 77.7 dB, 6.8 uA
     - 78.3 dB, 4.6 uA
   * - Input range holding 60 dB
     - 0 to 1.18 V
     - 0 to 1.10 V
     - 0 to 1.32 V
   * - Loop unity gain, phase margin (3.135 and 3.465 V)
     - 0.71 to 0.72 MHz, 45.6 to 45.8 degrees
     - 0.60 to 0.64 MHz, 52.7 to 54.1 degrees
     - 0.66 to 0.69 MHz, 46.6 to 48.1 degrees
   * - OUT's peak in the steps at 3.465 V, before the ring
     - 2.03 V
     - 1.97 V
     - 2.05 V

The figures come from ``signoff run signoff/output_stage_sky130.toml`` at 68b2c83. VG settles to 12 uV or less well before the end of each step. OUT's peak at 3.465 V is mostly the level it already holds at 10 mA with switch A off, 2.01 V at tt and 2.03 V at ff_cold, because Ma1 follows the bias current down there (DR37), and the step adds 15 to 23 mV over the dc bench's settled level at the same run. The amplifier's input range stops 0.52 to 0.66 V under VDD, against the rail-to-rail stretch rows that wait for the class-AB amplifier.

The dc and termination benches also run at the corner crossings, outside CI (``make crossings``, ``doc/crossings.rst``, at 68b2c83). There row 4, read at OUT, stays within +2.26%, the tail keeps 75 mV or more over its edge, and OUT passes 1.98 V at 10 mA with the laser supply high at three crossings, up to 2.046 V. At ce638e4 three dc runs at 25 mA at ss and ff with the resistors high found two operating points of the stage and voided themselves (DR38). Each is listed in ``signoff/pending``.

The stage with the gate held at DC
----------------------------------

Up to dd21d62 the stage held VG at DC with a PMOS source, a cascoded sink whose reference the servo steered, and the bias driver's cascode, and its termination tied VG to OUT through Rg. The subsections below record that stage and the runs behind DR28 to DR30.

The servo
~~~~~~~~~

The plan had the servo compare VG with the gate of a replica that carries 1/25 of Ma1's current with its drain at the mean of OUT. Such a replica needs a loop of its own to set its gate, because its drain current comes through a resistor from OUT and no current source can feed a node that rises above VDD. The stage instead puts the replica's gate on VG, so the replica carries 1/25 of Ma1's current whatever VG is, and senses that current at REPS, the node between the replica's Ma1 and Ma2. The servo compares REPS with CAL, where a copy of the replica's Ma2 on the same VB carries the wanted replica current. Both sit between 32 and 51 mV on the dc bench at the three corners, Imod settings and laser supplies, 42.0 mV at tt with 40 mA and 3.3 V (``signoff sim signoff/output_stage_sky130.toml dc --schematic --samples 0`` at 1428124, figures reps_mv and cal_mv). So the amplifier has a PMOS input pair, and each mV of offset moves Ma1's current by 2 to 3%, 2.4% at tt. The amplifier's input pair and mirror are 50 um² a device for that, and over 30 mismatch samples at tt Ma1 still runs anywhere from 6.4 to 10.3 mA (DR30). If Ma1 carries too much, REPS rises above CAL, the amplifier's output falls, its steering pair pulls less out of the sink's reference, the sink takes more out of VG, and VG falls. REPS goes to the amplifier's inverting input for that reason. The node that the benches hold by name is SERVO, the amplifier's output, and REPD, the replica's filtered drain.

The wanted current on CAL is a copy of the constant-gm current, so Ma1's current follows the bias current from corner to corner, as the plan intends. That current runs from 0.64 to 1.0 of its value at ss_hot over the corners the tool sizes at (63.5 to 100%, as ``reed-match size --kit sky130 --record-unmet`` at 1428124 reports it). The tool puts Ma1 at 12 mA where the bias current is largest, because OUT low and the headroom at VG are worst there, so the tool puts Ma1 at 9.28 mA at tt and 8.77 mA at ff_cold (``stage_ma1_ma`` in the design file). On the dc bench it carries 8.6, 11.0 and 8.1 mA at tt, ss_hot and ff_cold (3.3 V, 40 mA, ``signoff sim signoff/output_stage_sky130.toml dc --schematic --samples 0`` at 1428124), because the constant-gm current in the stage runs 8 to 10% under the tool's tables: 115, 148 and 107 uA against 125, 162 and 118 uA. That comparison is a scratch run of the same bench at 1428124 with a print of MP2's current added, which was not kept. The termination was sized with 12 mA at every corner, as its own bench holds it. Its impedance in the stage is a figure for the stage's termination bench, which is not built yet.

The replica's drain is fed from OUT through 1 kohm, with 20 pF to VSS, so it sits at the mean of OUT under data. In a static state it follows that state's OUT down. A PMOS copy of the bias current feeds 80% of the replica's current into the drain, so the resistor drops 0.1 V, not 0.5 V, and the replica stays saturated with OUT low. The first stage we ran had no such copy, and at ss_hot its replica left saturation with OUT low, the servo drove VG to 1.31 V and Ma1 ran at 18.5 mA (DR29). That stage was never committed, and the dc bench run on it was not kept.

Holding VG at DC
~~~~~~~~~~~~~~~~

VG needs feeding only at the larger Imod settings with the laser supply low, and sinking everywhere else. The source into VG is therefore a copy of Imod, mirrored from the IMSET reference. A fixed source as large as the copy at 44 mA (4.73 mA) would leave the sink up to 10.3 mA to take back where VG needs sinking most, against 6.6 mA with the copy. These come from the tool's own cases for the committed design, in a scratch call of ``reed_match.sizing.size`` at 1428124 that was not kept. The sink's reference takes a copy of Imod/k less the source's share of Imod, so that the servo only trims what the laser supply, the corners and the resistors move. The servo does not add its own current. It steers the tail of an NMOS pair, a copy of Ms1 on VB, between the sink's reference and VDD, with the pair's other gate on VB. Its range is then the whole tail at every corner, and both the constant part and the tail follow the bias current.

The sink's cascode takes its gate from a diode on a PMOS copy of the bias current, which must stay under VDD less the PMOS copy's saturation. The cascode must carry up to 8.6 mA at ff_cold (10 mA, 3.465 V, with the check's 30% added), and the tool widened it to 485 um for that. In the stage, at 40 mA and 3.3 V, that gate sits 45 mV (tt), 67 mV (ss_hot) and 47 mV (ff_cold) under the tables' figure. The tool checks the cascode with its gate 60 mV low, which ss_hot passes by 7 mV, and there the dc bench still keeps the servo 17% or more inside its range. The gate figures come from a scratch run of the dc bench at 1428124 with a print of the gate added, and the 8.6 mA from the scratch call above; neither was kept.

The dc bench
~~~~~~~~~~~~

``benches/dc.sp`` takes an operating point of the whole stage in each static data state, with the laser and its package on OUT, the dummy load on OUTB from a supply of its own, IMSET from another, RREF on the board, and each input at VIHREF or 0.6 V under it. It prints the figures below. The servo's margins are the share of its pair's tail that it pulls and the share that it leaves. The switch and tail margins are Vds over the device's BSIM vdsat.

.. list-table:: dc bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - imod_error_pct
     - The current into OUTB with switch B on, less that with switch A on, against 200 x IMSET
   * - power_mw
     - With Imod steered to OUTB, VDD's power plus what the termination and Rg draw from OUT
   * - servo_pull_ua, servo_low_margin_pct, servo_high_margin_pct
     - The servo's correction, and its margin to each end of its range, in each state
   * - switch_margin_v, tail_margin_v
     - The on switch and the tail, each against its own saturation edge, in each state
   * - reps_mv, cal_mv
     - The servo's two inputs, REPS and CAL, in each state
   * - replica_vds_offset_v
     - The replica's Vds less Ma1's, each the mean over the two states
   * - ma1_mean_ma, replica_scaled_ma
     - Ma1's current and 25 times the replica's, each the mean over the two states

The figures below come from ``signoff run signoff/output_stage_sky130.toml`` at 1428124, on the schematic, at Imod of 10, 25 and 40 mA and laser supplies of 3.135, 3.3 and 3.465 V. They are the figures first taken at 85241a8, before the servo amplifier's input pair grew in 1568fb7, and none of them has changed since.

.. list-table:: output_stage on the dc bench, 1428124
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - imod_error_pct, 10 to 40 mA (row 4)
     - +0.59 to +5.69
     - +0.67 to +4.65
     - +0.40 to +6.27
   * - power_mw at 40 mA, 3.3 V (stretch row)
     - 36.4
     - 36.6
     - 41.0
   * - Least switch margin
     - 0.28 V
     - 0.16 V
     - 0.38 V
   * - Least tail margin at 10 mA / at 25 and 40 mA
     - 32 mV / 90 mV or more
     - 21 mV / 90 mV or more
     - 32 mV / 90 mV or more
   * - Servo margins, least to the low end / to the high end
     - 33% / 29%
     - 62% / 17%
     - 0% (3.465 V) / 42%

Row 4 holds at every corner, with the error largest at 10 mA, where the tail's reference sits low (below). The supply power is 36 to 41 mW against the 60 mW of the stretch row. The switch keeps its margin at OUT low with the laser supply 5% low. The tail keeps 90 mV or more at 25 and 40 mA but only 21 to 46 mV at 10 mA, because the switch pair is sized at 40 mA and VIHREF falls with Imod, so the tail node falls with it. The servo stays inside its range at tt and ss_hot. At ff_cold with the laser supply at 3.465 V it pulls none of its tail in four of the six cases, so the sink runs at its most and Ma1 runs at 8.6 to 8.8 mA, against 8.13 mA at the lower laser supplies. Both misses are listed in ``signoff/pending`` (dc_tail_margin, dc_servo_low_margin).

What VG carries
~~~~~~~~~~~~~~~

The drains that hold VG at DC are far heavier than the termination was sized with. The tool counts 448 fF beside Ma1 at tt: 49 fF from the source, 265 fF from the sink's cascode, 104 fF from the bias driver's cascode, 10 fF from the replica's gate and 20 fF for wiring, against the 162 fF that it carried when it chose Rg. The source is one PMOS at L = 0.15 um with about 0.75 V across it at tt (the tool takes VG at 1.05 V), so it is no current source at the data rate: the tool puts 329 ohm from VG to ground, nearly all of it the source's output resistance. ``reed-match size --kit sky130 --record-unmet`` at 1428124 reports the sums, and the parts come from the scratch call of ``reed_match.sizing.size`` named above. A resistor from VG to ground on the termination_cell bench, added in a scratch copy of the deck and run at tt on the schematic of the committed design of 48365c7, raised \|Zout\| from 23.5 ohm to 24.9 ohm at 2 kohm, 26.3 ohm at 1 kohm and 30.1 ohm at 400 ohm. With its own Ma1 current, the VG load and the drain feed, the tool predicts the stage at 31.8 to 35.4 ohm and 8.5 to 9.8 dB at tt and ss_hot, against rows 1 and 2. These are the design file's ``stage_zout_100m_ohm`` and ``stage_rl_min_db``, on the schematic without the extraction allowance. With the allowance (1.0 ohm and 0.4 dB) the worst is 36.4 ohm and 8.09 dB at ss_hot, the figures of the design file's ``[unmet]`` table. With the bias driver's tail fixed at Imod/7.02, the tool also predicts a delivered share of 77.2% at ff_cold, against the 80% of row 3, because the tail does not follow Rg (DR7). The design file lists these misses in its ``[unmet]`` table, and DR28 in ``doc/design_review.rst`` gives the reasons and the ways out.
