* XOR-XNOR input load: a 3 kohm driver on A with 100 fF on X
.param rdrv=3k cload=100f edge=100p

vdd vdd 0 {vdd}
vss vss 0 0
vb b 0 0

* Ideal ramp straight onto A
va1 a1 0 pwl(0 0 1n 0 {1n+edge} {vdd})
xdut1 a1 b x1 xn1 vdd vss jimco_xorxnor2_1
cx1 x1 0 {cload}

* The same ramp through a flop-like driver resistance
va2 s2 0 pwl(0 0 1n 0 {1n+edge} {vdd})
rdrv s2 a2 {rdrv}
xdut2 a2 b x2 xn2 vdd vss jimco_xorxnor2_1
cx2 x2 0 {cload}

* The driver into a lone pin capacitance, as timing analysis sees it
va3 s3 0 pwl(0 0 1n 0 {1n+edge} {vdd})
r3 s3 a3 {rdrv}
ca3 a3 0 3f

.control
set num_threads=1
tran 1p 5n
let half = v(vdd)[0] / 2
meas tran t_ideal trig v(a1) val=$&half rise=1 targ v(x1) val=$&half rise=1
meas tran t_driven trig v(s2) val=$&half rise=1 targ v(x2) val=$&half rise=1
meas tran t_pin trig v(s3) val=$&half rise=1 targ v(a3) val=$&half rise=1
let ideal = t_ideal * 1e12
let driven = t_driven * 1e12
let pin = t_pin * 1e12
let missing = driven - ideal - pin
echo "ideal_ps = $&ideal"
echo "driven_ps = $&driven"
echo "pin_ps = $&pin"
echo "missing_ps = $&missing"
.endc
.end
