#!/bin/sh
#----------------------------------------------------------------------
# run.sh: second plan review decks on SKY130
#----------------------------------------------------------------------
set -eu

: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"

# Print only the deck's own figures, and fail when a deck prints none
# or ngspice reports an error, because a silent deck is not a pass.
run() {
    label=$1 deck=$2
    echo "== $label"
    ngspice -b "$deck" > log.txt 2>&1 || { cat log.txt; exit 1; }
    if grep -qiE "^error|failed|no such variable" log.txt; then
        cat log.txt
        exit 1
    fi
    grep -E "^[a-z0-9_]+ = " log.txt || { cat log.txt; exit 1; }
}

# case 2, gate width at ss_cold
run "tg_width.sp ss 1.62 V -40 C" "$here/tg_width.sp"

# case 3, input level at ss_cold and tt
run "ron_level.sp ss 1.62 V -40 C" "$here/ron_level.sp"
sed -e 's/^\(\.lib .*sky130\.lib\.spice\) ss$/\1 tt/' \
    -e 's/^\.param vdd = 1\.62$/.param vdd = 1.8/' \
    -e 's/^\.temp -40$/.temp 27/' "$here/ron_level.sp" > ron_level_tt.sp
test "$(grep -cE '^\.lib .* tt$|^\.param vdd = 1\.8$|^\.temp 27$' ron_level_tt.sp)" -eq 3
run "ron_level.sp tt 1.8 V 27 C" ron_level_tt.sp
