* start-up bench: supply ramp from 0 V in 1 us, no nodeset and no initial condition, both ends of the window
.param vlo = 0.25
.param vhi = 0.9
.csparam vlo = vlo
.csparam vhi = vhi

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vref VREF 0 1.2
vctrl VCTRL 0 {vlo}
vic INP 0 1.2
vshort INN INP 0
cloadp OUTP 0 1p
cloadn OUTN 0 1p

xdut VDD 0 INP INN OUTP OUTN VCTRL VREF vga

.control
* VCTRL at the bottom of the window: the settled state, then the ramp
alter vctrl dc = $&vlo
op
let op_pbias = v(xdut.pbias)
echo "op_low_pbias = $&op_pbias"
let op_nbias = v(xdut.nbias)
echo "op_low_nbias = $&op_nbias"
let op_outp = v(OUTP)
echo "op_low_outp = $&op_outp"
let op_outn = v(OUTN)
echo "op_low_outn = $&op_outn"
let op_idd = -i(vdd)
echo "op_low_idd = $&op_idd"
* steps of at most 5 ns through the ramp: with 20 ns, at ss and -40 C one cell's sense midpoint ran off
* to -2.5e6 V, a state of the kit's res_xhigh_po model that ngspice accepts, and the outputs stayed at 2.19 V
tran 20n 20u 0 5n
let ramp_pbias = v(xdut.pbias)
wrdata ramp_low_pbias ramp_pbias
let ramp_nbias = v(xdut.nbias)
wrdata ramp_low_nbias ramp_nbias
let ramp_outp = v(OUTP)
wrdata ramp_low_outp ramp_outp
let ramp_outn = v(OUTN)
wrdata ramp_low_outn ramp_outn
let ramp_idd = -i(vdd)
wrdata ramp_low_idd ramp_idd
destroy all

* VCTRL at the top of the window: the settled state, then the ramp
alter vctrl dc = $&vhi
op
let op_pbias = v(xdut.pbias)
echo "op_high_pbias = $&op_pbias"
let op_nbias = v(xdut.nbias)
echo "op_high_nbias = $&op_nbias"
let op_outp = v(OUTP)
echo "op_high_outp = $&op_outp"
let op_outn = v(OUTN)
echo "op_high_outn = $&op_outn"
let op_idd = -i(vdd)
echo "op_high_idd = $&op_idd"
tran 20n 20u 0 5n
let ramp_pbias = v(xdut.pbias)
wrdata ramp_high_pbias ramp_pbias
let ramp_nbias = v(xdut.nbias)
wrdata ramp_high_nbias ramp_nbias
let ramp_outp = v(OUTP)
wrdata ramp_high_outp ramp_outp
let ramp_outn = v(OUTN)
wrdata ramp_high_outn ramp_outn
let ramp_idd = -i(vdd)
wrdata ramp_high_idd ramp_idd
destroy all

echo "startup_runs = 2"
.endc
.end
