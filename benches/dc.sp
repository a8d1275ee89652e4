* supply current bench: current into VDD over the control window and at both rails
.param vlo = 0.25
.param vhi = 0.9
.csparam vlo = vlo
.csparam vhi = vhi
.csparam rail = vdd

vdd VDD 0 {vdd}
vref VREF 0 1.2
vctrl VCTRL 0 {vlo}
vinp INP 0 1.2
vinn INN 0 1.2
cloadp OUTP 0 1p
cloadn OUTN 0 1p

xdut VDD 0 INP INN OUTP OUTN VCTRL VREF vga

* outputs of every cell near V_CM and the integrator near its own: without it ngspice finds,
* now and then, a false operating point with the outputs of one cell outside the supply
.nodeset v(xdut.out1p)=1.2 v(xdut.out1n)=1.2 v(xdut.out2p)=1.2 v(xdut.out2n)=1.2 v(OUTP)=1.2 v(OUTN)=1.2
+ v(xdut.xxloop.ainp)=1.2 v(xdut.xxloop.ainn)=1.2 v(xdut.xxloop.aoutp)=1.14 v(xdut.xxloop.aoutn)=1.14

.control
* control window in 40 steps
let step = (vhi - vlo) / 40
dc vctrl $&vlo $&vhi $&step
write sweep.raw
let idd = -1e3 * i(vdd)
let worst = vecmax(idd)
echo "idd_ma = $&worst"

* supply current and labelled nets at every point, for the post script's test against the record's targets
let guard_idd = -1e3 * i(vdd)
let guard_cm1 = (v(xdut.out1p) + v(xdut.out1n)) / 2
let guard_cm2 = (v(xdut.out2p) + v(xdut.out2n)) / 2
let guard_cm3 = (v(OUTP) + v(OUTN)) / 2
let guard_nbias = v(xdut.nbias)
let guard_pbias = v(xdut.pbias)
let index = 0
while index < length(guard_idd)
  let value = guard_idd[index]
  echo "guard_idd_ma = $&value"
  let value = guard_cm1[index]
  echo "guard_cm1_v = $&value"
  let value = guard_cm2[index]
  echo "guard_cm2_v = $&value"
  let value = guard_cm3[index]
  echo "guard_cm3_v = $&value"
  let value = guard_nbias[index]
  echo "guard_nbias_v = $&value"
  let value = guard_pbias[index]
  echo "guard_pbias_v = $&value"
  let index = index + 1
end

* control pin at both rails
alter vctrl dc = 0
op
write op_rail_low.raw
let low = -1e3 * i(vdd)
echo "idd_rail_low_ma = $&low"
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
alter vctrl dc = $&rail
op
write op_rail_high.raw
let high = -1e3 * i(vdd)
echo "idd_rail_high_ma = $&high"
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
.endc
.end
