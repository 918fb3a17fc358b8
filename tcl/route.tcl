# unceff path routing and extraction, sourced by openroad after a prelude that sets ::route(NAME)
foreach name {platform verilog placement spef def drc iterations} {
  if {![info exists ::route($name)]} {
    error "route.tcl: the prelude does not set ::route($name)"
  }
}
if {![string is integer -strict $::route(iterations)] || $::route(iterations) < 1} {
  error "route.tcl: the detailed router's iteration count '$::route(iterations)' is not a positive integer"
}
set platform $::route(platform)
foreach file [list $platform/lef/sky130_fd_sc_hd.tlef $platform/lef/sky130_fd_sc_hd_merged.lef \
                $platform/make_tracks.tcl $platform/rcx_patterns.rules $::route(verilog) $::route(placement)] {
  if {![file readable $file]} {
    error "route.tcl: cannot read $file"
  }
}

# Placement file
proc placement_error {number text} {
  error "placement $::route(placement):$number: $text"
}

proc placement_index {number word what} {
  if {![regexp {^[0-9]+$} $word]} {
    placement_error $number "$what '$word' is not a non-negative integer"
  }
  scan $word %d value
  return $value
}

set fields {design 2 core 3 place 4 pin 4}
set design ""
set rows 0
set sites 0
set places [dict create]
set pins [dict create]
set stream [open $::route(placement)]
set number 0
while {[gets $stream line] >= 0} {
  incr number
  set line [string trim [lindex [split $line "#"] 0]]
  if {$line eq ""} {
    continue
  }
  set words [regexp -all -inline {\S+} $line]
  set keyword [lindex $words 0]
  if {![dict exists $fields $keyword]} {
    placement_error $number "unknown line '$line'"
  }
  if {[llength $words] != [dict get $fields $keyword]} {
    placement_error $number "'$line' needs [dict get $fields $keyword] fields"
  }
  switch $keyword {
    design {
      if {$design ne ""} {
        placement_error $number "a second design line"
      }
      set design [lindex $words 1]
    }
    core {
      if {$rows > 0} {
        placement_error $number "a second core line"
      }
      set rows [placement_index $number [lindex $words 1] "row count"]
      set sites [placement_index $number [lindex $words 2] "site count"]
      if {$rows == 0 || $sites == 0} {
        placement_error $number "an empty core"
      }
    }
    place {
      lassign $words - instance row site
      if {[dict exists $places $instance]} {
        placement_error $number "instance $instance is placed twice"
      }
      dict set places $instance [list [placement_index $number $row row] [placement_index $number $site site] $number]
    }
    pin {
      lassign $words - pin side position
      if {[lsearch -exact {left right bottom top} $side] < 0} {
        placement_error $number "side '$side' is not left, right, bottom or top"
      }
      if {[dict exists $pins $pin]} {
        placement_error $number "pin $pin is placed twice"
      }
      set position [placement_index $number $position position]
      dict for {other other_place} $pins {
        if {[lrange $other_place 0 1] eq [list $side $position]} {
          placement_error $number "pin $pin shares $side position $position with pin $other"
        }
      }
      dict set pins $pin [list $side $position $number]
    }
  }
}
close $stream
if {$design eq ""} {
  placement_error $number "no design line"
}
if {$rows == 0} {
  placement_error $number "no core line"
}

# Design
# One thread, because the detailed router's result can depend on how its work is split.
set_thread_count 1
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_verilog $::route(verilog)
link_design $design
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set units [$tech getDbUnitsPerMicron]

# Every instance and port must be placed, and every placed one must exist.
set missing {}
foreach inst [$block getInsts] {
  if {![dict exists $places [$inst getName]]} {
    lappend missing "instance [$inst getName]"
  }
}
foreach term [$block getBTerms] {
  if {![dict exists $pins [$term getName]]} {
    lappend missing "port [$term getName]"
  }
}
if {[llength $missing] > 0} {
  error "placement $::route(placement): not placed: [join $missing {, }]"
}
dict for {instance place} $places {
  if {[$block findInst $instance] eq "NULL"} {
    placement_error [lindex $place 2] "instance $instance is not in module $design of $::route(verilog)"
  }
}
dict for {pin place} $pins {
  if {[$block findBTerm $pin] eq "NULL"} {
    placement_error [lindex $place 2] "pin $pin is not a port of module $design of $::route(verilog)"
  }
}

