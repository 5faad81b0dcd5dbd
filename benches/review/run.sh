#!/bin/sh
set -e
cd "$(dirname "$0")/../.."
python=${PYTHON:-.venv/bin/python}

run() {
    echo "== $1"
    start=$(date +%s)
    "$python" "benches/review/$1.py"
    echo "$1 wall time: $(( $(date +%s) - start )) s"
}

case "${1:-}" in
    reset_drive|pair_iip3|lo_feedthrough) run "$1" ;;
    all) for study in reset_drive pair_iip3 lo_feedthrough; do run "$study"; done ;;
    *) echo "usage: $0 reset_drive|pair_iip3|lo_feedthrough|all" >&2; exit 2 ;;
esac
