* a hand-written counter-like netlist in write_spice's form, every pin as the kit's subcircuits
.SUBCKT fbdiv clk rst_n ratio0 ratio1 fb vdd vss
X0 vss vss vdd vdd 1 _NC0 sky130_fd_sc_hd__conb_1
X1 clk 1 rst_n vss vss vdd vdd 2 sky130_fd_sc_hd__dfrtp_1
X2 clk 2 rst_n vss vss vdd vdd fb sky130_fd_sc_hd__dfrtp_1
X3 ratio0 ratio1 vss vdd vss vdd 3 sky130_fd_sc_hd__nor2_1
.ENDS fbdiv
