* XOR tree of the (5:2) slice in its real context, written by python -m jimco.benches.cascade deck; do not edit
.param cwire=7e-15

vdd vdd 0 {vdd}
vss vss 0 0

* Inputs: an ideal step into sg13g2_buf_1
vx1 sx1 0 pwl(0.0000e+00 0 1.2000e-08 0 1.2050e-08 {vdd} 1.6000e-08 {vdd} 1.6050e-08 0 2.0000e-08 0 2.0050e-08 {vdd} 2.4000e-08 {vdd} 2.4050e-08 0 2.8000e-08 0 2.8050e-08 {vdd} 4.0000e-08 {vdd} 4.0050e-08 0 4.4000e-08 0 4.4050e-08 {vdd} 4.8000e-08 {vdd} 4.8050e-08 0 7.6000e-08 0 7.6050e-08 {vdd} 8.4000e-08 {vdd} 8.4050e-08 0 1.1600e-07 0 1.1605e-07 {vdd} 1.2400e-07 {vdd} 1.2405e-07 0 1.6400e-07 0 1.6405e-07 {vdd} 1.7200e-07 {vdd} 1.7205e-07 0 1.7600e-07 0 1.7605e-07 {vdd} 1.8000e-07 {vdd} 1.8005e-07 0)
xbx1 x1 sx1 vdd vss sg13g2_buf_1
vx2 sx2 0 pwl(0.0000e+00 0 4.0000e-09 0 4.0500e-09 {vdd} 8.0000e-09 {vdd} 8.0500e-09 0 2.0000e-08 0 2.0050e-08 {vdd} 2.8000e-08 {vdd} 2.8050e-08 0 3.2000e-08 0 3.2050e-08 {vdd} 3.6000e-08 {vdd} 3.6050e-08 0 4.0000e-08 0 4.0050e-08 {vdd} 4.8000e-08 {vdd} 4.8050e-08 0 5.2000e-08 0 5.2050e-08 {vdd} 5.6000e-08 {vdd} 5.6050e-08 0 7.2000e-08 0 7.2050e-08 {vdd} 8.8000e-08 {vdd} 8.8050e-08 0 9.2000e-08 0 9.2050e-08 {vdd} 9.6000e-08 {vdd} 9.6050e-08 0 1.0000e-07 0 1.0005e-07 {vdd} 1.3600e-07 {vdd} 1.3605e-07 0 1.4000e-07 0 1.4005e-07 {vdd} 1.4400e-07 {vdd} 1.4405e-07 0 1.5200e-07 0 1.5205e-07 {vdd} 1.5600e-07 {vdd} 1.5605e-07 0 1.6000e-07 0 1.6005e-07 {vdd})
xbx2 x2 sx2 vdd vss sg13g2_buf_1
vx3 sx3 0 pwl(0.0000e+00 0 4.0000e-09 0 4.0500e-09 {vdd} 8.0000e-09 {vdd} 8.0500e-09 0 1.2000e-08 0 1.2050e-08 {vdd} 1.6000e-08 {vdd} 1.6050e-08 0 2.8000e-08 0 2.8050e-08 {vdd} 4.4000e-08 {vdd} 4.4050e-08 0 4.8000e-08 0 4.8050e-08 {vdd} 5.2000e-08 {vdd} 5.2050e-08 0 1.1200e-07 0 1.1205e-07 {vdd} 1.2000e-07 {vdd} 1.2005e-07 0 1.5600e-07 0 1.5605e-07 {vdd} 1.6400e-07 {vdd} 1.6405e-07 0 1.6800e-07 0 1.6805e-07 {vdd} 1.7200e-07 {vdd} 1.7205e-07 0 1.8000e-07 0 1.8005e-07 {vdd})
xbx3 x3 sx3 vdd vss sg13g2_buf_1
vx4 sx4 0 pwl(0.0000e+00 0 4.0000e-09 0 4.0500e-09 {vdd} 1.2000e-08 {vdd} 1.2050e-08 0 2.0000e-08 0 2.0050e-08 {vdd} 2.4000e-08 {vdd} 2.4050e-08 0 3.2000e-08 0 3.2050e-08 {vdd} 4.0000e-08 {vdd} 4.0050e-08 0 4.4000e-08 0 4.4050e-08 {vdd} 5.2000e-08 {vdd} 5.2050e-08 0 6.0000e-08 0 6.0050e-08 {vdd} 6.4000e-08 {vdd} 6.4050e-08 0 8.4000e-08 0 8.4050e-08 {vdd} 9.2000e-08 {vdd} 9.2050e-08 0 9.6000e-08 0 9.6050e-08 {vdd} 1.0400e-07 {vdd} 1.0405e-07 0 1.0800e-07 0 1.0805e-07 {vdd} 1.4800e-07 {vdd} 1.4805e-07 0 1.5200e-07 0 1.5205e-07 {vdd})
xbx4 x4 sx4 vdd vss sg13g2_buf_1
vx5 sx5 0 pwl(0.0000e+00 0 1.2000e-08 0 1.2050e-08 {vdd} 1.6000e-08 {vdd} 1.6050e-08 0 2.0000e-08 0 2.0050e-08 {vdd} 2.4000e-08 {vdd} 2.4050e-08 0 2.8000e-08 0 2.8050e-08 {vdd} 4.0000e-08 {vdd} 4.0050e-08 0 4.8000e-08 0 4.8050e-08 {vdd} 5.2000e-08 {vdd} 5.2050e-08 0 9.6000e-08 0 9.6050e-08 {vdd} 1.0800e-07 {vdd} 1.0805e-07 0 1.1600e-07 0 1.1605e-07 {vdd} 1.2800e-07 {vdd} 1.2805e-07 0 1.3200e-07 0 1.3205e-07 {vdd} 1.3600e-07 {vdd} 1.3605e-07 0 1.4400e-07 0 1.4405e-07 {vdd})
xbx5 x5 sx5 vdd vss sg13g2_buf_1
vcin1 scin1 0 pwl(0.0000e+00 0 4.0000e-09 0 4.0500e-09 {vdd} 8.0000e-09 {vdd} 8.0500e-09 0 2.0000e-08 0 2.0050e-08 {vdd} 3.2000e-08 {vdd} 3.2050e-08 0 3.6000e-08 0 3.6050e-08 {vdd} 4.0000e-08 {vdd} 4.0050e-08 0 4.4000e-08 0 4.4050e-08 {vdd} 4.8000e-08 {vdd} 4.8050e-08 0 5.2000e-08 0 5.2050e-08 {vdd} 5.6000e-08 {vdd} 5.6050e-08 0 6.8000e-08 0 6.8050e-08 {vdd} 7.2000e-08 {vdd} 7.2050e-08 0 7.6000e-08 0 7.6050e-08 {vdd} 8.0000e-08 {vdd} 8.0050e-08 0 9.2000e-08 0 9.2050e-08 {vdd})
xbcin1 dcin1 scin1 vdd vss sg13g2_buf_1
vcin2 scin2 0 pwl(0.0000e+00 0 4.0000e-09 0 4.0500e-09 {vdd} 1.2000e-08 {vdd} 1.2050e-08 0)
xbcin2 cin2 scin2 vdd vss sg13g2_buf_1

