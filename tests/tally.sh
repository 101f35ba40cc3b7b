# tally LOG STATUS prints "PASSED FAILED" for one suite. A missing log, a
# last line that is not "N passed, N failed", or a non-zero exit status with
# no failed case counts as one failure.
tally() {
    if [ ! -f "$1" ]; then
        echo "0 1"
        return
    fi
    counts=$(tail -n 1 "$1" | sed -n 's/^\([0-9][0-9]*\) passed, \([0-9][0-9]*\) failed$/\1 \2/p')
    if [ -z "$counts" ]; then
        echo "0 1"
        return
    fi
    set -- $counts "$2"
    if [ "$3" -ne 0 ] && [ "$2" -eq 0 ]; then
        echo "$1 1"
        return
    fi
    echo "$1 $2"
}
