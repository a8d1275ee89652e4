* start-up bench: VDD ramps from 0 V in 1 us and in 1 ms, and full VDD with the bias held off until 2 us, at both ends of the window, no nodeset or initial condition
.param vlo = 0.25
.param vhi = 0.9
.csparam vlo = vlo
.csparam vhi = vhi
.csparam rail = vdd

vdd VDD 0 pwl(0 0 1u {vdd})
vref VREF 0 1.2
vctrl VCTRL 0 {vlo}
vic INP 0 1.2
vshort INN INP 0
cloadp OUTP 0 1p
cloadn OUTN 0 1p

xdut VDD 0 INP INN OUTP OUTN VCTRL VREF vga

* ideal switches hold PBIAS at VDD and NBIAS at VSS while HOLD is high (both nets are labelled in the top cell)
vhold HOLD 0 pwl(0 0 1 0)
sholdp VDD xdut.pbias HOLD 0 hold
sholdn xdut.nbias 0 HOLD 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
set filetype=binary
echo "fast_start_us = 1"
echo "slow_start_us = 1000"
echo "held_start_us = 2"

* each case writes its five signals at every step, and every node on the grid of its first tran argument
* for the post script's check against the supply

* the 1 us ramp takes steps of at most 5 ns. With 20 ns, at ss and -40 C one cell's sense midpoint ran
* off to -2.5e6 V, a state of the kit's res_xhigh_po model that ngspice accepts, and the outputs stayed at 2.19 V.
alter vctrl dc = $&vlo
tran 500n 20u 0 5n
let w_pbias = v(xdut.pbias)
wrdata fast_low_pbias w_pbias
let w_nbias = v(xdut.nbias)
wrdata fast_low_nbias w_nbias
let w_outp = v(OUTP)
wrdata fast_low_outp w_outp
let w_outn = v(OUTN)
wrdata fast_low_outn w_outn
let w_idd = -i(vdd)
wrdata fast_low_idd w_idd
linearize
write fast_low.raw
destroy all

alter vctrl dc = $&vhi
tran 500n 20u 0 5n
let w_pbias = v(xdut.pbias)
wrdata fast_high_pbias w_pbias
let w_nbias = v(xdut.nbias)
wrdata fast_high_nbias w_nbias
let w_outp = v(OUTP)
wrdata fast_high_outp w_outp
let w_outn = v(OUTN)
wrdata fast_high_outn w_outn
let w_idd = -i(vdd)
wrdata fast_high_idd w_idd
linearize
write fast_high.raw
destroy all

* a ramp of 1 ms, as a board supply rises, whose displacement current is a thousand times smaller
alter @vdd[pwl] = [ 0 0 1m $&rail ]
alter vctrl dc = $&vlo
tran 10u 1.02m 0 1u
let w_pbias = v(xdut.pbias)
wrdata slow_low_pbias w_pbias
let w_nbias = v(xdut.nbias)
wrdata slow_low_nbias w_nbias
let w_outp = v(OUTP)
wrdata slow_low_outp w_outp
let w_outn = v(OUTN)
wrdata slow_low_outn w_outn
let w_idd = -i(vdd)
wrdata slow_low_idd w_idd
linearize
write slow_low.raw
destroy all

alter vctrl dc = $&vhi
tran 10u 1.02m 0 1u
let w_pbias = v(xdut.pbias)
wrdata slow_high_pbias w_pbias
let w_nbias = v(xdut.nbias)
wrdata slow_high_nbias w_nbias
let w_outp = v(OUTP)
wrdata slow_high_outp w_outp
let w_outn = v(OUTN)
wrdata slow_high_outn w_outn
let w_idd = -i(vdd)
wrdata slow_high_idd w_idd
linearize
write slow_high.raw
destroy all

* full VDD from the start with PBIAS and NBIAS held at the zero-current state, released at 2 us
alter @vdd[pwl] = [ 0 $&rail 1 $&rail ]
alter @vhold[pwl] = [ 0 1 2u 1 2.001u 0 ]
alter vctrl dc = $&vlo
tran 500n 20u 0 5n
let w_pbias = v(xdut.pbias)
wrdata held_low_pbias w_pbias
let w_nbias = v(xdut.nbias)
wrdata held_low_nbias w_nbias
let w_outp = v(OUTP)
wrdata held_low_outp w_outp
let w_outn = v(OUTN)
wrdata held_low_outn w_outn
let w_idd = -i(vdd)
wrdata held_low_idd w_idd
linearize
write held_low.raw
destroy all

alter vctrl dc = $&vhi
tran 500n 20u 0 5n
let w_pbias = v(xdut.pbias)
wrdata held_high_pbias w_pbias
let w_nbias = v(xdut.nbias)
wrdata held_high_nbias w_nbias
let w_outp = v(OUTP)
wrdata held_high_outp w_outp
let w_outn = v(OUTN)
wrdata held_high_outn w_outn
let w_idd = -i(vdd)
wrdata held_high_idd w_idd
linearize
write held_high.raw
destroy all

echo "startup_runs = 6"
.endc
.end
