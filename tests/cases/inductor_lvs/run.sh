#!/usr/bin/env bash
set -u

cd "$(dirname "$0")/../../.."
CASES=tests/cases/inductor_lvs
OUT=build/study/inductor_lvs
DECK=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
export PDK=ihp-sg13g2
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
export PYTHON_EXE=${PYTHON_EXE:-python3}
mkdir -p "$OUT/lvs"

# klvs RUN LAYOUT SCHEMATIC [run_lvs.py options], MODE=flat for a flat run
klvs() {
    local run=$1 layout=$2 schematic=$3
    shift 3
    rm -rf "$OUT/lvs/$run"
    "$PYTHON_EXE" "$DECK" --layout="$OUT/$layout.gds" --netlist="$CASES/$schematic.spice" \
        --run_dir="$OUT/lvs/$run" --run_mode="${MODE:-deep}" "$@" > "$OUT/lvs/$run.log" 2>&1
    echo "== klvs $run: $layout.gds vs $schematic.spice --run_mode=${MODE:-deep} $*"
    grep -h "| Outcome" "$OUT/lvs/$run.log" | sed 's/.*| Outcome *| *\(.*[^ ]\) *|$/outcome: \1/'
    grep -h "^L\|^X\|^\.SUBCKT" "$OUT/lvs/$run"/*_extracted.cir 2>/dev/null | sed 's/^/extracted: /'
    grep -h "don't touch\|No. of ports\|doesn't exist" "$OUT/lvs/$run"/*.log 2>/dev/null | sed 's/^.*) : /log: /' | sort -u
    local database
    database=$(ls "$OUT/lvs/$run"/*.lvsdb 2>/dev/null | head -1)
    [ -n "$database" ] && klayout -b -rd db="$database" -r "$CASES/lvsdb_report.py" | grep -v "^  net "
}

# LAYOUTS
echo "== cells.py"
klayout -zz -rd out="$OUT" -r "$CASES/cells.py"

# KIT LVS DECK
klvs ind2 ind2 ind2
klvs ind2_inductor ind2 ind2_inductor
klvs ind3_tank ind3_tank ind3_tank
klvs ind3_tank_notap ind3_tank_notap ind3_tank
klvs ind3_tank_notap_ignore ind3_tank_notap ind3_tank --ignore_top_ports_mismatch
klvs ind3_tank_xline ind3_tank ind3_tank_xline
klvs ind3_tank_w4 ind3_tank ind3_tank_w4
klvs ind3_tank_w10 ind3_tank ind3_tank_w10
klvs ind3_tank_nr3 ind3_tank ind3_tank_nr3
klvs ind3_tank_swap ind3_tank ind3_tank_swap
klvs ind3_tank_order ind3_tank ind3_tank_order
klvs ind3_dmin_d40 ind3_dmin ind3_dmin_d40
klvs ind3_dmin_d50 ind3_dmin ind3_dmin_d50
klvs ind3_pair ind3_pair ind3_pair
MODE=flat klvs ind3_pair_flat ind3_pair ind3_pair
klvs ind3_r90 ind3_r90 ind3_r90
klvs ind3_r180 ind3_r180 ind3_r180
MODE=flat klvs ind3_r90_flat ind3_r90 ind3_r90
MODE=flat klvs ind3_r180_flat ind3_r180 ind3_r180

# SIGNOFF
# The lock check fails for a study configuration, and --only leaves it out anyway.
so() {
    echo "== signoff $*"
    signoff "$@" 2>&1 | grep -v "^signoff [0-9]"
}
TANK=$CASES/signoff_ind3.toml
GIVEN=$CASES/signoff_ind3_extracted.toml
so extract "$TANK" ind3_tank
so run "$TANK" --only lvs,pex
DECKRUN=build/signoff/study-inductor-lvs-ind3_tank-ind3_tank/cells/ind3_tank/deck
grep -o "run_mode=flat.*" $DECKRUN/deck.log.cmd | sed 's/^/deck: /'
grep -h "permute" $DECKRUN/netgen_deck.tcl | sed 's/^/netgen: /'
for schematic in ind3_tank_xline ind3_tank_swap ind3_tank_order ind3_tank_w4 ind3_tank_nr3; do
    so run "$TANK" --only lvs -D schematic=$schematic
done
so run "$TANK" --only lvs -D layout=ind3_tank_notap
so run "$TANK" --only lvs -D cell=ind3_dmin -D layout=ind3_dmin -D schematic=ind3_dmin_d40
so run "$TANK" --only lvs -D cell=ind3_dmin -D layout=ind3_dmin -D schematic=ind3_dmin_d50
so run "$TANK" --only lvs -D cell=ind2 -D layout=ind2 -D schematic=ind2
so run "$TANK" --only lvs -D cell=ind2 -D layout=ind2 -D schematic=ind2_inductor
for cell in ind3_pair ind3_r90 ind3_r180; do
    so run "$TANK" --only lvs -D cell=$cell -D layout=$cell -D schematic=$cell
    grep -h "^L" build/signoff/study-inductor-lvs-$cell-$cell/cells/$cell/deck/layout.cir | sed 's/^/deck: /'
done
MAGIC=build/signoff/study-inductor-lvs-ind3_tank_extracted/cells/ind3_tank
for extracted in ind3_tank_extracted ind3_tank_extracted_low ind3_tank_extracted_c ind3_tank_extracted_w10; do
    so run "$GIVEN" --only lvs,pex -D extracted=$extracted
done
grep -h "^C" $MAGIC/flat.spice | sed 's/^/magic: /'
grep -h "^equiv" $MAGIC/flat.ext | sed 's/^/magic: /'
so extract "$GIVEN" ind3_tank -D extracted=ind3_tank_extracted_c
head -1 build/extracted/ind3_tank.spice
grep -h '"text": ".*fF and' build/signoff/study-inductor-lvs-ind3_tank_extracted_c/report.json | sed 's/^ */report.json: /'
