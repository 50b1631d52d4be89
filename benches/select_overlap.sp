* Select overlap: an XOR-XNOR cell drives S and SN of the multiplexer with D0 = D1 = 1
.param slew=2.5074n
.param ramp={slew / 0.6}

vdd vdd 0 {vdd}
vss vss 0 0

* x1 = 1 and x2 falls with the slowest edge of the kit's grid (20% to 80%)
vx1 x1 0 {vdd}
vx2 x2 0 pwl(0 {vdd} 2n {vdd} {2n + ramp} 0)
xselect x1 x2 s sn vdd vss jimco_xorxnor2_1

xmux vdd vdd s sn y vdd vss jimco_mux2_1
cy y 0 5f

.control
set num_threads=1
tran 2p 14n
let supply = v(vdd)[0]
meas tran y_low min v(y) from=2n to=14n
let half = supply / 2
meas tran sn_falls when v(sn)=$&half fall=1
meas tran s_rises when v(s)=$&half rise=1
let overlap_ps = (s_rises - sn_falls) * 1e12
echo "overlap_ps = $&overlap_ps"
let y_min_v = y_low
let y_min_pct = y_low / supply * 100
echo "y_min_v = $&y_min_v"
echo "y_min_pct = $&y_min_pct"
.endc
.end
