create_clock -name ck300 -period 3.333 [get_ports ck300]
create_clock -name hclk -period 10.0 [get_ports hclk]
set_clock_groups -asynchronous -group ck300 -group hclk
set_clock_uncertainty 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# din: the source launches it on wclk's rising edge; the gearbox takes it two ck300 periods later
set_input_delay -clock ck300 -max 2.0 [get_ports {din[*]}]
set_input_delay -clock ck300 -min 0.3 [get_ports {din[*]}]
set_multicycle_path -setup 2 -from [get_ports {din[*]}]
set_multicycle_path -hold 1 -from [get_ports {din[*]}]

# ck300 outputs: serialiser words, slice controls, replica and comparator controls, dcc, wclk
set ck300_outputs [get_ports {dq_e[*] dq_o[*] wclk eu[*] ed[*] half cal_on mode phi1 phi2 strobe dcc_en en_up[*] en_dn[*] sel[*]}]
set_output_delay -clock ck300 1.0 $ck300_outputs
set_load 0.02 $ck300_outputs

# register port on hclk
set_input_delay -clock hclk 2.0 [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_output_delay -clock hclk 2.0 [get_ports {reg_read_data[*]}]
set_load 0.02 [get_ports {reg_read_data[*]}]

# asynchronous inputs, each taken through a synchroniser
set_false_path -from [get_ports {rstn cmp dcc_rail}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
