Device tables and the predicted gain cell
=========================================

alegainsizer sizes from tables of the kit's own models, not from the square law. ``make tables`` sweeps nfet_01v8 and pfet_01v8 in ngspice and saves every bias point, and the lookup module reads a device back by gm/ID and length. The gain cell's curve predicted from these tables lies within 0.32 dB of the extracted cell at all five sign-off corners, where the square law fitted to the same data is 3.4 to 3.9 dB off.

Tables
------

Each MOS deck loads sky130.lib.spice at one process corner and temperature and holds one 4 um finger of every length, with the source and drain diffusion that sky130-hdl21 writes for one finger (0.29 um beyond the gate). The decks sweep VGS in the inner loop and VDS in the outer one, and step VSB between sweeps. A pfet is swept with negative node voltages and stored in magnitudes.

.. list-table:: Sweeps
   :header-rows: 1

   * - Axis
     - Values
   * - device
     - nfet_01v8, pfet_01v8
   * - corner
     - tt, ss, ff, sf, fs
   * - temperature
     - -40, 27, 125 C
   * - L
     - 0.15, 0.18, 0.25, 0.3, 0.5, 1, 2 um
   * - VGS
     - 0 to 1.8 V in 25 mV steps
   * - VDS
     - 0 to 1.8 V in 50 mV steps
   * - VSB
     - 0 to 1.0 V in 0.1 V steps

A table (build/tables/DEVICE_CORNER_TEMP.npz) holds these quantities per um of width at every point. The files are written uncompressed, since compression saves only a quarter of their size and slows every read. The capacitances include overlap and junction parts, because ngspice's intrinsic cgd is about 120 times too low in saturation.

.. list-table:: Quantities
   :header-rows: 1

   * - Name
     - Contents
   * - id, gm, gds, gmb
     - drain current and small-signal conductances
   * - vth, vdsat
     - BSIM4's threshold and saturation voltage (not scaled by width)
   * - cgg
     - intrinsic cgg plus cgso, cgdo and cgbo
   * - cgd, cgs, cdg
     - cgdo (or cgso) less ngspice's intrinsic transcapacitance, which it gives as dQ/dV and so negative
   * - cdd
     - intrinsic cdd plus cgdo plus the drain junction
   * - cdb, csb
     - drain and source junction capacitance

The same build writes pnp_05v5 tables for the bandgap (both drawn sizes, emitter current against V_EB from 0.3 to 1.0 V, -40 to 125 C in 5 C steps, every process corner) and res_xhigh_po tables (every drawn width, five lengths, common mode from 0.1 to 1.7 V with 0.1 V across the resistor), one per resistor corner (nom, high, low) and temperature, named as the MOS tables are (res_xhigh_po_nom_27.npz).

In ngspice the kit's res_xhigh_po does not change with temperature, because its body is a resistor whose value is an expression of its own voltage, which ngspice turns into a behavioural source that drops the model's tc1 and tc2. The 0.69 um by 40 um resistor reads 126.1 kOhm at -40, 27 and 125 C alike (nominal corner, 1.2 V common mode), and sign-off simulates it the same way.

Every deck runs single-threaded in its own folder, and the decks run in parallel up to the cores the process may use. The 44 decks took 48.0 s on the 8 cores of this machine and 158.2 s under ``taskset -c 0,1``, both with ``alegainsizer tables`` on commit b852421.

Other temperatures
~~~~~~~~~~~~~~~~~~

A corner may sit at any temperature from -40 to 125 C, the range of the sweeps above. Where the folder holds no table at that temperature, the first lookup sweeps one with the same decks and keeps it there: both MOS tables of the process corner together, or the resistor table of the resistor corner. The kit and the grid are taken from the MOS tables already in the folder, and a lock file lets one process sweep while the others wait for it. A table at -40, 27 or 125 C is never swept on demand, and its absence is reported with the device, corner and temperature that ``make tables`` would have written. A temperature outside -40 to 125 C is refused. tests/test_tables.py builds the pfet and the resistor at tt, 27 C on demand and finds every array equal to the one that tables.build() wrote.

``alegainsizer predict vga --corner tt --temp 85`` writes build/predict/vga.prediction.csv (rows keyed by corner and temperature, as in design/vga.prediction.csv), and its first run, which sweeps the three tables at 85 C, took 14.7 s on 8 cores. The gain bench's post script takes the temperature of the run from SIGNOFF_TEMP and finds the prediction of that corner and temperature, in the file that GAIN_PREDICTION names or else in design/vga.prediction.csv. A run at a temperature that the file does not hold fails as a whole, its range and gain error with it, and names the command that writes the prediction. On commit b852421, ``GAIN_PREDICTION=build/predict/vga.prediction.csv signoff sim signoff/vga.toml gain --schematic --corner tt --at temp=85 --samples 0`` printed a model_error of 0.3 dB (0.2942 dB, within the 3 dB of row model_error), with 54.71 dB of range simulated against 54.72 dB predicted.

