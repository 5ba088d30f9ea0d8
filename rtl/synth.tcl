# Synthesis of tx_gearbox to the kit's standard cells (typical Liberty, 1.20 V, 25 C).
# Run from the repository root by `make netlist`: yosys -c rtl/synth.tcl, with PDK_ROOT and
# RTL_BUILD (the output folder) in the environment and TMPDIR=/tmp for abc.
# Writes RTL_BUILD/tx_gearbox_syn.v (gate Verilog, for the Icarus gate-level bench) and
# RTL_BUILD/tx_gearbox_syn.json (read by rtl/netlist_to_spice.py for the SPICE netlist).

set lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out  $::env(RTL_BUILD)

# The cells as blackboxes, so that pin directions are known to the checks.
yosys read_liberty -lib $lib
yosys read_slang rtl/tx_gearbox.sv
yosys hierarchy -check -top tx_gearbox
yosys synth -top tx_gearbox -flatten
# Flops first (an enabled register becomes a flop and a multiplexer), then the logic, timed for
# one ck300 period (3333 ps). Fanout is held to the Liberty's limit of 8 in the RTL (replicated
# select flops): abc does not buffer nets driven by flops.
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib -D 3333
# Constants, should any appear, come from the kit's tie cells, not from the rails.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert -noinit
yosys tee -o $out/tx_gearbox_stat.txt stat -liberty $lib
yosys write_verilog -noattr $out/tx_gearbox_syn.v
yosys write_json $out/tx_gearbox_syn.json
