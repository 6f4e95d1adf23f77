# Cell: a diode-connected inverter (the load of stages 1 and 3): the
# inverter stage with its gate bus tied to its drain bar, gate = drain.

namespace eval diode_load {}

# Draw cell `name` from size entries n and p; returns the inverter's dict.
proc diode_load::draw {name n p} {
    set g [inverter::draw $name $n $p]
    load $name -silent
    set ymid [dict get $g y_mid]
    # via1 from drain bar down to gate bus over every strip past the first
    # drain, two cuts each
    foreach x [dict get $g drops] {
        lay::via1_column $x [expr {$ymid - 0.31}] [expr {$ymid + 0.31}]
    }
    return $g
}