Lookups
-------

A lookup fixes L, VDS and VSB, takes the part of the curve above the peak of gm/ID, and finds VGS there from a gm/ID or a current density. Currents and conductances are interpolated in log against VGS and the capacitances linearly, and gm is returned as gm/ID times ID, so the two stay consistent. Lengths between table lengths are interpolated in 1/L at equal gm/ID. With these rules the gain cell predicted from the 25 mV grid agrees with one from a 5 mV grid within 0.02 dB. A plain linear interpolation of ID against VGS put the mirror copies 0.13 dB off.

Each lookup also takes arrays, one row per bias point (at_current_densities, at_gm_ids and at_gate_voltages), and the cell models solve every point of a curve together with them. A row lookup interpolates each row in VDS and VSB, keeps each row's gm/ID branch packed to the front of the row, and interpolates every quantity with one set of indices. The fixed points of the diodes and tails iterate on the current and gm curves alone and take the full point once they have settled, and a row that has settled is held while the others go on, so each row reaches the value that it reaches alone. tests/test_lookup.py holds the row lookups to the scalar ones within 1e-9 relative (1e-7 for a current density) at points on and between the grid, for both devices and for lengths on and between the table's. The committed predictions, written by the scalar models, agree with the row models within 1e-4 dB.

The tables hold one finger width. The kit bins its models by finger width, so a device drawn with other fingers carries a different current per um. One 8 um finger carries 11.6% more than twice a 4 um finger at the same bias (tests/test_tables.py lists this as a known miss). In the gain cell this reaches only the mirrors (5 um fingers), whose ratio it leaves alone, and the trim sinks (1.5 um), whose output conductance it moves.

Square law
----------

The square law ID/W = (kp/2)(1/L)(VGS - VT)^2 is fitted to the same tables where gm/ID lies between 5 and 10 /V, at VDS = 0.6 V and VSB = 0. The table below compares it with the tables at tt and 27 C. The gm columns give the square law's gm over the table's at the current where the table has that gm/ID. The last column gives the square law's current at VGS = 1.8 V over the table's.

.. list-table:: Square law against the tables, tt, 27 C
   :header-rows: 1

   * - Device
     - L (um)
     - VT (V)
     - kp (uA/V2)
     - gm at 5 /V
     - gm at 10 /V
     - gm at 15 /V
     - gm at 20 /V
     - current at 1.8 V
   * - nfet_01v8
     - 0.15
     - 0.634
     - 169
     - +6%
     - -7%
     - +14%
     - +128%
     - +82%
   * - nfet_01v8
     - 0.3
     - 0.615
     - 192
     - +5%
     - -5%
     - +7%
     - +63%
     - +65%
   * - nfet_01v8
     - 0.5
     - 0.597
     - 205
     - +3%
     - -2%
     - +12%
     - +74%
     - +52%
   * - nfet_01v8
     - 1
     - 0.568
     - 217
     - +3%
     - -1%
     - +13%
     - +67%
     - +51%
   * - pfet_01v8
     - 0.15
     - 0.676
     - 40
     - -3%
     - +5%
     - 35 times
     - 96 times
     - +38%
   * - pfet_01v8
     - 0.3
     - 0.889
     - 54
     - -1%
     - +3%
     - +51%
     - 17 times
     - +22%
   * - pfet_01v8
     - 0.5
     - 0.938
     - 58
     - 0%
     - +3%
     - +41%
     - 13 times
     - +14%
   * - pfet_01v8
     - 1
     - 0.977
     - 62
     - -1%
     - +4%
     - +42%
     - 12 times
     - +11%

Inside its fitting range the square law is within 7% of the tables. Above it the law misses velocity saturation and overstates the current at VGS = 1.8 V by 82% at L = 0.15 um and by half at the long nfets. Below it the law has no weak inversion, so at the gm/ID of the gain cell's input pair at the bottom of the window (about 20 /V) it overstates gm by 63% at L = 0.3 um. That is where the cell's curve leaves eq. (1).

The figures come from ``alegainsizer predict gain_cell``, which prints this table.

Gain cell from the tables
-------------------------

The table model (alegainsizer/cells.py) biases every device of the gain cell from the record at the corner's process and temperature, with input and output common mode at V_CM. The tail mirrors copy the bias currents at the drain voltage that the pair or the loads leave them, so the mirror error of the tails enters x. The PMOS sources copy I_B at VSD = 0.6 V, and the trim sinks carry what the pair and the loads leave of the source current, as the common-mode loop forces. R_L comes from the res_xhigh_po table of the corner's resistor corner. The stage gain is gm1 over the output conductance gm3 + gds1 + gds3 + gds of the source and the trim sink + 1/R_L. The square-law prediction replaces gm1 and gm3 with the fitted square law and keeps the rest.

