# The main job, as the README's first command runs it: every cell through every sign-off step
# (cell, drc, lvs, char tt/ss, supply check, Verilog check, post-layout function tt/ss, upset,
# datasheet), then the block. Later tests reuse its build outputs.

test signoff_main_job {
    set out [make_ok signoff]
    check {[string match "*==== signoff: every cell and the block passed*" $out]} [tail $out 30]
}

# A failing cell: the job goes on with the other cells, the library DRC still runs, the block is
# not run, the exit is non-zero, and the summary names the cell, the step and its log. Two copies of
# exg_inv_2 under names with no committed views (their LEF check fails at once), two workers.
test signoff_failed_cells_named {
    set d [rundir signoff_failed]
    file mkdir $d/layout
    foreach c {exg_sig_a exg_sig_b} { file copy [file join $::top layout exg_inv_2.mag] $d/layout/$c.mag }
    lassign [sh_status make -C $::top --no-print-directory signoff J=2 LAYOUT=$d/layout BUILD=$d/build] code out
    check {$code != 0} "make signoff passed with failing cells:\n[tail $out 20]"
    foreach c {exg_sig_a exg_sig_b} {
        set log $d/build/signoff/$c.log
        check {[regexp -line "^  $c +FAIL +\[0-9.\]+ +[string map {. \\.} $log] +\\(failed at step cell\\)" $out]} "the summary does not name $c, its step and log:\n[tail $out 20]"
        check {[file exists $log] && [string match "*lef/$c.lef is missing*" [slurp $log]]} "no log of $c with its failure"
    }
    check {[regexp -line {^  \(drc\) +PASS } $out]} "the library DRC did not run after the cells:\n[tail $out 20]"
    check {[regexp -line {^  \(block\) +skipped } $out]} "the block ran although cells failed:\n[tail $out 20]"
    check {[regexp -line {^==== signoff: FAILED: exg_sig_a, exg_sig_b \(block not run\)} $out]} [tail $out 20]
}
