#!/usr/bin/env bash
# =============================================================================
# loop.sh    Behavioural loop settling from a phase error
# =============================================================================

set -u

bench_name="behavioural loop"
source "$(dirname "${BASH_SOURCE[0]}")/../common.sh"
here=$bench_here/behavioural
bench_start

# ---- settings ----------------------------------------------------------------
f0=${LOOP_F0:-5e9}
kvco=${LOOP_KVCO:-1.8e9}
icp=${LOOP_ICP:-150u}
ratio=${LOOP_RATIO:-20}
tstop=${LOOP_TSTOP:-500n}
level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4g", v / 2 }')

# The divider's first edge comes 2.0 ns in from its start count, so a
# reference edge at 1.8 ns starts the loop with DIV 200 ps late.
tref=${LOOP_TREF:-1.8093n}

# ---- run ---------------------------------------------------------------------
cat > model.sp <<DECK
Behavioural loop, N = $ratio
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$here/ring_model.sp"
.include "$here/div_model.sp"
.include "$here/pfd_model.sp"
.include "$here/pump_model.sp"
.param f0=$f0 kvco=$kvco icp=$icp ratio=$ratio tref=$tref
.include "$here/loop_model.sp"

* Off transmission gates in the filter sit near zero drain voltage, and with
* XSPICE edges that needs the looser current tolerance and a shunt to settle.
.options method=trap reltol=1e-4 abstol=1e-10 rshunt=1e12
.tran 1p $tstop 0 1p
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(div) v(vctrl)
run
wrdata model.txt v(ref) v(div) v(vctrl)
rusage everything
.endc
.end
DECK
rm -f model.txt
ngspice -b model.sp > model.log 2>&1 || fail "ngspice exit status $?"
err=$(log_error model.log) && fail "$err"
[ -s model.txt ] || fail "no waveform written"

# ---- figures -----------------------------------------------------------------
"$measure" lock model.txt --ref 'v(ref)' --div 'v(div)' --level "$level" --period 4n --cycles 10 ||
    fail "lock measure failed"
echo "cpu_s = $(bench_cpu_seconds)"
