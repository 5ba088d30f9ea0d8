set lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out  $::env(RTL_BUILD)

# the cells as blackboxes, for the pin directions the checks need
yosys read_liberty -lib $lib
yosys read_slang rtl/tx_gearbox.sv
yosys hierarchy -check -top tx_gearbox
yosys synth -top tx_gearbox -flatten
# flops first, then the logic for one ck300 period; abc buffers no net that a flop drives, so
# the rtl itself holds fanout to the liberty's limit of 8
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib -D 3333
# constants from the kit's tie cells, not the rails
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert -noinit
yosys tee -o $out/tx_gearbox_stat.txt stat -liberty $lib
yosys write_verilog -noattr $out/tx_gearbox_syn.v
yosys write_json $out/tx_gearbox_syn.json
