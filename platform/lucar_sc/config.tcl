# lucar_sc platform for OpenROAD scripts (the ORFS config.mk variables, as Tcl defaults).
# The driver (lucar/block.py) sets the cell-dependent ones from design/lucar_sc/cells.toml:
# SC_LEF, TAP_CELL_NAME, FILL_CELLS (from the cell kinds), TECH_LEF, SITE_LEF; LIB_FILES when a Liberty exists.
# Tie cells need no variable: the structural netlist instantiates them.
set PLATFORM_DIR [file dirname [file normalize [info script]]]
proc platform_default {name value} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { set ::env($name) $value }
}
platform_default TECH_LEF $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
platform_default SITE_LEF [file normalize $PLATFORM_DIR/../../views/lef/lucar_sc_site.lef]
platform_default PLACE_SITE lucar_site
platform_default LIB_FILES ""
# li1 carries the cell pins only; the router reaches them from met1 through mcon
platform_default MIN_ROUTING_LAYER met1
platform_default MAX_ROUTING_LAYER met4
platform_default IO_HOR_LAYER met3
platform_default IO_VER_LAYER met2
# LU.2/LU.3: every diffusion within 15 um of a tap; tapcell staggers rows, so 14 leaves margin
platform_default TAP_DISTANCE 14
platform_default CORE_UTILIZATION 45
platform_default PLACE_DENSITY 0.6
platform_default CELL_PAD_SITES 1
# core margin in rows and sites, so that the core origin stays on the li1 and met1 track grids
platform_default CORE_MARGIN_ROWS 2
platform_default CORE_MARGIN_SITES 10
platform_default FOLLOWPIN_WIDTH 0.34
# met4 straps of the power grid (a narrow macro sets its own, blocks/macro.tcl)
platform_default PDN_M4_WIDTH 1.6
platform_default PDN_M4_PITCH 13.8
platform_default PDN_M4_OFFSET 3.45
