# Bench runner

namespace eval sourb::bench {}

# Return the lines that signoff writes ahead of a bench at one corner: the models, with the
# mismatch switch on when asked, the temperature and the supply parameters
proc sourb::bench::header {kit corner {extra {}} {mismatch 0}} {
    set lines [sourb::kit::models $kit $corner $mismatch]
    lappend lines {*}$extra
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    dict for {name value} [dict get $corner params] {
        lappend lines ".param $name=$value"
    }
    return $lines
}

# Return a run deck: the bench's title line, the header, the cells and the rest of the bench
proc sourb::bench::compose {bench header cells} {
    set lines [split [string trimright $bench \n] \n]
    if {![llength $lines] || [string index [lindex $lines 0] 0] ne "*"} {
        error "the bench has no title line"
    }
    return [join [concat [list [lindex $lines 0]] $header [lmap cell $cells {string trimright $cell \n}] \
        [lrange $lines 1 end]] \n]\n
}
