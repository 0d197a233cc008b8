# gm/ID tables

source [file join [file dirname [info script]] common.tcl]

set kit [sourb::kit::load sky130]
set settings [sourb::gmid::settings $kit]
set tt [sourb::kit::named $kit tt]
set work [makeDirectory work]

# Return the drain current of a long-channel device, interpolating weak and strong
# inversion, with a linear VDS term: n 1.3, VT 0.5 V, beta 100 uA/V2
proc model {vgs vds} {
    set thermal 0.025852
    set n 1.3
    set x [expr {($vgs - 0.5) / (2 * $n * $thermal)}]
    set soft [expr {$x > 30 ? $x : log(1 + exp($x))}]
    return [expr {2 * $n * 1e-4 * $thermal ** 2 * $soft ** 2 * (1 + 0.05 * $vds)}]
}

# Write the sweep files of a run folder in wrdata form from the model above, one a VDS with
# the currents a step below and above it
proc synthetic {folder {points ""}} {
    file mkdir $folder
    set grid [sourb::gmid::grid $::settings]
    if {$points ne ""} {
        set grid [lrange $grid 0 $points-1]
    }
    set index 0
    foreach {below vds above} [sourb::gmid::drains $::settings] {
        set lines [list " v-sweep dc2.i(vs) dc2.v(s) dc2.@m.x0.msky130_fd_pr__nfet_01v8\[vdsat\] dc1.i(vs) dc3.i(vs)"]
        foreach vgs $grid {
            lappend lines [format " %.10e %.10e %.10e %.10e %.10e %.10e" $vgs [model $vgs $vds] 0.0 0.1 \
                [model $vgs $below] [model $vgs $above]]
        }
        sourb::write [file join $folder sweep$index.dat] [join $lines \n]\n
        incr index
    }
}

# Return the header of a table of the synthetic device
proc header {{length 1}} {
    dict create command test device nfet_01v8 model sky130_fd_pr__nfet_01v8 width 4 length $length \
        stack 1 corner tt process tt temp 27 vgs [dict get $::settings vgs] vds [dict get $::settings vds]
}

# Write a table of the synthetic device, edited by a script on its rows, and return its file
proc synthetic_table {name {edit {}}} {
    set run [file join $::work $name]
    synthetic $run
    set rows [sourb::gmid::rows $::settings $run 4]
    if {$edit ne ""} {
        set rows [lmap row $rows {apply [list row $edit] $row}]
    }
    set file [file join $::work $name.tab]
    sourb::gmid::write $file [header] $rows
    return $file
}

# Replace a table's text by a script on its text
proc edit_table {file name script} {
    set text [apply [list text $script] [sourb::text $file table]]
    set copy [file join $::work $name.tab]
    sourb::write $copy $text
    return $copy
}

# Run the sweeps of some devices at one corner through the job list and return their tables.
# Only the VDS of 0.2 and 0.9 V are swept, because the budget and the model check read
# nothing else and the whole grid would triple the run.
proc real_tables {device lengths corner name} {
    set kit $::kit
    dict set kit gmid vds {0.2 0.9}
    set settings [sourb::gmid::settings $kit]
    set base [file join $::work $name]
    set folders {}
    foreach length $lengths {
        set folder [sourb::gmid::name $device $length [dict get $corner name]]
        sourb::spice::prepare [file join $base $folder] \
            [sourb::gmid::deck $kit $device $length $corner] [sourb::kit::init $kit]
        lappend folders $folder
    }
    sourb::spice::batch $base $folders $name
    set tables [dict create]
    foreach length $lengths folder $folders {
        set header [dict merge [header $length] [dict create device $device vds {0.2 0.9} \
            stack [sourb::gmid::stack $settings $length] corner [dict get $corner name] temp [dict get $corner temp]]]
        set file [file join $base $folder.tab]
        sourb::gmid::write $file $header [sourb::gmid::rows $settings [file join $base $folder] 4]
        dict set tables $file [sourb::gmid::read $file]
    }
    return $tables
}

