# The kit check: an unknown or missing kit gives a clear nokit error and writes nothing.

test nokit_unknown_kit {
    set d [rundir nokit_unknown]
    lassign [sh_status env KIT=nokit BUILD=$d make -C $::top --no-print-directory cell C=exg_inv_2 BUILD=$d/out] code out
    check {$code != 0} "make cell with KIT=nokit did not fail"
    check {[string match "*nokit: unknown kit 'nokit'*" $out]} "no nokit message: $out"
    check {![file exists $d/out]} "make cell wrote $d/out although the kit is unknown"
}

test nokit_missing_kit {
    set d [rundir nokit_missing]
    foreach target {cell drc lvs char upset block} {
        lassign [sh_status env PDK_ROOT=$d/nowhere make -C $::top --no-print-directory $target C=exg_inv_2 BUILD=$d/out] code out
        check {$code != 0} "make $target with a missing kit did not fail"
        check {[string match "*nokit: no kit 'ihp-sg13g2' under PDK_ROOT=$d/nowhere*" $out]} "make $target: no nokit message: $out"
        check {![file exists $d/out]} "make $target wrote $d/out although the kit is missing"
    }
}
