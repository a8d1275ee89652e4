* p1db bench: a 1 MHz tone from 50 Ohm into a 50 Ohm termination, stepped in level, at both ends of the window
.param vlo = 0.25
.param vhi = 0.9
.csparam vlo = vlo
.csparam vhi = vhi

vdd VDD 0 {vdd}
vref VREF 0 1.2
vctrl VCTRL 0 {vlo}
vic inc 0 1.2
vsrc tone 0 dc 0 sin(0 0.01 1e6)
esp sp inc tone 0 0.5
esn sn inc tone 0 -0.5

* 25 Ohm in each leg make the 50 Ohm source, and the termination sits across the inputs
rsp sp INP 25
rsn sn INN 25
rterm INP INN 50
cloadp OUTP 0 1p
cloadn OUTN 0 1p

xdut VDD 0 INP INN OUTP OUTN VCTRL VREF vga

* outputs of every cell near V_CM and the integrator near its own: without it ngspice finds,
* now and then, a false operating point with the outputs of one cell outside the supply
.nodeset v(xdut.out1p)=1.2 v(xdut.out1n)=1.2 v(xdut.out2p)=1.2 v(xdut.out2n)=1.2 v(OUTP)=1.2 v(OUTN)=1.2
+ v(xdut.xxloop.ainp)=1.2 v(xdut.xxloop.ainn)=1.2 v(xdut.xxloop.aoutp)=1.14 v(xdut.xxloop.aoutn)=1.14

.control
* source peaks for -30 to +10 dBm in the termination in 2 dB steps: twice the termination's peak
* VCTRL at the bottom of the window
alter vctrl dc = $&vlo
* the operating point that the transients start from, for the post script's supply check
op
write op_low.raw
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
destroy all
let index = 0
foreach peak 0.02 0.02518 0.0317 0.03991 0.05024 0.06325 0.07962 0.1002 0.1262 0.1589 0.2 0.2518 0.317 0.3991 0.5024 0.6325 0.7962 1.002 1.262 1.589 2
  alter @vsrc[sin] = [ 0 $peak 1e6 ]
  tran 10n 6u
  let level = index
  let in = v(INP) - v(INN)
  let out1 = v(xdut.out1p) - v(xdut.out1n)
  let out2 = v(xdut.out2p) - v(xdut.out2n)
  let out = v(OUTP) - v(OUTN)
  wrdata tone_low_in_$&level in
  wrdata tone_low_out1_$&level out1
  wrdata tone_low_out2_$&level out2
  wrdata tone_low_out_$&level out
  let index = index + 1
  destroy all
end

* VCTRL at the top of the window
alter vctrl dc = $&vhi
op
write op_high.raw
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
destroy all
let index = 0
foreach peak 0.02 0.02518 0.0317 0.03991 0.05024 0.06325 0.07962 0.1002 0.1262 0.1589 0.2 0.2518 0.317 0.3991 0.5024 0.6325 0.7962 1.002 1.262 1.589 2
  alter @vsrc[sin] = [ 0 $peak 1e6 ]
  tran 10n 6u
  let level = index
  let in = v(INP) - v(INN)
  let out1 = v(xdut.out1p) - v(xdut.out1n)
  let out2 = v(xdut.out2p) - v(xdut.out2n)
  let out = v(OUTP) - v(OUTN)
  wrdata tone_high_in_$&level in
  wrdata tone_high_out1_$&level out1
  wrdata tone_high_out2_$&level out2
  wrdata tone_high_out_$&level out
  let index = index + 1
  destroy all
end
echo "p1db_levels = 21"
.endc
.end