# Units and names
test gmid-stack "L beyond the 20 um unit is a whole stack of units" -body {
    list [sourb::gmid::stack $settings 8] [sourb::gmid::stack $settings 20] \
        [sourb::gmid::stack $settings 40] [sourb::gmid::stack $settings 60] \
        [failure {sourb::gmid::stack $settings 30}]
} -result {1 1 2 3 {L = 30 um is longer than the 20 um unit and not a whole number of units}}

# Hold a stack within 1e-9 um of whole units, both ways
foreach {label length result} {
    inside-high 40.0000000009 2
    past-high 40.0000000011 {L = 40.0000000011 um is longer than the 20 um unit and not a whole number of units}
    inside-low 39.9999999991 2
    past-low 39.9999999989 {L = 39.9999999989 um is longer than the 20 um unit and not a whole number of units}
} {
    test gmid-stack-$label "L of $length um is [expr {[string is integer $result] ? "two units" : "no whole stack"}]" -body {
        catch {sourb::gmid::stack $settings $length} count
        set count
    } -result $result
}

test gmid-lengths "the kit's L range starts at 0.5 um and reaches 40 um or more" -body {
    set lengths [dict get $settings lengths]
    list [lindex $lengths 0] [expr {[lindex $lengths end] >= 40}]
} -result {0.5 1}

test gmid-deck-stack "a 40 um pfet deck stacks two 20 um units at negative bias, with the corner's models" -body {
    set deck [sourb::gmid::deck $kit pfet_01v8 40 [sourb::kit::named $kit ss_cold_lowv]]
    set count [llength [dict get $settings vds]]
    list [regexp -all -line {^x[01] \S+ g \S+ 0 sky130_fd_pr__pfet_01v8 w=4 l=20$} $deck] \
        [regexp -line {^\.temp -40$} $deck] [regexp -line {^\.lib} $deck] \
        [regexp {parameters_fet_ss\.spice} $deck] [expr {[regexp -all {wrdata} $deck] == $count}] \
        [expr {[regexp -all -line {^dc vg 0 -1\.8 -0\.005$} $deck] == 3 * $count}] \
        [regexp -line {^alter vd dc = -0\.9$} $deck]
} -result {2 1 0 1 1 1 1}

test gmid-deck-plots "each VDS writes its own centre sweep and the sweeps a step below and above it" -body {
    set deck [sourb::gmid::deck $kit nfet_01v8 1 $tt]
    set lines [split $deck \n]
    set index [lsearch -exact $lines "alter vd dc = 0.9"]
    set position [lsearch -exact [dict get $settings vds] 0.9]
    set first [expr {3 * $position + 1}]
    list [lindex $lines $index-2] [lindex $lines $index+2] \
        [string equal [lindex $lines $index+4] [format "wrdata sweep%d.dat dc%d.i(vs) dc%d.v(s) dc%d.@m.x0.msky130_fd_pr__nfet_01v8\[vdsat\] dc%d.i(vs) dc%d.i(vs)" \
            $position [expr {$first + 1}] [expr {$first + 1}] [expr {$first + 1}] $first [expr {$first + 2}]]]
} -result {{alter vd dc = 0.89} {alter vd dc = 0.91} 1}

test gmid-grid "the kit's VDS grid holds the sizing's 0.2 and 0.9 V, from 0.1 V up in steps of 0.05 V to 0.4 V" -body {
    set grid [dict get $settings vds]
    list [expr {[lsearch -exact -real $grid 0.2] >= 0}] [expr {[lsearch -exact -real $grid 0.9] >= 0}] \
        [lrange $grid 0 6] [expr {[lsort -real $grid] eq $grid}] [dict get $settings listed]
} -result {1 1 {0.1 0.15 0.2 0.25 0.3 0.35 0.4} 1 0.9}

test gmid-jobs "the job list holds every device, L and corner once" -body {
    set jobs [sourb::gmid::jobs $kit]
    set folders [lmap job $jobs {lindex $job 0}]
    list [llength $jobs] [llength [lsort -unique $folders]] [lindex $folders 0]
} -result {165 165 gmid/run/nfet_01v8_l0.5_tt}

