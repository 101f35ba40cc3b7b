#!/bin/sh
set -u
cd "$(dirname "$0")/.."
. tests/tally.sh

work=build/test/tally
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

check() {
    name=$1
    text=$2
    status=$3
    expected=$4
    log="$work/$name.out"
    if [ "$text" = "MISSING" ]; then
        rm -f "$log"
    else
        printf '%s\n' "$text" >"$log"
    fi
    actual=$(tally "$log" "$status")
    if [ "$actual" = "$expected" ]; then
        echo "PASS $name"
        passed=$((passed + 1))
    else
        echo "FAIL $name: expected '$expected', got '$actual'"
        failed=$((failed + 1))
    fi
}

check clean "PASS a
3 passed, 0 failed" 0 "3 0"
check failures "2 passed, 1 failed" 1 "2 1"
check status_without_failure "3 passed, 0 failed" 1 "3 1"
check garbled "3 passed" 0 "0 1"
check trailing_text "3 passed, 0 failed, 1 skipped" 0 "0 1"
check not_last "3 passed, 0 failed
crashed" 0 "0 1"
check empty "" 0 "0 1"
check missing MISSING 0 "0 1"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
