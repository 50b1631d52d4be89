* Ideal parts between the supplies for the decap bench's hand calculations
.subckt decap_ideal VDD VSS
C1 VDD VSS 10f
.ends decap_ideal

.subckt decap_leaky VDD VSS
C1 VDD VSS 10f
R1 VDD VSS 1meg
.ends decap_leaky

* Ports in another order, and the leak goes to SUB
.subckt decap_ideal_slice VSS SUB
+ VDD
C1 VDD VSS 10f
R1 VDD SUB 2meg
.ends decap_ideal_slice

.subckt decap_no_supplies A B
C1 A B 10f
.ends decap_no_supplies

* 1 Mohm in series, so the capacitance seen at 10 MHz is 28% below that at 1 MHz
.subckt decap_series VDD VSS
R1 VDD mid 1meg
C1 mid VSS 10f
.ends decap_series

.subckt decap_broken VDD VSS
X1 VDD VSS no_such_model
.ends decap_broken

* A feed-through held at 0 V adds its 5 fF to VDD
.subckt decap_ideal_feed feed1 VDD VSS SUB
C1 VDD VSS 10f
C2 VDD feed1 5f
.ends decap_ideal_feed