# Derivatives against the synthetic device
test gmid-rows-hand "gm/ID, gds/ID and Vdsat of a synthetic sweep match the hand values" -body {
    set run [file join $work hand]
    synthetic $run
    set rows [lsearch -all -inline -exact -index 0 -real [sourb::gmid::rows $settings $run 4] 0.2]

    # Deep weak inversion: gm/ID tends to 1/(n UT), gds/ID is 0.05/(1 + 0.05 VDS)
    set weak [lsearch -inline -exact -index 1 -real $rows 0.2]
    set strong [lsearch -inline -exact -index 1 -real $rows 1.5]
    set weak_hand [expr {1 / (1.3 * 0.025852)}]
    set strong_hand [expr {2 / (1.5 - 0.5) * (1 - exp(-(1.5 - 0.5) / (2 * 1.3 * 0.025852)))}]
    list [expr {abs([lindex $weak 3] / $weak_hand - 1) < 0.005}] \
        [expr {abs([lindex $strong 3] / $strong_hand - 1) < 0.005}] \
        [expr {abs([lindex $strong 4] - 0.05 / 1.01) < 1e-4}] \
        [expr {abs([lindex $strong 2] - [model 1.5 0.2] / 4) < 1e-12}] [lindex $strong 5]
} -result {1 1 1 1 0.1}

test gmid-second-pass "the synthetic table agrees with its second source at both VDS" -body {
    set table [sourb::gmid::read [synthetic_table good]]
    set figures [sourb::gmid::second $table 0.9]
    list [dict get [sourb::gmid::second $table 0.2] problems] [dict get $figures problems] \
        [expr {abs([dict get $figures n] - 1.3) < 0.03}]
} -result {{} {} 1}

test gmid-second-double "a gm/ID column written twice too large disagrees with the slope of ln ID" -body {
    set table [sourb::gmid::read [synthetic_table double {lset row 3 [expr {2 * [lindex $row 3]}]; set row}]]
    set problems [dict get [sourb::gmid::second $table 0.9] problems]
    list [llength $problems] [regexp {from the slope of ln ID} [lindex $problems 0]]
} -result {2 1}

test gmid-second-half "a gm/ID column written half too small disagrees in weak inversion" -body {
    set table [sourb::gmid::read [synthetic_table half {lset row 3 [expr {0.5 * [lindex $row 3]}]; set row}]]
    set problems [dict get [sourb::gmid::second $table 0.2] problems]
    regexp {1/\(n UT\)} [lindex $problems end]
} -result 1

test gmid-swapped "a table written with VGS and ID/W swapped fails on its grid" -body {
    set file [synthetic_table swapped {lassign $row vds vgs id_w; lset row 1 $id_w; lset row 2 $vgs; set row}]
    failure {sourb::gmid::read $file}
} -match glob -result {*swapped.tab has no positive ID/W at VGS 0.0000 V, VDS = 0.1 V}

test gmid-swapped-second "rows with VGS and ID/W swapped disagree with the second source" -body {
    set table [sourb::gmid::read [synthetic_table base]]
    set sweeps [dict get $table sweeps]
    dict for {vds rows} $sweeps {
        dict set sweeps $vds [lmap row $rows {lassign $row vds vgs id_w; lreplace $row 1 2 $id_w $vgs}]
    }
    dict set table sweeps $sweeps
    set problems [dict get [sourb::gmid::second $table 0.9] problems]
    list [llength $problems] [regexp {from the slope of ln ID} [lindex $problems 0]] [regexp {outside 1 to 2} [lindex $problems 1]]
} -result {2 1 1}

# Return the synthetic table with the gm/ID of the two rows about gm/ID 10 at VDS 0.9 V
# set 0.4 /V either side of a mean of a factor times the slope of ln ID between them
proc slope_table {factor} {
    set table [sourb::gmid::read [synthetic_table slope]]
    set rows [sourb::gmid::sweep $table 0.9]
    set point [dict get [sourb::gmid::at $table 0.9 10] vgs]
    set index [lsearch -real -sorted -bisect [lmap row $rows {lindex $row 1}] $point]
    lassign [lindex $rows $index] - vgs_a id_a
    lassign [lindex $rows $index+1] - vgs_b id_b
    set mean [expr {$factor * log($id_b / $id_a) / ($vgs_b - $vgs_a)}]
    lset rows $index 3 [expr {$mean + 0.4}]
    lset rows $index+1 3 [expr {$mean - 0.4}]
    dict set table sweeps 0.9 $rows
    return $table
}

