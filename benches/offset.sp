* offset bench: inputs shorted at their common mode, top of the control window, offset loop closed
.param vhi = 0.9
* half and twice the supply current of the sizing record (562 units of 5 uA)
.param idd_min = 1.405m
.param idd_max = 5.62m
.csparam idd_min = idd_min
.csparam idd_max = idd_max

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
* nets that keep their names in the extracted top cell
set labelled = ( OUTP OUTN xdut.out1p xdut.out1n xdut.out2p xdut.out2n xdut.nbias xdut.pbias xdut.xxloop.ainp xdut.xxloop.ainn xdut.xxloop.aoutp xdut.xxloop.aoutn xdut.xxloop.gs1 xdut.xxloop.gs2 )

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

* a supply current outside half to twice the record's, a labelled net outside the supply or more
* than 0.5 V across the loop's degeneration or sense resistors marks a false operating point (the
* kit's res_xhigh_po has solutions with tens of volts inside it): solve again from scratch, by source stepping
let idd_op = -i(vdd)
let supply_suspect = (idd_op lt idd_min) or (idd_op gt idd_max)
let nets_suspect = 0
foreach net $labelled
  let nets_suspect = nets_suspect or (v($net) lt -50m) or (v($net) gt v(VDD) + 50m)
end
let nets_suspect = nets_suspect or (abs(v(xdut.xxloop.gs1) - v(xdut.xxloop.gs2)) gt 0.5)
let nets_suspect = nets_suspect or (abs(v(OUTP) - v(xdut.xxloop.ainn)) gt 0.5)
let nets_suspect = nets_suspect or (abs(v(OUTN) - v(xdut.xxloop.ainp)) gt 0.5)
if supply_suspect
  echo "retried_supply = 1"
end
if nets_suspect
  echo "retried_nets = 1"
end
let suspect = supply_suspect or nets_suspect
if suspect
  echo "retried = 1"
  reset
  option noopiter
  op
end
write first.raw
* supply current and labelled nets, for the post script's test against the record's targets
let guard_idd = -1e3 * i(vdd)
let guard_cm1 = (v(xdut.out1p) + v(xdut.out1n)) / 2
let guard_cm2 = (v(xdut.out2p) + v(xdut.out2n)) / 2
let guard_cm3 = (v(OUTP) + v(OUTN)) / 2
let guard_nbias = v(xdut.nbias)
let guard_pbias = v(xdut.pbias)
echo "guard_idd_ma = $&guard_idd"
echo "guard_cm1_v = $&guard_cm1"
echo "guard_cm2_v = $&guard_cm2"
echo "guard_cm3_v = $&guard_cm3"
echo "guard_nbias_v = $&guard_nbias"
echo "guard_pbias_v = $&guard_pbias"
option noopiter = 0
echo "first_outp_v = $&v(OUTP)"
echo "first_outn_v = $&v(OUTN)"
echo "first_ainp_v = $&v(xdut.xxloop.ainp)"
echo "first_ainn_v = $&v(xdut.xxloop.ainn)"
echo "first_gsp_v = $&v(xdut.xxloop.gs1)"
echo "first_gsn_v = $&v(xdut.xxloop.gs2)"
let ladder = -i(vref)
echo "first_ladder_a = $&ladder"

* refined solution
option reltol=1e-6
op
* a supply current outside half to twice the record's, a labelled net outside the supply or more
* than 0.5 V across the loop's degeneration or sense resistors marks a false operating point (the
* kit's res_xhigh_po has solutions with tens of volts inside it): solve again from scratch, by source stepping
let idd_op = -i(vdd)
let supply_suspect = (idd_op lt idd_min) or (idd_op gt idd_max)
let nets_suspect = 0
foreach net $labelled
  let nets_suspect = nets_suspect or (v($net) lt -50m) or (v($net) gt v(VDD) + 50m)
end
let nets_suspect = nets_suspect or (abs(v(xdut.xxloop.gs1) - v(xdut.xxloop.gs2)) gt 0.5)
let nets_suspect = nets_suspect or (abs(v(OUTP) - v(xdut.xxloop.ainn)) gt 0.5)
let nets_suspect = nets_suspect or (abs(v(OUTN) - v(xdut.xxloop.ainp)) gt 0.5)
if supply_suspect
  echo "retried_supply_refined = 1"
end
if nets_suspect
  echo "retried_nets_refined = 1"
end
let suspect = supply_suspect or nets_suspect
if suspect
  echo "retried_refined = 1"
  reset
  option reltol=1e-6
  option noopiter
  op
end
write refined.raw
* supply current and labelled nets, for the post script's test against the record's targets
let guard_idd = -1e3 * i(vdd)
let guard_cm1 = (v(xdut.out1p) + v(xdut.out1n)) / 2
let guard_cm2 = (v(xdut.out2p) + v(xdut.out2n)) / 2
let guard_cm3 = (v(OUTP) + v(OUTN)) / 2
let guard_nbias = v(xdut.nbias)
let guard_pbias = v(xdut.pbias)
echo "guard_idd_ma = $&guard_idd"
echo "guard_cm1_v = $&guard_cm1"
echo "guard_cm2_v = $&guard_cm2"
echo "guard_cm3_v = $&guard_cm3"
echo "guard_nbias_v = $&guard_nbias"
echo "guard_pbias_v = $&guard_pbias"
option noopiter = 0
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
