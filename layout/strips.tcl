# SHEET RESISTANCE
# Target values in ohm per square, from the kit's process specification
# (libs.doc/doc/SG13G2_os_process_spec.pdf, RSMET1 to RSMET5, RSTM1, RSTM2).
namespace eval strips {
    variable sheet [dict create metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 \
                        metal5 0.088 metal6 0.018 metal7 0.011]
}

proc strips::number {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what must be a positive number, not '$value'"
    }
    return $value
}

# Resistance of a straight strip of one or more stacked layers in parallel
proc strips::ohms {layers length width} {
    variable sheet
    strips::number $length length
    strips::number $width width
    if {[llength $layers] == 0} {
        error "a strip needs at least one layer"
    }
    set conductance 0.0
    foreach layer $layers {
        if {![dict exists $sheet $layer]} {
            error "no sheet resistance for layer '$layer'"
        }
        set conductance [expr {$conductance + $width / ($length * [dict get $sheet $layer])}]
    }
    return [expr {1.0 / $conductance}]
}

# Width of a single-layer strip of the given length and resistance
proc strips::width {layer length ohms} {
    variable sheet
    strips::number $length length
    strips::number $ohms resistance
    if {![dict exists $sheet $layer]} {
        error "no sheet resistance for layer '$layer'"
    }
    return [expr {[dict get $sheet $layer] * $length / $ohms}]
}

# Length of a single-layer strip of the given width and resistance
proc strips::length {layer width ohms} {
    variable sheet
    strips::number $width width
    strips::number $ohms resistance
    if {![dict exists $sheet $layer]} {
        error "no sheet resistance for layer '$layer'"
    }
    return [expr {$ohms * $width / [dict get $sheet $layer]}]
}

# Nearest point of the 5 nm grid
proc strips::nearest {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Snap a length in um to the 5 nm grid, rounding up so a strip never gets narrower
proc strips::snap {value} {
    return [expr {ceil($value / 0.005 - 1e-9) * 0.005}]
}
