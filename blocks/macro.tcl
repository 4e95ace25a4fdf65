# Route a macro whose cells Lucar has placed (the group rules of its xschem schematic): no placement here.
# env: PLATFORM_DIR, TECH_LEF, SITE_LEF, SC_LEF, MACRO_VERILOG, MACRO_TOP, MACRO_OUT, MACRO_PLACE (place_inst
# lines, core-relative um), CORE_W, CORE_H (um), THREADS.
source $::env(PLATFORM_DIR)/config.tcl
set_thread_count $::env(THREADS)
set out $::env(MACRO_OUT)
set top $::env(MACRO_TOP)
proc stamp {step t0} { puts "LUCAR_TIME $step [expr {([clock milliseconds] - $t0) / 1000.0}]" }

read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(SC_LEF) { read_lef $lef }
read_verilog $::env(MACRO_VERILOG)
link_design $top

# the core is Lucar's placement box; the margin (whole rows and sites, so the tracks stay on the pin grid) holds
# the pins and the router's detours round the core
set mx [expr {$::env(CORE_MARGIN_SITES) * 0.46}]
set my [expr {$::env(CORE_MARGIN_ROWS) * 2.38}]
set cw $::env(CORE_W)
set ch $::env(CORE_H)
initialize_floorplan -site $::env(PLACE_SITE) \
  -die_area [list 0 0 [expr {$cw + 2 * $mx}] [expr {$ch + 2 * $my}]] \
  -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]
source $::env(PLATFORM_DIR)/make_tracks.tcl
set ox $mx
set oy $my
source $::env(MACRO_PLACE)
check_placement -verbose
place_pins -hor_layers $::env(IO_HOR_LAYER) -ver_layers $::env(IO_VER_LAYER)
# a core narrower than the platform's strap pitch gets one narrower VPWR/VGND strap pair, half its width apart
if {$cw < $::env(PDN_M4_PITCH)} {
  set ::env(PDN_M4_WIDTH) 0.8
  set ::env(PDN_M4_OFFSET) 0.46
  set ::env(PDN_M4_PITCH) [expr {0.92 * floor(2 * ($cw - 0.46 - 0.8) / 0.92)}]
}
source $::env(PLATFORM_DIR)/pdn.tcl
pdngen

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set t0 [clock milliseconds]
global_route
stamp global_route $t0
set t0 [clock milliseconds]
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 20 -verbose 1
stamp detailed_route $t0
global_connect
write_def $out/$top.def
