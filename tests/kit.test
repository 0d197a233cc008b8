# Specification corners and model lines

source [file join [file dirname [info script]] common.tcl]

set library [file join $cases kit lib models.lib.spice]
set parts [file join $cases kit lib parts]

# Return a kit that reads its corners from a case file and its models from the case library
proc case_kit {limits {library ""}} {
    if {$library eq ""} {
        set library $::library
    }
    dict create name nokit limits [file join tests cases kit $limits] \
        spice [dict create family sky130 library $library init {}]
}

# Return a corner of the case library's kind
proc corner {process {res typ}} {
    dict create name case process $process vdd 1.8 temp 27 res $res cap $res hbt typ params {}
}

# Read the corners of a limits file
test kit-corners {the case file holds tt and ss_cold in order, with the passive corners filled in} -body {
    set corners [sourb::kit::corners [case_kit corners.toml]]
    lmap corner $corners {
        list [dict get $corner name] [dict get $corner process] [dict get $corner temp] \
            [dict get $corner res] [dict get $corner cap] [dict get $corner hbt]
    }
} -result {{tt tt 27 typ typ typ} {ss_cold ss -40 high high typ}}

test kit-corner-params {the tt corner carries vdd_min 1.62 and vdd_max 1.98 as parameters} -body {
    dict get [sourb::kit::named [case_kit corners.toml] tt] params
} -result {vdd_min 1.62 vdd_max 1.98}

test kit-corners-specification {the SKY130 specification has five corners, tt at 27 C first} -body {
    set corners [sourb::kit::corners [sourb::kit::load sky130]]
    list [llength $corners] [dict get [lindex $corners 0] name] [dict get [lindex $corners 0] temp]
} -result {5 tt 27}

foreach {file message} {
    corner_no_temp.toml {*corner_no_temp.toml:1: the corner has no temp}
    corner_garbled.toml {*corner_garbled.toml:4: '1.8 V' is not a string, a number or a table of numbers}
    corner_unknown_key.toml {*corner_unknown_key.toml:6: corner key 'voltage' is not known to the tool}
    corner_bad_process.toml {*process 'typical' is not one of tt ss ff sf fs}
    no_corner.toml {*no_corner.toml holds no \[\[corner\]\] entry}
    missing.toml {limits file */missing.toml is missing}
} {
    test kit-corners-[file rootname $file] "the limits file $file fails" -body {
        failure {sourb::kit::corners [case_kit $file]}
    } -match glob -result $message
}

test kit-named-missing {a corner the specification lacks fails by name} -body {
    failure {sourb::kit::named [case_kit corners.toml] ff_hot}
} -match glob -result {the specification of nokit has no corner 'ff_hot'}

# Write out a library section
test kit-section-tt {the tt section keeps its .param and writes the nested call out with whole paths} -body {
    sourb::kit::models [case_kit corners.toml] [corner tt]
} -result [list ".param switch=0" ".include $parts/devices_nom.spice" \
    ".include $parts/parameters_res_nom.spice" ".include $parts/res_typical__cap_typical.spice"]

test kit-section-mismatch {the mismatch section of tt is tt_mm, with the switch on} -body {
    sourb::kit::models [case_kit corners.toml] [corner tt] 1
} -result [list ".param switch=1" ".include $parts/devices_nom.spice"]

test kit-section-passive {a high passive corner swaps the resistor and capacitor files of tt} -body {
    lrange [sourb::kit::models [case_kit corners.toml] [corner tt high]] 2 3
} -result [list ".include $parts/parameters_res_high.spice" ".include $parts/res_high__cap_high.spice"]

test kit-section-no-passive {a passive corner on a section without res_nom fails} -body {
    failure {sourb::kit::models [case_kit corners.toml] [corner ss low]}
} -match glob -result {section ss of * names no passive corner to replace}

test kit-section-missing {a process the library lacks fails} -body {
    failure {sourb::kit::models [case_kit corners.toml] [corner ff]}
} -match glob -result {* has no section 'ff'}

