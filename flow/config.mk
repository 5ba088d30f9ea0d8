export DESIGN_NAME     = tx_logic
export DESIGN_NICKNAME = tx_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(SST_ROOT)/rtl/,tx_reset_sync.sv tx_sync_bit.sv tx_sync_bus.sv \
                         tx_cal.sv tx_seq.sv tx_slicemap.sv tx_prbs.sv tx_regs.sv tx_gearbox.sv \
                         tx_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SST_ROOT)/flow/tx_logic.sdc

# both corners repaired, not only the slow one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100
export HOLD_SLACK_MARGIN = 0.1

# liberty's fanout limit of 8 binds the clock tree too; at 100 um the hclk root drove 16
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# tracks on the cells' grid; no decap cells in the fill (they break M1.b)
export MAKE_TRACKS   = $(SST_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SST_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