* cin1 arrives as cout1 of the bit below, from a multiplexer
xcin1 dcin1 dcin1 vdd vss cin1 vdd vss jimco_mux2_1

* Input stages
xstage_x1 x1 x1b vdd vss jimco_inv_0
xstage_x2 x2 x2b vdd vss jimco_inv_0
xstage_x3 x3 x3b vdd vss jimco_inv_0
xstage_x4 x4 x4b vdd vss jimco_inv_0
xstage_x5 x5 x5b vdd vss jimco_inv_0
xstage_cin1 cin1 cin1b vdd vss jimco_inv_0
* XOR tree
xa x1b x2b a an vdd vss jimco_xorxnor2_2
xb x3b x4b b bn vdd vss jimco_xorxnor2_2
xc a b c cn vdd vss jimco_xorxnor2_2
xf x5b cin1b f fn vdd vss jimco_xorxnor2_2
xg c f g gn vdd vss jimco_xorxnor2_1

* The rest of the slice, and a buffer on each output
xsum g cin2 sum vdd vss jimco_xor2_1
xcout1 x1 x3 a an cout1 vdd vss jimco_mux2_1
xcout2 x4 cin1 c cn cout2 vdd vss jimco_mux2_1
xcarry x5 cin2 g gn carry vdd vss jimco_mux2_1
xbsum osum sum vdd vss sg13g2_buf_1
xbcarry ocarry carry vdd vss sg13g2_buf_1
xbcout1 ocout1 cout1 vdd vss sg13g2_buf_1
xbcout2 ocout2 cout2 vdd vss sg13g2_buf_1

* Routing allowance
cwx1 x1 0 {cwire}
cwx2 x2 0 {cwire}
cwx3 x3 0 {cwire}
cwx4 x4 0 {cwire}
cwx5 x5 0 {cwire}
cwcin2 cin2 0 {cwire}
cwa a 0 {cwire}
cwan an 0 {cwire}
cwb b 0 {cwire}
cwbn bn 0 {cwire}
cwc c 0 {cwire}
cwcn cn 0 {cwire}
cwf f 0 {cwire}
cwfn fn 0 {cwire}
cwg g 0 {cwire}
cwgn gn 0 {cwire}
cwcin1 cin1 0 {cwire}
cwsum sum 0 {cwire}
cwcarry carry 0 {cwire}
cwcout1 cout1 0 {cwire}
cwcout2 cout2 0 {cwire}
cwx1b x1b 0 {cwire}
cwx2b x2b 0 {cwire}
cwx3b x3b 0 {cwire}
cwx4b x4b 0 {cwire}
cwx5b x5b 0 {cwire}
cwcin1b cin1b 0 {cwire}

.control
set filetype=binary
option trtol=1
tran 5p 1.8400e-07 0 5e-11
write cascade.raw v(vdd) v(x1) v(x2) v(x3) v(x4) v(x5) v(cin2) v(a) v(an) v(b) v(bn) v(c) v(cn) v(f) v(fn) v(g) v(gn) v(cin1) v(sum) v(carry) v(cout1) v(cout2) v(x1b) v(x2b) v(x3b) v(x4b) v(x5b) v(cin1b)
echo "steps = 45"
.endc
.end
