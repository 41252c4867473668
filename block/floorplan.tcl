# Released after eliminate_dead_logic, as the power grid's global connections skip a kept cell
unset_dont_touch [get_cells *]

# The four bus drivers go into the two lowest double-height rows, the upper pair mirrored across the
# shared VSS edge as its row is. In each row the second driver is mirrored in y, so that two islands
# face each other across the row cell between them (second review, case 11).
set block [ord::get_db_block]
set core [$block getCoreArea]

proc instance {name} {
  set inst [[ord::get_db_block] findInst $name]
  if {$inst == "NULL"} { error "floorplan: no instance $name in the netlist" }
  return $inst
}

proc place {name x y orient} {
  set inst [instance $name]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}

# the inverter on driver_0's TE_B
set inverter ""
foreach iterm [[[[instance driver_0] findITerm TE_B] getNet] getITerms] {
  if {[$iterm isOutputSignal]} { set inverter [[$iterm getInst] getName] }
}
if {$inverter == ""} { error "floorplan: nothing drives TE_B of driver_0" }

set site_width [[[lindex [$block getRows] 0] getSite] getWidth]
set driver_width [[[instance driver_0] getMaster] getWidth]
set driver_height [[[instance driver_0] getMaster] getHeight]
set inverter_width [[[instance $inverter] getMaster] getWidth]

# lowest double-height row, four sites in from the core's left edge
set x0 [expr {[$core xMin] + 4 * $site_width}]
set y0 [$core yMin]
set x1 [expr {$x0 + $driver_width + $inverter_width}]
set y1 [expr {$y0 + $driver_height}]

place driver_0 $x0 $y0 R0
place driver_2 $x1 $y0 MY
place driver_1 $x0 $y1 MX
place driver_3 $x1 $y1 R180
place $inverter [expr {$x0 + $driver_width}] $y0 R0
