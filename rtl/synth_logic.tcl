set lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out  $::env(RTL_BUILD)
set rtl  {tx_reset_sync tx_sync_bit tx_sync_bus tx_cal tx_seq tx_slicemap tx_prbs tx_regs
          tx_gearbox tx_logic}

yosys read_liberty -lib $lib

# the gearbox stays one blackbox instance: its cells are in its own netlist
yosys read_slang {*}[lmap name $rtl {string cat rtl/$name.sv}] --top tx_logic \
    --blackboxed-module tx_gearbox
yosys hierarchy -check -top tx_logic
yosys synth -top tx_logic -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib -D 3333
# a tie cell for each constant bit: two constant outputs (sel0, sel1) must not share one net
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# one name for each cell in the JSON and the gate Verilog alike
yosys rename -enumerate -pattern cell% t:sg13g2_*
yosys check -assert -noinit
yosys tee -o $out/tx_logic_rest_stat.txt stat -liberty $lib
yosys write_verilog -noattr $out/tx_logic_rest_syn.v
yosys write_json $out/tx_logic_rest_syn.json
