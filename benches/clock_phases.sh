#!/bin/sh
# Failure rate of the whole-circuit transient over clock phases, run outside CI.
#
#   benches/clock_phases.sh RUN_FOLDER DECK OUT [PHASES] [STOP]
#
# RUN_FOLDER is a conversion run that `signoff sim` assembled (its run.sp, cells.spice and the
# start-up file two folders up in spice/). DECK is the conversion deck to test, with $ROOT in it
# as in benches/; everything before its model of the control is replaced by the run's kit header,
# cells and top level, up to the same line.
# Each phase delays the clock by 7 ns more, so the time steps fall differently on every edge,
# and the run stops at STOP (default 180u, 30 us into the conversion, which starts at 150 us). Each phase prints the time the transient reached and
# whether ngspice gave up. Nothing here is a pass: a phase that fails is a failure of the deck.
set -eu
run=$(cd "$1" && pwd); deck=$2; out=$3; phases=${4:-12}; stop=${5:-180u}
root=$(cd "$(dirname "$0")/.." && pwd)
spice="$run/../../../spice"
[ -f "$run/run.sp" ] && [ -f "$run/cells.spice" ] && [ -f "$spice/.spiceinit" ] || {
    echo "clock_phases: $run is not an assembled conversion run" >&2; exit 2; }
spice=$(cd "$spice" && pwd)
mkdir -p "$out"
mark='^\.model zamtherm_control_rtl '
header=$(grep -n "$mark" "$run/run.sp" | cut -d: -f1)
[ -n "$header" ] && grep -q "$mark" "$deck" || {
    echo "clock_phases: no model of the control in $run/run.sp or $deck" >&2; exit 2; }
k=0
while [ "$k" -lt "$phases" ]; do
    d="$out/phase_$k"; mkdir -p "$d"; cp "$run/cells.spice" "$d/"
    delay=$((k * 7))
    # the kit header and netlist of the run, then the deck from its model of the control on
    head -n "$((header - 1))" "$run/run.sp" > "$d/run.sp"
    sed -n "/$mark/,\$p" "$deck" | sed -e "s#\$ROOT#$root#g" \
        -e "s/^\(\.param clock_start=\)1u/\1{1u+${delay}n}/" \
        -e "s/pulse(0 {vdd} 1u 5n 5n/pulse(0 {vdd} {1u+${delay}n} 5n 5n/" \
        -e "s/^tran 20n [0-9]*u /tran 20n $stop /" >> "$d/run.sp"
    # a deck whose clock or stop did not take the edit would run unshifted: refuse it
    grep -q "^tran 20n $stop " "$d/run.sp" && grep -q "{1u+${delay}n}" "$d/run.sp" || {
        echo "clock_phases: $deck has no 'tran 20n' stop or no clock starting at 1u to shift" >&2; exit 2; }
    k=$((k + 1))
done
# one ngspice each, as many side by side as the caller allows (JOBS, default 4)
ls -d "$out"/phase_* | xargs -P "${JOBS:-4}" -I{} sh -c \
    'cd {} && SPICE_USERINIT_DIR='"$spice"' timeout 1800 ngspice -b run.sp > run.log 2>&1; echo $? > rc' || true
k=0; failed=0
while [ "$k" -lt "$phases" ]; do
    d="$out/phase_$k"
    if grep -q -i 'timestep too small\|simulation(s) aborted\|could not be simulated' "$d/run.log" \
        || [ "$(cat "$d/rc")" != 0 ]; then
        at=$(grep -o -i 'time = [0-9.e+-]*' "$d/run.log" | tail -1 | cut -d' ' -f3)
        echo "phase $k (+$((k * 7)) ns): FAILED at ${at:-unknown time}"; failed=$((failed + 1))
    else
        echo "phase $k (+$((k * 7)) ns): reached $stop"
    fi
    k=$((k + 1))
done
echo "failed $failed of $phases"
