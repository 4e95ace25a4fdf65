# Place and route a structural netlist of lucar_sc cells: no synthesis, no Liberty needed.
# env: PLATFORM_DIR, BLOCK_VERILOG, BLOCK_TOP, BLOCK_OUT, and the cell variables of platform config.tcl.
source $::env(PLATFORM_DIR)/config.tcl
# one thread until detailed routing: a tiny block gains nothing, and gpl's threads spin on a loaded machine
set_thread_count 1
set out $::env(BLOCK_OUT)
set top $::env(BLOCK_TOP)

proc stamp {step t0} {
  set s [expr {([clock milliseconds] - $t0) / 1000.0}]
  puts "LUCAR_TIME $step $s"
}
proc um {dbu} { return [expr {$dbu / double([[ord::get_db_block] getDbUnitsPerMicron])}] }

read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(SC_LEF) { read_lef $lef }
# Liberty (LIB_FILES, set by lucar/block.py from views/lib) for the timing report; placement and routing are not
# timing-driven
foreach lib $::env(LIB_FILES) { read_liberty $lib }
read_verilog $::env(BLOCK_VERILOG)
link_design $top

# Floorplan: a square core (at least wide enough for taps) from the cell area, the taps and the utilisation,
# in whole sites and rows, its origin on whole rows and sites so that the pins fall on the li1 and met1 tracks.
set block [ord::get_db_block]
set db [ord::get_db]
foreach lib [$db getLibs] { set s [$lib findSite $::env(PLACE_SITE)]; if {$s ne "NULL"} { set site $s } }
set sw [um [$site getWidth]]
set rh [um [$site getHeight]]
set area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set area [expr {$area + [um [$m getWidth]] * [um [$m getHeight]]}]
}
set tap [$db findMaster $::env(TAP_CELL_NAME)]
# the taps take tap_width / (2 distance) of every row
set tap_share [expr {[um [$tap getWidth]] / (2.0 * $::env(TAP_DISTANCE))}]
set need [expr {$area / ($::env(CORE_UTILIZATION) / 100.0 - $tap_share)}]
# tapcell staggers its taps by TAP_DISTANCE from the row start: a row must be wider than twice that to get a tap
set min_width [expr {2 * $::env(TAP_DISTANCE) + 2 * [um [$tap getWidth]]}]
set sites [expr {int(ceil(max(sqrt($need), $min_width) / $sw))}]
set rows [expr {max(2, int(ceil($need / ($sites * $sw) / $rh)))}]
set mx [expr {$::env(CORE_MARGIN_SITES) * $sw}]
set my [expr {$::env(CORE_MARGIN_ROWS) * $rh}]
set cx [expr {$sites * $sw}]
set cy [expr {$rows * $rh}]
initialize_floorplan -site $::env(PLACE_SITE) \
  -die_area [list 0 0 [expr {$cx + 2 * $mx}] [expr {$cy + 2 * $my}]] \
  -core_area [list $mx $my [expr {$mx + $cx}] [expr {$my + $cy}]]
puts "LUCAR_CORE rows=$rows sites=$sites core_um2=[expr {$cx * $cy}] cell_um2=$area"
source $::env(PLATFORM_DIR)/make_tracks.tcl
place_pins -hor_layers $::env(IO_HOR_LAYER) -ver_layers $::env(IO_VER_LAYER)
source $::env(PLATFORM_DIR)/tapcell.tcl
source $::env(PLATFORM_DIR)/pdn.tcl
pdngen

# a free site beside every cell (CELL_PAD_SITES): dense cells keep their landings close to their edges, and a
# neighbour's landing one track away leaves the router no room for both vias
if {$::env(CELL_PAD_SITES) > 0} {
  set_placement_padding -global -left 0 -right $::env(CELL_PAD_SITES)
}
set t0 [clock milliseconds]
global_placement -density $::env(PLACE_DENSITY)
detailed_placement
check_placement -verbose
stamp place $t0

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set t0 [clock milliseconds]
global_route -congestion_report_file $out/grt_congestion.rpt
stamp global_route $t0
set_thread_count $::env(THREADS)
set t0 [clock milliseconds]
# bounded: a block that does not converge in 20 iterations fails its DRC check instead of running for ever
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 20 \
  -verbose 1
stamp detailed_route $t0

filler_placement $::env(FILL_CELLS)
global_connect
check_placement -verbose

set core 0.0
set used 0.0
foreach row [$block getRows] {
  set b [$row getBBox]
  set core [expr {$core + [um [$b dx]] * [um [$b dy]]}]
}
set count 0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  incr count
  dict incr masters [$m getName]
  if {[$m getType] ne "CORE_SPACER"} {
    set used [expr {$used + [um [$m getWidth]] * [um [$m getHeight]]}]
  }
}
puts "LUCAR_UTIL instances=$count core_um2=$core used_um2=$used"
dict for {name n} $masters { puts "LUCAR_MASTER $name $n" }

write_def $out/$top.def
write_verilog $out/${top}_routed.v
write_verilog -include_pwr_gnd $out/${top}_routed_pwr.v
write_db $out/$top.odb

# OpenSTA's worst path through the block on our Liberty (LIB_FILES), wires estimated from the global route
if {[llength $::env(LIB_FILES)]} {
  source $::env(PLATFORM_DIR)/setRC.tcl
  read_sdc [file join [file dirname [file normalize [info script]]] block.sdc]
  estimate_parasitics -global_routing
  report_checks -path_delay max -fields {slew cap input_pin} -digits 3 > $out/worst_path.rpt
}
