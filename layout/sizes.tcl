# Reads the device sizes of a cell description into ::sizes, for a layout script that draws the
# cell: `source layout/sizes.tcl`, then `read_sizes cells/CELL.tcl`. Every device of the
# description is recorded by its name, with its parameter list as written there.

proc read_sizes {description} {
    set ::sizes [dict create]
    proc ::pins {args} {}
    foreach kind {nmos pmos cmim rppd} {
        proc ::$kind {name nets params reason} {
            dict set ::sizes $name $params
        }
    }
    uplevel #0 [list source $description]
}

# a size as the description writes it, in um
proc um {value} {
    return [string map {u ""} $value]
}

# one parameter of a device, in um
proc size {name key} {
    foreach param [dict get $::sizes $name] {
        lassign [split $param =] name_of value
        if {$name_of eq $key} {
            return [um $value]
        }
    }
    error "$name has no $key"
}
