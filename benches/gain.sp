* gain bench: differential gain at 1 MHz over the control window, 1 pF on each output
.param vlo = 0.25
.param vhi = 0.9
.csparam vlo = vlo
.csparam vhi = vhi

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
* 31 points, vlo to vhi
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let vc = vlo + $point * (vhi - vlo) / 30
  alter vctrl dc = $&vc
  op
  * a supply current outside 0 to 10 mA marks a false operating point (the kit's res_xhigh_po has
  * solutions with tens of volts inside it): solve again from scratch, by source stepping
  let idd_op = -i(vdd)
  let suspect = (idd_op lt 0) or (idd_op gt 10m)
  if suspect
    echo "retried_vctrl = $&vc"
    reset
    alter vctrl dc = $&vc
    option noopiter
    op
    option noopiter = 0
  end
  write op_{$point}.raw
  let cm = (v(OUTP) + v(OUTN)) / 2
  echo "output_cm_v = $&cm"
  ac lin 1 1e6 1e6
  let g = db(v(OUTP) - v(OUTN))
  echo "vctrl = $&vc"
  echo "gain_db = $&g"
  destroy all
end
.endc
.end
