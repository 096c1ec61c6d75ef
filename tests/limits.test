package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root signoff limits.tcl]
source $generator

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set good {name typ process tt vdd 1.20 vddh 3.30 temp 25}

# the generator with one table replaced, in an interpreter of its own
proc generate {table value path} {
    global generator
    set child [interp create]
    try {
        $child eval [list source $generator]
        $child eval [list set glean::limits::$table $value]
        $child eval [list glean::limits::main $path]
    } finally {
        interp delete $child
    }
}

test limits-1 {the committed limits are what the generator writes} -setup {
    set path [makeFile {} limits.toml]
} -body {
    exec tclsh $generator $path
    expr {[slurp $path] eq [slurp [file join $root signoff glean.limits.toml]]}
} -cleanup {
    removeFile limits.toml
} -result 1

test limits-2 {every drawn cell has its eight leakage rows} -body {
    set text [slurp [file join $root signoff glean.limits.toml]]
    lmap cell {lsdn_ss_x1 lsup_ss_x1} {llength [regexp -all -inline "name = \"leakage_${cell}_\[a-z_\]+\"" $text]}
} -result {8 8}

test limits-3 {every cell has both thin-oxide rows and no other} -body {
    set text [slurp [file join $root signoff glean.limits.toml]]
    list [llength [regexp -all -inline {name = "gate_stress_[a-z0-9_]+_thin_oxide_peak_margin_v"} $text]] \
        [llength [regexp -all -inline {name = "gate_stress_[a-z0-9_]+_thin_oxide_held_margin_v"} $text]] \
        [regexp {thin_oxide_margin_v} $text]
} -result {10 10 0}

test limits-4 {a good corner is read} -body {
    dict get [glean::limits::corner $good] vddh
} -result 3.30

test limits-5 {a corner without a column fails} -body {
    glean::limits::corner [dict remove $good temp]
} -returnCodes error -match glob -result {corner row has no 'temp'*}

test limits-6 {a corner with an extra column fails} -body {
    glean::limits::corner [concat $good {cap wcs}]
} -returnCodes error -match glob -result {corner row has an unknown column 'cap'*}

test limits-7 {a column given twice fails} -body {
    glean::limits::corner [concat $good {vdd 1.10}]
} -returnCodes error -match glob -result {corner row gives 'vdd' twice*}

test limits-8 {a row that is no list of pairs fails} -body {
    glean::limits::corner {name typ process}
} -returnCodes error -match glob -result {corner row is not a list of names and values*}

test limits-9 {a corner whose VDD is above its VDDH fails} -body {
    glean::limits::corner [dict merge $good {vdd 3.30 vddh 1.20}]
} -returnCodes error -match glob -result {corner typ: vdd 3.30 lies outside*}

test limits-10 {VDD equal to VDDH fails even inside both ranges} -setup {
    set saved $glean::limits::vdd_range
    set glean::limits::vdd_range {1.08 3.30}
} -body {
    glean::limits::corner [dict merge $good {vdd 3.30 vddh 3.30}]
} -cleanup {
    set glean::limits::vdd_range $saved
} -returnCodes error -result {corner typ: VDD 3.30 is not below VDDH 3.30}

test limits-11 {supplies and temperature just past their ranges fail} -body {
    lmap change {{vdd 1.07} {vdd 1.33} {vddh 2.99} {vddh 3.61} {temp -41} {temp 126}} {
        catch {glean::limits::corner [dict merge $good $change]}
    }
} -result {1 1 1 1 1 1}

test limits-12 {supplies and temperature at their range ends pass} -body {
    lmap change {{vdd 1.08} {vdd 1.32} {vddh 3.00} {vddh 3.60} {temp -40} {temp 125}} {
        catch {glean::limits::corner [dict merge $good $change]}
    }
} -result {0 0 0 0 0 0}

test limits-13 {a garbled number or an unknown process fails} -body {
    list [catch {glean::limits::corner [dict merge $good {vdd 1,2}]}] \
        [catch {glean::limits::corner [dict merge $good {temp 25.5}]}] \
        [catch {glean::limits::corner [dict merge $good {process nokit}]}]
} -result {1 1 1}

set cell [lindex $glean::limits::cells 1]

