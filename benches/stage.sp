* stage bench: one gain cell driving the next cell's input
.param k = 2
.param ib = 50u
.param x = 0
.option rshunt = 1e12

vdd VDD 0 {vdd}
vcm VCM 0 1.2
vic inc 0 1.2
vac in 0 dc 0 ac 1
einp INP inc in 0 0.5
einn INN inc in 0 -0.5

* bias currents that set x
itail VDD itail1 {ib*(1+x)}
iload VDD iload1 {ib*(k-x)}
ibp ibp1 0 {ib}
ibn VDD ibn1 {ib}
itail2 VDD itail2 {ib*(1+x)}
iload2 VDD iload2 {ib*(k-x)}
ibp2 ibp2 0 {ib}
ibn2 VDD ibn2 {ib}

* common-mode kick: 5 uA out of both outputs from 10 ns
ikickp OUTP 0 dc 0 pulse(0 5u 10n 0.1n 0.1n 1u 2u)
ikickn OUTN 0 dc 0 pulse(0 5u 10n 0.1n 0.1n 1u 2u)

xdut VDD 0 INP INN OUTP OUTN itail1 iload1 ibp1 ibn1 VCM gain_cell
xnext VDD 0 OUTP OUTN nextp nextn itail2 iload2 ibp2 ibn2 VCM gain_cell

.control
foreach xv -0.6 0 0.5 1.5
  alterparam x = $xv
  reset
  op
  let cm_error = (v(OUTP) + v(OUTN)) / 2 - v(VCM)
  echo "x = $xv"
  echo "cm_error_v = $&cm_error"
  ac dec 40 1e5 1e10
  let g = db(v(OUTP) - v(OUTN))
  meas ac gain_1meg find g at=1e6
  echo "gain_db = $&gain_1meg"
end

* bandwidth at the top
let edge = gain_1meg - 3
meas ac f3 when g=edge fall=1
echo "f3db_hz = $&f3"

* supply gain to the worse output at the top
alter @vac[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1e6 1e6
let supply_p = db(v(OUTP))
let supply_n = db(v(OUTN))
echo "supply_p_db = $&supply_p"
echo "supply_n_db = $&supply_n"

* common-mode loop settling at the top
tran 0.05n 80n
let cm = (v(OUTP) + v(OUTN)) / 2
meas tran cm_final find cm at=79n
meas tran cm_dip min cm from=10n to=30n
meas tran cm_late_min min cm from=40n to=80n
meas tran cm_late_max max cm from=40n to=80n
let dip = cm_dip - cm_final
let ring = cm_late_max - cm_late_min
echo "cm_dip_v = $&dip"
echo "cm_ring_v = $&ring"
.endc
.end
