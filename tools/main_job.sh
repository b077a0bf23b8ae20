#!/usr/bin/env bash
# The main job for one cell at one use on two given cores: sweep and verify, and up to two closure rounds
# (olflopwindow close) that grow the cell's grid in olflopwindow/grids.toml. Once the grids are committed,
# `olflopwindow --build BUILD liberty --cells CELL --use USE --parts lib/cells` writes the cell's parts
# from the last pass, so that they name a commit that holds their grid. Run from the checkout with the
# venv on PATH:
#   tools/main_job.sh sky130_fd_sc_hd__dfxtp_1 underhood 2,3 build_dfxtp_1_underhood
# Core time is the user and system time of every command, ngspice included, by /usr/bin/time.
set -uo pipefail
cell=$1 use=$2 cores=$3 build=$4
short=${cell#sky130_fd_sc_hd__}
log="$build/main_job.$short.$use.txt"
mkdir -p "$build"
start=$(date +%s)
spent=0

note() { echo "main_job: $* at $(( $(date +%s) - start )) s" | tee -a "$log"; }

# one command on the two cores; its core-minutes are added to spent
timed() {
    local times="$build/.time.$$" status
    /usr/bin/time -f "%U %S" -o "$times" taskset -c "$cores" "$@" >> "$log" 2>&1
    status=$?
    # time puts a line before the figures when the command exits non-zero (verify's 4, close's 5)
    spent=$(tail -n 1 "$times" | awk -v spent="$spent" '{printf "%.3f", spent + ($1 + $2) / 60}')
    rm -f "$times"
    return $status
}

round=0
while true; do
    before=$spent
    note "sweep, pass $round"
    timed olflopwindow --build "$build" --workers 2 sweep --cells "$cell" --use "$use" || { note "sweep failed"; exit 1; }
    note "verify, pass $round"
    timed olflopwindow --build "$build" --workers 2 verify --cells "$cell" --use "$use" \
        --report "$build/verify/$use.$short.txt"
    status=$?
    if [ "$status" -ne 0 ] && [ "$status" -ne 4 ]; then note "verify failed with exit $status"; exit 1; fi
    last=$(awk -v a="$spent" -v b="$before" 'BEGIN {printf "%.3f", a - b}')
    note "pass $round took $last core-minutes, $spent in all"
    timed olflopwindow --build "$build" close --cell "$cell" --use "$use" --spent "$spent" --last "$last"
    status=$?
    case $status in
        0) round=$((round + 1)); note "closure round $round planned" ;;
        5) note "no closure round"; break ;;
        *) note "close failed with exit $status"; exit 1 ;;
    esac
done

note "done: $round closure rounds, $spent core-minutes"