# Hold gm/ID within 2% of the slope of ln ID, both ways
foreach {label factor result} {
    inside-high 1.0199 {}
    past-high 1.0201 {gm/ID 10.244 /V at VGS 0.680 V against 10.042 /V from the slope of ln ID}
    inside-low 0.9801 {}
    past-low 0.9799 {gm/ID 9.840 /V at VGS 0.680 V against 10.042 /V from the slope of ln ID}
} {
    test gmid-second-slope-$label "gm/ID $factor times the slope of ln ID at VGS 0.680 V gives [llength $result] problem" -body {
        set table [slope_table $factor]
        set problems [dict get [sourb::gmid::second $table 0.9] problems]
        puts "gmid: gm/ID at $factor times the slope of ln ID gives {$problems}"
        string map [list "[dict get $table file]: " ""] $problems
    } -result [expr {[llength $result] ? [list $result] : {}}]
}

# Return the synthetic table at VDS 0.9 V with VGS stretched by a factor and gm/ID shrunk by
# it, a device whose n is the factor times the clean one
proc stretched {factor} {
    set table [sourb::gmid::read [synthetic_table stretched]]
    set rows [lmap row [sourb::gmid::sweep $table 0.9] {
        lassign $row vds vgs id_w gm_id
        lreplace $row 1 3 [expr {$factor * $vgs}] $id_w [expr {$gm_id / $factor}]
    }]
    dict set table sweeps 0.9 $rows
    return $table
}

# Hold n within 1 to 2
foreach {label n result} {
    inside-high 1.9999 {}
    past-high 2.0001 {subthreshold slope 119.1 mV/decade gives n = 2.00, outside 1 to 2}
    inside-low 1.0001 {}
    past-low 0.9999 {subthreshold slope 59.6 mV/decade gives n = 1.00, outside 1 to 2}
} {
    test gmid-second-n-$label "a subthreshold slope that gives n = $n gives [llength $result] problem" -body {
        set clean [dict get [sourb::gmid::second [sourb::gmid::read [synthetic_table base]] 0.9] n]
        set table [stretched [expr {$n / $clean}]]
        set figures [sourb::gmid::second $table 0.9]
        puts [format "gmid: n %.4f from the clean %.4f" [dict get $figures n] $clean]
        string map [list "[dict get $table file]: " ""] [dict get $figures problems]
    } -result [expr {[llength $result] ? [list $result] : {}}]
}

# Return the synthetic table at VDS 0.9 V with every gm/ID above 15 /V, the weak-inversion
# rows, scaled by a factor
proc weak_table {factor} {
    set table [sourb::gmid::read [synthetic_table weak]]
    set rows [lmap row [sourb::gmid::sweep $table 0.9] {
        if {[lindex $row 3] > 15} {
            lset row 3 [expr {$factor * [lindex $row 3]}]
        }
        set row
    }]
    dict set table sweeps 0.9 $rows
    return $table
}

# Hold the weak-inversion gm/ID within 3% of 1/(n UT), both ways
foreach {label ratio result} {
    inside-high 1.0299 {}
    past-high 1.0301 {gm/ID 30.57 /V in weak inversion against 1/(n UT) = 29.68 /V with n = 1.303}
    inside-low 0.9701 {}
    past-low 0.9699 {gm/ID 28.78 /V in weak inversion against 1/(n UT) = 29.68 /V with n = 1.303}
} {
    test gmid-second-weak-$label "a weak-inversion gm/ID $ratio times 1/(n UT) gives [llength $result] problem" -body {
        set clean [sourb::gmid::second [sourb::gmid::read [synthetic_table base]] 0.9]
        set table [weak_table [expr {$ratio / ([dict get $clean table_weak] / [dict get $clean weak])}]]
        set figures [sourb::gmid::second $table 0.9]
        puts [format "gmid: weak-inversion gm/ID %.4f times 1/(n UT)" [expr {[dict get $figures table_weak] / [dict get $figures weak]}]]
        string map [list "[dict get $table file]: " ""] [dict get $figures problems]
    } -result [expr {[llength $result] ? [list $result] : {}}]
}

