# The first routing pass takes its pin access from global routing. A later pass, after diodes
# were inserted, must find access points again, or the router aborts on the new diode nets.
rename detailed_route detailed_route_with_pin_access
proc detailed_route {args} {
    if {[info exists ::pin_access_reused]} {
        return [detailed_route_with_pin_access {*}$args]
    }
    set ::pin_access_reused 1
    return [detailed_route_with_pin_access {*}$args -no_pin_access]
}
