#!/bin/sh
# Every bench runs even after a failure. A bench that ends without its PASS line
# counts as at least one failure, and one that ends without its summary lines
# makes the run fail, because its figures were never measured.

verdict=0
if [ "${1:-}" = --verdict ]; then
    verdict=1
    shift
fi
if [ $# -lt 3 ]; then
    echo "usage: $0 [--verdict] build_dir random_bench directed_bench..." >&2
    exit 2
fi
build=$1
random=$2
shift 2
vvp=${VVP:-vvp}
broken=0

# last value of a summary line, empty when the line is missing
figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1
}

# sets checks, failures and unknowns from one bench's log
run_bench() {
    log=$build/$1.log
    "$vvp" -n "$build/$1.vvp" > "$log" 2>&1
    status=$?
    checks=$(figure checks "$log")
    failures=$(figure failures "$log")
    unknowns=$(figure reset_unknowns "$log")

    if [ -z "$checks" ] || [ -z "$failures" ]; then
        echo "$1 ended without its summary lines (exit $status), see $log" >&2
        broken=1
    fi
    if [ $status -eq 0 ] && grep -qx "PASS $1" "$log"; then
        if [ $verdict -eq 1 ]; then echo "PASS $1"; fi
    else
        if [ $verdict -eq 1 ]; then
            grep -E '^FAIL ' "$log" || echo "FAIL $1 (exit $status, no PASS line)"
        fi
        if [ "${failures:-0}" -eq 0 ]; then failures=1; fi
    fi
}

# directed benches
directed_checks=0
directed_failures=0
reset_unknowns=0
unknowns_printed=0
for bench in "$@"; do
    run_bench "$bench"
    directed_checks=$((directed_checks + ${checks:-0}))
    directed_failures=$((directed_failures + failures))
    if [ -n "$unknowns" ]; then
        unknowns_printed=1
        reset_unknowns=$((reset_unknowns + unknowns))
    fi
done
if [ $unknowns_printed -eq 0 ]; then
    echo "no directed bench printed reset_unknowns" >&2
    broken=1
fi

# random bench
run_bench "$random"

echo "directed_checks = $directed_checks"
echo "directed_failures = $directed_failures"
echo "reset_unknowns = $reset_unknowns"
echo "checks = ${checks:-0}"
echo "failures = $failures"

if [ $broken -ne 0 ]; then
    exit 2
fi
if [ $verdict -eq 1 ] && [ $((directed_failures + failures + reset_unknowns)) -ne 0 ]; then
    exit 1
fi
exit 0