# Broken inputs
test gmid-missing "a missing table fails naming it" -body {
    failure {sourb::gmid::read [file join $work nothing.tab]}
} -match glob -result {gm/ID table */nothing.tab is missing}

test gmid-garbled "a garbled number fails with its line" -body {
    set file [edit_table [synthetic_table base] garbled {regsub {\n0\.900 0\.5000 \S+} $text "\n0.900 0.5000 1.2e-6x"}]
    failure {sourb::gmid::read $file}
} -match glob -result {*garbled.tab:*: '1.2e-6x' is not a finite number}

test gmid-truncated-table "a table missing its last rows fails on the count of its grid" -body {
    set file [edit_table [synthetic_table base] truncated {join [lrange [split $text \n] 0 end-11] \n}]
    string map [list [lindex [dict get $settings vds] end] LAST] [failure {sourb::gmid::read $file}]
} -match glob -result {*truncated.tab holds 351 points at VDS = LAST V, not the 361 of its VGS grid}

test gmid-no-header "a table without its corner line fails" -body {
    set file [edit_table [synthetic_table base] headless {regsub {# corner: tt\n} $text ""}]
    failure {sourb::gmid::read $file}
} -match glob -result {*headless.tab has no 'corner' line in its header}

test gmid-truncated-sweep "a sweep that stopped early fails naming its file" -body {
    set run [file join $work short]
    synthetic $run 200
    failure {sourb::gmid::rows $settings $run 4}
} -match glob -result {*short/sweep0.dat holds 200 points, not the 361 of the VGS grid}

test gmid-missing-sweep "a run folder without its sweeps fails" -body {
    set run [file join $work empty]
    file mkdir $run
    failure {sourb::gmid::rows $settings $run 4}
} -match glob -result {sweep file */empty/sweep0.dat is missing}

test gmid-sweep-columns "a sweep file in the old four-column form fails on its header" -body {
    set run [file join $work four]
    synthetic $run
    set file [file join $run sweep0.dat]
    set lines [split [string trim [sourb::text $file sweep]] \n]
    sourb::write $file [join [lmap line $lines {join [lrange $line 0 3]}] \n]\n
    failure {sourb::gmid::read_sweep $file 361}
} -match glob -result {*four/sweep0.dat: the wrdata header 'v-sweep dc2.i(vs) dc2.v(s) dc2.@m.x0.msky130_fd_pr__nfet_01v8\[vdsat\]' does not name six columns}

test gmid-sweep-garbled "a garbled or infinite number in a sweep fails with its line" -body {
    set run [file join $work bad_sweep]
    synthetic $run
    set file [file join $run sweep1.dat]
    set text [sourb::text $file sweep]
    sourb::write $file [regsub {(\n[^\n]*\n[^\n]*\n\s*\S+\s+)(\S+)} $text {\1\2x}]
    set garbled [failure {sourb::gmid::rows $settings $run 4}]
    sourb::write $file [regsub {(\n[^\n]*\n[^\n]*\n\s*\S+\s+\S+\s+)(\S+)} $text {\11e999}]
    list $garbled [failure {sourb::gmid::rows $settings $run 4}]
} -match glob -result {{*bad_sweep/sweep1.dat:4: '*x' is not a finite number} {*bad_sweep/sweep1.dat:4: '1e999' is not a finite number}}

test gmid-sweep-short-line "a sweep line with five numbers fails with its line" -body {
    set run [file join $work short_line]
    synthetic $run
    set file [file join $run sweep2.dat]
    set lines [split [string trimright [sourb::text $file sweep] \n] \n]
    lset lines 10 [lrange [lindex $lines 10] 0 4]
    sourb::write $file [join $lines \n]\n
    failure {sourb::gmid::rows $settings $run 4}
} -match glob -result {*short_line/sweep2.dat:11: '* * * * *' does not hold 6 numbers}

# Hold every number of a sweep within 1e300 either way
foreach {label field} {inside-high 9.99e299 past-high 1e300 inside-low -9.99e299 past-low -1e300} {
    test gmid-numbers-$label "a sweep field of $field [expr {[string match inside* $label] ? "reads" : "fails"}]" -body {
        catch {sourb::gmid::numbers sweep.dat 2 [list "0.5 $field"] 2} rows
        set rows
    } -result [expr {[string match inside* $label] ? [list [list 0.5 $field]] : "sweep.dat:2: '$field' is not a finite number"}]
}

# Hold the VGS of a sweep row within 1e-6 V of its grid, both ways
foreach {label text vgs} {
    inside-high 5.0000090000e-01 0.5000009
    past-high 5.0000110000e-01 0.5000011
    inside-low 4.9999910000e-01 0.4999991
    past-low 4.9999890000e-01 0.4999989
} {
    test gmid-rows-vgs-$label "a sweep row at VGS $vgs V where 0.5 V belongs [expr {[string match inside* $label] ? "reads" : "fails"}]" -body {
        set run [file join $work rows_$label]
        synthetic $run
        set file [file join $run sweep0.dat]
        set lines [split [string trimright [sourb::text $file sweep] \n] \n]
        lset lines 101 [lreplace [lindex $lines 101] 0 0 $text]
        sourb::write $file [join $lines \n]\n
        if {[catch {sourb::gmid::rows $settings $run 4} rows]} {
            return $rows
        }
        llength $rows
    } -match glob -result [expr {[string match inside* $label] ? 361 * [llength [dict get $settings vds]] \
        : "*rows_$label/sweep0.dat has VGS $vgs V where 0.5 V belongs"}]
}

# Hold the VGS of a table row within 1e-6 V of its grid, both ways
foreach {label vgs} {inside-high 0.5000009 past-high 0.5000011 inside-low 0.4999991 past-low 0.4999989} {
    test gmid-read-vgs-$label "a table row at VGS $vgs V where 0.5 V belongs [expr {[string match inside* $label] ? "reads" : "fails"}]" -body {
        set file [file join $work read_$label.tab]
        sourb::write $file [string map [list "\n0.900 0.5000 " "\n0.900 $vgs "] [sourb::text [synthetic_table base] table]]
        if {[catch {sourb::gmid::read $file} table]} {
            return $table
        }
        llength [dict keys [dict get $table sweeps]]
    } -match glob -result [expr {[string match inside* $label] ? [llength [dict get $settings vds]] \
        : "*read_$label.tab has VGS $vgs V at VDS = 0.9 V where 0.5 V belongs"}]
}

# Match a VDS to its sweep within 1e-9 V, both ways
foreach {label vds result} {
    inside-high 0.9000000009 0.5000
    past-high 0.9000000011 {*base.tab has no sweep at VDS = 0.9000000011 V}
    inside-low 0.8999999991 0.5000
    past-low 0.8999999989 {*base.tab has no sweep at VDS = 0.8999999989 V}
} {
    test gmid-sweep-vds-$label "VDS $vds V [expr {[string match inside* $label] ? "reads" : "does not read"}] the sweep at 0.9 V" -body {
        set table [sourb::gmid::read [synthetic_table base]]
        if {[catch {sourb::gmid::sweep $table $vds} rows]} {
            return $rows
        }
        lindex $rows 100 1
    } -match glob -result $result
}

# Tables from run folders
proc run_folder {base device length} {
    set run [file join $base gmid run [sourb::gmid::name $device $length tt]]
    synthetic $run
    sourb::write [file join $run output.txt] "sweeps = [llength [dict get $::settings vds]]\n"
    return $run
}

test gmid-convert "two run folders turn into tables that read back" -body {
    set base [file join $work convert]
    run_folder $base nfet_01v8 1
    run_folder $base nfet_01v8 2
    set problems [sourb::gmid::convert $kit $base test [list [list nfet_01v8 1 $tt] [list nfet_01v8 2 $tt]]]
    set table [sourb::gmid::read [file join $base gmid nfet_01v8_l2_tt.tab]]
    list $problems [dict get $table header length] [llength [dict keys [dict get $table sweeps]]]
} -result [list {} 2 [llength [dict get $settings vds]]]

test gmid-convert-failing "a garbled sweep fails the step naming the sweep" -body {
    set base [file join $work convert_bad]
    run_folder $base nfet_01v8 1
    set run [run_folder $base nfet_01v8 2]
    sourb::write [file join $run sweep3.dat] "garbled\n"
    failure {sourb::gmid::convert $kit $base test [list [list nfet_01v8 1 $tt] [list nfet_01v8 2 $tt]]}
} -match glob -result {*convert_bad/gmid/run/nfet_01v8_l2_tt/sweep3.dat does not begin with the wrdata header}

test gmid-nokit "the kit name nokit fails, and so does a kit without a gmid section" -body {
    list [failure {sourb::kit::load nokit}] \
        [failure {sourb::gmid::settings [dict create name nokit]}]
} -match glob -result {{unknown kit 'nokit': no kits/nokit.tcl*} {kit nokit has no gmid section}}

# Peak and target
test gmid-peak-order "the gm/ID peak is found whether it comes first or last" -body {
    set rising {{0.9 0.1 1e-9 20} {0.9 0.2 1e-9 25} {0.9 0.3 1e-9 30}}
    set falling [lreverse $rising]
    list [sourb::gmid::peak $rising] [sourb::gmid::peak $falling] \
        [failure {sourb::gmid::peak {{0.9 0.1 1e-15 40}}}]
} -result {2 0 {no row reaches ID/W of 1e-12 A/um}}

test gmid-target-unreached "a gm/ID above the table's peak fails" -body {
    set table [sourb::gmid::read [synthetic_table base]]
    failure {sourb::gmid::at $table 0.9 40}
} -match glob -result {*never reaches gm/ID = 40 /V at VDS = 0.9 V}

# The kit's own devices
test gmid-model-gm "gm/ID of an nfet_01v8 table agrees within 1% with the model's own gm and id at one point" -body {
    set tables [real_tables nfet_01v8 1 $tt second]
    set table [lindex [dict values $tables] 0]
    set row [lsearch -inline -exact -index 1 -real [sourb::gmid::sweep $table 0.9] 0.6]
    set deck [join [list "* SOURB gm/ID second source" {*}[sourb::kit::models $kit $tt] ".temp 27" \
        "vg g 0 0.6" "vd d 0 0.9" "x0 d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1" \
        ".control" "op" "let model_gm_id = @m.x0.msky130_fd_pr__nfet_01v8\[gm\] / @m.x0.msky130_fd_pr__nfet_01v8\[id\]" \
        "print model_gm_id" "quit" ".endc" ".end"] \n]\n
    set values [sourb::spice::run [file join $work model] $deck model_gm_id [sourb::kit::init $kit]]
    set ratio [expr {[lindex $row 3] / [dict get $values model_gm_id]}]
    expr {abs($ratio - 1) < 0.01 ? "agrees" : "table [lindex $row 3] against model [dict get $values model_gm_id]"}
} -result agrees

test gmid-budget-reached "the pfet tables at tt reach every mirror area of the budget at gm/ID of 8 (DR-12)" -body {
    set tables [real_tables pfet_01v8 [dict get $settings lengths] $tt budget]
    lassign [sourb::gmid::reach $kit $tables] lines short
    puts [join $lines \n]
    list [llength $lines] $short
} -result {3 {}}

test gmid-budget-short "pfet tables that stop at L = 8 um fall short of the mirror areas" -body {
    set tables [real_tables pfet_01v8 {0.5 1 2 4 8} $tt short]
    lassign [sourb::gmid::reach $kit $tables] lines short
    list [llength $short] [regexp {mp1_mp2 needs 1300 um2 at gm/ID 8 and 2 uA, but the pfet_01v8 tables stop at L = 8 um} [lindex $short 0]]
} -result {3 1}

test gmid-failed-job "a sweep whose model is unknown fails the job list naming its deck" -body {
    set base [file join $work failing]
    set deck [string map {sky130_fd_pr__nfet_01v8 nokit_nfet} [sourb::gmid::deck $kit nfet_01v8 1 $tt]]
    sourb::spice::prepare [file join $base bad] $deck [sourb::kit::init $kit]
    set message [failure {sourb::spice::batch $base bad failing}]
    list [regexp {1 of 1 ngspice jobs} $message] [regexp {failing/bad/deck.sp} $message]
} -result {1 1}

cleanupTests
