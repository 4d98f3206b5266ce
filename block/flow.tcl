set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set out $::env(BLOCK_OUT)
set top $::env(BLOCK_TOP)

set utilization 0.55
set density 0.65
set seed 1
set fill_cells {sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8}

# the platform's ring takes 16.5 um around the core, and its via stacks short with the block's own
# pins when it reaches the die edge, so the margin leaves about 4 um beyond it on a step of both track
# grids across (3.36 um) and of whole rows up
set margin {20.16 22.68}

# config.mk values, which fastroute.tcl reads from the environment
foreach {name value} {IO_PLACER_H Metal3 IO_PLACER_V Metal2 MIN_ROUTING_LAYER Metal2 MAX_ROUTING_LAYER Metal5} {
  if {![info exists ::env($name)]} {
    set ::env($name) $value
  }
}

set start [clock milliseconds]
set marks {}

proc step {name} {
  set seconds [expr {([clock milliseconds] - $::start) / 1000.0}]
  lappend ::marks $name $seconds
  puts [format "block: step %s at %.1f s" $name $seconds]
}

file mkdir $out
set_thread_count $::env(BLOCK_THREADS)

# libraries and netlist
step read
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef $::env(BLOCK_LEFS) {
  read_lef $lef
}
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
foreach lib $::env(BLOCK_LIBS) {
  read_liberty $lib
}
read_verilog $::env(BLOCK_NETLIST)
link_design $top

# floorplan
step floorplan
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
foreach lib [[ord::get_db] getLibs] {
  set site [$lib findSite CoreSite]
  if {$site ne "NULL"} {
    break
  }
}
set site_width [expr {double([$site getWidth]) / $dbu}]
set row_height [expr {double([$site getHeight]) / $dbu}]
set side [expr {sqrt($cell_area / $utilization)}]
set core_width [expr {ceil($side / $site_width) * $site_width}]
set core_height [expr {ceil($side / $row_height) * $row_height}]
lassign $margin margin_x margin_y
set core [list $margin_x $margin_y [format %.3f [expr {$margin_x + $core_width}]] \
  [format %.3f [expr {$margin_y + $core_height}]]]
set die [list 0 0 [format %.3f [expr {2 * $margin_x + $core_width}]] [format %.3f [expr {2 * $margin_y + $core_height}]]]
initialize_floorplan -die_area $die -core_area $core -site CoreSite
source $platform/make_tracks.tcl
source $platform/tapcell.tcl
source $platform/fastroute.tcl

# power grid
step pdn
source $platform/pdn.tcl
pdngen

# placement
step place
global_placement -skip_io -density $density
place_pins -hor_layers $::env(IO_PLACER_H) -ver_layers $::env(IO_PLACER_V)
global_placement -density $density
detailed_placement
check_placement -verbose
report_design_area

# fillers go in before routing so that the router keeps its vias clear of them. A via on a pin of
# dor8_1 can reach within 0.035 um of the cell's edge, and a decap_4 inserted after routing left its
# Metal1 0.165 um from such a via's pad, where M1.b asks for 0.18 um.
step fill
filler_placement $fill_cells
check_placement -verbose

# the platform's pdn.tcl connected the supplies of the cells placed then, and the fillers and decaps
# came later
global_connect

# no clock_tree_synthesis, because in the Fendo netlist CLK drives only the phase generator, whose PH1D
# buffer and PH2 tree are part of the netlist, and CTS would rebuild them blind to dpe8_1's CLK, which has
# no Liberty. The kit block's CLK reaches 14 pins and is routed like every other net.
step pin_access
pin_access

step global_route
global_route -verbose -congestion_report_file $out/congestion.rpt

step detailed_route
detailed_route -no_pin_access -droute_end_iter $::env(BLOCK_ITERATIONS) -or_seed $seed \
  -output_drc $out/drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
check_antennas -report_file $out/antenna.rpt

# results
step write
write_db $out/$top.odb
write_def $out/$top.def
write_verilog -remove_cells $fill_cells $out/$top.v
step done

set previous 0.0
foreach {name seconds} $marks {
  if {$name ne "read"} {
    puts [format "block: %-14s %7.1f s" $last [expr {$seconds - $previous}]]
  }
  set last $name
  set previous $seconds
}
puts [format "block: die %.2f by %.2f um, core %.2f by %.2f um at (%.2f, %.2f), %.1f um2 of cells in %.1f um2 of core" \
  [lindex $die 2] [lindex $die 3] $core_width $core_height $margin_x $margin_y $cell_area \
  [expr {$core_width * $core_height}]]

if {$violations > 0} {
  puts "block: detailed routing ended with $violations violations, listed in $out/drc.rpt"
  exit 1
}
if {![design_is_routed -verbose]} {
  puts "block: the design has unrouted nets"
  exit 1
}
