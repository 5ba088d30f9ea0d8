* tx_gearbox: generated from rtl/tx_gearbox.sv by `make netlist` (rtl/synth.tcl, rtl/netlist_to_spice.py). Do not edit.
* 20:10 gearbox of the sst-tx lane as the kit's standard cells (sg13g2_stdcell, mapped with the typical 1.20 V 25 C Liberty).
* Ports: ck300 rstn din0..din19 in; dq_e0..dq_e4 dq_o0..dq_o4 wclk out; vdd vss.
* The deck includes sg13g2_stdcell.spice and the kit's MOS models.
* Cells: 50 (25 sg13g2_dfrbpq_1, 5 sg13g2_inv_1, 20 sg13g2_mux2_1).
* Fanout in cell inputs: ck300 25, rstn 25, largest internal net 6.
.subckt tx_gearbox ck300 rstn din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 din16 din17 din18 din19
+ dq_e0 dq_e1 dq_e2 dq_e3 dq_e4 dq_o0 dq_o1 dq_o2 dq_o3 dq_o4 wclk vdd vss
Xdq_e0 dq_e0 ck300 dq_e_d0 rstn vdd vss sg13g2_dfrbpq_1
Xdq_e1 dq_e1 ck300 dq_e_d1 rstn vdd vss sg13g2_dfrbpq_1
Xdq_e2 dq_e2 ck300 dq_e_d2 rstn vdd vss sg13g2_dfrbpq_1
Xdq_e3 dq_e3 ck300 dq_e_d3 rstn vdd vss sg13g2_dfrbpq_1
Xdq_e4 dq_e4 ck300 dq_e_d4 rstn vdd vss sg13g2_dfrbpq_1
Xdq_e_d0 dq_e_d0 din0 hi_e_q0 sel_dq_e_q vdd vss sg13g2_mux2_1
Xdq_e_d1 dq_e_d1 din2 hi_e_q1 sel_dq_e_q vdd vss sg13g2_mux2_1
Xdq_e_d2 dq_e_d2 din4 hi_e_q2 sel_dq_e_q vdd vss sg13g2_mux2_1
Xdq_e_d3 dq_e_d3 din6 hi_e_q3 sel_dq_e_q vdd vss sg13g2_mux2_1
Xdq_e_d4 dq_e_d4 din8 hi_e_q4 sel_dq_e_q vdd vss sg13g2_mux2_1
Xdq_o0 dq_o0 ck300 dq_o_d0 rstn vdd vss sg13g2_dfrbpq_1
Xdq_o1 dq_o1 ck300 dq_o_d1 rstn vdd vss sg13g2_dfrbpq_1
Xdq_o2 dq_o2 ck300 dq_o_d2 rstn vdd vss sg13g2_dfrbpq_1
Xdq_o3 dq_o3 ck300 dq_o_d3 rstn vdd vss sg13g2_dfrbpq_1
Xdq_o4 dq_o4 ck300 dq_o_d4 rstn vdd vss sg13g2_dfrbpq_1
Xdq_o_d0 dq_o_d0 din1 hi_o_q0 sel_dq_o_q vdd vss sg13g2_mux2_1
Xdq_o_d1 dq_o_d1 din3 hi_o_q1 sel_dq_o_q vdd vss sg13g2_mux2_1
Xdq_o_d2 dq_o_d2 din5 hi_o_q2 sel_dq_o_q vdd vss sg13g2_mux2_1
Xdq_o_d3 dq_o_d3 din7 hi_o_q3 sel_dq_o_q vdd vss sg13g2_mux2_1
Xdq_o_d4 dq_o_d4 din9 hi_o_q4 sel_dq_o_q vdd vss sg13g2_mux2_1
Xhi_e_q0 hi_e_q0 ck300 hi_e_q0_d rstn vdd vss sg13g2_dfrbpq_1
Xhi_e_q0_d hi_e_q0_d din10 hi_e_q0 sel_hi_e_q vdd vss sg13g2_mux2_1
Xhi_e_q1 hi_e_q1 ck300 hi_e_q1_d rstn vdd vss sg13g2_dfrbpq_1
Xhi_e_q1_d hi_e_q1_d din12 hi_e_q1 sel_hi_e_q vdd vss sg13g2_mux2_1
Xhi_e_q2 hi_e_q2 ck300 hi_e_q2_d rstn vdd vss sg13g2_dfrbpq_1
Xhi_e_q2_d hi_e_q2_d din14 hi_e_q2 sel_hi_e_q vdd vss sg13g2_mux2_1
Xhi_e_q3 hi_e_q3 ck300 hi_e_q3_d rstn vdd vss sg13g2_dfrbpq_1
Xhi_e_q3_d hi_e_q3_d din16 hi_e_q3 sel_hi_e_q vdd vss sg13g2_mux2_1
Xhi_e_q4 hi_e_q4 ck300 hi_e_q4_d rstn vdd vss sg13g2_dfrbpq_1
Xhi_e_q4_d hi_e_q4_d din18 hi_e_q4 sel_hi_e_q vdd vss sg13g2_mux2_1
Xhi_o_q0 hi_o_q0 ck300 hi_o_q0_d rstn vdd vss sg13g2_dfrbpq_1
Xhi_o_q0_d hi_o_q0_d din11 hi_o_q0 sel_hi_o_q vdd vss sg13g2_mux2_1
Xhi_o_q1 hi_o_q1 ck300 hi_o_q1_d rstn vdd vss sg13g2_dfrbpq_1
Xhi_o_q1_d hi_o_q1_d din13 hi_o_q1 sel_hi_o_q vdd vss sg13g2_mux2_1
Xhi_o_q2 hi_o_q2 ck300 hi_o_q2_d rstn vdd vss sg13g2_dfrbpq_1
Xhi_o_q2_d hi_o_q2_d din15 hi_o_q2 sel_hi_o_q vdd vss sg13g2_mux2_1
Xhi_o_q3 hi_o_q3 ck300 hi_o_q3_d rstn vdd vss sg13g2_dfrbpq_1
Xhi_o_q3_d hi_o_q3_d din17 hi_o_q3 sel_hi_o_q vdd vss sg13g2_mux2_1
Xhi_o_q4 hi_o_q4 ck300 hi_o_q4_d rstn vdd vss sg13g2_dfrbpq_1
Xhi_o_q4_d hi_o_q4_d din19 hi_o_q4 sel_hi_o_q vdd vss sg13g2_mux2_1
Xsel_dq_e_q sel_dq_e_q ck300 sel_dq_e_q_d rstn vdd vss sg13g2_dfrbpq_1
Xsel_dq_e_q_d sel_dq_e_q_d sel_dq_e_q vdd vss sg13g2_inv_1
Xsel_dq_o_q sel_dq_o_q ck300 sel_dq_o_q_d rstn vdd vss sg13g2_dfrbpq_1
Xsel_dq_o_q_d sel_dq_o_q_d sel_dq_o_q vdd vss sg13g2_inv_1
Xsel_hi_e_q sel_hi_e_q ck300 sel_hi_e_q_d rstn vdd vss sg13g2_dfrbpq_1
Xsel_hi_e_q_d sel_hi_e_q_d sel_hi_e_q vdd vss sg13g2_inv_1
Xsel_hi_o_q sel_hi_o_q ck300 sel_hi_o_q_d rstn vdd vss sg13g2_dfrbpq_1
Xsel_hi_o_q_d sel_hi_o_q_d sel_hi_o_q vdd vss sg13g2_inv_1
Xwclk wclk ck300 wclk_d rstn vdd vss sg13g2_dfrbpq_1
Xwclk_d wclk_d wclk vdd vss sg13g2_inv_1
.ends tx_gearbox
