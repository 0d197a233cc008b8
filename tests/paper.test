# Paper figures

source [file join [file dirname [info script]] common.tcl]

# Return the computed column of the figures, each to the decimals of a format
proc column {kq formats} {
    lmap row [lrange [sourb::paper::figures $kq] 0 [llength $formats]-1] format $formats {
        format $format [lindex $row 2]
    }
}

# Return the lines of a report that end in a verdict
proc verdicts {report verdict} {
    lsearch -all -inline [split $report \n] "* $verdict"
}

test paper-run {the run passes with 8 figures that agree and 2 compared only} -body {
    set report [sourb::paper::run]
    list [llength [verdicts $report agrees]] [llength [verdicts $report "compared only"]] \
        [llength [verdicts $report DISAGREES]]
} -result {8 2 0}

foreach {name printed} {
    {intercept at 0 K, m = 1} 1.234
    {slope at Tr, m = 1} 1.780
    {intercept at 0 K, m = 0} 1.260
    {slope at Tr, m = 0} 1.867
    {intercept at 0 K, m = -1} 1.286
    {slope at Tr, m = -1} 1.953
    {(eta - 1)/eta at eta = 3.5} 0.7143
    {worst-case deviation, A = 15} 27.5
} {
    test paper-line-$printed "the report shows $name against $printed and agrees" -body {
        llength [lsearch -all [verdicts [sourb::paper::run] agrees] "$name * $printed  agrees"]
    } -result 1
}

foreach {name printed} {{worst-case TC, example 1} 74 {TC of a 0.2% A2 error, example 3} 7} {
    test paper-line-$printed "the report shows $name against $printed, compared only" -body {
        llength [lsearch -all [verdicts [sourb::paper::run] "compared only"] "$name * $printed  compared only"]
    } -result 1
}

test paper-rounded-column {the 26 mV column rounds to the printed figures} -body {
    column $sourb::paper::rounded {%.3f %.3f %.3f %.3f %.3f %.3f %.4f %.1f}
} -result {1.234 1.780 1.260 1.867 1.286 1.953 0.7143 27.5}

test paper-exact-column {the exact column gives 1.2336 1.2594 1.2853 V and 1.7785 1.8647 1.9509 mV/K} -body {
    column $sourb::model::kq {%.4f %.4f %.4f %.4f %.4f %.4f}
} -result {1.2336 1.7785 1.2594 1.8647 1.2853 1.9509}

test paper-printed-column {every row carries the figure printed in the paper} -body {
    lmap row [sourb::paper::figures $sourb::paper::rounded] {lindex $row 3}
} -result {1.234 1.780 1.260 1.867 1.286 1.953 0.7143 27.5 74 7}

# Check half a unit of the last digit on both sides
foreach {value printed expected} {
    1.2344999 1.234 1
    1.2345001 1.234 0
    1.2335001 1.234 1
    1.2334999 1.234 0
    27.549999 27.5 1
    27.550001 27.5 0
    27.450001 27.5 1
    27.449999 27.5 0
    74.49 74 1
    74.51 74 0
    73.51 74 1
    73.49 74 0
} {
    test paper-agrees-$value-$printed "$value against a printed $printed gives $expected" -body {
        sourb::paper::agrees $value $printed
    } -result $expected
}

foreach {label text} {nan nan inf inf minus-inf -inf garbled 1.2.3 empty {} word abc} {
    test paper-agrees-value-$label "a computed value of '$text' fails" -body {
        failure {sourb::paper::agrees $text 1.234}
    } -result "computed value '$text' is not a decimal number"

    test paper-agrees-printed-$label "a printed figure of '$text' fails" -body {
        failure {sourb::paper::agrees 1.234 $text}
    } -result "printed figure '$text' is not a decimal number"
}

test paper-agrees-exponent {a printed figure with an exponent fails} -body {
    failure {sourb::paper::agrees 1.234 1.234e0}
} -result {printed figure '1.234e0' must be written without an exponent}

test paper-figures-nan {figures for a nan k/q fail} -body {
    failure {sourb::paper::figures nan}
} -result {k/q 'nan' is not a decimal number}

test paper-disagrees {a kT/q of 25.9 mV fails naming the three slopes} -setup {
    set saved $sourb::paper::rounded
    set sourb::paper::rounded [expr {0.0259 / 300.0}]
} -body {
    set message [failure {sourb::paper::run}]
    list [string match "figure *" $message] [llength [verdicts $message DISAGREES]] \
        [lindex [split $message \n] end]
} -cleanup {
    set sourb::paper::rounded $saved
} -result {1 3 {paper figures disagree: slope at Tr, m = 1; slope at Tr, m = 0; slope at Tr, m = -1}}

test paper-command {bin/sourb paper runs from a copy with no kits and no PDK_ROOT} -setup {
    set copy [makeDirectory copy]
    file copy [file join $root bin] [file join $root lib] $copy
} -body {
    set status [catch {exec env -u PDK_ROOT [info nameofexecutable] [file join $copy bin sourb] paper 2>@1} output]
    list $status [file exists [file join $copy kits]] [llength [verdicts $output agrees]] \
        [llength [verdicts $output "compared only"]] [lindex [split $output \n] end]
} -cleanup {
    removeDirectory copy
} -result {0 0 8 2 {verdicts use the 26 mV column, as the reference paper does}}

cleanupTests
