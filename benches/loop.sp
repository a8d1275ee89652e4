* offset loop bench: high-pass corner and step response at both ends of the window and at the rails
.param vlo = 0.25
.param vhi = 0.9
.csparam vlo = vlo
.csparam vhi = vhi
.csparam rail = vdd

vdd VDD 0 {vdd}
vref VREF 0 1.2
vctrl VCTRL 0 {vhi}
vic inc 0 1.2
vac in 0 dc 0 ac 1 pulse(0 1m 20u 0.1u 0.1u 1 2)
einp INP inc in 0 0.5
einn INN inc in 0 -0.5
cloadp OUTP 0 1p
cloadn OUTN 0 1p

xdut VDD 0 INP INN OUTP OUTN VCTRL VREF vga

* outputs of every cell near V_CM and the integrator near its own: without it ngspice finds,
* now and then, a false operating point with the outputs of one cell outside the supply
.nodeset v(xdut.out1p)=1.2 v(xdut.out1n)=1.2 v(xdut.out2p)=1.2 v(xdut.out2n)=1.2 v(OUTP)=1.2 v(OUTN)=1.2
+ v(xdut.xxloop.ainp)=1.2 v(xdut.xxloop.ainn)=1.2 v(xdut.xxloop.aoutp)=1.14 v(xdut.xxloop.aoutn)=1.14

.control
* gain against frequency at the ends of the window and at the rails
alter vctrl dc = $&vlo
op
write op_bottom.raw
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
ac dec 20 0.001 1e7
let gain = db(v(OUTP) - v(OUTN))
wrdata ac_bottom gain
destroy all

alter vctrl dc = $&vhi
op
write op_top.raw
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
ac dec 20 0.001 1e7
let gain = db(v(OUTP) - v(OUTN))
wrdata ac_top gain
destroy all

alter vctrl dc = 0
op
write op_rail_low.raw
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
ac dec 20 0.001 1e7
let gain = db(v(OUTP) - v(OUTN))
wrdata ac_rail_low gain
destroy all

alter vctrl dc = $&rail
op
write op_rail_high.raw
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
ac dec 20 0.001 1e7
let gain = db(v(OUTP) - v(OUTN))
wrdata ac_rail_high gain
destroy all

* a 1 mV step at the input, which the loop takes back out of the output; each transient solves its own
* operating point, so the op before it is written for the post script's supply check
alter vctrl dc = $&vhi
op
write op_step_top.raw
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
tran 0.2u 400u
let out = v(OUTP) - v(OUTN)
wrdata step_top out
destroy all

alter vctrl dc = $&rail
op
write op_step_rail_high.raw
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
tran 0.2u 400u
let out = v(OUTP) - v(OUTN)
wrdata step_rail_high out
destroy all

alter vctrl dc = 0
op
write op_step_rail_low.raw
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
tran 0.2u 400u
let out = v(OUTP) - v(OUTN)
wrdata step_rail_low out
destroy all
echo "loop_runs = 7"
.endc
.end
