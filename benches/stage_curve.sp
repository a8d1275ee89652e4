* stage curve bench: gain of one cell at 1 MHz against x, loaded by the next cell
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

xdut VDD 0 INP INN OUTP OUTN itail1 iload1 ibp1 ibn1 VCM gain_cell
xnext VDD 0 OUTP OUTN nextp nextn itail2 iload2 ibp2 ibn2 VCM gain_cell

.control
foreach xv -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.5
  alterparam x = $xv
  reset
  ac lin 1 1e6 1e6
  let g = db(v(OUTP) - v(OUTN))
  echo "x = $xv"
  echo "gain_db = $&g"
end
.endc
.end