test limits-14 {a cell row with a zero limit or a bad stored flag fails} -body {
    list [catch {glean::limits::cell $cell}] \
        [catch {glean::limits::cell [dict merge $cell {a_pa 0}]}] \
        [catch {glean::limits::cell [dict merge $cell {stored yes}]}] \
        [catch {glean::limits::cell [dict remove $cell mismatch]}]
} -result {0 1 1 1}

test limits-14.1 {leakage limits just past their range fail, in pA} -body {
    lmap limit {1 10000000 0.9 10000001 0.0000001} {
        catch {glean::limits::cell [dict merge $cell [list vddh_pa $limit]]}
    }
} -result {0 0 1 1 1}

test limits-14.2 {numbers that Tcl reads but are no plain decimals fail} -body {
    lmap value {NaN 0x10 010 { 1.2} 1.2e0 +1.2} {
        catch {glean::limits::corner [dict merge $good [list vdd $value]]}
    }
} -result {1 1 1 1 1 1}

set row {bench swing figure vol_fraction bound max value 0.1 unit {} scope all about {VOL of Y}}

test limits-15 {spec rows are checked for bound, value, unit and scope} -body {
    list [catch {glean::limits::row $row}] \
        [catch {glean::limits::row [dict merge $row {bound stretch}]}] \
        [catch {glean::limits::row [dict merge $row {bound stretch value {}}]}] \
        [catch {glean::limits::row [dict merge $row {bound below}]}] \
        [catch {glean::limits::row [dict merge $row {value tenth}]}] \
        [catch {glean::limits::row [dict merge $row {unit mV}]}] \
        [catch {glean::limits::row [dict merge $row {scope some}]}] \
        [catch {glean::limits::row [dict merge $row {value vdd_pa}]}] \
        [catch {glean::limits::row [dict merge $row {value NaN}]}]
} -result {0 1 0 1 1 1 1 0 1}

test limits-15.1 {a margin row bounded from above fails} -body {
    set margin [dict merge $row {bench gate_stress figure junction_margin_v unit V}]
    list [catch {glean::limits::row [dict merge $margin {bound min value 0}]}] \
        [catch {glean::limits::row [dict merge $margin {bound max value 0}]}]
} -result {0 1}

test limits-16 {two corners of one name fail and write no file} -setup {
    set path [file join [temporaryDirectory] twice.toml]
    file delete $path
} -body {
    set corners [list $good $good]
    list [catch {generate corners $corners $path} message] $message [file exists $path] [file exists $path.partial]
} -result {1 {corner 'typ' is given twice} 0 0}

test limits-17 {a mismatch corner outside the table fails} -setup {
    set path [file join [temporaryDirectory] mismatch.toml]
} -body {
    set study [dict merge $glean::limits::mismatch {corners {typ nokit_cold}}]
    list [catch {generate mismatch $study $path} message] $message [file exists $path]
} -result {1 {mismatch corner 'nokit_cold' is not a corner of the table} 0}

test limits-17.1 {a mismatch row with no corner or a corner twice fails} -setup {
    set path [file join [temporaryDirectory] mismatch.toml]
} -body {
    lmap corners {{} {typ typ slow}} {
        catch {generate mismatch [dict merge $glean::limits::mismatch [list corners $corners]] $path}
    }
} -result {1 1}

test limits-17.2 {a row of one bench and figure given twice fails} -setup {
    set path [file join [temporaryDirectory] twice.toml]
} -body {
    set rows [concat $glean::limits::rows [list [lindex $glean::limits::rows 0]]]
    list [catch {generate rows $rows $path} message] $message
} -result {1 {figure 'swing.vol_fraction' is given twice}}

test limits-18 {a bad row leaves the earlier file as it was} -setup {
    set path [makeFile "earlier" kept.toml]
} -body {
    catch {generate cells [list [dict merge $cell {vddh_pa -5}]] $path}
    slurp $path
} -cleanup {
    removeFile kept.toml
} -result "earlier\n"

test limits-19 {the command fails on a path it cannot write} -body {
    catch {exec tclsh $generator [file join [temporaryDirectory] absent folder limits.toml]}
} -result 1

cleanupTests
