* pole bench: one gain cell at the top of the window, outputs unloaded
.param k = 2
.param ib = 50u
.param x = 1.5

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

xdut VDD 0 INP INN OUTP OUTN itail1 iload1 ibp1 ibn1 VCM gain_cell

.control
op
ac dec 100 1e5 1e11
let g = db(v(OUTP) - v(OUTN))
meas ac gain_1meg find g at=1e6
let edge = gain_1meg - 3
meas ac f3 when g=edge fall=1
echo "gain_db = $&gain_1meg"
echo "f3db_hz = $&f3"
.endc
.end