# Floorplan
# The core sits a whole number of sites and rows inside the die, about 10 um from each edge, so that the ports
# have room and the rows start on the site grid.
set site ""
foreach library [[ord::get_db] getLibs] {
  if {[set found [$library findSite unithd]] ne "NULL"} {
    set site $found
  }
}
if {$site eq ""} {
  error "route.tcl: no site unithd in the LEF of $platform"
}
set site_width [$site getWidth]
set row_height [$site getHeight]
set margin_x [expr {int(ceil(10.0 * $units / $site_width)) * $site_width}]
set margin_y [expr {int(ceil(10.0 * $units / $row_height)) * $row_height}]
set core_x [expr {$margin_x + $sites * $site_width}]
set core_y [expr {$margin_y + $rows * $row_height}]
set microns {apply {{value} {format %.3f [expr {double($value) / [[ord::get_db_tech] getDbUnitsPerMicron]}]}}}
initialize_floorplan -site unithd \
  -die_area [list 0 0 [{*}$microns [expr {$core_x + $margin_x}]] [{*}$microns [expr {$core_y + $margin_y}]]] \
  -core_area [list [{*}$microns $margin_x] [{*}$microns $margin_y] [{*}$microns $core_x] [{*}$microns $core_y]]
source $platform/make_tracks.tcl

set row_list [lsort -command {apply {{a b} {
  expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
if {[llength $row_list] != $rows} {
  error "route.tcl: the floorplan has [llength $row_list] rows where the placement asks for $rows"
}
foreach row $row_list {
  if {[$row getSiteCount] != $sites || [lindex [$row getOrigin] 0] != $margin_x} {
    error "route.tcl: row [$row getName] has [$row getSiteCount] sites from x [lindex [$row getOrigin] 0],\
      the placement asks for $sites from $margin_x"
  }
}

# Instances
# Each instance is FIRM at its site in the row's own orientation. An instance off the rows or the site grid makes
# global_route crash in dbGuide::create.
set taken [dict create]
dict for {instance place} $places {
  lassign $place row first number
  set inst [$block findInst $instance]
  set width [expr {([[$inst getMaster] getWidth] + $site_width - 1) / $site_width}]
  if {$row >= $rows || $first + $width > $sites} {
    placement_error $number "instance $instance at row $row, sites $first to [expr {$first + $width - 1}],\
      lies outside the core of $rows rows and $sites sites"
  }
  for {set column $first} {$column < $first + $width} {incr column} {
    if {[dict exists $taken $row,$column]} {
      placement_error $number "instance $instance overlaps [dict get $taken $row,$column] at row $row, site $column"
    }
    dict set taken $row,$column $instance
  }
  set origin [[lindex $row_list $row] getOrigin]
  $inst setOrient [[lindex $row_list $row] getOrient]
  $inst setLocation [expr {[lindex $origin 0] + $first * $site_width}] [lindex $origin 1]
  $inst setPlacementStatus FIRM
}

# Ports
# Ports on the left and right edges are on met3 at the middle of their row, ports on the bottom and top edges on
# met2 at the middle of their site. place_pin moves each onto the nearest track at the die edge.
set die_x [expr {$core_x + $margin_x}]
set die_y [expr {$core_y + $margin_y}]
dict for {pin place} $pins {
  lassign $place side position number
  set limit [expr {$side eq "left" || $side eq "right" ? $rows : $sites}]
  if {$position >= $limit} {
    placement_error $number "pin $pin at $side position $position lies outside the core's $limit"
  }
  set across_row [expr {$margin_y + $position * $row_height + $row_height / 2}]
  set across_site [expr {$margin_x + $position * $site_width + $site_width / 2}]
  switch $side {
    left { set layer met3; set x 0; set y $across_row }
    right { set layer met3; set x $die_x; set y $across_row }
    bottom { set layer met2; set x $across_site; set y 0 }
    top { set layer met2; set x $across_site; set y $die_y }
  }
  set size [expr {$layer eq "met3" ? {0.8 0.3} : {0.14 0.8}}]
  place_pin -pin_name $pin -layer $layer -location [list [{*}$microns $x] [{*}$microns $y]] -pin_size $size \
    -force_to_die_boundary -placed_status
}

# Routing
set_routing_layers -signal met1-met5 -clock met1-met5
pin_access
global_route
# The router runs iterations 0 to -droute_end_iter, so one less is passed to run exactly ::route(iterations).
file delete -force $::route(drc)
detailed_route -droute_end_iter [expr {$::route(iterations) - 1}] -output_drc $::route(drc) -verbose 0

# The router's own count and the entries of its report must both be zero.
if {![file exists $::route(drc)]} {
  error "route.tcl: detailed_route wrote no DRC report $::route(drc)"
}
set violations [detailed_route_num_drvs]
set reported 0
set stream [open $::route(drc)]
foreach line [split [read $stream] "\n"] {
  if {[string match "violation type:*" [string trim $line]]} {
    incr reported
  }
}
close $stream
if {$violations != 0 || $reported != 0} {
  error "route.tcl: detailed_route left $violations DRC violations with an iteration limit of\
    $::route(iterations) ($reported in $::route(drc))"
}
file delete $::route(drc)

# A net with no wire would come out of OpenRCX without its driver and without a *RES section.
foreach net [$block getNets] {
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
    error "route.tcl: net [$net getName] has no routed wire"
  }
}

# Extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $::route(spef)
write_def $::route(def)
puts "route.tcl done: [llength [$block getInsts]] instances, [llength [$block getNets]] nets"
