# Run by openroad with LEF and MACRO in the environment, and PLACE set to
# inst (a fixed location) or macro (the macro placer, which aligns pins to
# the routing tracks).
set lefs $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
read_lef $lefs/sg13g2_tech.lef
read_lef $lefs/sg13g2_stdcell.lef
read_lef $env(LEF)
set master [[ord::get_db] findMaster $env(MACRO)]
if {$master eq "NULL"} {
    puts "no macro $env(MACRO) in $env(LEF)"
    exit 1
}

# floorplan of site rows with 20 um around the block
set site NULL
foreach library [[ord::get_db] getLibs] {
    if {[set found [$library findSite CoreSite]] ne "NULL"} {
        set site $found
    }
}
set site_width [$site getWidth]
set site_height [$site getHeight]
set margin 20000
set columns [expr {([$master getWidth] + 2 * $margin) / $site_width + 1}]
set rows [expr {([$master getHeight] + 2 * $margin) / $site_height + 1}]
set def [open floorplan.def w]
puts $def "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN top ;\nUNITS DISTANCE MICRONS 1000 ;"
puts $def "DIEAREA ( 0 0 ) ( [expr {($columns + 2) * $site_width}] [expr {($rows + 2) * $site_height}] ) ;"
for {set row 0} {$row < $rows} {incr row} {
    set orient [expr {$row % 2 ? "FS" : "N"}]
    puts $def "ROW row$row CoreSite $site_width [expr {($row + 1) * $site_height}] $orient DO $columns BY 1 STEP $site_width 0 ;"
}
puts $def "COMPONENTS 1 ;\n- block $env(MACRO) + UNPLACED ;\nEND COMPONENTS\nEND DESIGN"
close $def
read_def floorplan.def
make_tracks

# the block on the site grid, a margin in from the core's corner
set x [expr {(1 + $margin / $site_width) * $site_width / 1000.0}]
set y [expr {(1 + $margin / $site_height) * $site_height / 1000.0}]
if {$env(PLACE) eq "macro"} {
    place_macro -macro_name block -location [list $x $y] -orientation R0
} else {
    place_inst -name block -location [list $x $y] -orientation R0 -status FIRM
}
check_placement -verbose
set block [[ord::get_db_block] findInst block]
set box [$block getBBox]
puts "placed $env(MACRO) [$box xMin] [$box yMin] [$box xMax] [$box yMax] [$block getPlacementStatus]"
exit
