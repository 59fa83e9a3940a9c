# tusfold_encoder through the stock OpenROAD flow (ORFS) for ihp-sg13g2; flow/enc_flow.sh runs it.
# ENC_ROOT is the repository's root (set by enc_flow.sh).
export DESIGN_NAME     = tusfold_encoder
export DESIGN_NICKNAME = tusfold_encoder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ENC_ROOT)/rtl/tusfold_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ENC_ROOT)/flow/constraint.sdc

# Timing and repair at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# About 230 cells: a small core, loosely placed, pins on all sides.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too (36 registers).
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1-5) and a lighter layer adjustment.
export MAKE_TRACKS   = $(ENC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ENC_ROOT)/flow/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
