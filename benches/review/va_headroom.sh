#!/bin/sh
# ============================================================================
# va_headroom.sh : VA headroom of the MOS resistor pair
# ============================================================================

set -eu

fail() {
    echo "va_headroom: $*" >&2
    exit 1
}

: "${PDK_ROOT:?PDK_ROOT is not set}"
library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -r "$library" ] || fail "cannot read $library"
command -v ngspice >/dev/null 2>&1 || fail "ngspice not found"

here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# one thread, fixed seed
printf 'set num_threads=1\nset rndseed=1\n' > "$work/.spiceinit"
export OMP_NUM_THREADS=1

# The decks include corner.spice from the working directory, because
# ngspice cannot expand PDK_ROOT in a .lib line.
simulate() {
    deck=$1
    {
        printf '.lib "%s" %s\n' "$library" "$2"
        printf '.temp %s\n' "$3"
        if [ $# -gt 3 ]; then
            printf '.param vb=%s\n' "$4"
        fi
    } > "$work/corner.spice"
    if ! (cd "$work" && ngspice -b "$here/$deck") > "$work/log" 2>&1; then
        cat "$work/log" >&2
        fail "$deck failed at $2 $3 C"
    fi
}

value() {
    awk -v key="$1" '
        $1 == key && $2 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $2; found = 1 }
        END { exit !found }
    ' "$work/log" || { cat "$work/log" >&2; fail "no $1 in the ngspice log"; }
}

threshold() {
    simulate mb_threshold.spice "$1" "$2"
    value vth
}

greater() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a > b) ? a : b }'
}

# VB leaves MB 0.15 V of overdrive above the given threshold
gate_bias() {
    awk -v t="$1" 'BEGIN { printf "%.5f", 2.5 + t + 0.15 }'
}

# MB threshold
vth_tt=$(threshold tt 27)
vth_ss_hot=$(threshold ss 125)
vth_ff_cold=$(threshold ff -40)
vth_ss_cold=$(threshold ss -40)
highest_ci=$(greater "$(greater "$vth_tt" "$vth_ss_hot")" "$vth_ff_cold")
highest_all=$(greater "$highest_ci" "$vth_ss_cold")

printf '%-8s %-6s %8s\n' corner temp vth_v
printf '%-8s %-6s %8.4f\n' tt 27 "$vth_tt" ss 125 "$vth_ss_hot" \
    ff -40 "$vth_ff_cold" ss -40 "$vth_ss_cold"

# VA for 1 kOhm and 0.5 kOhm
echo
printf '%-8s %-6s %-9s %8s %8s %8s %-8s %8s %-8s %12s %10s\n' corner temp \
    vb_from vb_v va_1k_v va-vb_v head_1k va_500_v head_500 r_at_lim_ohm r_gds_ohm
for choice in own ci crossing; do
    for corner in "tt 27 $vth_tt" "ss 125 $vth_ss_hot"; do
        set -- $corner
        case $choice in
            own)      vb=$(gate_bias "$3") ;;
            ci)       vb=$(gate_bias "$highest_ci") ;;
            crossing) vb=$(gate_bias "$highest_all") ;;
        esac

        simulate va_headroom.spice "$1" "$2" "$vb"
        limit=$(value limit)
        va_1k=$(value va_1k)
        va_500=$(value va_500)
        r_limit=$(value r_limit)
        r_gds=$(value r_gds_1k)

        # The small-signal R at the 1 kOhm gate voltage must agree within 5 %
        awk -v r="$r_gds" 'BEGIN { exit !(r > 950 && r < 1050) }' ||
            fail "second method gives $r_gds Ohm at the 1 kOhm gate voltage ($1 $2 C)"

        awk -v corner="$1" -v temp="$2" -v choice="$choice" -v vb="$vb" \
            -v va_1k="$va_1k" -v va_500="$va_500" -v limit="$limit" \
            -v r_limit="$r_limit" -v r_gds="$r_gds" 'BEGIN {
                printf "%-8s %-6s %-9s %8.4f %8.4f %8.4f %-8s %8.4f %-8s %12.1f %10.1f\n",
                    corner, temp, choice, vb, va_1k, va_1k - vb,
                    (va_1k > limit) ? "exceeds" : "within", va_500,
                    (va_500 > limit) ? "exceeds" : "within", r_limit, r_gds
            }'
    done
done

echo
echo "head_1k and head_500 compare VA with VDD - 0.25 V = $limit V."
echo "r_at_lim_ohm is the pair's R with VA at that limit."
echo "r_gds_ohm is 1/(gds A - gds B) at VO = VREF with VA at va_1k_v."
echo "vb_from own uses the corner's own threshold, ci the highest of tt 27 C,"
echo "ss 125 C and ff -40 C, and crossing the highest including ss -40 C."
