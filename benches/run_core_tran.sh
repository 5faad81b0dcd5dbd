#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds the ihp-sg13g2 kit}"
export OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1
python=${PYTHON:-.venv/bin/python}
run_dir=${RUN_DIR:-build/tran}
netlist=${NETLIST:-build/xschem/swgm_core.spice}
spiceinit=$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit

fail() {
    echo "run_core_tran: $*" >&2
    exit 1
}

for tool in ngspice timeout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[[ -f $spiceinit ]] || fail "$spiceinit not found"
[[ -x $python ]] || fail "$python not found"

# NETLIST
# make netlist writes the schematic netlist; an extracted one comes from signoff extract.
mkdir -p "$run_dir"
probes=""
if [[ $netlist == build/xschem/swgm_core.spice ]]; then
    probes="-D device_probes=1"
fi
[[ -s $netlist ]] || fail "$netlist not found"
grep -Eiq '^\.subckt swgm_core VDD VSS RFP RFN LOA LOB IFP IFN *$' "$netlist" \
    || fail "$netlist lacks the expected .subckt line"

# TRANSIENTS
# The kit's .spiceinit is read from the working folder, so each run folder gets a copy.
run_case() {
    local name=$1 lo_freq=$2
    local dir=$run_dir/$name
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$spiceinit" "$dir/.spiceinit"
    cp "$netlist" "$dir/core_netlist.spice"

    local start end status=0
    start=$(date +%s.%N)
    (cd "$dir" && timeout 900 ngspice -b -D lo_freq="$lo_freq" $probes "$deck" >ngspice.log 2>&1) || status=$?
    end=$(date +%s.%N)
    [[ $status -eq 0 ]] || fail "ngspice $name exited with $status, see $dir/ngspice.log"
    if grep -Eiq '^ *(error|fatal)|timestep too small|singular matrix|could not find|unknown (model|subckt)' "$dir/ngspice.log"; then
        fail "ngspice $name reported an error, see $dir/ngspice.log"
    fi
    grep -q '^op_i_b_ma = ' "$dir/ngspice.log" || fail "ngspice $name printed no operating point"
    [[ -s $dir/core_tran.txt ]] || fail "ngspice $name wrote no samples"
    awk -v name="$name" -v start="$start" -v end="$end" 'BEGIN { printf "wall_s_%s = %.1f\n", name, end - start }'
}

deck=$(pwd)/benches/core_tran.sp
run_case lo_1g 1e9
run_case lo_500m 0.5e9

# FIGURES
grep '^op_' "$run_dir/lo_1g/ngspice.log"
"$python" benches/core_tran_post.py "$run_dir/lo_1g/core_tran.txt" "$run_dir/lo_500m/core_tran.txt" \
    --f-lo 1e9 --f-lo-low 0.5e9 --f-if 5e6 --t-start 10e-9 --window 200e-9 --step 2e-12 --xa-drop 0.1 \
    >"$run_dir/figures.txt" || fail "post script failed"
cat "$run_dir/figures.txt"
