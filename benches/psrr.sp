* supply rejection bench: differential gain and supply gain at 1 MHz at the top of the control window
.param vhi = 0.9

vdd VDD 0 dc {vdd} ac 0
vref VREF 0 1.2
vctrl VCTRL 0 {vhi}
vic inc 0 1.2
vac in 0 dc 0 ac 1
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
* operating point, for the post script's check of every node against the supply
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
write op.raw

* differential gain
ac lin 1 1e6 1e6
let diff = db(v(OUTP) - v(OUTN))
echo "diff_gain_db = $&diff"

* supply to each output
alter @vac[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1e6 1e6
let supply_p = db(v(OUTP))
let supply_n = db(v(OUTN))
echo "supply_p_db = $&supply_p"
echo "supply_n_db = $&supply_n"
.endc
.end
