* supply rejection bench: differential gain and supply gain at 1 MHz at the top of the control window
.param vhi = 0.9
* half and twice the supply current of the sizing record (562 units of 5 uA)
.param idd_min = 1.405m
.param idd_max = 5.62m
.csparam idd_min = idd_min
.csparam idd_max = idd_max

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
* nets that keep their names in the extracted top cell
set labelled = ( OUTP OUTN xdut.out1p xdut.out1n xdut.out2p xdut.out2n xdut.nbias xdut.pbias xdut.xxloop.ainp xdut.xxloop.ainn xdut.xxloop.aoutp xdut.xxloop.aoutn xdut.xxloop.gs1 xdut.xxloop.gs2 )

* operating point, for the post script's check of every node against the supply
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
set retry = $&suspect
if suspect
  echo "retried = 1"
  reset
  option noopiter
  op
end
write op.raw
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

* ac solves its own operating point from the state that the op left, and it can land on a false
* one from there; after a retry it starts from a fresh circuit, as the retry did, to solve the same
if $retry
  reset
  option noopiter
end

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