test kit-section-unclosed {a section without .endl fails} -body {
    failure {sourb::kit::models [case_kit corners.toml [file join $cases kit lib unclosed.lib.spice]] [corner tt]}
} -match glob -result {section 'tt' of * has no .endl}

test kit-section-no-library {a missing library fails} -body {
    failure {sourb::kit::models [case_kit corners.toml [file join $cases kit lib none.lib.spice]] [corner tt]}
} -match glob -result {model library */none.lib.spice is missing}

# Load the SKY130 models as signoff does
set sky130 [sourb::kit::load sky130]
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]

test kit-sky130-tt {tt loads five switches and thirteen files of the continuous set, every one present} -body {
    set lines [sourb::kit::models $sky130 [sourb::kit::named $sky130 tt]]
    set includes [lsearch -all -inline $lines .include*]
    list [llength [lsearch -all -inline $lines .param*]] [llength $includes] \
        [llength [lmap line $includes {if {[file exists [lindex $line 1]]} {set line} else continue}]]
} -result {5 13 13}

test kit-sky130-ss-cold {ss_cold_lowv loads the ss devices with the high resistor and capacitor files} -body {
    set lines [sourb::kit::models $sky130 [sourb::kit::named $sky130 ss_cold_lowv]]
    lmap line [lsearch -all -inline $lines .include*] {
        if {[regexp {parameters_(fet|res|cap)_|rescap/} $line]} {
            string range [lindex $line 1] [string length $combined]+1 end
        } else continue
    }
} -result {continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice continuous/parameters_cap_high.spice rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice}

test kit-sky130-mismatch {the mismatch models of tt set MC_MM_SWITCH=1} -body {
    lindex [sourb::kit::models $sky130 [sourb::kit::named $sky130 tt] 1] 0
} -result {.param MC_MM_SWITCH=1}

test kit-sg13g2-tt {the SG13G2 typical corner calls six corner libraries and the bond pad} -body {
    set kit [sourb::kit::load sg13g2]
    lmap line [sourb::kit::models $kit [sourb::kit::named $kit tt]] {
        lrange [split [lindex $line 1] /] end end
    }
} -result {cornerMOSlv.lib cornerMOShv.lib cornerRES.lib cornerCAP.lib cornerHBT.lib cornerDIO.lib sg13g2_bondpad.lib}

test kit-family-unknown {a model family the tool does not know fails} -body {
    set kit [dict create name nokit spice {family nokit}]
    failure {sourb::kit::models $kit [corner tt]}
} -result {model family 'nokit' is not sky130 or ihp}

test kit-init {the SKY130 .spiceinit sets the hsa compatibility mode} -body {
    lindex [sourb::kit::init $sky130] 0
} -result {set ngbehavior=hsa}

# Hold a finite number within 1e300 either way
foreach {label text expected} {
    inside-high 9.99e299 1
    past-high 1e300 0
    inside-low -9.99e299 1
    past-low -1e300 0
} {
    test kit-finite-$label "a value of $text is [expr {$expected ? "finite" : "not finite"}]" -body {
        sourb::finite $text
    } -result $expected
}

# Read the upper bound of a spec row
test kit-spec-max {the area row of the case file has max 40000, read past the rows before it} -body {
    sourb::kit::spec_max [case_kit spec_rows.toml] area
} -result 40000

test kit-spec-max-sky130 {the SKY130 specification holds the 40000 um2 area row} -body {
    sourb::kit::spec_max [sourb::kit::load sky130] area
} -result 40000

foreach {name pattern} {
    psrr {*spec_rows.toml:*: the spec row psrr has no numeric max}
    twice {*holds 2 spec rows named twice, not one}
    nothing {*holds 0 spec rows named nothing, not one}
    garbled {*spec_rows.toml:*: the spec row garbled has no numeric max}
} {
    test kit-spec-max-$name "the spec row $name fails" -body {
        failure {sourb::kit::spec_max [case_kit spec_rows.toml] $name}
    } -match glob -result $pattern
}

test kit-spec-max-missing {a missing limits file fails} -body {
    failure {sourb::kit::spec_max [case_kit missing.toml] area}
} -match glob -result {limits file */missing.toml is missing}

cleanupTests
