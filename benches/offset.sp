* offset bench: inputs shorted at their common mode, top of the control window, offset loop closed
.param vhi = 0.9

vdd VDD 0 {vdd}
vref VREF 0 1.2
vctrl VCTRL 0 {vhi}
vic INP 0 1.2
vshort INN INP 0
cloadp OUTP 0 1p
cloadn OUTN 0 1p

xdut VDD 0 INP INN OUTP OUTN VCTRL VREF vga

* outputs of every cell near V_CM and the integrator near its own: without it ngspice finds,
* now and then, a false operating point with the outputs of one cell outside the supply
.nodeset v(xdut.out1p)=1.2 v(xdut.out1n)=1.2 v(xdut.out2p)=1.2 v(xdut.out2n)=1.2 v(OUTP)=1.2 v(OUTN)=1.2
+ v(xdut.xxloop.ainp)=1.2 v(xdut.xxloop.ainn)=1.2 v(xdut.xxloop.aoutp)=1.14 v(xdut.xxloop.aoutn)=1.14

.control
* where Newton and source stepping fail, ngspice's transient op runs 10 us by default, too short for the
* integrator to settle; 400 us lands on the true solution in a sample at -40 C where the default left
* the outputs at 2.3 V (first solution) and 14 mV across an integrator resistor (refined one)
optran 1 0 1 100n 400u 0
* the tight tolerance alone lands some samples on a false solution outside the supply, so the
* operating point is found at the default tolerance first and then refined. Where the refined run
* falls back to ngspice's transient op, the integrator may not have settled; at DC its resistors
* carry no current, so each prints the amplifier's inputs beside the outputs for the post script,
* and the transconductor's sources and the ladder current, from which it takes the correction
* (device currents are not probed, since extraction renumbers the devices)
op
* a supply current outside 0 to 10 mA marks a false operating point (the kit's res_xhigh_po has
* solutions with tens of volts inside it): solve again from scratch, by source stepping
let idd_op = -i(vdd)
let suspect = (idd_op lt 0) or (idd_op gt 10m)
if suspect
  echo "retried = 1"
  reset
  option noopiter
  op
  option noopiter = 0
end
echo "first_outp_v = $&v(OUTP)"
echo "first_outn_v = $&v(OUTN)"
echo "first_ainp_v = $&v(xdut.xxloop.ainp)"
echo "first_ainn_v = $&v(xdut.xxloop.ainn)"
echo "first_gsp_v = $&v(xdut.xxloop.gs1)"
echo "first_gsn_v = $&v(xdut.xxloop.gs2)"
let ladder = -i(vref)
echo "first_ladder_a = $&ladder"
option reltol=1e-6
op
echo "outp_v = $&v(OUTP)"
echo "outn_v = $&v(OUTN)"
echo "ainp_v = $&v(xdut.xxloop.ainp)"
echo "ainn_v = $&v(xdut.xxloop.ainn)"
echo "gsp_v = $&v(xdut.xxloop.gs1)"
echo "gsn_v = $&v(xdut.xxloop.gs2)"
let ladder = -i(vref)
echo "ladder_a = $&ladder"
.endc
.end
