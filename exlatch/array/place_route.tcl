# exlatch block place and route
#
# The block script sets design, tech_lef, site_lef, cell_lefs, netlist, die, core,
# placements, threads and out_dir, then sources this file.

set_thread_count $threads

# libraries and netlist
read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_verilog $netlist
link_design $design

# floorplan and tracks
initialize_floorplan -die_area $die -core_area $core -site CoreSite
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# fixed placement on the site grid
foreach entry $placements {
    lassign $entry name x y orientation
    place_inst -name $name -location [list $x $y] -orientation $orientation -status FIRM
}
check_placement -verbose

# supply rails and straps
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.84 -spacing 1.2 -pitch $strap_pitch -offset 1.2 \
    -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# block ports on the die edge
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 1.0 -min_distance 0.96

# routing with iteration limits by count
set_routing_layers -signal Metal2-Metal5
set_global_routing_layer_adjustment Metal2-Metal5 0.3
global_route -congestion_iterations 30
detailed_route -droute_end_iter 40 -or_seed 17 -verbose 0 -output_drc [file join $out_dir $design.drc.rpt]
puts "detailed_route: [detailed_route_num_drvs] violations left"

# results
write_db [file join $out_dir $design.odb]
write_def [file join $out_dir $design.def]
write_abstract_lef -bloat_occupied_layers [file join $out_dir $design.lef]
