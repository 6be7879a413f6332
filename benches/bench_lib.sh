# ----------------------------------------------------------------------------
# bench_lib.sh: input checks and ngspice start-up of the benches
# ----------------------------------------------------------------------------
# Sourced by the bench scripts, which set bench to their own name first.

# Every named file must exist
need_files()
{
    local file
    for file in "$@"; do
        [ -f "$file" ] || { echo "$bench: $file is missing" >&2; exit 1; }
    done
}

# Every named tool of build/bin must exist
need_tools()
{
    local tool
    for tool in "$@"; do
        [ -x "$bin/$tool" ] || { echo "$bench: $bin/$tool is missing, run make cpp" >&2; exit 1; }
    done
}

# The run folder, header and netlist that signoff sim hands over
signoff_inputs()
{
    : "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${PDK_ROOT:?}"
    need_files "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
    header=$(realpath "$SIGNOFF_HEADER")
    netlist=$(realpath "$SIGNOFF_NETLIST")
}

# One thread a run and the kit's OSDI models, plus any further lines given
write_spiceinit()
{
    local osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
    {
        echo "set num_threads=1"
        echo "set ngbehavior=hsa"
        printf '%s\n' "$@"
        echo "osdi $osdi/psp103.osdi"
        echo "osdi $osdi/r3_cmc.osdi"
        echo "osdi $osdi/mosvar.osdi"
    } > .spiceinit
}

# ngspice run of NAME.sp with its CPU time added to cpu_total; false when
# ngspice fails or reports an error
run_deck()
{
    local name=$1 status=0
    /usr/bin/time -f "%U %S" -o "$name.time" ngspice -b "$name.sp" > "$name.log" 2> "$name.err" || status=1
    cpu_total=$(awk -v a="$cpu_total" 'NF == 2 { printf "%.2f", a + $1 + $2 }' "$name.time")
    [ -n "$cpu_total" ] || { echo "$bench: no CPU time for $name" >&2; exit 1; }
    [ "$status" = 0 ] && ! grep -q -i -E '^error|fatal|aborted|timestep too small' "$name.log" "$name.err"
}

# ngspice run of NAME.sp; any error that ngspice reports ends the bench. A
# bench that sets floor_deck to its supplies deck gets one more run of a
# deck that fails, with that deck's gmin floor taken from floor_deck's
# _floor twin, because a draw can still miss its operating point at the
# bench's own floor.
cpu_total=0
simulate()
{
    local name=$1 floored
    run_deck "$name" && return 0
    if [ -n "${floor_deck:-}" ] && grep -q -x "\.include $floor_deck" "$name.sp"; then
        floored=${floor_deck%.sp}_floor.sp
        need_files "$floored"
        echo "$bench: $name found no operating point, run again with $floored" >&2
        mv "$name.log" "$name.first.log"
        mv "$name.err" "$name.first.err"
        sed -i "s/^\.include $floor_deck\$/.include $floored/" "$name.sp"
        run_deck "$name" && return 0
    fi
    echo "$bench: ngspice failed or reported an error on $name, see $SIGNOFF_DIR/$name.log and $name.err" >&2
    exit 1
}

# Value of "NAME = number" in a file; a missing or non-numeric value fails
figure()
{
    awk -v n="$2" -v f="$1" -v b="$bench" '
        $1 == n && $2 == "=" && $3 + 0 == $3 { value = $3; found = 1 }
        END {
            if (!found) { printf "%s: %s: no figure %s\n", b, f, n > "/dev/stderr"; exit 1 }
            print value
        }' "$1"
}

# Taps of the tap table in driver port order (tap_names, tap_delays), and
# the sign and code that a preset gives each of them (signs, codes)
read_preset()
{
    local table=$1 preset=$2 rows name delay line sign code t
    rows=$(awk '{ sub(/#.*/, "") } NF == 3 { print } NF && NF != 3 { exit 1 }' "$table") ||
        { echo "$bench: $table has a malformed line" >&2; exit 1; }
    tap_names=()
    tap_delays=()
    while read -r name _ delay; do
        tap_names+=("$name")
        tap_delays+=("$delay")
    done <<< "$rows"
    [ "${#tap_names[@]}" -eq 6 ] ||
        { echo "$bench: $table holds ${#tap_names[@]} taps, the driver has 6" >&2; exit 1; }

    signs=()
    codes=()
    for t in 0 1 2 3 4 5; do
        line=$(awk -v n="${tap_names[$t]}" '$1 == n { print $2, $3 }' "$preset")
        read -r sign code <<< "$line" || true
        [[ "${sign:-}" =~ ^[01]$ && "${code:-}" =~ ^[0-9]+$ && "$code" -le 31 ]] ||
            { echo "$bench: $preset has no valid line for tap ${tap_names[$t]}" >&2; exit 1; }
        signs[$t]=$sign
        codes[$t]=$code
    done
}