``alegainsizer predict gain_cell --out design/gain_cell.prediction.csv`` writes the curve at the five sign-off corners for x = -0.6 to K - 0.5 in steps of 0.1. The file is committed, and ``make predict`` (run by CI) regenerates it from the tables and fails where it differs by more than 0.01 dB.

The sign-off bench stage_curve (benches/stage_curve.sp) runs the same sweep on the extracted cell, loaded by a second cell, and its post script (python -m alegainsizer.curve) compares it with the committed prediction. Row stage_model_error holds the largest difference to 1 dB at every corner.

.. list-table:: Predicted against extracted stage curve, x = -0.6 to 1.5
   :header-rows: 1

   * - Corner
     - Largest difference, tables (dB)
     - Largest difference, square law (dB)
     - Span from the tables (dB)
   * - tt
     - 0.27
     - 3.45
     - 20.56
   * - ss_hot
     - 0.22
     - 3.58
     - 20.63
   * - ss_cold
     - 0.31
     - 3.47
     - 20.76
   * - ff_cold
     - 0.31
     - 3.66
     - 20.97
   * - ff_hot
     - 0.20
     - 3.85
     - 21.05

The differences come from ``signoff run signoff/vga.toml`` on the netlist extracted with wire resistance (parasitics = "rc"), run on the commit that turned that extraction on, and the spans from ``alegainsizer predict gain_cell`` on the commit that widened the gain cell's PMOS sources to 8 um (doc/gain_cell.rst). The tables know no wiring, and the wire resistance takes about 0.2 dB off the extracted curve. With capacitance only the largest difference was 0.12 dB. ``alegainsizer predict gain_cell --plot build/signoff/vga/spec/stage_curve`` draws both predictions and the extracted points per corner into build/predict/gain_cell_CORNER.png.

Three cells of the predicted curve give 47.97 dB within 2 dB of their own line at tt and 48.24 to 49.31 dB at the other corners, over x = -0.4 to 1.4.

Output pole
-----------

The output node of one cell carries the drain of M1, the diode load M3 (cgg + cdd - cgd - cdg), the PMOS source and the trim sink. Junction capacitance of a device with nf fingers is scaled by its share of drain diffusion. Loaded by the next cell, the node also carries that cell's cgg plus its gain times cgd. The resistor's capacitance to substrate and the wiring are left out.

``alegainsizer predict gain_cell --pole build/netlist/gain_cell.spice`` compares the unloaded pole at x = 1.5 at tt with an .ac run of the schematic cell (benches/pole.sp, with the header that signoff sim writes). The tables give 1170 MHz and ngspice 1044 MHz, 12.1% high, within the 15% that tests/test_predict.py::test_pole_against_an_ac_run holds, and loaded by the next cell the tables give 904 MHz (``make predict`` in .ci/run on a clean clone of commit 0d1d51e). With the 8 um sources the tables gave 1197 MHz loaded, against a -3 dB point of 1111 MHz in the schematic stage bench at tt (tests/cases/stage_tt_schematic.txt, commit 220cdb2). The extracted cell's wiring lowers its -3 dB point to 672 MHz, which the tables cannot see.

Speed
-----

``alegainsizer predict vga --timing build/netlist`` predicts the VGA's curve (31 points) at each corner on one process and runs the gain bench that it stands for, benches/gain.sp on the schematic with the header that ``signoff sim`` writes (the corner's model files, the configuration's spice options), one corner after another on one thread. On commit b852421 under ``taskset -c 3``:

.. list-table:: Time of the VGA's curve
   :header-rows: 1

   * - Corner
     - Tables
     - ngspice
     - Ratio
   * - tt
     - 0.25 s
     - 5.6 s
     - 22
   * - ss_hot
     - 0.21 s
     - 3.4 s
     - 16
   * - ss_cold
     - 0.20 s
     - 52.0 s
     - 262
   * - ff_cold
     - 0.20 s
     - 45.7 s
     - 230
   * - ff_hot
     - 0.20 s
     - 2.7 s
     - 14
   * - all five
     - 1.06 s
     - 109.4 s
     - 103

The prediction's time includes reading the tables, about 0.05 s of each corner. At -40 C ngspice starts every operating point of the bench by source stepping, which makes the cold corners ten times slower than the others. Before the row models (commit 12f5210) ``predict vga`` took 10.3 s for the five corners on five processes, one corner each, about twice the simulation at tt. The same run of ``predict gain_cell --timing build/netlist/gain_cell.spice`` (22 points at each of the five corners, now with the same header) took 0.17 s against 27.0 s.

``alegainsizer size vga`` sweeps nine controller sizings at each of the five corners and judges 504 candidates on the sweeps. It took 85.4 s on the 8 cores and 262.6 s under ``taskset -c 0,1`` on commit 12f5210, and 10.2 s and 13.0 s on commit b852421, with the same record as its result.
