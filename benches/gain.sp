* gain bench: differential gain at 1 MHz over the control window, 1 pF on each output
.param vlo = 0.25
.param vhi = 0.9
.csparam vlo = vlo
.csparam vhi = vhi
* half and twice the supply current of the sizing record (562 units of 5 uA)
.param idd_min = 1.405m
.param idd_max = 5.62m
.csparam idd_min = idd_min
.csparam idd_max = idd_max

vdd VDD 0 {vdd}
vref VREF 0 1.2
vctrl VCTRL 0 {vlo}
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

* 31 points, vlo to vhi
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let vc = vlo + $point * (vhi - vlo) / 30
  alter vctrl dc = $&vc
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
    echo "retried_supply_vctrl = $&vc"
  end
  if nets_suspect
    echo "retried_nets_vctrl = $&vc"
  end
  let suspect = supply_suspect or nets_suspect
  set retry = $&suspect
  if suspect
    echo "retried_vctrl = $&vc"
    reset
    alter vctrl dc = $&vc
    option noopiter
    op
  end
  write op_{$point}.raw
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
  let cm = (v(OUTP) + v(OUTN)) / 2
  echo "output_cm_v = $&cm"

  * ac solves its own operating point from the state that the op left, and it can land on a false
  * one from there; after a retry it starts from a fresh circuit, as the retry did, to solve the same
  if $retry
    reset
    alter vctrl dc = $&vc
    option noopiter
  end
  ac lin 1 1e6 1e6
  option noopiter = 0
  let g = db(v(OUTP) - v(OUTN))
  echo "vctrl = $&vc"
  echo "gain_db = $&g"
  destroy all
end
.endc
.end