# PWL points of one tap's input from the stream in sent_bits.txt, with ui,
# edge and t0 of the calling bench. Bit n of the stream sits on the main tap
# over [t0 + n ui, t0 + (n + 1) ui], each tap is delayed by its own UI, and
# each input is held at its first and last bit outside the stream.
tap_pwl()
{
    # tap delay, polarity (1 true, 0 complement)
    awk -v stream="$(cat sent_bits.txt)" -v delay="$1" -v true="$2" -v ui="$ui" -v edge="$edge" \
        -v t0="$t0" -v high="$SIGNOFF_VCC" -v low="$(awk -v v="$SIGNOFF_VCC" 'BEGIN { print v - 0.3 }')" '
    function level(n,   bit) {
        n = n - delay
        if (n < 0) n = 0
        if (n >= length(stream)) n = length(stream) - 1
        bit = substr(stream, n + 1, 1) + 0
        return (bit == true) ? high : low
    }
    BEGIN {
        last = length(stream) + 4
        printf "+ 0 %s\n", level(0)
        for (n = 1; n < last; n++) {
            t = t0 + n * ui
            if (level(n) != level(n - 1))
                printf "+ %.6e %s %.6e %s\n", t, level(n - 1), t + edge, level(n)
        }
    }'
}

# Predriver tail, pair Nx and shift in driver port order, as in the lane's
# chain_taps: about 1 mA a driver base (6, 12, 8, 6, 6 and 6 bases a side)
predriver_sizes=("itail=6m nx=2" "itail=12m nx=4 shift=0.30" "itail=8.4m nx=3 shift=0.30"
                 "itail=6m nx=2" "itail=6m nx=2" "itail=6m nx=2")

# Tap data sources, predrivers, driver, offset DAC and pads at the preset of
# read_preset, on the nets vcc, vdd, nbias, hi and lo of the calling deck
tap_deck()
{
    local t b level line
    echo "* tap data through 50 ohm, 20 ps edges at the CML levels"
    for t in $(seq 0 $((taps - 1))); do
        echo "vs${t}p s${t}p 0 pwl("
        tap_pwl "${tap_delays[$t]}" 1
        echo "+ )"
        echo "vs${t}n s${t}n 0 pwl("
        tap_pwl "${tap_delays[$t]}" 0
        echo "+ )"
        echo "rs${t}p s${t}p i${t}p 50"
        echo "rs${t}n s${t}n i${t}n 50"
    done
    echo
    echo "* predrivers with the preset's signs"
    for t in $(seq 0 $((taps - 1))); do
        level=lo
        [ "${signs[$t]}" -eq 1 ] && level=hi
        echo "xpd$t i${t}p i${t}n $level d${t}p d${t}n vcc vdd 0 nbias  predriver ${predriver_sizes[$t]}"
    done
    echo
    echo "* driver at the preset's codes, offset trim at mid code, pads"
    echo "xdrv d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n d5p d5n"
    for t in $(seq 0 $((taps - 1))); do
        line="+   "
        for b in 0 1 2 3 4; do
            if (( (codes[t] >> b) & 1 )); then line+=" hi"; else line+=" lo"; fi
        done
        echo "$line"
    done
    echo "+    txp txn vcc vdd 0 nbias  tx_driver"
    echo "xdac txp txn hi lo lo lo lo lo vcc vdd 0 nbias  offset_dac"
    echo "xpadp txp vcc 0  tx_pad"
    echo "xpadn txn vcc 0  tx_pad"
}

# Far-end differential waveform of a wrdata file (two columns, or four with
# both sides) over the checked window, in ps and mV, for the eye plots
write_eye_window()
{
    local wave=$1 from=$2 to=$3 out=$4
    awk -v from="$from" -v to="$to" -v b="$bench" '
        BEGIN { printf "# far-end differential waveform, window %s to %s s, ui 100 ps\n# time_ps v_mv\n", from, to }
        NF != 2 && NF != 4 { printf "%s: unreadable line %d in the far-end waveform\n", b, NR > "/dev/stderr"; exit 1 }
        $1 >= from && $1 <= to { printf "%.3f %.3f\n", $1 * 1e12, ($2 - (NF == 4 ? $4 : 0)) * 1e3; n++ }
        END { if (n < 100) { printf "%s: only %d far-end points in the window\n", b, n > "/dev/stderr"; exit 1 } }' \
        "$wave" > "$out"
}
