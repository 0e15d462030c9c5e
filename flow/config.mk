export DESIGN_NAME = code_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CURDIR)/rtl/code_decoder.sv
export SDC_FILE = $(CURDIR)/flow/code_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Setup is repaired and reported at the slow corner and hold at the fast one, in one run.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The stock grid's TopMetal straps need a core of at least 53.6 um each way (PDN-0185), so the
# core is 60 um square, far larger than the twelve cells need. Rows snap it to 56.7 um in y.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
