Gain cell
=========

The gain cell is a folded source-coupled pair with diode loads. The NMOS input pair M1, M2 sits on a tail sink of 2(I_B + I_C), and the NMOS diode loads M3, M4 are K times the input pair and sit on a second tail sink of 2(K I_B - I_C). PMOS sources at L = 2 um deliver (K + 1 + t) I_B into each output. The stage gain is gm1/gm3, which the square law writes as eq. (1), sqrt((1/K)(1 + x)/(K - x)) with x = I_C/I_B.

Two res_xhigh_po resistors R_L from the outputs to a midpoint sense the common mode and set the gain ceiling. The load tail carries only the controller's current. Two matched NMOS trim sinks at OUTP and OUTN carry t I_B each when the common mode sits at V_CM, so a PMOS mirror error is taken up by the trim sinks and never passes through M3 and M4. The CMFB pair compares the midpoint with V_CM. The current of its midpoint side is copied through a PMOS mirror into an NMOS diode, whose gate drives the trim sinks at a ratio of 2t.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V and the substrate ground
   * - INP, INN
     - input
     - differential input, common mode near 1.2 V (the previous cell's output)
   * - OUTP, OUTN
     - output
     - differential output, common mode held at VCM
   * - ITAIL
     - input
     - I_B + I_C into an NMOS diode; the input tail is twice this current
   * - ILOAD
     - input
     - K I_B - I_C into an NMOS diode; the load tail is twice this current
   * - IBP
     - input
     - I_B drawn out of the PMOS source diode
   * - IBN
     - input
     - I_B into the NMOS diode of the CMFB tail
   * - VCM
     - input
     - common-mode reference, 1.2 V

Sizing
------

The sizing record (design/vga.sizing.json) holds K = 2, I_B = 50 uA and t = 1. Finger counts follow from these, so that K sets the load-to-input size ratio and the PMOS source current in one field.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size per finger (W / L, um)
     - Fingers
   * - M1, M2 (input pair)
     - 4 / 0.3
     - 2 separate units per side, common-centroid with a dummy at each end
   * - M3, M4 (diode loads)
     - 4 / 0.3
     - K times the input units, 4 per side
   * - tail diodes and sinks
     - 5 / 1
     - 6 per unit of current, 12 in each tail sink
   * - PMOS sources
     - 16 / 2
     - 2 in the diode, 2(K + 1 + t) = 8 per side
   * - CMFB pair
     - 4 / 0.3
     - 2 per side
   * - CMFB PMOS diodes and copy
     - 4 / 0.3
     - 1 each
   * - trim diode and sinks
     - 1.5 / 0.5
     - 1 in the diode, 2t = 2 per sink
   * - R_L
     - 0.69 / 40
     - res_xhigh_po, about 116 kOhm each

The first sizing was derived without the sizer from the architecture's probe table and one-cell ngspice probes. The PMOS sources were widened from 4 um to 8 um per finger when the three cells were first run together (doc/vga.rst), and taken from 8 / 1 to 16 / 2 and the CMFB pair from one finger to two per side for the VGA's supply rejection (doc/vga.rst, section Supply rejection). The longer sources pass less of the supply into the outputs at ff and 125 C, and the wider pair raises the common-mode loop's transconductance at the same current, which lowers the outputs' common-mode impedance. A larger trim share t would raise it more, but t = 1.5 and t = 2 made the common-mode loop ring (stage_cm_settling 0.09 to 74). At 4 um their diode needed about 1.4 V, which left the I_B sink that feeds it only 0.3 to 0.5 V, so that sink's output conductance passed the supply into every output at -20 dB. A wider input pair widens the span, because it runs deeper in moderate inversion at the low end of the window. The trim mirror is kept small because its gate capacitance sits inside the common-mode loop, and the CMFB PMOS diodes are at L = 0.3 um to keep the CMFB pair in saturation at ss and -40 C. benches/probes/cmfb_variants.py compares these choices with the sizing they replaced.

Layout
------

layout/gain_cell.tcl draws the cell with the kit's device generators and the shared helpers of layout/geometry.tcl in five rows, each inside a tap ring from the kit's guard-ring generator. From the top, the rows hold the PMOS devices in one n-well tied to VDD, the input pair with its dummies between the two diode loads (M3, dummy, M1, M2, M2, M1, dummy, M4), the tail mirrors, the CMFB pair with its bias and the trim sinks, and the two sense resistors. The substrate is tied only to VSS. Metal1 carries the gate rails and ring straps, metal2 the source and drain bars and the horizontal tracks, and metal3 the vertical drops and the side trunks. Every port is labelled on metal in the top cell. The cell measures 58.35 um by 57.72 um (3364.8 um2, the figure gain_cell.area_um2 of ``signoff run signoff/vga.toml`` on commit c389968).

Stage bench
-----------

benches/stage.sp drives the cell from ideal bias currents that set x and loads it with a second gain cell. It sweeps x = -0.6, 0, (K - 1)/2 and K - 0.5, and at the top of the window it measures the -3 dB frequency, the single-ended supply gain at 1 MHz and the common-mode settling after a 5 uA kick out of both outputs. The post script (python -m alegainsizer.stage) turns the log into the figures below.

.. list-table:: Own rows of the cell
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Basis
   * - stage_span
     - stage.span_db
     - at least 17 dB
     - a third of 50 dB for three cells
   * - stage_bandwidth
     - stage.f3db_mhz
     - at least 24 MHz
     - three equal poles at 24 MHz give 12 MHz
   * - stage_common_mode
     - stage.cm_error_mv
     - within 50 mV
     - headroom of the next cell's input tail
   * - stage_span_mismatch
     - stage.span_db
     - at least 17 dB in each of 20 samples
     - as stage_span
   * - stage_gain_spread
     - stage.gain_top_db
     - sigma at most 0.17 dB over 20 samples
     - three sigma within a third of the 1.5 dB error budget
   * - stage_common_mode_mismatch
     - stage.cm_error_mv
     - within 50 mV in each of 20 samples
     - as stage_common_mode
   * - stage_cm_settling
     - stage.cm_ringing
     - at most 0.02
     - late ringing of the common mode over the kick's first excursion

Results
-------

The cell is extracted with parasitics = "rc", so wire resistance is in the netlist that the rows judge. The figures below come from ``signoff run signoff/vga.toml`` on that netlist, run on commit c389968 (run logs in build/signoff/vga/spec/stage). The eq. (1) column is the square law from the bias currents.

.. list-table:: Stage gain at 1 MHz (dB), extracted
   :header-rows: 1

   * - x
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - eq. (1)
   * - -0.6
     - -13.31
     - -13.43
     - -13.33
     - -13.43
     - -13.60
     - -11.14
   * - 0
     - -6.18
     - -6.21
     - -6.17
     - -6.18
     - -6.23
     - -6.02
   * - 0.5
     - -2.42
     - -2.41
     - -2.37
     - -2.32
     - -2.33
     - -3.01
   * - 1.5
     - 6.83
     - 6.88
     - 6.93
     - 7.08
     - 7.13
     - 3.98

.. list-table:: Stage figures, extracted
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - span (dB)
     - 20.14
     - 20.31
     - 20.26
     - 20.51
     - 20.73
   * - -3 dB frequency (MHz)
     - 502
     - 406
     - 547
     - 592
     - 438
   * - worst common-mode error (mV)
     - 21.1
     - 19.8
     - 30.3
     - 22.9
     - 10.8
   * - supply gain to the worse output (dB)
     - -35.3
     - -42.6
     - -26.5
     - -31.1
     - -43.3
   * - common-mode ringing
     - 0.0039
     - 0.0080
     - 0.0015
     - 0.0021
     - 0.0069

Over 20 mismatch samples at tt the span stays between 20.05 and 20.55 dB, the sigma of the top gain is 0.124 dB, and the worst common-mode error of each sample lies between 4.0 and 39.7 mV. The stage bench feeds the cell from ideal bias currents, so its supply gain is that of the cell alone. In the VGA the cell's bias comes from the mirrors, and the VGA's own psrr bench judges the supply (doc/vga.rst).

The simulated span of 20.14 dB lies between the 15.1 dB of eq. (1) and the 30.2 dB that the current ratio gives in weak inversion, because the input pair runs in moderate inversion at the low end of the window. Near the centre the simulated gain lies within 0.6 dB of eq. (1). tests/test_theory.py holds the tt curve to both bounds and to eq. (1) within 1 dB at x = 0 and x = 0.5.
