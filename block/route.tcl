# Routed Release 1 block
#
# openroad -exit -no_init block/route.tcl, from the project's root

package require yaml

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set rules [yaml::yaml2dict -file rules/template.yml]
set out build/block
file mkdir $out

# Technology, site and cells
read_lef $platform/lef/sg13g2_tech.lef
read_lef build/lef/cml_site.lef
foreach lef [lsort [glob build/lef/cml_*.lef]] {
  if {[file tail $lef] ne "cml_site.lef"} { read_lef $lef }
}
read_verilog block/cml_block.v
link_design cml_block

# Three rows of 180 sites, with room for the pins around the core
set site_width [dict get $rules site width]
set row_height [dict get $rules site height]
set row_sites 180
set row_count 3
set margin 12.48
set core_width [expr {$row_sites * $site_width}]
set core_height [expr {$row_count * $row_height}]

# The floorplan snaps the core to whole row heights, so lay the rows again
# one margin from the die edge
set die_width [expr {$core_width + 2 * $margin}]
set die_height [expr {$core_height + 2 * $margin}]
initialize_floorplan -site CMLSite -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $margin $row_height [expr {$margin + $core_width}] [expr {2 * $row_height}]]
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set site [[lindex [$block getRows] 0] getSite]
foreach row [$block getRows] { odb::dbRow_destroy $row }
for {set index 0} {$index < $row_count} {incr index} {
  set orient [expr {$index % 2 ? "MX" : "R0"}]
  odb::dbRow_create $block ROW_$index $site [expr {round($margin * $dbu)}] \
    [expr {round(($margin + $index * $row_height) * $dbu)}] $orient HORIZONTAL \
    $row_sites [expr {round($site_width * $dbu)}]
}
$block setCoreArea [odb::new_Rect [expr {round($margin * $dbu)}] [expr {round($margin * $dbu)}] \
  [expr {round(($margin + $core_width) * $dbu)}] [expr {round(($margin + $core_height) * $dbu)}]]

make_tracks

# Signal pins on the die edge
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 4 -min_distance_in_tracks

# Placement
set_routing_layers -signal Metal2-Metal5
global_placement -density 0.7 -skip_initial_place
detailed_placement
check_placement -verbose

# Fillers close every gap, so the rails and bias track run through
filler_placement {cml_fill_8 cml_fill_4 cml_fill_2 cml_fill_1}
check_placement -verbose

# Rails on Metal1 and straps on TopMetal1, each net every 10 um
set strap_width 2.00
set strap_spacing 3.00
set strap_pitch 10.00
set strap_offset 3.00
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect
set_voltage_domain -power VCC -ground VEE
define_pdn_grid -name core -pins TopMetal1
add_pdn_stripe -grid core -layer [dict get $rules rails layer] -width [dict get $rules rails width] -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width $strap_width -spacing $strap_spacing \
  -pitch $strap_pitch -offset $strap_offset -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# Join every VB pin, fillers included, to the bias net. The tracks of a row
# abut into one wire, and a Metal4 stripe between two straps joins the rows,
# so the router leaves the net alone.
set vb [$block findNet vb]
foreach inst [$block getInsts] {
  set pin [$inst findITerm VB]
  if {$pin ne "NULL" && [$pin getNet] eq "NULL"} { $pin connect $vb }
}
$vb setSpecial
set tech [ord::get_db_tech]
set track_center [dict get $rules bias_track center]
set track_half [expr {[dict get $rules bias_track width] / 2.0}]
set stripe_x [expr {$margin + $strap_offset + $strap_width + $strap_spacing / 2.0}]
set tracks {}
for {set index 0} {$index < $row_count} {incr index} {
  if {$index % 2} {
    lappend tracks [expr {$margin + ($index + 1) * $row_height - $track_center}]
  } else {
    lappend tracks [expr {$margin + $index * $row_height + $track_center}]
  }
}
set bottom [tcl::mathfunc::min {*}$tracks]
set top [tcl::mathfunc::max {*}$tracks]
set swire [odb::dbSWire_create $vb ROUTED]
odb::dbSBox_create $swire [$tech findLayer Metal4] \
  [expr {round(($stripe_x - $track_half) * $dbu)}] [expr {round(($bottom - $track_half) * $dbu)}] \
  [expr {round(($stripe_x + $track_half) * $dbu)}] [expr {round(($top + $track_half) * $dbu)}] STRIPE
foreach track_y $tracks {
  foreach offset {-0.24 0.24} {
    odb::dbSBox_create $swire [$tech findVia Via3_XX] \
      [expr {round(($stripe_x + $offset) * $dbu)}] [expr {round($track_y * $dbu)}] STRIPE
  }
}

# Routing
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 1
if {[file size $out/route_drc.rpt] > 0} {
  error "route: the router left violations in $out/route_drc.rpt"
}
check_antennas

write_db $out/cml_block.odb
write_def $out/cml_block.def
write_verilog $out/cml_block.v
