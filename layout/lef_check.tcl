# LEF read-back in OpenROAD

proc fail {message} {
    puts stderr "lef_check: $message"
    exit 1
}

proc box_line {kind owner box} {
    set layer [$box getTechLayer]
    set name [expr {$layer eq "NULL" ? "via" : [$layer getName]}]
    puts "lef_check $kind $owner $name [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}

# Read the technology, then the macro
read_lef $env(LEF_TECH)
read_lef $env(LEF_INPUT)
set db [ord::get_db]
set master [$db findMaster $env(LEF_CELL)]
if {$master eq "NULL" || $master eq ""} {
    fail "no macro $env(LEF_CELL) in $env(LEF_INPUT)"
}

# Print the macro in database units
puts "lef_check units [[$db getTech] getDbUnitsPerMicron]"
set origin [$master getOrigin]
puts "lef_check macro [$master getType] [$master getWidth] [$master getHeight] [lindex $origin 0] [lindex $origin 1]"
foreach term [$master getMTerms] {
    puts "lef_check pin [$term getName] [$term getIoType] [$term getSigType]"
    foreach pin [$term getMPins] {
        foreach box [$pin getGeometry] {
            box_line box [$term getName] $box
        }
    }
}
foreach box [$master getObstructions] {
    box_line obs - $box
}
puts "lef_check done"
