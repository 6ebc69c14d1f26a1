# =============================================================================
# common.sh    Environment checks and helpers shared by the benches
# =============================================================================
# Sourced, never run. The caller sets bench_name before sourcing.

bench_here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
bench_root=$(cd "$bench_here/.." && pwd)
measure=$bench_root/build/model/bobriq-measure
osdi=${PDK_ROOT:-}/asap7/models/osdi/bsimcmg.osdi

# A bench that stops still prints the CPU time that it spent, from its main
# shell only, so that the cost of a failed run is counted too.
fail() {
    local spent
    if [ "$BASHPID" = "$$" ] && spent=$(bench_cpu_seconds); then
        echo "cpu_s = $spent"
    fi
    echo "${bench_name:-bench}: $*" >&2
    exit 1
}

# ---- environment -------------------------------------------------------------
# require_env VAR...   every variable set and non-empty
require_env() {
    local var
    for var in "$@"; do
        [ -n "${!var:-}" ] || fail "$var is not set"
    done
}

# require_files FILE...   every file present
require_files() {
    local file
    for file in "$@"; do
        [ -f "$file" ] || fail "missing $file"
    done
}

# check_tools   ngspice, the kit's OSDI model and the measurement tool
check_tools() {
    [ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
    [ -f "$osdi" ]         || fail "missing $osdi"
    [ -x "$measure" ]      || fail "missing $measure (build model/ first)"
    command -v ngspice >/dev/null || fail "ngspice not found"
}

# bench_start   the usual checks of a signoff command bench, then enter its folder
bench_start() {
    require_env SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD
    require_files "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
    check_tools
    mkdir -p "$SIGNOFF_DIR" || fail "cannot make $SIGNOFF_DIR"
    cd "$SIGNOFF_DIR" || fail "cannot enter $SIGNOFF_DIR"
    write_spiceinit .
}

# ---- ngspice -----------------------------------------------------------------
# write_spiceinit DIR   one thread, the kit's compact model
write_spiceinit() {
    printf 'osdi %s\nset num_threads=1\nset ng_nomodcheck\n' "$osdi" > "$1/.spiceinit" ||
        fail "cannot write $1/.spiceinit"
}

# write_corner_include DIR   the corner's models and cells for committed decks
# A committed deck includes corner.inc, which ngspice finds in the folder that
# it runs in, so one deck file serves every corner.
write_corner_include() {
    printf '.include "%s"\n.include "%s"\n' "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" > "$1/corner.inc" ||
        fail "cannot write $1/corner.inc"
}

# log_error LOG   prints the first line that marks a failed run
# ngspice can stop on a timestep error and still exit 0, so every run's log is
# read rather than its exit status.
log_error() {
    grep -E -m1 'Timestep too small|[Ee]rror|aborted|fatal|not found|cannot' "$1"
}

# stop_log_error LOG   as log_error, leaving out a failed stop measure
# A deck that ends at its last edge read (autostop on the measure edge_stop)
# fails that measure when its record is short of edges, which the edge count
# of the bench then reports instead.
stop_log_error() {
    grep -v -e '^Error: measure  *edge_stop ' -e '^ *\.meas tran edge_stop .* failed!$' "$1" | log_error /dev/stdin
}

# analysis_seconds FILE...   summed analysis time of ngspice logs
# ngspice times its analyses by the clock, so on a loaded machine this grows
# with the load. It serves for progress lines and the share of a bench's parts.
analysis_seconds() {
    cat "$@" 2>/dev/null |
        awk '/Total analysis time \(seconds\)/ { s += $NF; n++ } END { if (n == 0) exit 1; printf "%.1f\n", s }'
}

# bench_cpu_seconds   CPU time of every finished child of the bench's shell
# The kernel adds each reaped process's user and system time, with that of its
# own reaped children, to its parent's, so the bench's shell holds the CPU time
# of every ngspice run, measure and model call that it has waited for.
bench_cpu_seconds() {
    local ticks
    ticks=$(getconf CLK_TCK) && [ -r "/proc/$$/stat" ] || return 1
    sed 's/^.*) //' "/proc/$$/stat" |
        awk -v hz="$ticks" 'NF >= 15 { printf "%.1f\n", ($14 + $15) / hz; ok = 1 } END { exit !ok }'
}

# write_nodeset DATA NODE...   .nodeset lines from the first row of DATA
# DATA is a wrdata file of every vector with their names. Device nodes (with #)
# and the nodes named are left out, the latter being held by sources or .ic.
write_nodeset() {
    local data=$1
    shift
    awk -v skip="$*" '
        BEGIN { n = split(skip, list, " "); for (k = 1; k <= n; k++) left[list[k]] = 1; left["time"] = 1 }
        NR == 1 { for (k = 1; k <= NF; k++) name[k] = $k; next }
        NR == 2 {
            for (k = 2; k <= NF; k++)
                if (name[k] !~ /#/ && !(name[k] in left)) { printf ".nodeset v(%s)=%s\n", name[k], $k; count++ }
            exit
        }
        END { exit count == 0 }
    ' "$data"
}

# solve_nodeset DIR OUT NODE...   runs DIR/deck.sp, which writes op.dat, and
# puts its first point into OUT as a nodeset, less the nodes named
solve_nodeset() {
    local dir=$1 out=$2 err
    shift 2
    rm -f "$dir/op.dat"
    (cd "$dir" && ngspice -b deck.sp > log 2>&1) || echo "error: ngspice exit status $?" >> "$dir/log"
    if err=$(log_error "$dir/log") || [ ! -s "$dir/op.dat" ]; then
        echo "operating point failed in $dir: ${err:-no data}" >&2
        return 1
    fi
    write_nodeset "$dir/op.dat" "$@" > "$out.new" && mv "$out.new" "$out"
}

# Nodes of ring_dut.sp that its sources or .ic hold
ring_held_nodes="vdd vddl vdd_ring vctrl band0 band1 band2 band3 p0 p1 p2 p3 n0 n1 n2 n3"

# ---- netlist -----------------------------------------------------------------
# unique_netlist OUT   writes $SIGNOFF_NETLIST with each subcircuit once
# A cell listed beside its parent would arrive twice, and ngspice fails on the
# second copy of a subcircuit that holds a .param line. The bench lists name
# the highest blocks only, so this is a guard: exact repeats are dropped, and a
# name defined two different ways stops the run.
unique_netlist() {
    awk '
        tolower($1) == ".subckt" { name = tolower($2); block = $0 "\n"; inside = 1; next }
        inside {
            block = block $0 "\n"
            if (tolower($1) != ".ends") next
            inside = 0
            if (!(name in seen)) { seen[name] = block; printf "%s", block }
            else if (seen[name] != block) { print "subcircuit " name " is defined twice, in different ways" > "/dev/stderr"; exit 1 }
            next
        }
        { print }
    ' "$SIGNOFF_NETLIST" > "$1" || fail "cannot read $SIGNOFF_NETLIST"
    export SIGNOFF_NETLIST=$1
}
