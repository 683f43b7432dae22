source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases runner]

# Copies the files of a case into a scratch folder and runs tests/all.tcl on it.
proc run_case {name files} {
    set dir [scratch runner-$name]
    foreach file $files {
        file copy [file join $::cases $file] $dir
    }
    return [run_folder $dir]
}

# Any end of the runner but an exit status is raised, so the test fails.
proc run_folder {dir} {
    set runner [file join $::root tests all.tcl]
    if {[catch {exec [info nameofexecutable] $runner $dir 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    } else {
        set status 0
    }
    list $status $output
}

# the runner's own lines that start with one of the prefixes
proc report {output args} {
    set lines {}
    foreach line [split $output \n] {
        foreach prefix $args {
            if {[string first $prefix $line] == 0} {
                lappend lines $line
                break
            }
        }
    }
    join $lines \n
}

# PASSING
test runner-clean {a folder of passing tests passes} -body {
    lassign [run_case clean clean/clean.test] status output
    list $status [report $output FAILED: ERROR: tcltest:]
} -result {0 {tcltest: 2 passed, 0 failed, 0 skipped}}

test runner-known-miss {listed misses fail without failing the run, a fixed one is printed} -body {
    lassign [run_case known_miss {known_miss/known_miss.test known_miss/misses}] status output
    list $status [report $output "known miss" FAILED: listed ERROR:]
} -result {0 {known miss (runner-known_miss/misses): known-miss-plain
known miss (runner-known_miss/misses): known miss spaced
listed miss that did not fail: known-miss-fixed}}

# FAILING
test runner-after-error {an error raised after cleanupTests fails the run} -body {
    lassign [run_case after_error after_error/after_error.test] status output
    list $status [report $output FAILED: ERROR:]
} -result {1 {ERROR: after_error.test exited with status 1}}

test runner-after-exit {exit 1 after cleanupTests fails the run} -body {
    lassign [run_case after_exit after_exit/after_exit.test] status output
    list $status [report $output FAILED: ERROR:]
} -result {1 {ERROR: after_exit.test exited with status 1}}

test runner-space-name {a failing test whose name holds a space fails the run} -body {
    lassign [run_case space_name space_name/space_name.test] status output
    list $status [report $output FAILED: ERROR:]
} -result {1 {FAILED: two words (space_name.test)}}

test runner-newline-name {a counted failure without a readable name fails the run} -body {
    lassign [run_case newline_name newline_name/newline_name.test] status output
    list $status [report $output FAILED: ERROR:]
} -result {1 {ERROR: newline_name.test counts 1 failed but names 0}}

test runner-stray-name {a failure report that tcltest did not count fails the run} -body {
    lassign [run_case stray_name stray_name/stray_name.test] status output
    list $status [report $output FAILED: ERROR:]
} -result {1 {FAILED: stray name (stray_name.test)
ERROR: stray_name.test counts 0 failed but names 1}}

test runner-skipped {a skipped test fails the run} -body {
    lassign [run_case skipped skipped/skipped.test] status output
    list $status [report $output FAILED: ERROR:]
} -result {1 {ERROR: skipped.test skipped 1 of 2 tests}}

test runner-no-summary {a file that prints no summary fails the run} -body {
    lassign [run_case no_summary no_summary/no_summary.test] status output
    list $status [report $output FAILED: ERROR:]
} -result {1 {ERROR: no_summary.test printed no tcltest summary}}

test runner-misses-no-reason {a listed miss without its reason fails the run} -body {
    lassign [run_case bad_misses {clean/clean.test bad_misses/misses}] status output
    list $status [report $output FAILED: ERROR:]
} -match glob -result {1 {ERROR: */runner-bad_misses/misses:2: a miss needs a name and a reason: clean-sum}}

test runner-empty-folder {a folder without test files fails the run} -body {
    lassign [run_case empty_folder {}] status output
    list $status [report $output FAILED: ERROR:]
} -match glob -result {1 {ERROR: no test files in */runner-empty_folder}}

test runner-missing-folder {a folder that does not exist fails the run} -body {
    set dir [file join [scratch runner-missing_folder] absent]
    lassign [run_folder $dir] status output
    list $status [report $output FAILED: ERROR:]
} -match glob -result {1 {ERROR: no folder */runner-missing_folder/absent}}

cleanupTests
